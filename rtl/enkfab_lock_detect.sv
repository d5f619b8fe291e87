// ============================================================================
// enkfab_lock_detect.sv   lock from the run lengths of lead
// ============================================================================

module enkfab_lock_detect (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       lead_sampled,
    input  logic       tracking,
    input  logic       freeze,
    input  logic       cal_fail,
    input  logic [9:0] code,
    output logic       lock
);

  // A noiseless loop holds lead for up to about 30 cycles while the
  // sigma-delta pattern of a code near an integer wanders the phase by a few
  // picoseconds, so the run limits are wider than a noisy loop needs. A stuck
  // lead still never locks.
  localparam logic [6:0] LOCK_RUN    = 7'd40;
  localparam logic [6:0] LOSS_RUN    = 7'd80;
  localparam logic [4:0] WINDOW_LAST = 5'd31;
  localparam logic [9:0] CODE_LOW    = 10'd8;
  localparam logic [9:0] CODE_HIGH   = 10'd1015;

  logic       lead_previous;
  logic [6:0] run;
  logic [6:0] run_next;
  logic [4:0] window;
  logic [1:0] changes;
  logic       code_inside;

  assign run_next    = (lead_sampled != lead_previous) ? 7'd1
                     : (run == 7'd127)                 ? run
                     :                                   run + 7'd1;
  assign code_inside = (code >= CODE_LOW) && (code <= CODE_HIGH);

  // Run length of equal leads
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lead_previous <= 1'b0;
      run           <= '0;
    end else begin
      lead_previous <= lead_sampled;
      run           <= run_next;
    end
  end

  // Lock window
  // The window also needs two changes of lead, so that a lead stuck from the
  // start of tracking cannot lock before its run reaches the limit.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock    <= 1'b0;
      window  <= '0;
      changes <= '0;
    end else if (!tracking || freeze || cal_fail || run_next > LOSS_RUN) begin
      lock    <= 1'b0;
      window  <= '0;
      changes <= '0;
    end else if (run_next > LOCK_RUN || !code_inside) begin
      window  <= '0;
      changes <= '0;
    end else begin
      if (window != WINDOW_LAST)            window  <= window + 5'd1;
      if (run_next == 7'd1 && changes != 2'd2) changes <= changes + 2'd1;
      if (window == WINDOW_LAST && (changes == 2'd2 || (changes == 2'd1 && run_next == 7'd1)))
        lock <= 1'b1;
    end
  end

endmodule
