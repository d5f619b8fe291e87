// ============================================================================
// tb_power_up.sv   reset ratio into a divider powered up at 31
// ============================================================================

`timescale 1ns / 1ps

module tb_power_up;

  `include "bench_common.svh"

  // --------------------------------------------------------------------------
  // Divider model
  // --------------------------------------------------------------------------

  // The common divided clock is held off with div_run, and this model drives
  // div_clk from its own 800 MHz ring clock. Like the transistor divider it has
  // no reset and loads its word on the edge that starts a division while the
  // second and third synchroniser flops differ. It powers up at 31 with every
  // synchroniser flop at 1, where a toggle before its first edge is lost.
  localparam real RING_HALF_NS = 0.625;

  logic       ring_clk = 1'b0;
  logic       ring_on  = 1'b0;
  logic [4:0] word;
  logic [2:0] sync;
  logic       started;
  int         ring_count;
  int         periods [$];
  int         loads   [$];

  always #(RING_HALF_NS) if (ring_on) ring_clk = ~ring_clk;

  always @(posedge ring_clk) begin
    ring_count++;
    if (ring_count == word / 2) begin
      div_clk = 1'b0;
    end else if (ring_count >= word) begin
      if (started) periods.push_back(ring_count);
      started    = 1'b1;
      ring_count = 0;
      if (sync[1] != sync[2]) begin
        word = ratio;
        loads.push_back(ratio);
      end
      sync    = {sync[1:0], ratio_load};
      div_clk = 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Handshake log
  // --------------------------------------------------------------------------

  int         cycle;
  int         toggles   [$];
  int         restarts  [$];
  logic       last_load;
  logic [4:0] start_word;

  always @(posedge ref_clk) begin
    cycle++;
    if (dut.sequencer.search_restart) restarts.push_back(cycle);
    #0.5;
    if (ratio_load !== last_load) toggles.push_back(cycle);
    last_load = ratio_load;
    if (dut.sequencer.phase != PHASE_START && start_word === 5'bx) start_word = word;
  end

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  localparam int RUN_CYCLES   = 160;
  localparam int HOLD_CYCLES  = 32;

  // One start with the ring starting ring_at cycles after the reset release,
  // or before it when ring_at is negative.
  task automatic power_up_case(input string label, input int ring_at, input bit verbose = 1'b1);
    int bad_periods;
    int close_toggles;

    // Reset is asserted on an edge, so that the div_clk domain resets without
    // a div_clk edge, as its level-sensitive reset does in silicon.
    rst_n      = 1'b1;
    #0.1;
    rst_n      = 1'b0;
    ring_on    = ring_at < 0;
    word       = 5'd31;
    sync       = 3'b111;
    started    = 1'b0;
    ring_count = 0;
    div_clk    = 1'b0;
    start_word = 5'bx;
    periods.delete();
    loads.delete();
    repeat (4) next_cycle();

    toggles.delete();
    restarts.delete();
    last_load = ratio_load;
    rst_n     = 1'b1;
    cycle     = 0;

    while (cycle < RUN_CYCLES) begin
      next_cycle();
      if (cycle == ring_at) ring_on = 1'b1;
    end

    // Every period holds 31 ring cycles until one load, and 16 after it
    bad_periods = 0;
    for (int i = 0; i < periods.size(); i++) begin
      if (periods[i] != 31 && periods[i] != 16) bad_periods++;
      if (i > 0 && periods[i - 1] == 16 && periods[i] != 16) bad_periods++;
    end
    close_toggles = 0;
    for (int i = 1; i < toggles.size(); i++)
      if (toggles[i] - toggles[i - 1] < HOLD_CYCLES) close_toggles++;

    if (verbose) begin
      $display("%s_word = %0d", label, word);
      $display("%s_start_word = %0d", label, start_word === 5'bx ? -1 : start_word);
      $display("%s_loads = %0d", label, loads.size());
      $display("%s_toggles = %0d", label, toggles.size());
      for (int i = 0; i < toggles.size(); i++)
        $display("%s: toggle at cycle %0d", label, toggles[i]);
      for (int i = 0; i < loads.size(); i++)
        $display("%s: load of %0d", label, loads[i]);
    end

    check(word == 5'd16, {label, ": divider at the reset ratio 16"});
    check(loads.size() > 0 && loads[loads.size() - 1] == 16, {label, ": last load is 16"});
    check(bad_periods == 0, {label, ": periods of 31, then 16 only"});
    check(close_toggles == 0, {label, ": toggles at least 32 cycles apart"});
    foreach (loads[i]) check(loads[i] == 16, {label, ": every load is the reset word"});
  endtask

  int ring_limit;

  initial begin
    div_run = 1'b0;
    lead    = 1'b0;

    // Ring starting after the reset word's toggle
    power_up_case("late_ring", 10);
    check(start_word == 5'd16, "late_ring: divider at 16 when the start wait ends");
    check(toggles.size() == 2 && toggles[0] == 4 && toggles[1] == 38,
          "late_ring: toggle at cycle 4, repeated when its hold ends");
    check(restarts.size() == 0, "late_ring: no search restart");

    // Ring running through reset, the first toggle is taken
    power_up_case("running_ring", -1);
    check(start_word == 5'd16, "running_ring: divider at 16 when the start wait ends");
    check(toggles.size() == 2, "running_ring: reset word and its repeat");

    // Ring starting during the search, which the repeat restarts
    power_up_case("search_ring", 70);
    check(start_word == 5'd31, "search_ring: divider still at 31 when the start wait ends");
    check(restarts.size() == 1 && restarts[0] > 70, "search_ring: search restarted once after the ring starts");
    $display("search_ring_restart_cycle = %0d", restarts.size() > 0 ? restarts[0] : -1);

    // Latest ring start up to which the divider is at 16 when the start wait ends
    ring_limit = 50;
    for (int at = 1; at <= 50 && ring_limit == 50; at++) begin
      power_up_case($sformatf("ring_at_%0d", at), at, 1'b0);
      if (start_word != 5'd16) ring_limit = at - 1;
    end
    $display("start_wait_ring_limit = %0d", ring_limit);

    finish_bench();
  end

endmodule
