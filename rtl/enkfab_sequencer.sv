// ============================================================================
// enkfab_sequencer.sv   start, band search, acquisition and tracking phases
// ============================================================================

module enkfab_sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       preset_en,
    input  logic [9:0] preset_code,
    input  logic [3:0] track_shift,
    input  logic       search_done,
    output logic [1:0] phase,
    output logic       bias_en,
    output logic       bias_fast,
    output logic       pump_en,
    output logic       search_start,
    output logic       integrate,
    output logic       load,
    output logic [9:0] load_code,
    output logic [3:0] step_shift,
    output logic       tracking
);

  localparam logic [1:0] START   = 2'd0;
  localparam logic [1:0] SEARCH  = 2'd1;
  localparam logic [1:0] ACQUIRE = 2'd2;
  localparam logic [1:0] TRACK   = 2'd3;

  localparam logic [5:0] START_CYCLES   = 6'd50;
  localparam logic [3:0] BLOCK_LAST     = 4'd15;
  localparam logic [3:0] ACQUIRE_SHIFT  = 4'd12;
  localparam logic [9:0] MID_CODE       = 10'd512;

  logic [5:0] start_count;
  logic [3:0] block_count;
  logic [3:0] acquire_shift;
  logic       start_done;
  logic       block_done;
  logic       acquire_done;

  assign start_done   = (phase == START) && (start_count == START_CYCLES);
  assign block_done   = (phase == ACQUIRE) && (block_count == BLOCK_LAST);
  assign acquire_done = block_done && ({1'b0, acquire_shift} <= {1'b0, track_shift} + 5'd1);

  // Phase register
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= START;
      start_count   <= '0;
      block_count   <= '0;
      acquire_shift <= ACQUIRE_SHIFT;
      // Reset holds the start outputs, so the bias runs with its filters
      // shorted while reset is asserted and is settled when it is released.
      bias_en       <= 1'b1;
      bias_fast     <= 1'b1;
      pump_en       <= 1'b0;
    end else begin
      case (phase)
        START: begin
          bias_en <= 1'b1;
          // Filters stay shorted until the band is chosen, so that band
          // switching and start-up errors settle before the slow lines open.
          if (start_done) begin
            bias_fast <= !manual;
            pump_en   <= manual;
            phase     <= manual ? TRACK : SEARCH;
          end else begin
            bias_fast   <= 1'b1;
            start_count <= start_count + 6'd1;
          end
        end

        SEARCH: begin
          if (search_done) begin
            bias_fast     <= 1'b0;
            pump_en       <= 1'b1;
            block_count   <= '0;
            acquire_shift <= ACQUIRE_SHIFT;
            phase         <= ACQUIRE;
          end
        end

        ACQUIRE: begin
          block_count <= block_count + 4'd1;
          if (acquire_done)    phase         <= TRACK;
          else if (block_done) acquire_shift <= acquire_shift - 4'd1;
        end

        default: ;
      endcase
    end
  end

  // Integrator controls
  assign search_start = start_done;
  assign integrate    = (phase == ACQUIRE) || (phase == TRACK);
  assign tracking     = (phase == TRACK);
  assign step_shift   = (phase == ACQUIRE) ? acquire_shift : track_shift;

  always_comb begin
    load      = 1'b0;
    load_code = preset_code;
    if (phase == START && manual) begin
      load = 1'b1;
    end else if (phase == SEARCH && search_done) begin
      load      = 1'b1;
      load_code = preset_en ? preset_code : MID_CODE;
    end
  end

endmodule
