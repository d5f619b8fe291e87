// ============================================================================
// enkfab_quotient.sv   sequential unsigned divider
// ============================================================================

module enkfab_quotient #(
    parameter int NUMERATOR_BITS   = 18,
    parameter int DENOMINATOR_BITS = 9
) (
    input  logic                        ref_clk,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic                        done,
    output logic [NUMERATOR_BITS-1:0]   quotient
);

  localparam int COUNT_BITS = $clog2(NUMERATOR_BITS + 1);
  localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(NUMERATOR_BITS - 1);

  logic [DENOMINATOR_BITS-1:0] divisor;
  logic [DENOMINATOR_BITS-1:0] remainder;
  logic [DENOMINATOR_BITS:0]   trial;
  logic [DENOMINATOR_BITS-1:0] reduced;
  logic [COUNT_BITS-1:0]       bit_count;
  logic                        running;

  // Restoring division, one quotient bit a cycle
  // A zero denominator gives an all-ones quotient.
  assign trial   = {remainder, quotient[NUMERATOR_BITS-1]};
  assign reduced = trial[DENOMINATOR_BITS-1:0] - divisor;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
      bit_count <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        divisor   <= denominator;
        remainder <= '0;
        quotient  <= numerator;
        bit_count <= '0;
        running   <= 1'b1;
      end else if (running) begin
        if (trial >= {1'b0, divisor}) begin
          remainder <= reduced;
          quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
        end else begin
          remainder <= trial[DENOMINATOR_BITS-1:0];
          quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
        end
        bit_count <= bit_count + COUNT_BITS'(1);
        if (bit_count == LAST) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
