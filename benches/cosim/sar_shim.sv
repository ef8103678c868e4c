`timescale 1ns / 1ps

// Bench top that runs sar_logic inside ngspice through d_cosim; bench code, not product

module sar_shim (
  input  logic [3:0]  in,
  output logic [23:0] out
);

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        cmp;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [19:0] reg_wdata;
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

  // The first node of a bracketed list in the deck is the top bit of the vector, on both
  // sides, so the deck lists [clk rst_n en cmp] and [trk tsw dacp9 .. dacp0 dacn9 .. dacn0
  // cmp_clk bias_en].
  assign {clk, rst_n, en, cmp} = in;
  assign out = {trk, tsw, dacp, dacn, cmp_clk, bias_en};

  sar_logic logic_core (
    .clk,
    .rst_n,
    .en,
    .cal_req(1'b0),
    .cmp,
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .data,
    .valid,
    .cal_busy,
    .cal_fail,
    .trk,
    .tsw,
    .dacp,
    .dacn,
    .cmp_clk,
    .bias_en
  );

  // One calibration pair and no offset conversions, written in the first two cycles after
  // reset. The deck raises en at least 1 us after rst_n, so both writes land before it.
  logic [1:0] setup_step;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      setup_step <= '0;
      reg_we <= 1'b0;
      reg_addr <= 4'd12;
      reg_wdata <= 20'd1;
    end else begin
      case (setup_step)
        2'd0: begin
          reg_we <= 1'b1;
          reg_addr <= 4'd12;
          reg_wdata <= 20'd1;
        end
        2'd1: begin
          reg_we <= 1'b1;
          reg_addr <= 4'd13;
          reg_wdata <= 20'd0;
        end
        default: begin
          reg_we <= 1'b0;
          reg_addr <= 4'd15;
        end
      endcase
      if (setup_step != 2'd3)
        setup_step <= setup_step + 2'd1;
    end

  // codes.txt: each code with its sampling instant in ns, then the pair's D1 - D2 in LSB
  integer codes_file;
  real    sample_time;

  initial begin
    codes_file = $fopen("codes.txt", "w");
    sample_time = 0.0;
  end

  always @(negedge tsw)
    sample_time = $realtime;

  always @(posedge clk)
    if (valid) begin
      $fdisplay(codes_file, "code %0d at %0.3f", data, sample_time);
      $fflush(codes_file);
    end

  // cal_busy starts unknown, so its fall is taken from the clock, not from an edge event
  logic was_busy = 1'b0;

  always @(posedge clk) begin
    if (was_busy === 1'b1 && cal_busy === 1'b0) begin
      $fdisplay(codes_file, "stimulus %0.4f", $signed(reg_rdata) / 1024.0);
      $fflush(codes_file);
    end
    was_busy <= cal_busy;
  end

endmodule
