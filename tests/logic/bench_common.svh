// ============================================================================
// bench_common.svh   clocks, plant, DUT and tasks for logic benches
// ============================================================================

localparam real  REF_HALF_NS = 10.0;
localparam real  IUNIT_CODES = 1024.0 / 1.8;

logic       clock_run = 1'b1;
logic       ref_run   = 1'b1;
logic       div_run   = 1'b1;
logic       ref_clk   = 1'b0;
logic       div_clk   = 1'b0;
logic       rst_n     = 1'b0;
logic       lead      = 1'b0;
logic       reg_we    = 1'b0;
logic [2:0] reg_addr  = 3'd0;
logic [7:0] reg_wdata = 8'd0;

wire  [7:0] reg_rdata;
wire  [2:0] band;
wire  [9:0] dac;
wire  [4:0] ratio;
wire        ratio_load;
wire        pump_en;
wire        bias_en;
wire        bias_fast;
wire        sel_ring;
wire        lock;
wire        lor;
wire        cal_fail;

int         failures  = 0;

// ----------------------------------------------------------------------------
// Clocks
// ----------------------------------------------------------------------------

// Divided clock modes: a fixed rate, a rate per band at code 227 scaled by the
// current, or a ring whose rate is its current over plant_target.
localparam int DIV_FIXED = 0;
localparam int DIV_TABLE = 1;
localparam int DIV_RING  = 2;

int   div_mode     = DIV_FIXED;
real  div_rate     = 1.0;
real  band_rate [8];
real  plant_target = 7.0;

function automatic real current_units(input logic [2:0] band_value, input real code_value);
  return 3.0 + band_value + code_value / IUNIT_CODES;
endfunction

function automatic real divided_rate();
  if (div_mode == DIV_FIXED || (^{band, dac}) === 1'bx) return div_rate;
  if (div_mode == DIV_TABLE)
    return band_rate[band] * current_units(band, dac) / current_units(band, 227.0);
  return current_units(band, dac) / plant_target;
endfunction

always #(REF_HALF_NS) if (clock_run && ref_run) ref_clk = ~ref_clk;

initial begin
  #0.3;
  forever begin
    #(REF_HALF_NS / divided_rate());
    if (clock_run && div_run) div_clk = ~div_clk;
  end
end

// ----------------------------------------------------------------------------
// Phase plant
// ----------------------------------------------------------------------------

// A type-1 phase model: the phase in reference periods gains the relative
// frequency error of the current applied over the last cycle and loses a
// share plant_gain to the proportional path. Lead is set 1 ns after the edge
// and taken on the next falling edge, as from the retimer.
bit   plant_on      = 1'b0;
real  plant_gain    = 0.163;
real  plant_phase   = 0.0;
real  plant_applied = 7.0;

always @(posedge ref_clk) begin
  #1;
  if (plant_on) begin
    plant_phase   = plant_phase * (1.0 - plant_gain)
                  + (plant_target - plant_applied) / plant_target;
    plant_applied = current_units(band, dac);
    lead          = plant_phase > 0.0;
  end
end

// ----------------------------------------------------------------------------
// Logic
// ----------------------------------------------------------------------------

enkfab_logic dut (
    .ref_clk    (ref_clk),
    .div_clk    (div_clk),
    .rst_n      (rst_n),
    .lead       (lead),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .band       (band),
    .dac        (dac),
    .ratio      (ratio),
    .ratio_load (ratio_load),
    .pump_en    (pump_en),
    .bias_en    (bias_en),
    .bias_fast  (bias_fast),
    .sel_ring   (sel_ring),
    .lock       (lock),
    .lor        (lor),
    .cal_fail   (cal_fail)
);

// ----------------------------------------------------------------------------
// Tasks
// ----------------------------------------------------------------------------

localparam logic [2:0] PHASE_START    = 3'd0;
localparam logic [2:0] PHASE_SEARCH   = 3'd1;
localparam logic [2:0] PHASE_SETTLE   = 3'd2;
localparam logic [2:0] PHASE_ACQUIRE  = 3'd3;
localparam logic [2:0] PHASE_TRACK    = 3'd4;
localparam logic [2:0] PHASE_RETARGET = 3'd5;

task automatic check(input bit condition, input string what);
  if (!condition) begin
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  end
endtask

// Inputs change 1 ns after a rising edge and are taken at the next one.
task automatic next_cycle();
  @(posedge ref_clk);
  #1;
endtask

task automatic reset_and_release();
  rst_n = 1'b0;
  repeat (2) next_cycle();
  rst_n = 1'b1;
  repeat (2) next_cycle();
endtask

task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
  reg_addr  = address;
  reg_wdata = data;
  reg_we    = 1'b1;
  next_cycle();
  reg_we    = 1'b0;
  reg_addr  = 3'd0;
endtask

task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
  reg_addr = address;
  #0.1;
  data = reg_rdata;
endtask

task automatic write_preset(input int code);
  write_reg(3'd2, code[7:0]);
  write_reg(3'd3, {6'd0, code[9:8]});
endtask

// Waits up to limit cycles for the sequencer phase; returns the cycles taken
task automatic wait_phase(input logic [2:0] target, input int limit, output int cycles);
  cycles = 0;
  while (dut.sequencer.phase != target && cycles < limit) begin
    next_cycle();
    cycles++;
  end
endtask

task automatic finish_bench();
  $display("failures = %0d", failures);
  $display("bench_result = %s", failures == 0 ? "pass" : "fail");
  $finish;
endtask
