// ============================================================================
// enkfab_sequencer.sv   start, search, acquisition and tracking control
// ============================================================================

module enkfab_sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       override_en,
    input  logic       preset_en,
    input  logic       warm_en,
    input  logic [2:0] override_band,
    input  logic [9:0] preset_code,
    input  logic [3:0] track_shift,
    input  logic       freeze,
    input  logic       lead_sampled,
    input  logic [9:0] code,
    input  logic       at_top,
    input  logic       at_bottom,
    input  logic       ratio_issue,
    input  logic       ratio_repeat,
    input  logic [4:0] ratio_old,
    input  logic [4:0] ratio_new,
    input  logic       search_active,
    input  logic [2:0] search_band,
    input  logic [9:0] search_code,
    input  logic       search_done,
    input  logic [2:0] search_result,
    input  logic [9:0] search_start_code,
    input  logic       search_fail,
    input  logic       retarget_done,
    input  logic [2:0] retarget_band,
    input  logic [9:0] retarget_code,
    output logic [2:0] band,
    output logic       bias_en,
    output logic       bias_fast,
    output logic       pump_on,
    output logic       search_start,
    output logic       search_restart,
    output logic       retarget_start,
    output logic [2:0] scale_band,
    output logic [9:0] scale_code,
    output logic       integrate,
    output logic       load,
    output logic [9:0] load_code,
    output logic       iunit_add,
    output logic       iunit_subtract,
    output logic       mark,
    output logic       centre,
    output logic [3:0] step_shift,
    output logic       tracking,
    output logic       holding,
    output logic       armed,
    output logic       searching,
    output logic       cal_fail
);

  // --------------------------------------------------------------------------
  // Phases and constants
  // --------------------------------------------------------------------------

  localparam logic [2:0] START    = 3'd0;
  localparam logic [2:0] SEARCH   = 3'd1;
  localparam logic [2:0] SETTLE   = 3'd2;
  localparam logic [2:0] ACQUIRE  = 3'd3;
  localparam logic [2:0] TRACK    = 3'd4;
  localparam logic [2:0] RETARGET = 3'd5;

  localparam logic [5:0] START_CYCLES  = 6'd50;
  localparam logic [3:0] ACQUIRE_SHIFT = 4'd13;
  localparam logic [3:0] MOVE_SHIFT    = 4'd8;
  localparam logic [2:0] HALVE_GAP     = 3'd5;
  localparam logic [4:0] END_MARGIN    = 5'd4;
  localparam logic [6:0] RAIL_STEP     = 7'd15;
  localparam logic [6:0] RAIL_FAIL     = 7'd63;
  localparam logic [9:0] MID_CODE      = 10'd512;
  localparam logic [9:0] NEAR_LOW      = 10'd32;
  localparam logic [9:0] NEAR_HIGH     = 10'd991;
  localparam logic [9:0] NEAREST_LOW   = 10'd228;
  localparam logic [9:0] NEAREST_HIGH  = 10'd796;
  localparam logic [2:0] TOP_BAND      = 3'd7;

  logic [2:0] phase;
  logic [5:0] start_count;
  logic [3:0] acquire_shift;
  logic [2:0] halve_wait;
  logic [6:0] rail_count;
  logic       lead_previous;
  logic       moved;
  logic       turned;
  logic       turning;
  logic       hold;
  logic       warm;
  logic       preset_start;
  logic       start_done;
  logic       running;
  logic       railed;
  logic       rail_up;
  logic       rail_down;
  logic       near_up;
  logic       near_down;
  logic       band_up;
  logic       band_down;
  logic       sign_change;
  logic       end_rail;
  logic       enter_track;
  logic       ending;
  logic       recentre_up;
  logic       recentre_down;
  logic       recentre;
  logic       near_step;
  logic       capture_start;
  logic       scale_live;
  logic [3:0] first_shift;
  logic [2:0] start_band;
  logic [9:0] start_code;

  // --------------------------------------------------------------------------
  // Events
  // --------------------------------------------------------------------------

  assign preset_start = override_en && preset_en;
  assign first_shift  = warm ? MOVE_SHIFT : ACQUIRE_SHIFT;
  assign start_done   = (phase == START) && (start_count == START_CYCLES);
  assign running      = (phase == ACQUIRE || phase == TRACK) && !freeze;
  assign sign_change  = lead_sampled != lead_previous;

  // Rails and DAC ends
  // Manual mode holds its band, so there a rail can only end in cal_fail.
  assign railed    = running && (at_top || at_bottom);
  assign end_rail  = manual || (at_top && band == TOP_BAND) || (at_bottom && band == '0);
  assign rail_up   = running && !manual && at_top    && band != TOP_BAND && rail_count == RAIL_STEP;
  assign rail_down = running && !manual && at_bottom && band != '0      && rail_count == RAIL_STEP;
  assign near_up   = running && !manual && phase == TRACK && code >= NEAR_HIGH && band != TOP_BAND;
  assign near_down = running && !manual && phase == TRACK && code <= NEAR_LOW  && band != '0;

  // Acquisition can end away from the band whose mid code is nearest, after
  // a ratio change or on a ring that is not proportional to its current. The
  // band is then moved by one at the same current, once an acquisition.
  // Acquisition ends on a centring, so that it has seen at least two turning
  // points even when it starts near the tracking step.
  assign ending        = ({1'b0, acquire_shift} <= {1'b0, track_shift} + END_MARGIN) && turned;
  assign enter_track   = running && phase == ACQUIRE && !rail_up && !rail_down
                      && halve_wait == '0 && sign_change && ending;
  assign recentre_up   = enter_track && !moved && code > NEAREST_HIGH && band != TOP_BAND;
  assign recentre_down = enter_track && !moved && code < NEAREST_LOW  && band != '0;
  assign recentre      = recentre_up || recentre_down;
  assign near_step     = near_up || near_down;

  // A change of lead in acquisition first marks the accumulator, and every
  // later one moves it halfway to the last mark before the step halves.
  assign turning = running && phase == ACQUIRE && !rail_up && !rail_down && !recentre
                && halve_wait == '0 && sign_change;
  assign mark    = turning && !turned;
  assign centre  = turning && turned;

  assign band_up   = rail_up || near_up || recentre_up;
  assign band_down = rail_down || near_down || recentre_down;

  assign search_start   = start_done && !manual && !override_en;
  assign search_restart = (phase == SEARCH) && (freeze || ratio_issue || ratio_repeat);
  assign retarget_start = ratio_issue && !manual && ratio_new != ratio_old
                       && (phase == SETTLE || phase == ACQUIRE || phase == TRACK);

  // A ratio change before acquisition has ended is scaled from the start
  // point of that acquisition, because the code is still far from settled.
  // Until the start point is captured, the present band and code are it.
  assign scale_live = (phase == TRACK) || (phase == SETTLE) || capture_start;
  assign scale_band = scale_live ? band : start_band;
  assign scale_code = scale_live ? code : start_code;

  // --------------------------------------------------------------------------
  // Phase register
  // --------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= START;
      start_count   <= '0;
      acquire_shift <= ACQUIRE_SHIFT;
      halve_wait    <= '0;
      rail_count    <= '0;
      lead_previous <= 1'b0;
      moved         <= 1'b0;
      turned        <= 1'b0;
      hold          <= 1'b0;
      warm          <= 1'b0;
      capture_start <= 1'b0;
      start_band    <= 3'd4;
      start_code    <= MID_CODE;
      band          <= 3'd4;
      cal_fail      <= 1'b0;
      // Reset holds the start outputs, so the bias runs with its filters
      // shorted while reset is asserted and is settled when it is released.
      bias_en       <= 1'b1;
      bias_fast     <= 1'b1;
      pump_on       <= 1'b0;
    end else begin
      lead_previous <= lead_sampled;
      bias_en       <= 1'b1;

      // Start point of the present acquisition
      capture_start <= (phase == SETTLE) || band_up || band_down;
      if (capture_start) begin
        start_band <= band;
        start_code <= code;
      end

      // Rail count
      if (!railed || band_up || band_down) rail_count <= '0;
      else if (rail_count != 7'h7F)        rail_count <= rail_count + 7'd1;
      if (railed && end_rail && rail_count == RAIL_FAIL) cal_fail <= 1'b1;

      // Band steps keep the current within a few codes
      if (band_up)   band <= band + 3'd1;
      if (band_down) band <= band - 3'd1;

      case (phase)
        START: begin
          start_count <= start_count + 6'd1;
          if (manual || override_en) band <= override_band;
          if (start_done) begin
            if (manual) begin
              bias_fast <= 1'b0;
              pump_on   <= 1'b1;
              phase     <= TRACK;
            end else if (override_en) begin
              bias_fast <= 1'b0;
              pump_on   <= 1'b1;
              warm      <= preset_start && warm_en;
              phase     <= SETTLE;
            end else begin
              phase     <= SEARCH;
            end
          end
        end

        SEARCH: begin
          band <= search_done ? search_result : search_band;
          if (search_done) begin
            cal_fail  <= search_fail;
            bias_fast <= 1'b0;
            pump_on   <= 1'b1;
            phase     <= SETTLE;
          end
        end

        // A warm start begins at one code a cycle and ignores lead on its
        // first cycle, because the lead before it was taken with the code at
        // rest and a change there is no turning point. The flag is cleared
        // here, so the settle after a ratio change takes the full step.
        SETTLE: begin
          acquire_shift <= first_shift;
          halve_wait    <= {2'b00, warm};
          moved         <= 1'b0;
          turned        <= 1'b0;
          hold          <= 1'b0;
          warm          <= 1'b0;
          phase         <= (track_shift >= first_shift) ? TRACK : ACQUIRE;
        end

        // Step halves on a change of lead, with a short wait after each
        // halving so that one crossing is not counted twice.
        ACQUIRE: begin
          if (rail_up || rail_down) begin
            acquire_shift <= ACQUIRE_SHIFT;
            halve_wait    <= '0;
            turned        <= 1'b0;
            hold          <= 1'b0;
          end else if (recentre) begin
            // The move is taken at a centred code whose lead dithers, so the
            // first cycles after it are ignored as after a halving.
            acquire_shift <= MOVE_SHIFT;
            halve_wait    <= HALVE_GAP;
            turned        <= 1'b0;
            moved         <= 1'b1;
          end else if (running) begin
            if (halve_wait != '0) begin
              halve_wait <= halve_wait - 3'd1;
            end else if (sign_change) begin
              turned <= 1'b1;
              if (ending) begin
                phase <= TRACK;
              end else begin
                acquire_shift <= acquire_shift - 4'd1;
                halve_wait    <= HALVE_GAP;
              end
            end
          end
        end

        // The ring is not proportional to its current, so a band step at the
        // same current leaves the code several codes off. A short acquisition
        // from a one-code step removes that, and lock is held through it.
        TRACK: begin
          if (near_step && track_shift < MOVE_SHIFT) begin
            acquire_shift <= MOVE_SHIFT;
            halve_wait    <= '0;
            turned        <= 1'b0;
            moved         <= 1'b1;
            hold          <= 1'b1;
            phase         <= ACQUIRE;
          end
        end

        RETARGET: begin
          if (retarget_done) begin
            band     <= retarget_band;
            cal_fail <= 1'b0;
            phase    <= SETTLE;
          end
        end

        default: ;
      endcase

      if (retarget_start) phase <= RETARGET;
    end
  end

  // --------------------------------------------------------------------------
  // Integrator controls
  // --------------------------------------------------------------------------

  assign integrate      = (phase == ACQUIRE) || (phase == TRACK);
  assign tracking       = (phase == TRACK);
  assign holding        = (phase == ACQUIRE) && hold;
  assign armed          = (phase != START);
  // The search limit is asked for from the start wait, so that it has crossed
  // into the div_clk domain before the watchdog is armed.
  assign searching      = (phase == START) || (phase == SEARCH);
  assign step_shift     = (phase == ACQUIRE) ? acquire_shift : track_shift;
  assign iunit_add      = band_down;
  assign iunit_subtract = band_up;

  always_comb begin
    load      = 1'b0;
    load_code = preset_code;
    case (phase)
      START: begin
        if (manual || preset_start) begin
          load = 1'b1;
        end else if (start_done && override_en) begin
          load      = 1'b1;
          load_code = MID_CODE;
        end
      end
      SEARCH: begin
        if (search_done) begin
          load      = 1'b1;
          load_code = preset_en ? preset_code : search_start_code;
        end else if (search_active) begin
          load      = 1'b1;
          load_code = search_code;
        end
      end
      RETARGET: begin
        if (retarget_done) begin
          load      = 1'b1;
          load_code = retarget_code;
        end
      end
      default: ;
    endcase
  end

endmodule
