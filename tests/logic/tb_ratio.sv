// ============================================================================
// tb_ratio.sv   ratio handshake, hold time and busy status
// ============================================================================

`timescale 1ns / 1ps

module tb_ratio;

  `include "bench_common.svh"

  localparam int HOLD_CYCLES  = 34;
  localparam int WATCH_CYCLES = 120;

  int         edge_count = 0;
  int         change_edge  [$];
  int         toggle_edge  [$];
  logic [2:0] toggle_phase [$];
  int         words        [$];
  logic       previous_load;
  logic [4:0] previous_ratio;
  logic [7:0] status;
  int         busy_low_edge;
  int         hold_errors;

  // Edge log
  always @(posedge ref_clk) begin
    edge_count++;
    #0.5;
    if (rst_n && ratio_load !== previous_load) begin
      toggle_edge.push_back(edge_count);
      toggle_phase.push_back(dut.sequencer.phase);
    end
    if (rst_n && ratio !== previous_ratio) begin
      change_edge.push_back(edge_count);
      words.push_back(ratio);
    end
    previous_load  = ratio_load;
    previous_ratio = ratio;
  end

  task automatic clear_log();
    change_edge.delete();
    toggle_edge.delete();
    toggle_phase.delete();
    words.delete();
  endtask

  // Every word toggles once two cycles after its bits and is held 32 cycles
  // after the toggle.
  task automatic check_log(input string label, input int expected_words);
    hold_errors = 0;
    check(change_edge.size() == expected_words, $sformatf("%s: %0d words issued, found %0d",
          label, expected_words, change_edge.size()));
    check(toggle_edge.size() == change_edge.size(), {label, ": one toggle per word"});
    for (int i = 0; i < change_edge.size() && i < toggle_edge.size(); i++) begin
      if (toggle_edge[i] != change_edge[i] + 2) hold_errors++;
      if (i + 1 < change_edge.size() && change_edge[i + 1] - toggle_edge[i] < 32) hold_errors++;
    end
    for (int i = 0; i < change_edge.size(); i++)
      $display("%s: word %0d at edge %0d, toggle at edge %0d", label, words[i], change_edge[i],
               i < toggle_edge.size() ? toggle_edge[i] : -1);
    check(hold_errors == 0, {label, ": toggle two cycles after the bits, word held 32 cycles"});
  endtask

  // Two writes a given number of cycles apart
  task automatic write_pair(input int gap, input logic [4:0] first, input logic [4:0] second);
    string label;
    label = $sformatf("gap_%0d", gap);
    clear_log();
    write_reg(3'd0, {3'd0, first});
    repeat (gap - 1) next_cycle();
    write_reg(3'd0, {3'd0, second});
    busy_low_edge = -1;
    for (int k = 0; k < WATCH_CYCLES; k++) begin
      read_reg(3'd4, status);
      if (!status[6] && busy_low_edge < 0) busy_low_edge = edge_count;
      next_cycle();
    end
    check_log(label, 2);
    check(ratio == second, {label, ": last word held"});
    $display("%s: busy low at edge %0d", label, busy_low_edge);
    check(busy_low_edge == change_edge[1] + HOLD_CYCLES - 1, {label, ": busy until the second word is held"});
  endtask

  initial begin
    logic [7:0] readback;

    // Reset word inside the start wait, repeated once div_clk has been counted
    lead          = 1'b0;
    previous_load = 1'b0;
    reset_and_release();
    read_reg(3'd4, status);
    check(status[6], "busy after reset while the reset word is held");
    busy_low_edge = -1;
    for (int k = 0; k < 2 * HOLD_CYCLES + 10 && busy_low_edge < 0; k++) begin
      next_cycle();
      read_reg(3'd4, status);
      if (!status[6]) busy_low_edge = edge_count;
    end
    check(ratio == 5'd16 && toggle_edge.size() == 2, "reset word 16 with two toggles");
    if (toggle_edge.size() == 2) begin
      $display("reset word: toggles at edges %0d and %0d, busy low at edge %0d",
               toggle_edge[0], toggle_edge[1], busy_low_edge);
      check(toggle_edge[1] - toggle_edge[0] == HOLD_CYCLES, "reset word repeated when its hold ends");
      check(busy_low_edge == toggle_edge[1] + HOLD_CYCLES - 3, "busy clears when the repeat is released");
    end
    foreach (toggle_phase[i])
      check(toggle_phase[i] == PHASE_START, "reset word and its repeat toggled inside the start wait");
    read_reg(3'd0, readback);
    check(readback == 8'd16, "RATIO reads back 16");

    // Writes 2 to 20 cycles apart
    write_pair(2,  5'd15, 5'd16);
    write_pair(5,  5'd12, 5'd10);
    write_pair(10, 5'd31, 5'd8);
    write_pair(20, 5'd13, 5'd14);
    $display("write_gaps_checked = 4");

    // Three writes while busy, the last one wins
    clear_log();
    write_reg(3'd0, 8'd11);
    repeat (3) next_cycle();
    write_reg(3'd0, 8'd12);
    repeat (3) next_cycle();
    write_reg(3'd0, 8'd13);
    repeat (WATCH_CYCLES) next_cycle();
    check_log("three_writes", 2);
    check(words.size() == 2 && words[0] == 11 && words[1] == 13, "three_writes: first and last word issued");

    // Other registers leave the handshake alone
    clear_log();
    write_reg(3'd7, 8'd2);
    write_reg(3'd1, 8'd0);
    repeat (WATCH_CYCLES) next_cycle();
    check(toggle_edge.size() == 0, "no toggle from other registers");

    finish_bench();
  end

endmodule
