// Clock gate: the kit's integrated cell in the flow, a latch and an AND gate elsewhere

module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  input  logic force_on,
  output logic gated_clk
);

`ifdef SAR_KIT_CLOCK_GATE
  // The test-enable input keeps the clock running through reset, so that every gated register
  // sees its reset on a clock edge as well as on rst_n's own edge
  sky130_fd_sc_hd__sdlclkp_1 gate (.CLK(clk), .GATE(enable), .SCE(force_on), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable || force_on;

  assign gated_clk = clk && enable_latched;
`endif

endmodule
