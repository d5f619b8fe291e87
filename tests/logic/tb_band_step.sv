// ============================================================================
// tb_band_step.sv   band steps on drift, rails and ratio changes
// ============================================================================

`timescale 1ns / 1ps

module tb_band_step;

  `include "bench_common.svh"

  localparam int LOCK_LIMIT  = 750;
  localparam int DRIFT_LIMIT = 4000;

  int write_gaps [3] = '{3, 8, 20};

  int   cycles;
  int   step_edges;
  int   worst_jump_milli;
  real  units_before;
  real  units_after;
  int   edge_count = 0;
  bit   ratio_follow = 1'b0;
  real  follow_units;

  // Plant target following the ratio word, as the divider does
  always @(posedge ref_clk) if (ratio_follow) plant_target = follow_units * ratio / 16.0;

  // Band step monitor
  // The current seen by the ring is compared across every band change, using
  // the accumulator so that the sigma-delta dither does not count as a jump.
  always @(posedge ref_clk) begin
    logic [2:0] band_old;
    edge_count++;
    band_old     = band;
    units_before = current_units(band, dut.integrator.accumulator / 256.0);
    #0.5;
    units_after  = current_units(band, dut.integrator.accumulator / 256.0);
    if (rst_n && band != band_old && dut.sequencer.phase == PHASE_TRACK) begin
      step_edges++;
      if (int'((units_after - units_before) * IUNIT_CODES * 1000.0) > worst_jump_milli)
        worst_jump_milli = int'((units_after - units_before) * IUNIT_CODES * 1000.0);
      if (int'((units_before - units_after) * IUNIT_CODES * 1000.0) > worst_jump_milli)
        worst_jump_milli = int'((units_before - units_after) * IUNIT_CODES * 1000.0);
    end
  end

  // Preset start on the plant, run to lock
  task automatic preset_start(input string label, input int band_value, input int code,
                              input real target_units, input int shift);
    plant_target = target_units;
    div_mode     = DIV_RING;
    plant_on     = 1'b0;
    reset_and_release();
    write_preset(code);
    write_reg(3'd7, shift[7:0]);
    write_reg(3'd1, {band_value[2:0], 5'b00011});
    wait_phase(PHASE_SETTLE, 80, cycles);
    plant_phase   = 0.01;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
    wait_lock(label);
  endtask

  task automatic wait_lock(input string label);
    cycles = 0;
    while (!lock && cycles < LOCK_LIMIT) begin
      next_cycle();
      cycles++;
    end
    $display("%s: lock after %0d cycles in band %0d at code %0d", label, cycles, band,
             dut.integrator.code);
    check(lock, {label, ": lock"});
  endtask

  // Moves the plant target by a number of codes a cycle until a band step
  task automatic drift(input string label, input real codes_per_cycle, input int expected_band);
    int rail_cycles;
    step_edges       = 0;
    worst_jump_milli = 0;
    cycles           = 0;
    rail_cycles      = 0;
    while (band != expected_band[2:0] && cycles < DRIFT_LIMIT) begin
      plant_target += codes_per_cycle / IUNIT_CODES;
      next_cycle();
      cycles++;
      rail_cycles += dut.integrator.at_top || dut.integrator.at_bottom;
    end
    repeat (100) begin
      plant_target += codes_per_cycle / IUNIT_CODES;
      next_cycle();
      rail_cycles += dut.integrator.at_top || dut.integrator.at_bottom;
    end
    check(rail_cycles == 0, {label, ": band step before the code reaches the DAC end"});
    $display("%s: band %0d after %0d cycles, code %0d, %0d band steps, largest jump %0d milli-codes, lock %0d",
             label, band, cycles, dut.integrator.code, step_edges, worst_jump_milli, lock);
    check(band == expected_band[2:0], {label, ": stepped to the adjacent band"});
    check(step_edges == 1, {label, ": one band step"});
    check(worst_jump_milli <= 2000, {label, ": current jump within 2 codes at the step"});
    check(lock, {label, ": lock held across the band step"});
  endtask

  // Ratio change in lock with the plant scaled alike; checks the new band
  // and code against the nearest-mid rule and the relock
  task automatic change_ratio(input string label, input int old_ratio, input int new_ratio);
    int expected_band;
    int expected_code;
    int scaled;
    scaled        = ((3 + band) * 569 + dut.integrator.code) * new_ratio / old_ratio;
    expected_band = 0;
    for (int k = 1; k < 8; k++) if (scaled >= (k + 3) * 569 + 228) expected_band = k;
    expected_code = scaled - (3 + expected_band) * 569;
    if (expected_code < 0)    expected_code = 0;
    if (expected_code > 1023) expected_code = 1023;
    plant_target = plant_target * new_ratio / old_ratio;
    write_reg(3'd0, new_ratio[7:0]);
    next_cycle();
    check(!lock, {label, ": lock falls on the ratio change"});
    wait_phase(PHASE_SETTLE, 40, cycles);
    $display("retarget_cycles = %0d", cycles + 1);
    $display("%s: retarget to band %0d code %0d, expected %0d %0d", label, band, dac,
             expected_band, expected_code);
    check(band == expected_band[2:0] && dac == expected_code[9:0],
          {label, ": band and code scaled by the ratio"});
    check(sel_ring, {label, ": mux stays on the ring"});
    wait_lock(label);
  endtask

  initial begin

    // Drift upwards out of band 3
    preset_start("drift_up", 3, 760, current_units(3'd3, 760.0), 6);
    drift("drift_up", 0.1, 4);
    $display("drift_up_jump_milli = %0d", worst_jump_milli);

    // Drift downwards out of band 4
    preset_start("drift_down", 4, 250, current_units(3'd4, 250.0), 6);
    drift("drift_down", -0.1, 3);
    $display("drift_down_jump_milli = %0d", worst_jump_milli);

    // Rail during acquisition: band 2 cannot reach the target
    preset_start("rail_step", 2, 1000, current_units(3'd3, 500.0), 1);
    check(band == 3'd3, "rail_step: band stepped up from 2 to 3 on the rail");
    check(!cal_fail, "rail_step: no cal_fail");
    $display("rail_step_band = %0d", band);

    // Rail at band 7 ends in cal_fail, and band 7 is kept
    plant_target = current_units(3'd7, 1023.0) * 1.1;
    div_mode     = DIV_RING;
    reset_and_release();
    write_preset(900);
    write_reg(3'd1, {3'd7, 5'b00011});
    wait_phase(PHASE_SETTLE, 80, cycles);
    plant_phase   = 0.01;
    plant_applied = current_units(band, dac);
    plant_on      = 1'b1;
    repeat (400) next_cycle();
    check(cal_fail && band == 3'd7 && !lock, "top_rail: cal_fail, band 7 kept, no lock");
    $display("top_rail_cal_fail = %0d", cal_fail);

    // Ratio 16 to 15 and back in lock
    preset_start("ratio_base", 3, 600, current_units(3'd3, 600.0), 1);
    repeat (20) next_cycle();
    check(sel_ring, "ratio_base: mux on the ring");
    change_ratio("ratio_16_to_15", 16, 15);
    $display("ratio_down_lock_cycles = %0d", cycles);
    repeat (40) next_cycle();
    change_ratio("ratio_15_to_16", 15, 16);
    $display("ratio_up_lock_cycles = %0d", cycles);

    // Two ratio words 3 to 20 cycles apart, the second one held until the
    // first has been driven for 32 cycles after its toggle
    preset_start("two_writes_base", 3, 600, current_units(3'd3, 600.0), 1);
    follow_units = plant_target;
    ratio_follow = 1'b1;
    foreach (write_gaps[i]) begin
      string label;
      label = $sformatf("two_writes_%0d", write_gaps[i]);
      write_reg(3'd0, 8'd15);
      cycles = 0;
      repeat (write_gaps[i] - 1) next_cycle();
      write_reg(3'd0, 8'd16);
      while (ratio != 5'd16 && cycles < 60) begin
        next_cycle();
        cycles++;
      end
      wait_phase(PHASE_SETTLE, 40, cycles);
      $display("%s: second word scaled to band %0d code %0d", label, band, dac);
      check(band == 3'd3 && dac >= 10'd598 && dac <= 10'd602,
            {label, ": second word scaled from the start of the first acquisition"});
      wait_lock(label);
      repeat (100) next_cycle();
      check(ratio == 5'd16 && band == 3'd3, {label, ": back in band 3 at ratio 16"});
      check(dut.integrator.code >= 10'd598 && dut.integrator.code <= 10'd602,
            {label, ": back within 2 codes of code 600"});
    end
    ratio_follow = 1'b0;
    $display("two_writes_cases = %0d", $size(write_gaps));

    // Ratio change whose scaled code rails, then a band step
    preset_start("ratio_rail_base", 3, 900, current_units(3'd3, 900.0), 1);
    check(band == 3'd4 && dut.integrator.code >= 10'd330 && dut.integrator.code <= 10'd332,
          "ratio_rail_base: code 900 of band 3 tracked as code 331 of band 4");
    repeat (40) next_cycle();
    plant_target = current_units(3'd5, 512.0);
    write_reg(3'd0, 8'd17);
    wait_phase(PHASE_SETTLE, 40, cycles);
    check(band == 3'd4, "ratio_rail: proportional estimate picks band 4");
    wait_lock("ratio_rail");
    check(band == 3'd5, "ratio_rail: rail in band 4 steps to band 5");
    $display("ratio_rail_band = %0d", band);

    finish_bench();
  end

endmodule
