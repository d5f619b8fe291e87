// ============================================================================
// enkfab_watchdog.sv   loss of reference detector on div_clk
// ============================================================================

module enkfab_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic rst_n,
    input  logic armed,
    input  logic searching,
    output logic lor
);

  localparam logic [2:0] TRACK_LIMIT  = 3'd2;
  localparam logic [2:0] SEARCH_LIMIT = 3'd5;

  logic       div_rst_n;
  logic [1:0] reference_count;
  logic [1:0] sample_meta;
  logic [1:0] sample;
  logic [1:0] sample_previous;
  logic [1:0] armed_sync;
  logic [1:0] search_sync;
  logic [2:0] unchanged;
  logic [2:0] unchanged_next;
  logic [2:0] limit;

  // Two-bit Gray count of reference edges
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) reference_count <= '0;
    else            reference_count <= {reference_count[0], ~reference_count[1]};
  end

  enkfab_reset_sync div_reset (
      .clk        (div_clk),
      .rst_n      (rst_n),
      .sync_rst_n (div_rst_n)
  );

  // Samples on the falling edge of div_clk
  // In lock the rising edges of div_clk and ref_clk are aligned, so sampling
  // half a divided period later keeps the count away from its own edge.
  assign unchanged_next = (unchanged == 3'd7) ? unchanged : unchanged + 3'd1;
  assign limit          = search_sync[1] ? SEARCH_LIMIT : TRACK_LIMIT;

  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      sample_meta     <= '0;
      sample          <= '0;
      sample_previous <= '0;
      armed_sync      <= '0;
      search_sync     <= '0;
      unchanged       <= '0;
      lor             <= 1'b0;
    end else begin
      sample_meta     <= reference_count;
      sample          <= sample_meta;
      sample_previous <= sample;
      armed_sync      <= {armed_sync[0], armed};
      search_sync     <= {search_sync[0], searching};

      if (!armed_sync[1] || sample != sample_previous) begin
        unchanged <= '0;
        lor       <= 1'b0;
      end else begin
        unchanged <= unchanged_next;
        lor       <= unchanged_next >= limit;
      end
    end
  end

endmodule
