// ============================================================================
// enkfab_band_search.sv   ring band selection
// ============================================================================

module enkfab_band_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       override_en,
    input  logic [2:0] override_band,
    output logic [2:0] band,
    output logic       done
);

  localparam logic [2:0] DEFAULT_BAND = 3'd4;

  // No frequency search yet. The band is the override when enabled, else the
  // middle band, and is held until the next reset.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= DEFAULT_BAND;
      done <= 1'b0;
    end else begin
      done <= start;
      if (start) band <= override_en ? override_band : DEFAULT_BAND;
    end
  end

endmodule
