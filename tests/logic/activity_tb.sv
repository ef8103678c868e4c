`timescale 1ns / 1ps

// Activity of the logic for the flow's power figures, dumped as a VCD of the logic's nets

module activity_tb;

  localparam real PERIOD = 62.5;
  localparam int FRAMES = 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal_req = 1'b0;
  logic        cmp = 1'b0;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [19:0] reg_wdata = '0;
  logic [19:0] reg_rdata;
  logic [11:0] data;
  logic        valid;
  logic        cal_busy;
  logic        cal_fail;
  logic        trk;
  logic        tsw;
  logic [9:0]  dacp;
  logic [9:0]  dacn;
  logic        cmp_clk;
  logic        bias_en;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // Comparator decisions from a fixed-seed generator, 5 ns after each cmp_clk edge
  int seed = 7;
  always @(posedge cmp_clk)
    cmp <= #5 $random(seed) & 1;

  task automatic write_register(input logic [4:0] address, input logic [19:0] value);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  int conversions = 0;
  always @(posedge clk)
    if (valid)
      conversions++;

  // Starts every 32 cycles in triggered mode: 500 kS/s
  logic triggered = 1'b0;
  int   edges = 0;

  always @(posedge clk)
    edges++;

  always @(negedge clk)
    start <= triggered && edges % 32 == 0;

  // +workload=continuous converts back to back with the background off. +workload=triggered
  // converts at 500 kS/s with the background on in every free frame.
  initial begin
    string vcd;
    string workload;

    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "no +vcd=FILE");
    if (!$value$plusargs("workload=%s", workload))
      $fatal(1, "no +workload=continuous|triggered");
    if (workload != "continuous" && workload != "triggered")
      $fatal(1, "unknown workload %s", workload);

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // No foreground calibration, so conversions follow the bias wait
    write_register(5'd12, 20'd0);
    write_register(5'd13, 20'd0);
    if (workload == "triggered")
      write_register(5'd16, 20'b11);
    @(negedge clk);
    en = 1'b1;
    triggered = workload == "triggered";

    // Dump whole frames only, from the end of the first conversion, past the background's
    // first lead frame
    repeat (2) @(posedge valid);
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(2, dut);
    conversions = 0;
    repeat (16 * FRAMES) @(posedge clk);
    @(negedge clk);
    $dumpflush;
    reg_addr = 5'd17;
    #1;
    $display("conversions = %0d", conversions);
    $display("background_pairs = %0d", reg_rdata);
    $finish;
  end


endmodule
