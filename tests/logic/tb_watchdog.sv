// ============================================================================
// tb_watchdog.sv   loss of reference flag, freeze and resume
// ============================================================================

`timescale 1ns / 1ps

module tb_watchdog;

  `include "bench_common.svh"

  localparam int  WAIT_LIMIT   = 400;
  localparam int  WATCH_CYCLES = 400;
  localparam int  SEARCH_LIMIT = 600;
  localparam real REF_PERIOD   = 2.0 * REF_HALF_NS;
  localparam int  TRACK_STEP   = 2;              // reset STEP of 1, in LSB

  int          cycles;
  int          false_flags;
  int          missing;
  realtime     last_edge;
  realtime     flag_time;
  logic [17:0] frozen;
  logic [17:0] resumed;
  bit          moved;
  bit          pump_leak;
  bit          lock_leak;

  always @(posedge ref_clk) last_edge = $realtime;

  // Counts reference cycles with lor high
  task automatic watch_quiet(input int count, output int flags);
    flags = 0;
    repeat (count) begin
      next_cycle();
      if (lor) flags++;
    end
  endtask

  // Stops the reference after an edge and returns the edges missed before lor
  task automatic drop_reference(input string label, output int edges_missed);
    @(posedge ref_clk);
    #0.5;
    ref_run = 1'b0;
    frozen  = dut.integrator.accumulator;
    fork : wait_flag
      begin
        @(posedge lor);
        flag_time = $realtime;
        #0.01;
        pump_leak = pump_en;
        lock_leak = lock;
      end
      begin
        #(20 * REF_PERIOD);
        flag_time = $realtime;
      end
    join_any
    disable wait_flag;
    edges_missed = int'($floor((flag_time - last_edge) / REF_PERIOD));
    $display("%s: lor after %0.1f ns, %0d missing edges", label, flag_time - last_edge,
             edges_missed);
    check(lor, {label, ": lor raised"});
    check(edges_missed <= 4, {label, ": lor within 4 missing edges"});
  endtask

  // Restarts the reference and checks the resume from the frozen code
  task automatic restore_reference(input string label, input int step);
    #(3 * REF_PERIOD);
    check(dut.integrator.accumulator == frozen, {label, ": accumulator frozen during lor"});
    check(!pump_en, {label, ": pump off during lor"});
    ref_run = 1'b1;
    moved   = 1'b0;
    for (int k = 0; k < 12 && !moved; k++) begin
      next_cycle();
      resumed = dut.integrator.accumulator;
      moved   = resumed != frozen;
    end
    check(!lor, {label, ": lor cleared after the reference returned"});
    check(pump_en, {label, ": pump on after the reference returned"});
    check(moved && (int'(resumed) - int'(frozen) == step || int'(frozen) - int'(resumed) == step),
          {label, ": tracking resumes one step from the frozen code"});
  endtask

  initial begin
    int lock_wait;

    // Manual start in band 3 at code 400, tracking
    div_rate = 1.0;
    reset_and_release();
    write_preset(400);
    write_reg(3'd1, {3'd3, 5'b00100});
    wait_phase(PHASE_TRACK, WAIT_LIMIT, cycles);
    check(dut.sequencer.phase == PHASE_TRACK, "manual start reaches track");

    // Lock with a dithering lead
    lock_wait = 0;
    while (!lock && lock_wait < 100) begin
      lead = ~lead;
      next_cycle();
      lock_wait++;
    end
    check(lock, "lock with a dithering lead");

    // Divided rate 2 and 0.6 in tracking
    div_rate = 2.0;
    watch_quiet(WATCH_CYCLES, false_flags);
    $display("track_2x_false_flags = %0d", false_flags);
    check(false_flags == 0, "no lor at twice the reference in tracking");
    div_rate = 0.6;
    watch_quiet(WATCH_CYCLES, false_flags);
    $display("track_0p6x_false_flags = %0d", false_flags);
    check(false_flags == 0, "no lor at 0.6 times the reference in tracking");

    // Dropout at the reference rate
    div_rate = 1.0;
    repeat (10) next_cycle();
    drop_reference("track_1x", missing);
    $display("track_1x_missing_edges = %0d", missing);
    check(!pump_leak, "track_1x: pump off with lor, before any reference edge");
    check(!lock_leak, "track_1x: lock low with lor");
    check(sel_ring, "track_1x: mux stays on the ring with lor");
    restore_reference("track_1x", TRACK_STEP);

    // Dropout at twice the reference rate
    div_rate = 2.0;
    repeat (10) next_cycle();
    drop_reference("track_2x", missing);
    $display("track_2x_missing_edges = %0d", missing);
    restore_reference("track_2x", TRACK_STEP);

    // Whole search at five times the reference rate
    div_rate = 5.0;
    reset_and_release();
    wait_phase(PHASE_SEARCH, WAIT_LIMIT, cycles);
    false_flags = 0;
    cycles      = 0;
    while (dut.sequencer.phase == PHASE_SEARCH && cycles < SEARCH_LIMIT) begin
      next_cycle();
      cycles++;
      if (lor) false_flags++;
    end
    $display("search_5x_false_flags = %0d", false_flags);
    check(false_flags == 0, "no lor at five times the reference in the search");
    check(band == 3'd0, "search at five times the reference ends at band 0");

    // Dropout during a search at five times the reference rate
    reset_and_release();
    wait_phase(PHASE_SEARCH, WAIT_LIMIT, cycles);
    repeat (40) next_cycle();
    drop_reference("search_5x", missing);
    $display("search_5x_missing_edges = %0d", missing);
    ref_run = 1'b1;
    repeat (4) next_cycle();
    check(dut.band_search.state == 2'd1 && dut.band_search.trial_band == 3'd4
          && dut.band_search.cycle < 7'd4, "search_5x: search restarted at band 4");

    finish_bench();
  end

endmodule
