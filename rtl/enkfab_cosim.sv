// ============================================================================
// enkfab_cosim.sv   d_cosim wrapper with one input and one output vector
// ============================================================================

module enkfab_cosim (
    input  logic [15:0] din,
    output logic [33:0] dout
);

  enkfab_logic logic_core (
      .ref_clk    (din[0]),
      .div_clk    (din[1]),
      .rst_n      (din[2]),
      .lead       (din[3]),
      .reg_we     (din[4]),
      .reg_addr   (din[7:5]),
      .reg_wdata  (din[15:8]),
      .dac        (dout[9:0]),
      .band       (dout[12:10]),
      .ratio      (dout[17:13]),
      .ratio_load (dout[18]),
      .pump_en    (dout[19]),
      .bias_en    (dout[20]),
      .bias_fast  (dout[21]),
      .sel_ring   (dout[22]),
      .lock       (dout[23]),
      .lor        (dout[24]),
      .cal_fail   (dout[25]),
      .reg_rdata  (dout[33:26])
  );

endmodule
