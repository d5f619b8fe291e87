// ============================================================================
// enkfab_band_search.sv   binary band search on divided edge counts
// ============================================================================

module enkfab_band_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       restart,
    input  logic [8:0] edges,
    output logic       active,
    output logic [2:0] trial_band,
    output logic [9:0] trial_code,
    output logic       done,
    output logic [2:0] result_band,
    output logic [9:0] start_code,
    output logic       fail
);

  localparam logic [1:0] IDLE    = 2'd0;
  localparam logic [1:0] SETTLE  = 2'd1;
  localparam logic [1:0] COUNT   = 2'd2;
  localparam logic [1:0] DIVIDE  = 2'd3;

  localparam logic [6:0] SETTLE_LAST  = 7'd7;
  localparam logic [6:0] COUNT_LAST   = 7'd63;
  localparam logic [8:0] TARGET       = 9'd64;
  localparam logic [9:0] SEARCH_CODE  = 10'd227;
  localparam logic [9:0] TOP_CODE     = 10'd1023;
  localparam logic [9:0] IUNIT_SPAN   = 10'd569;
  localparam logic [9:0] END_SPAN     = 10'd796;
  localparam logic [2:0] FIRST_BAND   = 3'd4;
  localparam logic [2:0] TOP_BAND     = 3'd7;

  logic [1:0]  state;
  logic [6:0]  cycle;
  logic [1:0]  bit_index;
  logic        recount;
  logic [8:0]  edges_start;
  logic [8:0]  count;
  logic        high;
  logic        low;
  logic [2:0]  result_kept;
  logic [2:0]  kept;
  logic [2:0]  next_trial;
  logic [8:0]  count_low;
  logic [8:0]  count_high;
  logic [9:0]  base_code;
  logic [9:0]  span;
  logic        divide_start;
  logic [16:0] numerator;
  logic [8:0]  denominator;
  logic        quotient_done;
  logic [16:0] quotient;
  logic [9:0]  offset;

  assign active      = (state != IDLE);
  assign result_band = trial_band;

  // Count judgement
  assign count      = edges - edges_start;
  assign high       = count > TARGET;
  assign low        = count < TARGET;
  assign kept       = high ? result_kept : trial_band;
  assign next_trial = kept | (3'd1 << (bit_index - 2'd1));

  // Interpolation between the two counts
  // Band b + 1 at code 227 carries the same current as band b at code 796,
  // so both ordinary steps and the end recounts interpolate inside one band.
  assign numerator   = 17'(TARGET - count_low) * 17'(span);
  assign denominator = count_high - count_low;
  assign offset      = (numerator == '0) ? '0
                     : (quotient > 17'(span)) ? span : quotient[9:0];

  enkfab_quotient #(
      .NUMERATOR_BITS   (17),
      .DENOMINATOR_BITS (9)
  ) interpolate (
      .ref_clk     (ref_clk),
      .rst_n       (rst_n),
      .start       (divide_start),
      .numerator   (numerator),
      .denominator (denominator),
      .done        (quotient_done),
      .quotient    (quotient)
  );

  // Search sequence
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      cycle        <= '0;
      bit_index    <= '0;
      recount      <= 1'b0;
      edges_start  <= '0;
      result_kept  <= '0;
      count_low    <= '0;
      count_high   <= '0;
      base_code    <= SEARCH_CODE;
      span         <= IUNIT_SPAN;
      trial_band   <= FIRST_BAND;
      trial_code   <= SEARCH_CODE;
      divide_start <= 1'b0;
      done         <= 1'b0;
      start_code   <= SEARCH_CODE;
      fail         <= 1'b0;
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;

      if (start || (restart && active)) begin
        state       <= SETTLE;
        cycle       <= '0;
        bit_index   <= 2'd2;
        recount     <= 1'b0;
        result_kept <= '0;
        trial_band  <= FIRST_BAND;
        trial_code  <= SEARCH_CODE;
        fail        <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            cycle <= cycle + 7'd1;
            if (cycle == SETTLE_LAST) begin
              edges_start <= edges;
              cycle       <= '0;
              state       <= COUNT;
            end
          end

          COUNT: begin
            cycle <= cycle + 7'd1;
            if (cycle == COUNT_LAST) begin
              cycle <= '0;
              state <= SETTLE;

              // Binary step at code 227
              if (!recount) begin
                result_kept <= kept;
                if (high) count_high <= count;
                else      count_low  <= count;
                if (bit_index != 2'd0) begin
                  bit_index  <= bit_index - 2'd1;
                  trial_band <= next_trial;
                end else if (kept == '0 || kept == TOP_BAND) begin
                  recount    <= 1'b1;
                  trial_band <= kept;
                  trial_code <= (kept == '0) ? '0 : TOP_CODE;
                end else begin
                  trial_band   <= kept;
                  base_code    <= SEARCH_CODE;
                  span         <= IUNIT_SPAN;
                  divide_start <= 1'b1;
                  state        <= DIVIDE;
                end

              // Recount at the DAC end of band 0 or 7
              end else if (trial_band == '0 ? high : low) begin
                fail       <= 1'b1;
                start_code <= trial_code;
                done       <= 1'b1;
                state      <= IDLE;
              end else begin
                if (trial_band == '0) begin
                  count_low <= count;
                  base_code <= '0;
                end else begin
                  count_high <= count;
                  base_code  <= SEARCH_CODE;
                end
                span         <= END_SPAN;
                divide_start <= 1'b1;
                state        <= DIVIDE;
              end
            end
          end

          DIVIDE: begin
            if (quotient_done) begin
              start_code <= base_code + offset;
              done       <= 1'b1;
              state      <= IDLE;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
