// ============================================================================
// tb_ratio.sv   ratio word and ratio_load toggle handshake
// ============================================================================

`timescale 1ns / 1ps

module tb_ratio;

  `include "bench_common.svh"

  localparam int WATCH_CYCLES = 30;

  logic [7:0] readback;
  int         edge_count = 0;
  int         toggle_count;
  int         toggle_edge;
  int         ratio_edge;
  logic       previous_load;
  logic [4:0] previous_ratio;

  // Edge log
  always @(posedge ref_clk) begin
    edge_count++;
    #0.5;
    if (ratio_load !== previous_load) begin
      toggle_count++;
      toggle_edge = edge_count;
    end
    if (ratio !== previous_ratio) ratio_edge = edge_count;
    previous_load  = ratio_load;
    previous_ratio = ratio;
  end

  task automatic clear_log();
    toggle_count   = 0;
    toggle_edge    = -1;
    ratio_edge     = -1;
    previous_load  = ratio_load;
    previous_ratio = ratio;
  endtask

  task automatic write_and_watch(input logic [4:0] value, input string label);
    clear_log();
    write_reg(3'd0, {3'd0, value});
    repeat (WATCH_CYCLES) next_cycle();
    $display("%s: ratio = %0d, ratio_edge = %0d, toggle_edge = %0d, toggles = %0d",
             label, ratio, ratio_edge, toggle_edge, toggle_count);
    check(ratio == value, {label, ": ratio output holds the written word"});
    check(toggle_count == 1, {label, ": ratio_load toggles exactly once"});
    check(toggle_edge == ratio_edge + 2, {label, ": toggle two cycles after the bits"});
  endtask

  initial begin
    reset_and_release();
    check(ratio == 5'd16, "ratio 16 from reset");
    check(ratio_load == 1'b0, "ratio_load 0 from reset");
    read_reg(3'd0, readback);
    check(readback == 8'd16, "RATIO reads back 16");

    write_and_watch(5'd12, "write_12");
    check(ratio_load == 1'b1, "first toggle leaves ratio_load high");
    read_reg(3'd0, readback);
    check(readback == 8'd12, "RATIO reads back 12");

    write_and_watch(5'd10, "write_10");
    check(ratio_load == 1'b0, "second toggle returns ratio_load low");

    // Back to back writes give one toggle after the last one
    clear_log();
    write_reg(3'd0, 8'd14);
    write_reg(3'd0, 8'd15);
    repeat (WATCH_CYCLES) next_cycle();
    $display("back_to_back: ratio = %0d, ratio_edge = %0d, toggle_edge = %0d, toggles = %0d",
             ratio, ratio_edge, toggle_edge, toggle_count);
    check(ratio == 5'd15, "back_to_back: last word held");
    check(toggle_count == 1, "back_to_back: one toggle");
    check(toggle_edge == ratio_edge + 2, "back_to_back: toggle two cycles after the last bits");

    // Other registers leave the handshake alone
    clear_log();
    write_reg(3'd7, 8'd2);
    write_reg(3'd1, 8'd0);
    repeat (WATCH_CYCLES) next_cycle();
    check(toggle_count == 0, "no toggle from other registers");

    finish_bench();
  end

endmodule
