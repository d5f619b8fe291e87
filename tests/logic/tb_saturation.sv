// ============================================================================
// tb_saturation.sv   DAC code saturates at 1023 without wrapping
// ============================================================================

`timescale 1ns / 1ps

module tb_saturation;

  `include "bench_common.svh"

  localparam int HOLD_CYCLES = 600;
  localparam int WAIT_LIMIT  = 200;

  int         cycle;
  int         wait_count;
  int         highest;
  int         max_fall;
  int         last_below_top;
  int         cal_fail_cycle;
  int         step_fall;
  int         integer_fall;
  int         lowest;
  int         max_rise;
  int         step_rise;
  int         last_above_zero;
  int         integer_rise;
  logic [9:0] integer_part;
  logic [7:0] status;

  initial begin
    lead = 1'b1;
    reset_and_release();

    // The known answers below are for a 2 LSB step, so STEP is set to 1
    // rather than left at its reset value of 2.
    write_reg(3'd7, 8'h01);

    // Manual start from code 1021 in band 5
    write_reg(3'd2, 8'hFD);
    write_reg(3'd3, 8'h03);
    write_reg(3'd1, {3'd5, 5'b00100});

    wait_count = 0;
    while (!pump_en && wait_count < WAIT_LIMIT) begin
      next_cycle();
      wait_count++;
    end
    check(pump_en, "pump_en rises after start");
    check(dac == 10'd1021, "manual start loads the preset code");
    check(band == 3'd5, "manual start takes the override band");
    read_reg(3'd4, status);
    check(status[7] == 1'b1, "manual start goes straight to track");

    // Hold lead high
    highest        = dac;
    max_fall       = 0;
    step_fall      = 0;
    last_below_top = 0;
    cal_fail_cycle = -1;
    integer_fall   = 0;
    integer_part   = dut.integrator.accumulator[17:8];
    for (cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
      int previous;
      previous = dac;
      next_cycle();
      if (highest - int'(dac) > max_fall)  max_fall  = highest - int'(dac);
      if (previous - int'(dac) > step_fall) step_fall = previous - int'(dac);
      if (dac > highest) highest = dac;
      if (dac != 10'd1023) last_below_top = cycle;
      if (cal_fail && cal_fail_cycle < 0) cal_fail_cycle = cycle;
      if (dut.integrator.accumulator[17:8] < integer_part) integer_fall++;
      integer_part = dut.integrator.accumulator[17:8];
    end

    $display("final_code = %0d", dac);
    $display("max_fall = %0d", max_fall);
    $display("step_fall = %0d", step_fall);
    $display("last_below_top = %0d", last_below_top);
    $display("cal_fail_cycle = %0d", cal_fail_cycle);
    $display("integer_fall = %0d", integer_fall);

    // Known answers for a step of 2 LSB from 1021 * 256
    // The sigma-delta dithers the code by one step below the integer part
    // plus carry, so the code may fall by one but never by more.
    check(dac == 10'd1023,        "code ends at 1023");
    check(integer_fall == 0,      "accumulator integer part never falls");
    check(max_fall <= 1,          "code never falls more than the one-code dither");
    check(step_fall <= 1,         "no wrap from 1023 toward 0");
    check(last_below_top == 240,  "code holds 1023 from cycle 241");
    check(cal_fail_cycle == 448,  "cal_fail after 64 cycles at the rail");

    // Manual start from code 2 in band 2, lead held low
    lead = 1'b0;
    reset_and_release();
    write_reg(3'd7, 8'h01);
    write_preset(2);
    write_reg(3'd1, {3'd2, 5'b00100});
    wait_count = 0;
    while (!pump_en && wait_count < WAIT_LIMIT) begin
      next_cycle();
      wait_count++;
    end
    check(dac == 10'd2, "manual start loads code 2");

    lowest          = dac;
    max_rise        = 0;
    step_rise       = 0;
    last_above_zero = 0;
    cal_fail_cycle  = -1;
    integer_rise    = 0;
    integer_part    = dut.integrator.accumulator[17:8];
    for (cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
      int previous;
      previous = dac;
      next_cycle();
      if (int'(dac) - lowest > max_rise)    max_rise  = int'(dac) - lowest;
      if (int'(dac) - previous > step_rise) step_rise = int'(dac) - previous;
      if (dac < lowest) lowest = dac;
      if (dac != 10'd0) last_above_zero = cycle;
      if (cal_fail && cal_fail_cycle < 0) cal_fail_cycle = cycle;
      if (dut.integrator.accumulator[17:8] > integer_part) integer_rise++;
      integer_part = dut.integrator.accumulator[17:8];
    end

    $display("bottom_final_code = %0d", dac);
    $display("bottom_max_rise = %0d", max_rise);
    $display("bottom_last_above_zero = %0d", last_above_zero);
    $display("bottom_cal_fail_cycle = %0d", cal_fail_cycle);
    $display("bottom_integer_rise = %0d", integer_rise);

    // Known answers for a step of 2 LSB from 2 * 256
    check(dac == 10'd0,            "code ends at 0");
    check(integer_rise == 0,       "accumulator integer part never rises");
    check(max_rise <= 1,           "code never rises more than the one-code dither");
    check(step_rise <= 1,          "no wrap from 0 toward 1023");
    check(last_above_zero <= 256,  "code holds 0 once the accumulator reaches it");
    check(cal_fail_cycle == 320,   "cal_fail after 64 cycles at the bottom rail");

    finish_bench();
  end

endmodule
