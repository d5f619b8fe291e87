// ============================================================================
// tb_lock.sv   lock and loss of lock from the lead pattern
// ============================================================================

`timescale 1ns / 1ps

module tb_lock;

  `include "bench_common.svh"

  localparam int WAIT_LIMIT = 200;

  int cycles;
  int lock_cycle;

  // Manual start in a band at a code, then the tracking step as a shift
  task automatic manual_start(input int band_value, input int code, input int shift);
    reset_and_release();
    write_preset(code);
    write_reg(3'd7, shift[7:0]);
    write_reg(3'd1, {band_value[2:0], 5'b00100});
    wait_phase(PHASE_TRACK, WAIT_LIMIT, cycles);
    check(dut.sequencer.phase == PHASE_TRACK, "manual start reaches track");
  endtask

  // Drives runs of run_length equal leads; returns the first lock cycle or -1
  task automatic drive_runs(input int run_length, input int count, output int first_lock);
    first_lock = -1;
    for (int k = 0; k < count; k++) begin
      lead = (k / run_length) % 2;
      next_cycle();
      if (lock && first_lock < 0) first_lock = k + 1;
    end
  endtask

  initial begin
    int loss_cycle;

    // Alternating lead
    manual_start(3, 400, 1);
    drive_runs(1, 100, lock_cycle);
    $display("alternating_lock_cycle = %0d", lock_cycle);
    check(lock_cycle > 32 && lock_cycle <= 36, "lock after 32 cycles of alternating lead");
    check(sel_ring, "sel_ring set on the first lock");

    // Loss of lock on a long run, mux kept on the ring
    loss_cycle = -1;
    lead = 1'b1;
    for (int k = 0; k < 120; k++) begin
      next_cycle();
      if (!lock && loss_cycle < 0) loss_cycle = k + 1;
      check(sel_ring, "sel_ring held after loss of lock");
    end
    $display("loss_cycle = %0d", loss_cycle);
    check(loss_cycle >= 80 && loss_cycle <= 83, "loss of lock after a run of 80 equal leads");

    // Limit-cycle runs of 10 and of 30
    manual_start(3, 400, 1);
    drive_runs(10, 200, lock_cycle);
    $display("runs_10_lock_cycle = %0d", lock_cycle);
    check(lock_cycle > 0, "lock with runs of 10 equal leads");
    manual_start(3, 400, 1);
    drive_runs(30, 300, lock_cycle);
    $display("runs_30_lock_cycle = %0d", lock_cycle);
    check(lock_cycle > 0, "lock with runs of 30 equal leads");

    // Runs of 48
    manual_start(3, 400, 1);
    drive_runs(48, 400, lock_cycle);
    $display("runs_48_lock_cycle = %0d", lock_cycle);
    check(lock_cycle < 0, "no lock with runs of 48 equal leads");

    // Lead stuck high, then stuck low
    manual_start(3, 400, 1);
    drive_runs(1000, 300, lock_cycle);
    check(lock_cycle < 0, "no lock with lead stuck high");
    manual_start(3, 400, 1);
    lead = 1'b0;
    for (int k = 0; k < 300; k++) begin
      next_cycle();
      check(!lock, "no lock with lead stuck low");
    end
    check(!sel_ring, "sel_ring low without a lock");

    // Railed accumulator at band 7
    manual_start(7, 1023, 1);
    drive_runs(1, 200, lock_cycle);
    $display("railed_lock_cycle = %0d", lock_cycle);
    check(lock_cycle < 0, "no lock with the code at the top of the DAC");

    // Cal_fail from a rail, then the code moved off the end
    manual_start(2, 1000, 10);
    lead = 1'b1;
    repeat (100) next_cycle();
    check(cal_fail, "cal_fail after 64 cycles at the rail");
    lead = 1'b0;
    repeat (40) next_cycle();
    check(dac < 10'd900, "code moved off the top");
    drive_runs(1, 200, lock_cycle);
    check(lock_cycle < 0, "no lock with cal_fail");
    $display("lock_negative_cases = 5");

    finish_bench();
  end

endmodule
