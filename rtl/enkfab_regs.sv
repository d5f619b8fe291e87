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
    input  logic [1:0] phase,
    input  logic [9:0] dac,
    output logic [4:0] ratio,
    output logic       ratio_load,
    output logic       band_override_en,
    output logic       preset_en,
    output logic       manual,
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

  logic ratio_written;
  logic ratio_settled;

  // Writable registers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio            <= RATIO_RESET;
      band_override_en <= 1'b0;
      preset_en        <= 1'b0;
      manual           <= 1'b0;
      band_override    <= '0;
      preset_code      <= PRESET_RESET;
      step_shift       <= STEP_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_RATIO:     ratio <= reg_wdata[4:0];
        ADDR_CONTROL: begin
          band_override_en <= reg_wdata[0];
          preset_en        <= reg_wdata[1];
          manual           <= reg_wdata[2];
          band_override    <= reg_wdata[7:5];
        end
        ADDR_PRESET_LO: preset_code[7:0] <= reg_wdata;
        ADDR_PRESET_HI: preset_code[9:8] <= reg_wdata[1:0];
        ADDR_STEP:      step_shift       <= reg_wdata[3:0];
        default: ;
      endcase
    end
  end

  // Ratio handshake
  // The toggle follows the last write to RATIO by two cycles, so the ratio
  // bits are stable before the divider resynchronises the toggle.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_written <= 1'b0;
      ratio_settled <= 1'b0;
      ratio_load    <= 1'b0;
    end else begin
      ratio_written <= reg_we && (reg_addr == ADDR_RATIO);
      ratio_settled <= ratio_written && !(reg_we && (reg_addr == ADDR_RATIO));
      if (ratio_settled) ratio_load <= ~ratio_load;
    end
  end

  // Readback
  always_comb begin
    case (reg_addr)
      ADDR_RATIO:     reg_rdata = {3'd0, ratio};
      ADDR_CONTROL:   reg_rdata = {band_override, 2'd0, manual, preset_en, band_override_en};
      ADDR_PRESET_LO: reg_rdata = preset_code[7:0];
      ADDR_PRESET_HI: reg_rdata = {6'd0, preset_code[9:8]};
      ADDR_STATUS:    reg_rdata = {phase, band, cal_fail, lor, lock};
      ADDR_CODE_LO:   reg_rdata = dac[7:0];
      ADDR_CODE_HI:   reg_rdata = {6'd0, dac[9:8]};
      default:        reg_rdata = {4'd0, step_shift};
    endcase
  end

endmodule
