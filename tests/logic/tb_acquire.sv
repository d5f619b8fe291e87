// ============================================================================
// tb_acquire.sv   acquisition schedule and cold start on a phase plant
// ============================================================================

`timescale 1ns / 1ps

module tb_acquire;

  `include "bench_common.svh"

  localparam int LOCK_LIMIT = 750;

  int   step_errors;
  int   halving_errors;
  int   first_steps;
  int   halvings;
  int   acquire_cycles;
  int   lock_cycles;
  int   search_cycles;
  int   settle_errors;
  bit   in_acquire;
  int   pump_edge;
  int   first_step_edge;
  int   edge_count;
  int   shift_before;
  int   previous_acc;
  bit   sign_change;

  // Schedule monitor
  // Every acquisition step must be exactly the present step size, and the
  // size may only halve on an edge where lead changed.
  always @(posedge ref_clk) begin
    edge_count++;
    shift_before = dut.sequencer.acquire_shift;
    previous_acc = dut.integrator.accumulator;
    sign_change  = dut.sequencer.sign_change;
    in_acquire   = dut.sequencer.phase == PHASE_ACQUIRE && !dut.freeze;
    #0.5;
    if (pump_en && pump_edge < 0) pump_edge = edge_count;
    if (in_acquire) begin
      if (first_step_edge < 0) first_step_edge = edge_count;
      if (dut.integrator.accumulator - previous_acc != (1 << shift_before)
          && previous_acc - dut.integrator.accumulator != (1 << shift_before)
          && dut.sequencer.band_up == 1'b0 && dut.sequencer.band_down == 1'b0)
        step_errors++;
      if (shift_before == 12 && halvings == 0) first_steps++;
      if (dut.sequencer.acquire_shift < shift_before || dut.sequencer.phase == PHASE_TRACK) begin
        halvings++;
        if (!sign_change) halving_errors++;
      end
    end
  end

  task automatic clear_monitor();
    step_errors     = 0;
    halving_errors  = 0;
    first_steps     = 0;
    halvings        = 0;
    pump_edge       = -1;
    first_step_edge = -1;
  endtask

  // Runs to lock; returns cycles in acquisition and from release to lock
  task automatic run_to_lock(input string label);
    int cycles;
    int release_edge;
    release_edge = edge_count;
    wait_phase(PHASE_ACQUIRE, LOCK_LIMIT, cycles);
    acquire_cycles = 0;
    while (dut.sequencer.phase != PHASE_TRACK && acquire_cycles < LOCK_LIMIT) begin
      next_cycle();
      acquire_cycles++;
    end
    while (!lock && edge_count - release_edge < LOCK_LIMIT) next_cycle();
    lock_cycles = edge_count - release_edge;
    $display("%s: band %0d, code %0d, acquisition %0d cycles, lock at %0d cycles, step errors %0d, halvings %0d, unprompted halvings %0d, first steps %0d",
             label, band, dut.integrator.code, acquire_cycles, lock_cycles, step_errors,
             halvings, halving_errors, first_steps);
    check(lock, {label, ": lock"});
    next_cycle();
    check(sel_ring, {label, ": sel_ring the cycle after lock"});
    check(step_errors == 0, {label, ": every acquisition step is the present step size"});
    check(halving_errors == 0, {label, ": step halves only after lead changes sign"});
    check(first_step_edge == pump_edge + 2, {label, ": first step two cycles after pump_en"});
  endtask

  // Code error in codes after 200 cycles of tracking
  task automatic check_code(input string label, input real target_units, input int limit);
    real error;
    int  run;
    int  longest;
    run     = 0;
    longest = 0;
    repeat (200) begin
      next_cycle();
      run     = dut.lock_detect.run;
      longest = run > longest ? run : longest;
    end
    $display("%s_longest_run = %0d", label, longest);
    error = (current_units(band, dut.integrator.accumulator / 256.0) - target_units) * IUNIT_CODES;
    $display("%s_code_error_milli = %0d", label, int'(error * 1000.0));
    check(error < limit && error > -limit, $sformatf("%s: code within %0d of the target", label, limit));
    check(lock, {label, ": lock held while tracking"});
  endtask

  // Cold start: search, acquisition and lock on a proportional ring
  task automatic cold_start(input string label, input real target_units);
    int expected_band;
    plant_target  = target_units;
    div_mode      = DIV_RING;
    plant_on      = 1'b0;
    clear_monitor();
    reset_and_release();
    fork
      begin
        wait (pump_en);
        plant_phase   = 0.02;
        plant_applied = current_units(band, dac);
        plant_on      = 1'b1;
      end
      run_to_lock(label);
    join
    expected_band = int'($floor(target_units - 3.9 + 0.5));
    if (expected_band < 0) expected_band = 0;
    if (expected_band > 7) expected_band = 7;
    check(band == expected_band[2:0], $sformatf("%s: band %0d has the nearest mid code", label, expected_band));
    check(lock_cycles <= LOCK_LIMIT, {label, ": lock within 15 us of release"});
    check_code(label, target_units, 2);
  endtask

  initial begin
    edge_count = 0;

    // Preset path: band 3, 40 codes below the target, no search
    plant_target = current_units(3'd3, 600.3);
    div_mode     = DIV_RING;
    clear_monitor();
    reset_and_release();
    write_preset(560);
    write_reg(3'd1, {3'd3, 5'b00011});
    wait_phase(PHASE_SETTLE, 80, search_cycles);
    check(dut.sequencer.phase == PHASE_SETTLE, "preset: settle after the start wait");
    check(band == 3'd3 && dac == 10'd560, "preset: override band and preset code loaded");
    check(pump_en, "preset: pump on after the start wait");
    check(!dut.band_search.active, "preset: no search");
    plant_phase   = 0.02;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
    run_to_lock("preset");
    $display("preset_acquire_cycles = %0d", acquire_cycles);
    check(first_steps > 0, "preset: acquisition starts at 4096 LSB");
    check_code("preset", plant_target, 1);

    // Band override alone: no search, acquisition from the mid code
    plant_target = current_units(3'd3, 600.3);
    plant_on     = 1'b0;
    clear_monitor();
    reset_and_release();
    write_reg(3'd1, {3'd3, 5'b00001});
    wait_phase(PHASE_SETTLE, 80, search_cycles);
    check(band == 3'd3 && dac == 10'd512 && !dut.band_search.active,
          "override: band 3 from the mid code without a search");
    plant_phase   = 0.02;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
    run_to_lock("override");

    // Code preset alone: the search picks the band, the preset is the start
    plant_on = 1'b0;
    clear_monitor();
    reset_and_release();
    write_preset(700);
    write_reg(3'd1, 8'b000_00010);
    wait_phase(PHASE_SEARCH, 80, search_cycles);
    wait_phase(PHASE_SETTLE, 400, search_cycles);
    check(band == 3'd3 && dac == 10'd700, "preset_only: searched band 3 from the preset code");

    // Cold starts across the range
    cold_start("cold_band_0", current_units(3'd0, 300.0));
    cold_start("cold_band_2", current_units(3'd2, 700.5));
    cold_start("cold_band_4", current_units(3'd4, 450.2));
    $display("cold_acquire_cycles = %0d", acquire_cycles);
    $display("cold_lock_cycles = %0d", lock_cycles);
    cold_start("cold_band_7", current_units(3'd7, 900.7));

    finish_bench();
  end

endmodule
