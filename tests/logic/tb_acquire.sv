// ============================================================================
// tb_acquire.sv   acquisition step schedule, sign and lead sampling
// ============================================================================

`timescale 1ns / 1ps

module tb_acquire;

  `include "bench_common.svh"

  localparam int WAIT_LIMIT   = 200;
  localparam int BLOCK_CYCLES = 16;
  localparam int FIRST_SHIFT  = 12;

  logic [7:0] status;
  int         schedule_errors;
  int         phase_errors;

  // Waits for the load edge that enters ACQUIRE
  task automatic wait_acquire();
    int count = 0;
    read_reg(3'd4, status);
    while (status[7:6] != 2'd2 && count < WAIT_LIMIT) begin
      next_cycle();
      read_reg(3'd4, status);
      count++;
    end
    check(status[7:6] == 2'd2, "sequencer reaches acquire");
    check(dac == 10'd512, "acquire starts from the mid code");
    check(pump_en, "pump_en high in acquire");
  endtask

  // Runs the schedule, checking every accumulator step
  task automatic run_schedule(input int track_shift, input bit lead_value, input int expect_code);
    int blocks;
    int shift;
    int expected_step;
    int old_value;
    int new_value;
    int code_at_block;
    blocks          = FIRST_SHIFT - track_shift;
    schedule_errors = 0;
    phase_errors    = 0;
    code_at_block   = 512;
    for (int k = 1; k <= blocks * BLOCK_CYCLES; k++) begin
      shift         = FIRST_SHIFT - (k - 1) / BLOCK_CYCLES;
      expected_step = lead_value ? (1 << shift) : -(1 << shift);
      old_value     = dut.integrator.accumulator;
      next_cycle();
      new_value     = dut.integrator.accumulator;
      if (new_value - old_value != expected_step) schedule_errors++;
      read_reg(3'd4, status);
      if (status[7:6] != (k == blocks * BLOCK_CYCLES ? 2'd3 : 2'd2)) phase_errors++;
      if (lock) phase_errors++;

      // Exact code while the step has no fraction
      if (shift >= 8 && k % BLOCK_CYCLES == 0) begin
        code_at_block += (lead_value ? 16 : -16) * (1 << (shift - 8));
        check(int'(dac) == code_at_block, $sformatf("code %0d after block at shift %0d", dac, shift));
      end
    end
    $display("schedule_errors = %0d", schedule_errors);
    $display("phase_errors = %0d", phase_errors);
    $display("acquire_end_code = %0d", dac);
    check(schedule_errors == 0, "step halves every 16 cycles from 4096");
    check(phase_errors == 0, "phase is acquire until the last block, then track");
    check(int'(dac) == expect_code, "code at the end of acquisition");

    // Tracking step
    old_value = dut.integrator.accumulator;
    next_cycle();
    new_value = dut.integrator.accumulator;
    check(new_value - old_value == (lead_value ? (1 << track_shift) : -(1 << track_shift)),
          "tracking step from register 7");
  endtask

  initial begin
    int old_value;
    int new_value;
    int first_step;
    int second_step;
    int lock_cycle;

    // Rising run, tracking step 2
    lead = 1'b1;
    reset_and_release();
    wait_acquire();
    run_schedule(1, 1'b1, 1023);

    // Lead changed after the falling edge is used one edge later
    @(negedge ref_clk);
    #1;
    lead   = 1'b0;
    old_value = dut.integrator.accumulator;
    next_cycle();
    new_value = dut.integrator.accumulator;
    first_step = new_value - old_value;
    old_value = new_value;
    next_cycle();
    new_value = dut.integrator.accumulator;
    second_step = new_value - old_value;
    $display("lead_timing_steps = %0d %0d", first_step, second_step);
    check(first_step == 2 && second_step == -2, "lead held from the falling edge");

    // Lead changed after the rising edge is used at the next one
    lead      = 1'b1;
    old_value = dut.integrator.accumulator;
    next_cycle();
    new_value = dut.integrator.accumulator;
    $display("lead_early_step = %0d", new_value - old_value);
    check(new_value - old_value == 2, "lead sampled on the falling edge");

    // Lock in track with a dithering lead
    lock_cycle = -1;
    for (int k = 1; k <= 80; k++) begin
      lead = ~lead;
      next_cycle();
      if (lock && lock_cycle < 0) lock_cycle = k;
      check(sel_ring == lock, "sel_ring follows lock");
    end
    $display("lock_cycle = %0d", lock_cycle);
    check(lock_cycle > 0 && lock_cycle <= 66, "lock within two windows of a steady code");

    // Falling run, tracking step 8
    lead = 1'b0;
    reset_and_release();
    write_reg(3'd7, 8'd3);
    wait_acquire();
    run_schedule(3, 1'b0, 1);

    finish_bench();
  end

endmodule
