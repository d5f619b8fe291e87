// ============================================================================
// enkfab_watchdog.sv   loss of ring clock detector
// ============================================================================

module enkfab_watchdog (
    input  logic div_clk,
    input  logic rst_n,
    output logic lor
);

  // Not implemented yet. lor stays low, and the ports are kept so the top
  // level does not change when the detector is added.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_inputs;
  assign unused_inputs = div_clk ^ rst_n;
  /* verilator lint_on UNUSEDSIGNAL */

  assign lor = 1'b0;

endmodule
