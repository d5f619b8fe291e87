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

  // A noiseless loop limit-cycles with runs of up to about 11 equal leads,
  // so a lock run limit of 16 still locks there, while a stuck lead cannot.
  localparam logic [5:0] LOCK_RUN    = 6'd16;
  localparam logic [5:0] LOSS_RUN    = 6'd48;
  localparam logic [4:0] WINDOW_LAST = 5'd31;
  localparam logic [9:0] CODE_LOW    = 10'd8;
  localparam logic [9:0] CODE_HIGH   = 10'd1015;

  logic       lead_previous;
  logic [5:0] run;
  logic [5:0] run_next;
  logic [4:0] window;
  logic       code_inside;

  assign run_next    = (lead_sampled != lead_previous) ? 6'd1
                     : (run == 6'd63)                  ? run
                     :                                   run + 6'd1;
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
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock   <= 1'b0;
      window <= '0;
    end else if (!tracking || freeze || cal_fail || run_next > LOSS_RUN) begin
      lock   <= 1'b0;
      window <= '0;
    end else if (run_next > LOCK_RUN || !code_inside) begin
      window <= '0;
    end else if (window == WINDOW_LAST) begin
      lock   <= 1'b1;
    end else begin
      window <= window + 5'd1;
    end
  end

endmodule
