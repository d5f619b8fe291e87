// ============================================================================
// bench_common.svh   clocks, DUT and register tasks for logic benches
// ============================================================================

localparam int   REF_HALF_NS  = 10;
localparam real  DIV_HALF_NS  = 0.8;

logic       clock_run = 1'b1;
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

always #(REF_HALF_NS) if (clock_run) ref_clk = ~ref_clk;
always #(DIV_HALF_NS) if (clock_run) div_clk = ~div_clk;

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
endtask

task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
  reg_addr = address;
  #0.1;
  data = reg_rdata;
endtask

task automatic finish_bench();
  $display("failures = %0d", failures);
  $display("bench_result = %s", failures == 0 ? "pass" : "fail");
  $finish;
endtask
