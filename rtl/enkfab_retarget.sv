// ============================================================================
// enkfab_retarget.sv   band and code scaled to a new ratio
// ============================================================================

module enkfab_retarget (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] band,
    input  logic [9:0] code,
    input  logic [4:0] ratio_old,
    input  logic [4:0] ratio_new,
    output logic       done,
    output logic [2:0] new_band,
    output logic [9:0] new_code
);

  // Currents are in DAC codes, so one Iunit is 569 codes (1024/1.8) and band
  // b adds 3 + b Iunit to the DAC current.
  localparam logic [12:0] IUNIT_CODES = 13'd569;
  localparam logic [17:0] BAND_EDGE   = 18'd228;
  localparam logic [17:0] CODE_MAX    = 18'd1023;

  logic [12:0] current;
  logic [17:0] scaled;
  logic        quotient_done;
  logic [17:0] quotient;
  logic [17:0] band_base;
  logic [17:0] offset;
  logic [2:0]  nearest;

  // Present current times the new ratio
  assign current = 13'({1'b0, band} + 4'd3) * IUNIT_CODES + 13'(code);
  assign scaled  = 18'(current) * 18'(ratio_new);

  enkfab_quotient #(
      .NUMERATOR_BITS   (18),
      .DENOMINATOR_BITS (5)
  ) divide (
      .ref_clk     (ref_clk),
      .rst_n       (rst_n),
      .start       (start),
      .numerator   (scaled),
      .denominator (ratio_old),
      .done        (quotient_done),
      .quotient    (quotient)
  );

  // Band whose mid code is nearest
  // Band k is nearer than band k - 1 from code 228 of band k upwards, which
  // is halfway between the two mid codes.
  always_comb begin
    nearest = '0;
    for (int k = 1; k < 8; k++)
      if (quotient >= 18'(k + 3) * 18'(IUNIT_CODES) + BAND_EDGE) nearest = 3'(k);
    band_base = 18'({1'b0, nearest} + 4'd3) * 18'(IUNIT_CODES);
    offset    = quotient - band_base;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      done     <= 1'b0;
      new_band <= '0;
      new_code <= '0;
    end else begin
      done <= quotient_done;
      if (quotient_done) begin
        new_band <= nearest;
        if (quotient < band_base)     new_code <= '0;
        else if (offset > CODE_MAX)   new_code <= CODE_MAX[9:0];
        else                          new_code <= offset[9:0];
      end
    end
  end

endmodule
