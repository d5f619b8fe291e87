// ============================================================================
// tb_warm.sv   warm start from a stored code on a phase plant
// ============================================================================

`timescale 1ns / 1ps

module tb_warm;

  `include "bench_common.svh"

  localparam int  ACQUIRE_LIMIT = 60;
  localparam int  LOCK_LIMIT    = 300;
  localparam int  FIRST_MOVES   = 4;
  localparam real LOCK_CODE     = 600.3;

  int   cycles;
  int   acquire_cycles;
  int   steps_seen;
  int   step_lsb [FIRST_MOVES];
  int   shift_seen [FIRST_MOVES];
  int   previous_acc;
  int   shift_before;
  int   lowest_code;
  int   highest_code;
  int   halving_errors;
  bit   in_acquire;
  bit   sign_change;
  logic [7:0] readback;

  // Step monitor
  // The first acquisition steps are recorded in accumulator LSB with the
  // step shift in force, and the code's span is kept until tracking starts.
  always @(posedge ref_clk) begin
    previous_acc = dut.integrator.accumulator;
    shift_before = dut.sequencer.acquire_shift;
    sign_change  = dut.sequencer.sign_change;
    in_acquire   = dut.sequencer.phase == PHASE_ACQUIRE && !dut.freeze;
    #0.5;
    if (in_acquire) begin
      acquire_cycles++;
      if (steps_seen < FIRST_MOVES) begin
        step_lsb[steps_seen]   = dut.integrator.accumulator - previous_acc;
        shift_seen[steps_seen] = shift_before;
        steps_seen++;
      end
      if (dut.integrator.code < lowest_code)  lowest_code  = dut.integrator.code;
      if (dut.integrator.code > highest_code) highest_code = dut.integrator.code;
      if (dut.sequencer.acquire_shift < shift_before && !sign_change) halving_errors++;
    end
  end

  task automatic clear_monitor();
    acquire_cycles  = 0;
    steps_seen     = 0;
    halving_errors = 0;
    lowest_code    = 1023;
    highest_code   = 0;
    for (int k = 0; k < FIRST_MOVES; k++) step_lsb[k] = 0;
  endtask

  // Preset start in band 3 with the plant's phase aligned, so the first
  // decisions follow the frequency error alone.
  task automatic preset_start(input int code, input logic [4:0] control);
    plant_target = current_units(3'd3, LOCK_CODE);
    div_mode     = DIV_RING;
    plant_on     = 1'b0;
    clear_monitor();
    reset_and_release();
    write_preset(code);
    write_reg(3'd1, {3'd3, control});

    // Lead is left against the first decision through the start wait, so a
    // change counted on the first acquisition cycle would show.
    lead = current_units(3'd3, code) > plant_target;
    wait_phase(PHASE_SETTLE, 80, cycles);
    plant_phase   = 0.0;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
  endtask

  // Runs to the end of acquisition; returns the code error there in codes
  task automatic run_acquisition(input string label, output real error);
    cycles = 0;
    while (dut.sequencer.phase != PHASE_TRACK && cycles < LOCK_LIMIT) begin
      next_cycle();
      cycles++;
    end
    error = dut.integrator.accumulator / 256.0 - LOCK_CODE;
    $display("%s: acquisition %0d cycles, end %0.3f codes from the lock code, span %0d to %0d",
             label, acquire_cycles, error, lowest_code, highest_code);
  endtask

  // Warm start 8 codes off the lock code in either direction
  task automatic warm_case(input string label, input int offset);
    real error;
    int  direction;
    int  first_step_ok;
    preset_start(600 + offset, 5'b01011);
    run_acquisition(label, error);
    direction     = offset < 0 ? 1 : -1;
    first_step_ok = 1;
    for (int k = 0; k < FIRST_MOVES; k++) begin
      $display("%s step %0d: %0d LSB at shift %0d", label, k, step_lsb[k], shift_seen[k]);
      if (step_lsb[k] != direction * 256 || shift_seen[k] != 8) first_step_ok = 0;
    end
    $display("%s_first_step_lsb = %0d", label, step_lsb[0]);
    $display("%s_acquire_cycles = %0d", label, acquire_cycles);
    $display("%s_end_error_milli = %0d", label, int'(error * 1000.0));
    $display("%s_overshoot_codes = %0d", label,
             offset < 0 ? highest_code - 600 : 600 - lowest_code);
    check(first_step_ok == 1, $sformatf("%s: first %0d steps are one code toward the lock code", label, FIRST_MOVES));
    check(halving_errors == 0, {label, ": step halves only after lead changes sign"});
    check(dut.sequencer.phase == PHASE_TRACK, {label, ": acquisition ends"});
    check(acquire_cycles <= ACQUIRE_LIMIT, $sformatf("%s: acquisition within %0d cycles", label, ACQUIRE_LIMIT));
    check(error < 0.5 && error > -0.5, {label, ": acquisition ends within half a code"});
    cycles = 0;
    while (!lock && cycles < LOCK_LIMIT) begin
      next_cycle();
      cycles++;
    end
    check(lock, {label, ": lock"});
  endtask

  initial begin
    real error;

    // CONTROL reset value, write and readback
    div_mode = DIV_RING;
    reset_and_release();
    read_reg(3'd1, readback);
    check(readback == 8'h00, "CONTROL resets to 0x00");
    check(dut.warm_en == 1'b0, "warm start resets to 0");
    write_reg(3'd1, 8'hFF);
    read_reg(3'd1, readback);
    $display("control_readback = %0d", readback);
    check(readback == 8'hEF, "CONTROL reads back bits 7:5 and 3:0, bit 4 as 0");
    write_reg(3'd1, 8'h08);
    read_reg(3'd1, readback);
    check(readback == 8'h08 && dut.warm_en, "warm start bit written alone");
    write_reg(3'd1, 8'h00);
    check(!dut.warm_en, "warm start bit cleared");

    // Warm start from below and above
    warm_case("warm_below", -8);
    warm_case("warm_above", 8);

    // Without the warm start bit the first step stays 32 codes
    preset_start(592, 5'b00011);
    run_acquisition("preset_below", error);
    $display("preset_below_first_step_lsb = %0d", step_lsb[0]);
    $display("preset_below_overshoot_codes = %0d", highest_code - 600);
    check(step_lsb[0] == 8192 && shift_seen[0] == 13, "preset_below: first step 32 codes up");
    check(highest_code >= 616, "preset_below: first step lands past the lock code");

    // Warm start bit without the preset: band override from the mid code
    plant_on = 1'b0;
    clear_monitor();
    reset_and_release();
    write_reg(3'd1, {3'd3, 5'b01001});
    wait_phase(PHASE_SETTLE, 80, cycles);
    plant_phase   = 0.0;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
    wait_phase(PHASE_ACQUIRE, 4, cycles);
    repeat (3) next_cycle();
    $display("override_warm_first_step_lsb = %0d", step_lsb[0]);
    check(shift_seen[0] == 13 && step_lsb[0] == 8192, "override_warm: first step 32 codes without the preset");

    // Warm start bit with the preset alone: the search runs as before
    plant_on = 1'b0;
    clear_monitor();
    reset_and_release();
    write_preset(700);
    write_reg(3'd1, 8'b000_01010);
    wait_phase(PHASE_SEARCH, 80, cycles);
    check(dut.sequencer.phase == PHASE_SEARCH, "preset_warm: search runs without the override");
    wait_phase(PHASE_SETTLE, 400, cycles);
    check(band == 3'd3 && dac == 10'd700, "preset_warm: searched band 3 from the preset code");
    next_cycle();
    check(dut.sequencer.acquire_shift == 13, "preset_warm: acquisition from 32 codes after the search");

    // Ratio change after a warm start: the settle after the retarget starts
    // from the full step.
    warm_case("warm_ratio", -8);
    write_reg(3'd0, 8'd15);
    plant_target = plant_target * 15.0 / 16.0;
    wait_phase(PHASE_RETARGET, 40, cycles);
    wait_phase(PHASE_ACQUIRE, 40, cycles);
    $display("ratio_change_shift = %0d", dut.sequencer.acquire_shift);
    check(dut.sequencer.acquire_shift == 13, "warm_ratio: acquisition after a ratio change from 32 codes");

    finish_bench();
  end

endmodule
