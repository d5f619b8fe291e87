// ============================================================================
// enkfab_logic.sv   digital integral path and loop control
// ============================================================================

module enkfab_logic (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       lead,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [9:0] dac,
    output logic [4:0] ratio,
    output logic       ratio_load,
    output logic       pump_en,
    output logic       bias_en,
    output logic       bias_fast,
    output logic       sel_ring,
    output logic       lock,
    output logic       lor,
    output logic       cal_fail
);

  logic       ref_rst_n;
  logic       band_override_en;
  logic       preset_en;
  logic       manual;
  logic [2:0] band_override;
  logic [9:0] preset_code;
  logic [3:0] track_shift;
  logic [1:0] phase;
  logic       search_start;
  logic       search_done;
  logic       integrate;
  logic       load;
  logic [9:0] load_code;
  logic [3:0] step_shift;
  logic       tracking;

  // Reset
  enkfab_reset_sync ref_reset (
      .clk        (ref_clk),
      .rst_n      (rst_n),
      .sync_rst_n (ref_rst_n)
  );

  // Registers
  enkfab_regs regs (
      .ref_clk          (ref_clk),
      .rst_n            (ref_rst_n),
      .reg_addr         (reg_addr),
      .reg_wdata        (reg_wdata),
      .reg_we           (reg_we),
      .reg_rdata        (reg_rdata),
      .lock             (lock),
      .lor              (lor),
      .cal_fail         (cal_fail),
      .band             (band),
      .phase            (phase),
      .dac              (dac),
      .ratio            (ratio),
      .ratio_load       (ratio_load),
      .band_override_en (band_override_en),
      .preset_en        (preset_en),
      .manual           (manual),
      .band_override    (band_override),
      .preset_code      (preset_code),
      .step_shift       (track_shift)
  );

  // Sequencer
  enkfab_sequencer sequencer (
      .ref_clk      (ref_clk),
      .rst_n        (ref_rst_n),
      .manual       (manual),
      .preset_en    (preset_en),
      .preset_code  (preset_code),
      .track_shift  (track_shift),
      .search_done  (search_done),
      .phase        (phase),
      .bias_en      (bias_en),
      .bias_fast    (bias_fast),
      .pump_en      (pump_en),
      .search_start (search_start),
      .integrate    (integrate),
      .load         (load),
      .load_code    (load_code),
      .step_shift   (step_shift),
      .tracking     (tracking)
  );

  // Band search
  // In manual mode the band and the code follow their registers through the
  // start wait, so the ring already runs near its target when the pump starts.
  enkfab_band_search band_search (
      .ref_clk       (ref_clk),
      .rst_n         (ref_rst_n),
      .start         (search_start || (manual && phase == 2'd0)),
      .override_en   (band_override_en || manual),
      .override_band (band_override),
      .band          (band),
      .done          (search_done)
  );

  // Integrator
  enkfab_integrator integrator (
      .ref_clk    (ref_clk),
      .rst_n      (ref_rst_n),
      .lead       (lead),
      .enable     (integrate),
      .load       (load),
      .load_code  (load_code),
      .step_shift (step_shift),
      .dac        (dac),
      .cal_fail   (cal_fail)
  );

  // Lock and clock select
  enkfab_lock_detect lock_detect (
      .ref_clk  (ref_clk),
      .rst_n    (ref_rst_n),
      .tracking (tracking),
      .dac      (dac),
      .lock     (lock)
  );

  assign sel_ring = lock;

  // Watchdog
  enkfab_watchdog watchdog (
      .div_clk (div_clk),
      .rst_n   (rst_n),
      .lor     (lor)
  );

endmodule
