`timescale 1ns / 1ps

// The converter as the microcontroller sees it: the real sar_logic around the model of sar_core
module sar_adc_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        cal_req,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [19:0] reg_wdata,
  output logic [19:0] reg_rdata,
  output logic [11:0] data,
  output logic        valid,
  output logic        cal_busy,
  output logic        cal_fail,
  input  real         source_dc,
  input  real         source_amplitude,
  input  real         source_frequency,
  input  real         source_common_mode,
  input  logic        noise_on
);

  logic       trk;
  logic       tsw;
  logic [9:0] dacp;
  logic [9:0] dacn;
  logic       cmp_clk;
  logic       bias_en;
  logic       cmp;

  sar_logic logic_core (
    .clk, .rst_n, .en, .start, .cal_req, .cmp, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .data, .valid, .cal_busy, .cal_fail, .trk, .tsw, .dacp, .dacn, .cmp_clk, .bias_en
  );

  sar_core_model core (
    .trk, .tsw, .dacp, .dacn, .cmp_clk, .bias_en, .cmp,
    .source_dc, .source_amplitude, .source_frequency, .source_common_mode, .noise_on
  );

endmodule
