// ============================================================================
// enkfab_integrator.sv   bang-bang accumulator and sigma-delta DAC code
// ============================================================================

module enkfab_integrator (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       lead,
    input  logic       enable,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic [3:0] step_shift,
    output logic [9:0] dac,
    output logic       cal_fail
);

  localparam int          ACC_BITS  = 18;
  localparam logic [17:0] ACC_MAX   = '1;
  localparam logic [17:0] ACC_RESET = {10'd512, 8'd0};
  localparam logic [9:0]  CODE_MAX  = 10'd1023;
  localparam logic [5:0]  RAIL_LAST = 6'd63;

  logic                lead_sampled;
  logic [ACC_BITS-1:0] accumulator;
  logic [ACC_BITS-1:0] accumulator_next;
  logic [7:0]          residue;
  logic [8:0]          residue_sum;
  logic [10:0]         code_sum;
  logic [9:0]          code_next;
  logic [ACC_BITS:0]   step;
  logic [ACC_BITS:0]   raised;
  logic [ACC_BITS:0]   lowered;
  logic [5:0]          rail_count;
  logic                at_rail;

  // Lead sample
  // Sample on the falling edge so the retimer has half a reference period to
  // resolve a metastable decision before the accumulator uses it.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) lead_sampled <= 1'b0;
    else        lead_sampled <= lead;
  end

  // Step and clamp
  always_comb begin
    step    = (ACC_BITS + 1)'(1) << step_shift;
    raised  = {1'b0, accumulator} + step;
    lowered = {1'b0, accumulator} - step;

    if (load)              accumulator_next = {load_code, 8'd0};
    else if (!enable)      accumulator_next = accumulator;
    else if (lead_sampled) accumulator_next = raised[ACC_BITS]  ? ACC_MAX : raised[ACC_BITS-1:0];
    else                   accumulator_next = lowered[ACC_BITS] ? '0      : lowered[ACC_BITS-1:0];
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

  // Rail detection
  assign at_rail = enable && !load && (accumulator == ACC_MAX || accumulator == '0);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rail_count <= '0;
      cal_fail   <= 1'b0;
    end else if (!at_rail) begin
      rail_count <= '0;
    end else if (rail_count == RAIL_LAST) begin
      cal_fail   <= 1'b1;
    end else begin
      rail_count <= rail_count + 6'd1;
    end
  end

endmodule
