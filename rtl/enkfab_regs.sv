// ============================================================================
// enkfab_regs.sv   register file and ratio load handshake
// ============================================================================

module enkfab_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       lor,
    input  logic       cal_fail,
    input  logic [2:0] band,
    input  logic       tracking,
    input  logic [9:0] code,
    input  logic       div_counting,
    output logic [4:0] ratio,
    output logic       ratio_load,
    output logic       ratio_issue,
    output logic       ratio_repeat,
    output logic [4:0] ratio_next,
    output logic       band_override_en,
    output logic       preset_en,
    output logic       manual,
    output logic       warm_en,
    output logic [2:0] band_override,
    output logic [9:0] preset_code,
    output logic [3:0] step_shift
);

  localparam logic [2:0] ADDR_RATIO     = 3'd0;
  localparam logic [2:0] ADDR_CONTROL   = 3'd1;
  localparam logic [2:0] ADDR_PRESET_LO = 3'd2;
  localparam logic [2:0] ADDR_PRESET_HI = 3'd3;
  localparam logic [2:0] ADDR_STATUS    = 3'd4;
  localparam logic [2:0] ADDR_CODE_LO   = 3'd5;
  localparam logic [2:0] ADDR_CODE_HI   = 3'd6;
  localparam logic [2:0] ADDR_STEP      = 3'd7;

  localparam logic [4:0] RATIO_RESET    = 5'd16;
  localparam logic [9:0] PRESET_RESET   = 10'd512;
  localparam logic [3:0] STEP_RESET     = 4'd1;

  // The divider has no acknowledge, so every word is held for 32 cycles
  // after its toggle, which is 34 cycles after the bits change.
  localparam logic [5:0] TOGGLE_AT      = 6'd1;
  localparam logic [5:0] HOLD_LAST      = 6'd33;

  logic       ratio_write;
  logic [5:0] hold_count;
  logic       holding;
  logic       pending;
  logic [4:0] pending_ratio;
  logic       div_started;
  logic       reloaded;
  logic       busy;
  logic [9:0] code_shadow;

  // Writable registers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override_en <= 1'b0;
      preset_en        <= 1'b0;
      manual           <= 1'b0;
      warm_en          <= 1'b0;
      band_override    <= '0;
      preset_code      <= PRESET_RESET;
      step_shift       <= STEP_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          band_override_en <= reg_wdata[0];
          preset_en        <= reg_wdata[1];
          manual           <= reg_wdata[2];
          warm_en          <= reg_wdata[3];
          band_override    <= reg_wdata[7:5];
        end
        ADDR_PRESET_LO: preset_code[7:0] <= reg_wdata;
        ADDR_PRESET_HI: preset_code[9:8] <= reg_wdata[1:0];
        ADDR_STEP:      step_shift       <= reg_wdata[3:0];
        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Ratio handshake
  // --------------------------------------------------------------------------

  // The reset word counts as issued at reset, so its toggle falls two cycles
  // after release, inside the start wait. A write while a word is held waits
  // in pending_ratio, and the last such write is the one issued.
  assign ratio_write = reg_we && (reg_addr == ADDR_RATIO);
  assign holding     = hold_count != HOLD_LAST;
  assign ratio_issue = !holding && (ratio_write || pending);
  assign ratio_next  = ratio_write ? reg_wdata[4:0] : pending_ratio;

  // The divider has no reset, and a synchroniser that powers up at the level
  // a toggle drives misses that toggle if it comes before the first div_clk
  // edge, which leaves the power-up ratio in place. The present word is
  // therefore toggled once more when the edge counter has seen div_clk, unless
  // a word has been toggled since. The repeat waits out the hold like any
  // word, and where the first toggle was taken it reloads the same bits.
  assign ratio_repeat = div_started && !reloaded && !holding && !ratio_issue;
  assign busy         = holding || pending || ratio_repeat;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio         <= RATIO_RESET;
      ratio_load    <= 1'b0;
      hold_count    <= '0;
      pending       <= 1'b0;
      pending_ratio <= RATIO_RESET;
      div_started   <= 1'b0;
      reloaded      <= 1'b0;
    end else begin
      if (div_counting) div_started <= 1'b1;

      if (holding) hold_count <= hold_count + 6'd1;
      if (hold_count == TOGGLE_AT) begin
        ratio_load <= ~ratio_load;
        if (div_started) reloaded <= 1'b1;
      end

      if (ratio_issue) begin
        ratio      <= ratio_next;
        hold_count <= '0;
        pending    <= 1'b0;
      end else if (ratio_write) begin
        pending_ratio <= reg_wdata[4:0];
        pending       <= 1'b1;
      end else if (ratio_repeat) begin
        hold_count <= '0;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Code shadow
  // --------------------------------------------------------------------------

  // The shadow follows the accumulator while neither code byte is addressed
  // and holds while either is, so the two bytes of one read always match.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                                                 code_shadow <= PRESET_RESET;
    else if (reg_addr != ADDR_CODE_LO && reg_addr != ADDR_CODE_HI) code_shadow <= code;
  end

  // Readback
  always_comb begin
    case (reg_addr)
      ADDR_RATIO:     reg_rdata = {3'd0, ratio};
      ADDR_CONTROL:   reg_rdata = {band_override, 1'b0, warm_en, manual, preset_en, band_override_en};
      ADDR_PRESET_LO: reg_rdata = preset_code[7:0];
      ADDR_PRESET_HI: reg_rdata = {6'd0, preset_code[9:8]};
      ADDR_STATUS:    reg_rdata = {tracking, busy, band, cal_fail, lor, lock};
      ADDR_CODE_LO:   reg_rdata = code_shadow[7:0];
      ADDR_CODE_HI:   reg_rdata = {6'd0, code_shadow[9:8]};
      default:        reg_rdata = {4'd0, step_shift};
    endcase
  end

endmodule
