`timescale 1ns / 1ps

// The triggered run's digital schedule: the shim as ngspice runs it, with the model's core in
// place of the transistors, driven by the same clock, reset, enable, start and levels as the deck

module triggered_tb;

  localparam real PERIOD = 62.5;
  localparam real FIRST_EDGE = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic start = 1'b0;
  logic cmp;
  real  source_dc = 0.0;

  logic [23:0] out;
  logic        trk;
  logic        tsw;
  logic [9:0]  dacp;
  logic [9:0]  dacn;
  logic        cmp_clk;
  logic        bias_en;
  assign {trk, tsw, dacp, dacn, cmp_clk, bias_en} = out;

  sar_shim shim (.in({clk, rst_n, en, start, cmp}), .out);

  sar_core_model core (
    .trk, .tsw, .dacp, .dacn, .cmp_clk, .bias_en, .cmp,
    .source_dc, .source_amplitude(0.0), .source_frequency(0.0), .source_common_mode(0.9),
    .noise_on(1'b0)
  );

  // Events from the generator: start at an edge, input levels from a time on, and the decisions
  // whose top plates the deck reads
  localparam int MOST = 32;
  integer start_edges [MOST];
  real    level_times [MOST];
  real    level_volts [MOST];
  integer decision_edges [MOST];
  integer start_count = 0;
  integer level_count = 0;
  integer decision_count = 0;
  real    end_time = 0.0;
  real    en_edge_time = 0.0;

  initial begin
    string  path;
    string  line;
    integer handle;
    integer edge_index;
    real    time_ns;
    real    volts;
    if (!$value$plusargs("events=%s", path))
      $fatal(1, "triggered_tb: no +events=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "triggered_tb: cannot read %0s", path);
    while ($fgets(line, handle) > 0)
      if ($sscanf(line, "start %d", edge_index) == 1 && start_count < MOST) begin
        start_edges[start_count] = edge_index;
        start_count++;
      end else if ($sscanf(line, "level %f %f", time_ns, volts) == 2 && level_count < MOST) begin
        level_times[level_count] = time_ns;
        level_volts[level_count] = volts;
        level_count++;
      end else if ($sscanf(line, "decision %d", edge_index) == 1 && decision_count < MOST) begin
        decision_edges[decision_count] = edge_index;
        decision_count++;
      end else if ($sscanf(line, "en %f", time_ns) == 1) begin
        en_edge_time = time_ns;
      end else if ($sscanf(line, "end %f", time_ns) == 1) begin
        end_time = time_ns;
      end else if (line.substr(0, 0) != "#")
        $fatal(1, "triggered_tb: %0s has a line that is not understood: %0s", path, line);
    $fclose(handle);
    if (start_count == 0 || level_count == 0 || end_time <= 0.0 || en_edge_time <= 0.0)
      $fatal(1, "triggered_tb: %0s holds no start, no level, no end or no en", path);
  end

  // Clock, reset and enable as the deck's sources cross half the supply
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #1;
    #(end_time - $realtime);
    $finish;
  end

  initial begin
    #200.5 rst_n = 1'b1;
    #(en_edge_time - 29.5 - $realtime) en = 1'b1;
  end

  // start rises and falls with the clock's falling edges around the edge that sees it
  initial begin
    #1;
    for (int k = 0; k < start_count; k++) begin
      #(FIRST_EDGE + start_edges[k] * PERIOD - PERIOD / 2 - $realtime);
      start = 1'b1;
      #(PERIOD);
      start = 1'b0;
    end
  end

  initial begin
    #1;
    for (int k = 0; k < level_count; k++) begin
      if (level_times[k] > $realtime)
        #(level_times[k] - $realtime);
      source_dc = level_volts[k];
    end
  end

  // Frame trace
  integer edge_count = -1;

  always @(posedge clk) begin
    edge_count++;
    #0.1;
    if (shim.logic_core.frame != shim.logic_core.IDLE &&
        (shim.logic_core.cycle == 4'd0 || shim.logic_core.frame == shim.logic_core.GAP))
      $display("edge %0d: %0s", edge_count, shim.logic_core.frame.name());
    if (shim.reg_we && shim.reg_addr >= 5'd3 && shim.reg_addr <= 5'd10 && edge_count > 48)
      $display("edge %0d: register %0d written with %0d", edge_count, shim.reg_addr, shim.reg_wdata);
  end

  // The deck's measures, in ngspice's units: tsw after each start, and the top plates at the
  // decisions read, a positive residue taking top_p below top_n
  integer measures_file;
  integer waiting_edge = -1;
  real    waiting_since;

  initial
    measures_file = $fopen("measures.txt", "w");

  function automatic integer edge_at(input real time_ns);
    return $rtoi((time_ns - FIRST_EDGE) / PERIOD + 0.5);
  endfunction

  always @(posedge clk)
    for (int k = 0; k < start_count; k++)
      if (start_edges[k] == edge_at($realtime)) begin
        waiting_edge = start_edges[k];
        waiting_since = $realtime;
      end

  always @(negedge tsw)
    if (waiting_edge >= 0) begin
      $fdisplay(measures_file, "tsw_delay_%0d = %.6e", waiting_edge, ($realtime - waiting_since) * 1.0e-9);
      $fflush(measures_file);
      waiting_edge = -1;
    end

  always @(posedge cmp_clk) begin
    real residue;
    residue = core.sampled;
    for (int k = 0; k < 10; k++)
      residue -= core.weight[k] * (real'(int'(dacp[k])) - real'(int'(dacn[k])));
    for (int k = 0; k < decision_count; k++)
      if (decision_edges[k] == edge_at($realtime)) begin
        $fdisplay(measures_file, "cmp_clk_rise_%0d = %.9e", decision_edges[k], $realtime * 1.0e-9);
        $fdisplay(measures_file, "top_p_%0d = %.9e", decision_edges[k], 0.9 - residue * core.LSB_VOLTS * core.atten / 2.0);
        $fdisplay(measures_file, "top_n_%0d = %.9e", decision_edges[k], 0.9 + residue * core.LSB_VOLTS * core.atten / 2.0);
        $fflush(measures_file);
      end
  end

endmodule
