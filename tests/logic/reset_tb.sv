`timescale 1ns / 1ps

// Reset test: output bits of sar_logic that are ever x or z from reset on

module reset_tb;

  localparam real PERIOD = 62.5;
  localparam int CYCLES = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        cal_req = 1'b0;
  logic        cmp = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [19:0] reg_wdata = '0;
  logic [19:0] reg_rdata;
  logic [9:0]  data;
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

  logic [56:0] outputs;
  logic [56:0] unknown = '0;
  assign outputs = {reg_rdata, data, valid, cal_busy, cal_fail, trk, tsw, dacp, dacn, cmp_clk, bias_en};

  task automatic look();
    for (int i = 0; i < 57; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // Sample in both halves of every cycle, every register address in turn
  logic watching = 1'b0;

  always @(clk)
    if (watching) begin
      #5;
      look();
      reg_addr = reg_addr + 4'd1;
      #1;
      look();
    end

  // Comparator toggles on a fixed pattern
  always @(posedge cmp_clk)
    cmp <= !cmp;

  initial begin
    int count;

    #1;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    look();
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    en = 1'b1;
    repeat (CYCLES) @(negedge clk);

    count = 0;
    for (int i = 0; i < 57; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
