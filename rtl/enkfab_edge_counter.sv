// ============================================================================
// enkfab_edge_counter.sv   divided clock edge count for the band search
// ============================================================================

module enkfab_edge_counter (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [8:0] edges
);

  logic       div_rst_n;
  logic [8:0] count;
  logic [8:0] count_next;
  logic [8:0] gray;
  logic [8:0] gray_meta;
  logic [8:0] gray_sync;
  logic [8:0] binary;

  enkfab_reset_sync div_reset (
      .clk        (div_clk),
      .rst_n      (rst_n),
      .sync_rst_n (div_rst_n)
  );

  // Free-running count on div_clk
  // The count crosses to ref_clk as a registered Gray code rather than
  // through a handshake, because div_clk runs up to about three times the
  // reference during the search and a handshake would miss edges. Only one
  // bit moves per edge, so a sample is always the count before or after it.
  assign count_next = count + 9'd1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // Synchroniser into the reference domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      edges     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      edges     <= binary;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < 9; i++) binary[i] = ^(gray_sync >> i);
  end

endmodule
