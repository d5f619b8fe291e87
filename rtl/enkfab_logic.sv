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
  logic       warm_en;
  logic [2:0] band_override;
  logic [9:0] preset_code;
  logic [3:0] track_shift;
  logic       ratio_issue;
  logic       ratio_repeat;
  logic [4:0] ratio_next;
  logic       tracking;
  logic       holding;
  logic       mark;
  logic       centre;
  logic       armed;
  logic       searching;
  logic       pump_on;
  logic [1:0] lor_hold;
  logic       lor_flag;
  logic [1:0] lor_sync;
  logic       freeze_set;
  logic       freeze;
  logic       lock_held;

  logic       search_start;
  logic       search_restart;
  logic       search_active;
  logic [2:0] search_band;
  logic [9:0] search_code;
  logic       search_done;
  logic [2:0] search_result;
  logic [9:0] search_start_code;
  logic       search_fail;
  logic [8:0] edges;
  logic       div_counting;

  logic       retarget_start;
  logic [2:0] scale_band;
  logic [9:0] scale_code;
  logic       retarget_done;
  logic [2:0] retarget_band;
  logic [9:0] retarget_code;

  logic       integrate;
  logic       load;
  logic [9:0] load_code;
  logic       iunit_add;
  logic       iunit_subtract;
  logic [3:0] step_shift;
  logic [9:0] code;
  logic       at_top;
  logic       at_bottom;
  logic       lead_sampled;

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
      .tracking         (tracking),
      .code             (code),
      .div_counting     (div_counting),
      .ratio            (ratio),
      .ratio_load       (ratio_load),
      .ratio_issue      (ratio_issue),
      .ratio_repeat     (ratio_repeat),
      .ratio_next       (ratio_next),
      .band_override_en (band_override_en),
      .preset_en        (preset_en),
      .manual           (manual),
      .warm_en          (warm_en),
      .band_override    (band_override),
      .preset_code      (preset_code),
      .step_shift       (track_shift)
  );

  // Sequencer
  enkfab_sequencer sequencer (
      .ref_clk           (ref_clk),
      .rst_n             (ref_rst_n),
      .manual            (manual),
      .override_en       (band_override_en),
      .preset_en         (preset_en),
      .warm_en           (warm_en),
      .override_band     (band_override),
      .preset_code       (preset_code),
      .track_shift       (track_shift),
      .freeze            (freeze),
      .lead_sampled      (lead_sampled),
      .code              (code),
      .at_top            (at_top),
      .at_bottom         (at_bottom),
      .ratio_issue       (ratio_issue),
      .ratio_repeat      (ratio_repeat),
      .ratio_old         (ratio),
      .ratio_new         (ratio_next),
      .search_active     (search_active),
      .search_band       (search_band),
      .search_code       (search_code),
      .search_done       (search_done),
      .search_result     (search_result),
      .search_start_code (search_start_code),
      .search_fail       (search_fail),
      .retarget_done     (retarget_done),
      .retarget_band     (retarget_band),
      .retarget_code     (retarget_code),
      .band              (band),
      .bias_en           (bias_en),
      .bias_fast         (bias_fast),
      .pump_on           (pump_on),
      .search_start      (search_start),
      .search_restart    (search_restart),
      .retarget_start    (retarget_start),
      .scale_band        (scale_band),
      .scale_code        (scale_code),
      .integrate         (integrate),
      .load              (load),
      .load_code         (load_code),
      .iunit_add         (iunit_add),
      .iunit_subtract    (iunit_subtract),
      .mark              (mark),
      .centre            (centre),
      .step_shift        (step_shift),
      .tracking          (tracking),
      .holding           (holding),
      .armed             (armed),
      .searching         (searching),
      .cal_fail          (cal_fail)
  );

  // Band search
  enkfab_edge_counter edge_counter (
      .div_clk   (div_clk),
      .rst_n     (rst_n),
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_rst_n),
      .edges     (edges)
  );

  assign div_counting = edges != '0;

  enkfab_band_search band_search (
      .ref_clk     (ref_clk),
      .rst_n       (ref_rst_n),
      .start       (search_start),
      .restart     (search_restart),
      .edges       (edges),
      .active      (search_active),
      .trial_band  (search_band),
      .trial_code  (search_code),
      .done        (search_done),
      .result_band (search_result),
      .start_code  (search_start_code),
      .fail        (search_fail)
  );

  // Ratio change
  enkfab_retarget retarget (
      .ref_clk   (ref_clk),
      .rst_n     (ref_rst_n),
      .start     (retarget_start),
      .band      (scale_band),
      .code      (scale_code),
      .ratio_old (ratio),
      .ratio_new (ratio_next),
      .done      (retarget_done),
      .new_band  (retarget_band),
      .new_code  (retarget_code)
  );

  // Integrator
  enkfab_integrator integrator (
      .ref_clk        (ref_clk),
      .rst_n          (ref_rst_n),
      .lead           (lead),
      .enable         (integrate),
      .freeze         (freeze),
      .load           (load),
      .load_code      (load_code),
      .iunit_add      (iunit_add),
      .iunit_subtract (iunit_subtract),
      .mark           (mark),
      .centre         (centre),
      .step_shift     (step_shift),
      .dac            (dac),
      .code           (code),
      .at_top         (at_top),
      .at_bottom      (at_bottom),
      .lead_sampled   (lead_sampled)
  );

  // Lock and clock select
  enkfab_lock_detect lock_detect (
      .ref_clk      (ref_clk),
      .rst_n        (ref_rst_n),
      .lead_sampled (lead_sampled),
      .tracking     (tracking),
      .holding      (holding),
      .freeze       (freeze),
      .cal_fail     (cal_fail),
      .code         (code),
      .lock         (lock_held)
  );

  assign lock = lock_held && !freeze;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) sel_ring <= 1'b0;
    else if (lock)  sel_ring <= 1'b1;
  end

  // Watchdog
  enkfab_watchdog watchdog (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_rst_n),
      .div_clk   (div_clk),
      .rst_n     (rst_n),
      .armed     (armed),
      .searching (searching),
      .lor       (lor_flag)
  );

  // Freeze on loss of reference
  // The watchdog's flag sets the freeze asynchronously, because the reference-clocked logic
  // has no edge to act on while the reference is gone. The release is
  // synchronised, so the first reference edges after a dropout only clock the
  // synchroniser and never reach the accumulator. Reset sets it as well, which
  // is harmless while the pump is still off.
  assign freeze_set = lor_flag || !ref_rst_n;

  always_ff @(posedge ref_clk or posedge freeze_set) begin
    if (freeze_set) lor_hold <= '1;
    else            lor_hold <= {lor_hold[0], 1'b0};
  end

  assign freeze  = lor_hold[1];
  assign pump_en = pump_on && !freeze;

  // Loss of reference out
  // lor leaves, and reaches the status word, through two reference flops,
  // so neither has a path from the div_clk domain. The watchdog's flag rises
  // only while reference edges are missing, so it sets them at once, as it
  // sets the freeze, and the release takes two reference edges. The flag is
  // low from the start of reset, whose two synchroniser edges clear the
  // flops, and reset holds lor low until then.
  always_ff @(posedge ref_clk or posedge lor_flag) begin
    if (lor_flag) lor_sync <= '1;
    else          lor_sync <= {lor_sync[0], 1'b0};
  end

  assign lor = lor_sync[1] && ref_rst_n;

endmodule
