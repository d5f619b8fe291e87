// ============================================================================
// enkfab_lock_detect.sv   lock from a steady DAC code window
// ============================================================================

module enkfab_lock_detect (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic [9:0] dac,
    output logic       lock
);

  localparam logic [10:0] WINDOW_HALF = 11'd2;
  localparam logic [4:0]  WINDOW_LAST = 5'd31;

  logic [9:0] window_code;
  logic [4:0] window_count;
  logic       outside;

  assign outside = ({1'b0, dac} > {1'b0, window_code} + WINDOW_HALF)
                || ({1'b0, dac} + WINDOW_HALF < {1'b0, window_code});

  // Each 32-cycle window restarts from the present code. A code that leaves
  // the window clears lock at once, a full window inside it sets lock.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      window_code  <= '0;
      window_count <= '0;
    end else if (!tracking || outside) begin
      lock         <= 1'b0;
      window_code  <= dac;
      window_count <= '0;
    end else if (window_count == WINDOW_LAST) begin
      lock         <= 1'b1;
      window_code  <= dac;
      window_count <= '0;
    end else begin
      window_count <= window_count + 5'd1;
    end
  end

endmodule
