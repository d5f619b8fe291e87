// ============================================================================
// enkfab_integrator.sv   bang-bang accumulator and sigma-delta DAC code
// ============================================================================

module enkfab_integrator (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       lead,
    input  logic       enable,
    input  logic       freeze,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic       iunit_add,
    input  logic       iunit_subtract,
    input  logic [3:0] step_shift,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       at_top,
    output logic       at_bottom,
    output logic       lead_sampled
);

  localparam int          ACC_BITS   = 18;
  localparam logic [17:0] ACC_MAX    = '1;
  localparam logic [17:0] ACC_RESET  = {10'd512, 8'd0};
  localparam logic [18:0] IUNIT_STEP = {1'b0, 10'd569, 8'd0};
  localparam logic [9:0]  CODE_MAX   = 10'd1023;

  logic [ACC_BITS-1:0] accumulator;
  logic [ACC_BITS-1:0] accumulator_next;
  logic [7:0]          residue;
  logic [8:0]          residue_sum;
  logic [10:0]         code_sum;
  logic [9:0]          code_next;
  logic [ACC_BITS:0]   step;
  logic [ACC_BITS:0]   raised;
  logic [ACC_BITS:0]   lowered;
  logic [ACC_BITS:0]   shifted_up;
  logic [ACC_BITS:0]   shifted_down;

  // Lead sample
  // Sample on the falling edge so the retimer has half a reference period to
  // resolve a metastable decision before the accumulator uses it.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) lead_sampled <= 1'b0;
    else        lead_sampled <= lead;
  end

  // Step, band shift and clamps
  always_comb begin
    step         = (ACC_BITS + 1)'(1) << step_shift;
    raised       = {1'b0, accumulator} + step;
    lowered      = {1'b0, accumulator} - step;
    shifted_up   = {1'b0, accumulator} + IUNIT_STEP;
    shifted_down = {1'b0, accumulator} - IUNIT_STEP;

    if (load)                 accumulator_next = {load_code, 8'd0};
    else if (iunit_add)       accumulator_next = shifted_up[ACC_BITS]   ? ACC_MAX : shifted_up[ACC_BITS-1:0];
    else if (iunit_subtract)  accumulator_next = shifted_down[ACC_BITS] ? '0      : shifted_down[ACC_BITS-1:0];
    else if (!enable || freeze) accumulator_next = accumulator;
    else if (lead_sampled)    accumulator_next = raised[ACC_BITS]       ? ACC_MAX : raised[ACC_BITS-1:0];
    else                      accumulator_next = lowered[ACC_BITS]      ? '0      : lowered[ACC_BITS-1:0];
  end

  // Sigma-delta on the fraction
  // The carry is added with an 11-bit sum and saturated, so a carry out of
  // code 1023 cannot wrap the DAC to code 0.
  always_comb begin
    residue_sum = {1'b0, residue} + {1'b0, accumulator_next[7:0]};
    code_sum    = {1'b0, accumulator_next[ACC_BITS-1:8]} + {10'd0, residue_sum[8]};
    code_next   = (code_sum > {1'b0, CODE_MAX}) ? CODE_MAX : code_sum[9:0];
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= ACC_RESET;
      residue     <= '0;
      dac         <= ACC_RESET[ACC_BITS-1:8];
    end else begin
      accumulator <= accumulator_next;
      residue     <= residue_sum[7:0];
      dac         <= code_next;
    end
  end

  // Rails
  assign code      = accumulator[ACC_BITS-1:8];
  assign at_top    = (accumulator == ACC_MAX);
  assign at_bottom = (accumulator == '0);

endmodule
