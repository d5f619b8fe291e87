// ============================================================================
// tb_search.sv   band search on a behavioural divided clock
// ============================================================================

`timescale 1ns / 1ps

module tb_search;

  `include "bench_common.svh"

  localparam int START_LIMIT  = 80;
  localparam int SEARCH_LIMIT = 900;

  int   search_cycles;
  int   wait_cycles;
  int   count_low;
  int   count_high;
  int   expected_code;
  bit   lor_seen;
  bit   pump_seen;

  always @(posedge ref_clk) begin
    if (lor) lor_seen = 1'b1;
    if (pump_en && dut.sequencer.phase == PHASE_SEARCH) pump_seen = 1'b1;
  end

  // Proportional ring whose divided rate is mid_rate at the mid code of band 0
  task automatic set_ring(input real mid_rate);
    div_mode = DIV_TABLE;
    for (int b = 0; b < 8; b++)
      band_rate[b] = mid_rate * current_units(b[2:0], 227.0) / current_units(3'd0, 512.0);
  endtask

  task automatic set_table(input real c0, c1, c2, c3, c4, c5, c6, c7);
    div_mode     = DIV_TABLE;
    band_rate[0] = c0 / 64.0;
    band_rate[1] = c1 / 64.0;
    band_rate[2] = c2 / 64.0;
    band_rate[3] = c3 / 64.0;
    band_rate[4] = c4 / 64.0;
    band_rate[5] = c5 / 64.0;
    band_rate[6] = c6 / 64.0;
    band_rate[7] = c7 / 64.0;
  endtask

  // Edges the table gives at a band and code over 64 reference cycles
  function automatic real table_count(input int band_value, input real code_value);
    return 64.0 * band_rate[band_value] * current_units(band_value[2:0], code_value)
         / current_units(band_value[2:0], 227.0);
  endfunction

  task automatic run_search(input string label);
    lor_seen  = 1'b0;
    pump_seen = 1'b0;
    reset_and_release();
    wait_phase(PHASE_SEARCH, START_LIMIT, wait_cycles);
    check(dut.sequencer.phase == PHASE_SEARCH, {label, ": search starts after the start wait"});
    wait_phase(PHASE_SETTLE, SEARCH_LIMIT, search_cycles);
    check(dut.sequencer.phase == PHASE_SETTLE, {label, ": search ends"});
    check(!pump_seen, {label, ": pump held off through the search"});
    count_low  = dut.band_search.count_low;
    count_high = dut.band_search.count_high;
    $display("%s: band %0d, code %0d, cal_fail %0d, counts %0d %0d, recount %0d, cycles %0d",
             label, band, dac, cal_fail, count_low, count_high, dut.band_search.recount,
             search_cycles);
  endtask

  // Checks a count against the table within one edge
  task automatic check_count(input string label, input int counted, input int band_value,
                             input real code_value);
    real expected;
    expected = table_count(band_value, code_value);
    check(counted >= $floor(expected) - 1 && counted <= $ceil(expected) + 1,
          $sformatf("%s: count %0d against %0.1f at band %0d code %0.0f", label, counted,
                    expected, band_value, code_value));
  endtask

  initial begin
    lead = 1'b1;

    // Band 5 from three steps
    set_table(40.5, 44.5, 49.5, 54.5, 58.5, 62.5, 69.5, 75.5);
    run_search("band_5");
    expected_code = 227 + (64 - count_low) * 569 / (count_high - count_low);
    check(band == 3'd5 && !cal_fail, "band_5: band 5 chosen");
    check(int'(dac) == expected_code, "band_5: code interpolated between bands 5 and 6");
    check_count("band_5", count_low, 5, 227.0);
    check_count("band_5", count_high, 6, 227.0);
    check(!dut.band_search.recount, "band_5: no recount");
    $display("search_cycles = %0d", search_cycles);
    $display("band_5_code = %0d", dac);

    // Band 2, last step dropped
    set_table(50.5, 57.5, 63.5, 66.5, 72.5, 78.5, 85.5, 90.5);
    run_search("band_2");
    expected_code = 227 + (64 - count_low) * 569 / (count_high - count_low);
    check(band == 3'd2 && !cal_fail, "band_2: band 2 chosen");
    check(int'(dac) == expected_code, "band_2: code interpolated between bands 2 and 3");
    check_count("band_2", count_low, 2, 227.0);
    check_count("band_2", count_high, 3, 227.0);

    // Band 0 mid 19% above target, code 0 below it
    set_ring(1.19);
    run_search("band_0_recount");
    expected_code = (64 - count_low) * 796 / (count_high - count_low);
    check(band == 3'd0 && !cal_fail, "band_0_recount: band 0 without cal_fail");
    check(dut.band_search.recount, "band_0_recount: band 0 recounted");
    check(int'(dac) == expected_code, "band_0_recount: code between code 0 and band 1");
    check_count("band_0_recount", count_low, 0, 0.0);
    check_count("band_0_recount", count_high, 1, 227.0);
    $display("recount_cycles = %0d", search_cycles);

    // Band 7 low at code 227, reached at code 1023
    set_ring(3.9 / 11.0);
    run_search("band_7_recount");
    expected_code = 227 + (64 - count_low) * 796 / (count_high - count_low);
    check(band == 3'd7 && !cal_fail, "band_7_recount: band 7 without cal_fail");
    check(dut.band_search.recount, "band_7_recount: band 7 recounted");
    check(int'(dac) == expected_code, "band_7_recount: code between code 227 and 1023");
    check_count("band_7_recount", count_low, 7, 227.0);
    check_count("band_7_recount", count_high, 7, 1023.0);

    // Request above every band (31 x 50 MHz against a 1133 MHz top)
    set_ring(3.9 / (11.8 * 1550.0 / 1133.0));
    run_search("above_range");
    check(band == 3'd7 && dac == 10'd1023, "above_range: nearest band 7 at code 1023");
    check(cal_fail, "above_range: cal_fail raised");
    repeat (100) next_cycle();
    check(!lock, "above_range: no lock with cal_fail");

    // Request below every band
    set_ring(3.9 / 2.4);
    run_search("below_range");
    check(band == 3'd0 && dac == 10'd0, "below_range: nearest band 0 at code 0");
    check(cal_fail, "below_range: cal_fail raised");
    $display("out_of_range_fails = %0d", cal_fail);

    // Reference dropout in the third window restarts the search
    set_table(40.5, 44.5, 49.5, 54.5, 58.5, 62.5, 69.5, 75.5);
    fork
      run_search("dropout");
      begin
        wait (dut.sequencer.phase == PHASE_SEARCH);
        repeat (2 * 72 + 8 + 20) @(posedge ref_clk);
        #3;
        ref_run = 1'b0;
        #300;
        ref_run = 1'b1;
      end
    join
    check(lor_seen, "dropout: lor raised during the search");
    check(!lor, "dropout: lor cleared after the reference returned");
    check(band == 3'd5 && !cal_fail, "dropout: band 5 chosen after the restart");
    check(search_cycles >= 2 * 72 + 28 + 236, "dropout: search restarted");
    $display("dropout_cycles = %0d", search_cycles);

    // Ratio word issued during the search restarts it
    ref_run = 1'b1;
    fork
      run_search("ratio_write");
      begin
        wait (dut.sequencer.phase == PHASE_SEARCH);
        repeat (100) next_cycle();
        write_reg(3'd0, 8'd15);
      end
    join
    check(band == 3'd5, "ratio_write: band 5 chosen after the restart");
    check(search_cycles >= 100 + 236, "ratio_write: search restarted by the ratio word");
    $display("ratio_restart_cycles = %0d", search_cycles);

    finish_bench();
  end

endmodule
