// ============================================================================
// tb_reset.sv   outputs defined during and after reset
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

  `include "bench_common.svh"

  wire [33:0] all_outputs = {reg_rdata, band, dac, ratio, ratio_load, pump_en, bias_en,
                             bias_fast, sel_ring, lock, lor, cal_fail};

  function automatic int count_unknowns(input logic [33:0] bits);
    int count = 0;
    for (int i = 0; i < 34; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  localparam int RUN_CYCLES = 500;

  int unknowns_before;
  int unknowns_in_reset;
  int unknowns_after;
  int address;
  int fast_cycles;
  int pump_cycle;
  int pump_band;
  int pump_code;

  initial begin
    clock_run = 1'b0;
    rst_n     = 1'b1;
    #5;
    unknowns_before = count_unknowns(all_outputs);

    // Asynchronous reset with the clock stopped
    rst_n = 1'b0;
    #1;
    unknowns_in_reset = count_unknowns(all_outputs);

    // Release and run
    clock_run = 1'b1;
    repeat (3) next_cycle();
    rst_n          = 1'b1;
    unknowns_after = 0;
    fast_cycles    = 0;
    pump_cycle     = -1;
    for (int k = 0; k < RUN_CYCLES; k++) begin
      next_cycle();
      fast_cycles += bias_fast;
      if (pump_en && pump_cycle < 0) begin
        pump_cycle  = k + 1;
        pump_band   = band;
        pump_code   = dac;
      end
      unknowns_after += count_unknowns(all_outputs);
      if (k == 8) begin
        for (address = 0; address < 8; address++) begin
          reg_addr = address[2:0];
          #0.1;
          unknowns_after += count_unknowns(all_outputs);
        end
        reg_addr = 3'd0;

        // Reset values
        check(band == 3'd4,       "band resets to 4");
        check(dac == 10'd512,     "dac resets to 512");
        check(ratio == 5'd16,     "ratio resets to 16");
        check(ratio_load == 1'b1, "reset ratio toggled once in the start wait");
        check(bias_en == 1'b1,    "bias_en high after reset");
        check(bias_fast == 1'b1,  "bias_fast high in start");
        check(pump_en == 1'b0,    "pump_en low in start");
        check(sel_ring == 1'b0,   "sel_ring low in start");
      end
    end
    $display("bias_fast_cycles = %0d", fast_cycles);
    $display("pump_cycle = %0d", pump_cycle);
    // The fixed divided rate gives 64 edges in every window, so the search
    // keeps band 7 and recounts it at code 1023.
    check(pump_band == 7 && pump_code == 227, "search on a divided clock at the reference keeps band 7 at code 227");
    check(!cal_fail, "no cal_fail with 64 edges at band 7");
    check(fast_cycles == pump_cycle - 1, "bias_fast high until the band is chosen");
    check(bias_en, "bias_en high after start");
    check(pump_en, "pump_en high after start");

    $display("unknowns_before_reset = %0d", unknowns_before);
    $display("reset_unknowns = %0d", unknowns_in_reset + unknowns_after);
    check(unknowns_before > 0, "outputs unknown before reset, so the count can see X");
    check(unknowns_in_reset + unknowns_after == 0, "no unknown output after reset");
    finish_bench();
  end

endmodule
