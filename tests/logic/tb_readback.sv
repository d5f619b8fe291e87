// ============================================================================
// tb_readback.sv   code readback while the code dithers at 511 and 512
// ============================================================================

`timescale 1ns / 1ps

module tb_readback;

  `include "bench_common.svh"

  localparam int READS = 200;

  int         cycles;
  int         torn;
  int         values_511;
  int         values_512;
  int         value;
  logic [7:0] low_byte;
  logic [7:0] high_byte;

  initial begin
    // Manual start at code 511 with a one-code step, lead alternating, so the
    // integer part changes on every cycle between 511 and 512.
    reset_and_release();
    write_preset(511);
    write_reg(3'd7, 8'd8);
    write_reg(3'd1, {3'd4, 5'b00100});
    wait_phase(PHASE_TRACK, 200, cycles);
    fork
      forever begin
        lead = ~lead;
        next_cycle();
      end
    join_none

    torn       = 0;
    values_511 = 0;
    values_512 = 0;
    for (int k = 0; k < READS; k++) begin
      // low byte, a gap of k mod 4 cycles, then the high byte
      reg_addr = 3'd5;
      next_cycle();
      low_byte = reg_rdata;
      repeat (k % 4) next_cycle();
      reg_addr  = 3'd6;
      #0.1;
      high_byte = reg_rdata;
      reg_addr  = 3'd0;
      next_cycle();
      value = {high_byte[1:0], low_byte};
      if (value == 511)      values_511++;
      else if (value == 512) values_512++;
      else                   torn++;
    end
    disable fork;

    $display("torn_reads = %0d", torn);
    $display("reads_511 = %0d", values_511);
    $display("reads_512 = %0d", values_512);
    check(torn == 0, "no torn code read");
    check(values_511 > 20 && values_512 > 20, "reads see both 511 and 512");

    finish_bench();
  end

endmodule
