`timescale 1ns / 1ps

// Reset test: output bits of sar_logic that are ever x or z from reset on

module reset_tb;

  localparam real PERIOD = 62.5;
  localparam int CYCLES = 400;
  localparam int OUTPUT_BITS = 59;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  assign outputs = {reg_rdata, data, valid, cal_busy, cal_fail, trk, tsw, dacp, dacn, cmp_clk, bias_en};

  task automatic look();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // Sample in both halves of every cycle, each register address 0 to 17 in turn
  logic watching = 1'b0;

  always @(clk)
    if (watching) begin
      #5;
      look();
      reg_addr = reg_addr >= 5'd17 ? 5'd0 : reg_addr + 5'd1;
      #1;
      look();
    end

  // Comparator toggles on a fixed pattern
  always @(posedge cmp_clk)
    cmp <= !cmp;

  // Starts 7 and 43 cycles apart, so that some are held in a conversion and some drop or end a
  // background frame
  logic starting = 1'b0;
  integer start_phase = 0;

  always @(negedge clk) begin
    start <= starting && (start_phase % 50 == 0 || start_phase % 50 == 7);
    start_phase <= start_phase + 1;
  end

  task automatic write_register(input int address, input int value);
    watching = 1'b0;
    @(negedge clk);
    reg_addr = 5'(address);
    reg_wdata = 20'(value);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    watching = 1'b1;
  endtask

  initial begin
    int count;

    // Reset values, then the power-up calibration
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

    // Triggered mode with the background and the fine format
    en = 1'b0;
    write_register(12, 1);
    write_register(13, 2);
    write_register(16, 8'b0110_0011);
    en = 1'b1;
    starting = 1'b1;
    repeat (2 * CYCLES) @(negedge clk);

    // A reset held across clock edges in the middle of it, and the same again
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    write_register(12, 1);
    write_register(13, 2);
    write_register(16, 8'b0110_0011);
    repeat (2 * CYCLES) @(negedge clk);

    // Continuous mode, stealing one frame in 16
    starting = 1'b0;
    write_register(16, 8'b0000_0110);
    repeat (CYCLES) @(negedge clk);

    // Triggered mode with pause frames
    write_register(16, 8'b0000_0001);
    starting = 1'b1;
    repeat (CYCLES) @(negedge clk);

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
