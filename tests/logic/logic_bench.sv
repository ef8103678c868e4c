`timescale 1ns / 1ps

// Logic bench: sar_logic around the real-number model of the core, driven as the macro's users drive it

module logic_bench;

  localparam real PERIOD = 62.5;
  localparam real LSB_VOLTS = 2.4 / 1024.0;
  localparam int  POWER_UP_PAIRS = 16384;
  localparam int  POWER_UP_OFFSETS = 256;
  localparam real TOLERANCE = 0.25;
  localparam real START_ERROR = 3.0;
  localparam int  BACKGROUND_PAIRS = 8192;
  localparam int  OFFSET_STEP_FRAMES = 256;
  localparam real OFFSET_TOLERANCE = 0.1;
  localparam int  MU_FIRST = 16;          // 2^-6 LSB, the background's step to pair 4,095

  // Control and status bits
  localparam int TRIGGERED = 1;
  localparam int BACKGROUND = 2;
  localparam int FINE = 32;
  localparam int OVERRUN = 1 << 11;
  localparam int BACKGROUND_RUNNING = 1 << 12;

  // Frames of sar_logic, in the order of its enum
  localparam int LEAD_FRAME = 3;
  localparam int CONVERT_FRAME = 9;
  localparam int BG_LEAD_FRAME = 10;
  localparam int BG_PAIR1_FRAME = 11;
  localparam int BG_PAIR2_FRAME = 12;
  localparam int BG_ZERO_FRAME = 13;
  localparam int PAUSE_FRAME = 14;
  localparam int GAP_FRAME = 15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [19:0] reg_wdata = '0;
  logic [19:0] reg_rdata;
  logic [11:0] data;
  logic        valid;
  logic        cal_busy;
  logic        cal_fail;
  real         source_dc = 0.0;
  real         source_amplitude = 0.0;
  real         source_frequency = 0.0;
  real         source_common_mode = 0.9;
  logic        noise_on = 1'b0;

  sar_adc_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  integer errors = 0;
  string  step = "reset";

  task automatic fail(input string message);
    errors++;
    $display("FAIL: %s: %s", step, message);
  endtask

  // Register port
  task automatic write_register(input int address, input longint value);
    @(negedge clk);
    reg_addr = 5'(address);
    reg_wdata = 20'(value);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  // A write seen at the edge that ends the current cycle
  task automatic write_now(input int address, input longint value);
    reg_addr = 5'(address);
    reg_wdata = 20'(value);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    #2;
  endtask

  task automatic read_register(input int address, output longint value);
    reg_addr = 5'(address);
    #1;
    value = longint'(reg_rdata);
  endtask

  // Registers 11 and 15, read sign-extended
  task automatic read_signed(input int address, output longint value);
    read_register(address, value);
    if (value >= 524288)
      value -= 1048576;
  endtask

  longint weight_register [10];
  longint delta_register;
  longint offset_register;

  task automatic read_weights();
    for (int k = 0; k < 10; k++)
      read_register(k, weight_register[k]);
    read_register(10, delta_register);
    read_signed(11, offset_register);
  endtask

  function automatic longint weight_sum();
    longint sum;
    sum = 0;
    for (int k = 0; k < 10; k++)
      sum += weight_register[k];
    return sum;
  endfunction

  // Learned registers before a step, to see what moved
  longint kept_weight [10];
  longint kept_delta;
  longint kept_offset;

  task automatic keep_weights();
    read_weights();
    for (int k = 0; k < 10; k++)
      kept_weight[k] = weight_register[k];
    kept_delta = delta_register;
    kept_offset = offset_register;
  endtask

  // W_3 .. W_8 and delta that differ from the kept values
  function automatic int moved_count();
    int moved;
    moved = delta_register != kept_delta;
    for (int k = 3; k <= 8; k++)
      moved += weight_register[k] != kept_weight[k];
    return moved;
  endfunction

  function automatic int frame_now();
    return int'(dut.logic_core.frame);
  endfunction

  function automatic int cycle_now();
    return int'(dut.logic_core.cycle);
  endfunction

  function automatic logic free_frame(input int kind);
    return kind == BG_LEAD_FRAME || kind == BG_PAIR1_FRAME || kind == BG_PAIR2_FRAME ||
           kind == BG_ZERO_FRAME || kind == PAUSE_FRAME;
  endfunction

  // Decisions as the core gives them, d_9 in bit 10 .. d_0 in bit 1 and d_h in bit 0
  integer      decision_count = 0;
  logic        conversion_frame = 1'b0;
  logic        zero_frame = 1'b0;
  logic [10:0] frame_decisions = '0;
  logic [10:0] conversion_decisions = '0;
  logic [10:0] zero_decisions = '0;
  integer      zero_frames_seen = 0;
  longint      zero_sums [64];      // of the last 64 offset frames, on the weights they used
  real         sample_time = -1.0;
  real         conversion_sample = -1.0;

  always @(negedge dut.tsw) begin
    sample_time = $realtime;
    conversion_frame = dut.trk;
    zero_frame = !dut.trk && dut.logic_core.dacp == '0 && dut.logic_core.dacn == '0;
    if (conversion_frame)
      conversion_sample = sample_time;
    decision_count = 0;
  end

  always @(posedge dut.cmp_clk) begin
    #1;
    if (decision_count <= 10)
      frame_decisions[10 - decision_count] = dut.cmp;
    decision_count++;
    if (decision_count == 11 && conversion_frame)
      conversion_decisions = frame_decisions;
    if (decision_count == 11 && zero_frame) begin
      zero_decisions = frame_decisions;
      zero_sums[zero_frames_seen % 64] = frame_sum(frame_decisions);
      zero_frames_seen++;
    end
  end

  function automatic longint frame_sum(input logic [10:0] decisions);
    longint sum;
    sum = decisions[0] ? dut.logic_core.weight[0] / 2 : -(dut.logic_core.weight[0] / 2);
    for (int k = 0; k < 10; k++)
      sum += decisions[k + 1] ? dut.logic_core.weight[k] : -longint'(dut.logic_core.weight[k]);
    return sum;
  endfunction

  // The sum that the datapath must give for a frame's decisions and the register values
  function automatic longint floor_divide(input longint numerator, input longint denominator);
    longint quotient;
    quotient = numerator / denominator;
    if (quotient * denominator > numerator)
      quotient--;
    return quotient;
  endfunction

  function automatic longint decision_sum(input logic [10:0] decisions);
    longint sum;
    sum = decisions[0] ? weight_register[0] / 2 : -(weight_register[0] / 2);
    for (int k = 0; k < 10; k++)
      sum += decisions[k + 1] ? weight_register[k] : -weight_register[k];
    return sum;
  endfunction

  function automatic int datapath_code(input logic [10:0] decisions);
    longint code;
    code = floor_divide(524800 + decision_sum(decisions) - offset_register, 1024);
    if (code < 0)
      code = 0;
    if (code > 1023)
      code = 1023;
    return int'(code);
  endfunction

  function automatic int datapath_fine_code(input logic [10:0] decisions);
    longint code;
    code = floor_divide(524416 + decision_sum(decisions) - offset_register, 256);
    if (code < 0)
      code = 0;
    if (code > 4095)
      code = 4095;
    return int'(code);
  endfunction

  function automatic int ideal_code(input real volts);
    return $rtoi($floor(512.0 + volts / LSB_VOLTS + 0.5));
  endfunction

  // Edges of valid, cal_busy and trk. Every valid must come 12 cycles after the sampling
  // instant of a conversion frame.
  real    valid_rise = -1.0;
  real    last_valid_rise = -1.0;
  integer valid_count = 0;
  logic   valid_watch = 1'b0;
  real    busy_rise = -1.0;
  real    busy_fall = -1.0;
  real    trk_rise = -1.0;
  real    edge_zero = 0.0;
  logic   valid_logging = 1'b0;
  real    valid_log [600];
  integer valid_logged = 0;

  always @(posedge valid) begin
    valid_rise = $realtime;
    if (valid_watch && last_valid_rise >= 0.0 && valid_rise - last_valid_rise != 16.0 * PERIOD)
      fail($sformatf("valid rose %0.1f ns after the last one, not once a 16-cycle frame",
                     valid_rise - last_valid_rise));
    if (valid_rise - conversion_sample != 12.0 * PERIOD)
      fail($sformatf("valid rose %0.1f ns after the sampling instant of a conversion",
                     valid_rise - conversion_sample));
    if (valid_logging && valid_logged < 600) begin
      valid_log[valid_logged] = valid_rise;
      valid_logged++;
    end
    last_valid_rise = valid_rise;
    valid_count++;
  end

  always @(negedge valid)
    if (valid_rise >= 0.0 && $realtime - valid_rise != PERIOD)
      fail($sformatf("valid stayed high for %0.1f ns", $realtime - valid_rise));

  always @(posedge cal_busy)
    busy_rise = $realtime;

  always @(negedge cal_busy)
    busy_fall = $realtime;

  always @(posedge dut.trk)
    trk_rise = $realtime;

  function automatic int edge_of(input real time_ns);
    return $rtoi((time_ns - edge_zero) / PERIOD + 0.5);
  endfunction

  // Enable
  task automatic disable_converter();
    @(negedge clk);
    en = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  task automatic enable_converter();
    busy_rise = -1.0;
    busy_fall = -1.0;
    trk_rise = -1.0;
    #10;
    en = 1'b1;
    @(posedge clk);
    edge_zero = $realtime;
  endtask

  // One conversion of a DC input in differential volts, continuous mode
  task automatic convert(input real volts, output int code);
    source_dc = volts;
    @(negedge dut.tsw);
    @(posedge valid);
    #1;
    if (valid_rise - sample_time != 12.0 * PERIOD)
      fail($sformatf("valid rose %0.1f ns after the sampling instant", valid_rise - sample_time));
    if (!dut.logic_core.control[5] && data[11:10] != 2'b00)
      fail($sformatf("data[11:10] is %b in the 10-bit format", data[11:10]));
    code = int'(data);
  endtask

  task automatic check_level(input real volts);
    int code;
    int ideal;
    convert(volts, code);
    ideal = ideal_code(volts);
    $display("  input %9.6f V  code %4d  ideal %4d", volts, code, ideal);
    if (code - ideal > 1 || ideal - code > 1)
      fail($sformatf("input %0.6f V gave code %0d, ideal %0d", volts, code, ideal));
  endtask

  task automatic check_datapath(input real volts);
    int code;
    read_weights();
    convert(volts, code);
    if (code != datapath_code(conversion_decisions))
      fail($sformatf("input %0.6f V gave code %0d, the decisions %b and registers give %0d",
                     volts, code, conversion_decisions, datapath_code(conversion_decisions)));
  endtask

  // Triggered mode. Each wait is bounded by a count of cycles, and the bench continues from
  // 2 ns after a falling clock edge, where every input of the logic is changed.
  task automatic next_cycle();
    @(negedge clk);
    #2;
  endtask

  task automatic wait_frame(input int kind, input int at_cycle, input int limit);
    int waited;
    waited = 0;
    next_cycle();
    while (!(frame_now() == kind && cycle_now() == at_cycle) && waited < limit) begin
      next_cycle();
      waited++;
    end
    if (!(frame_now() == kind && cycle_now() == at_cycle))
      fail($sformatf("no frame %0d in its cycle %0d within %0d cycles", kind, at_cycle, limit));
  endtask

  // The last cycle of the next free frame, before the edge that ends it
  task automatic wait_free_frame_end(input int limit, output int kind);
    int waited;
    waited = 0;
    next_cycle();
    while (!(en && free_frame(frame_now()) && cycle_now() == 15) && waited < limit) begin
      next_cycle();
      waited++;
    end
    kind = frame_now();
    if (!(en && free_frame(kind) && cycle_now() == 15))
      fail($sformatf("no free frame ended within %0d cycles", limit));
  endtask

  // A start seen at the next rising edge
  task automatic pulse_start(output real start_edge);
    start = 1'b1;
    @(posedge clk);
    start_edge = $realtime;
    @(negedge clk);
    start = 1'b0;
    #2;
  endtask

  // The conversion that a start began: its sampling instant, then its valid
  task automatic wait_conversion(input real start_edge, input int limit, output real instant);
    int waited;
    waited = 0;
    while (conversion_sample <= start_edge && waited < limit) begin
      next_cycle();
      waited++;
    end
    instant = conversion_sample;
    if (conversion_sample <= start_edge)
      fail($sformatf("no sampling instant within %0d cycles of a start", limit));
    while (valid_rise <= instant && waited < limit + 16) begin
      next_cycle();
      waited++;
    end
    if (valid_rise <= instant)
      fail("no valid after the sampling instant");
  endtask

  task automatic check_latency(input real start_edge, input real instant, input real cycles);
    if (instant - start_edge != cycles * PERIOD)
      fail($sformatf("tsw fell %0.1f cycles after the edge that saw start, not %0.0f",
                     (instant - start_edge) / PERIOD, cycles));
  endtask

  task automatic clear_overrun();
    write_register(14, 0);
  endtask

  task automatic read_overrun(output logic value);
    longint status;
    read_register(14, status);
    value = (status & OVERRUN) != 0;
  endtask

  int reset_value [18] = '{1013, 1535, 3069, 4604, 9207, 18414, 36829, 69054, 131970, 248593,
                           36829, 0, 16384, 256, 0, 0, 0, 0};
  int weight_mask [10] = '{0, 0, 0, 'h1FFF, 'h3FFF, 'h7FFF, 'hFFFF, 'h1FFFF, 'h3FFFF, 'h7FFFF};

  // The +300 LSB example holds for the design weights with no offset, so for that step the
  // model's array, unsettled parts and offset are set to those values and restored after.
  real saved_weight [10];
  real saved_unsettled [10];
  real saved_offset;
  real array_weight [10];

  task automatic make_core_ideal();
    for (int k = 0; k < 10; k++) begin
      saved_weight[k] = dut.core.weight[k];
      saved_unsettled[k] = dut.core.unsettled[k];
      dut.core.weight[k] = reset_value[k] / 1024.0;
      dut.core.unsettled[k] = 0.0;
    end
    saved_offset = dut.core.offset_lsb;
    dut.core.offset_lsb = 0.0;
  endtask

  task automatic restore_core();
    for (int k = 0; k < 10; k++) begin
      dut.core.weight[k] = saved_weight[k];
      dut.core.unsettled[k] = saved_unsettled[k];
    end
    dut.core.offset_lsb = saved_offset;
  endtask

  task automatic find_array_weights();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 10; k++)
      sum += dut.core.weight[k];
    for (int k = 0; k < 10; k++)
      array_weight[k] = 512.0 * dut.core.weight[k] / sum;
  endtask

  task automatic write_start_weights();
    for (int k = 3; k <= 8; k++)
      write_register(k, $rtoi((array_weight[k] + (k % 2 == 1 ? START_ERROR : -START_ERROR)) * 1024.0 + 0.5));
  endtask

  task automatic check_learned(input string after);
    real learned;
    real truth;
    read_weights();
    $display("%s:", after);
    $display("   k    array  learned   error");
    for (int k = 3; k < 10; k++) begin
      learned = weight_register[k] / 1024.0;
      $display("  %2d  %7.3f  %7.3f  %6.3f", k, array_weight[k], learned, learned - array_weight[k]);
      if (learned - array_weight[k] > TOLERANCE || array_weight[k] - learned > TOLERANCE)
        fail($sformatf("W_%0d learned %0.3f LSB, the array's own is %0.3f LSB", k, learned,
                       array_weight[k]));
    end
    learned = delta_register / 1024.0;
    truth = 2.0 * array_weight[5];
    $display("  delta %7.3f  %7.3f  %6.3f", truth, learned, learned - truth);
    if (learned - truth > TOLERANCE || truth - learned > TOLERANCE)
      fail($sformatf("delta learned %0.3f LSB, 2 W_5 is %0.3f LSB", learned, truth));
    $display("  offset %0.3f LSB, comparator offset %0.3f LSB", offset_register / 1024.0,
             dut.core.offset_lsb);
  endtask

  // Register widths and the rules of the count registers
  task automatic check_register(input int address, input longint written, input longint expected);
    longint value;
    write_register(address, written);
    read_register(address, value);
    if (value != expected)
      fail($sformatf("register %0d reads %h after a write of %h, not %h", address, value, written, expected));
  endtask

  // Both calibration counts, each zero or not. W_9 is written 5 LSB high and the offset
  // 5 LSB, so that each step shows whether it ran.
  task automatic check_counts(input int pairs, input int offsets);
    longint written_weight [10];
    longint written_delta;
    int     frames;
    int     expected_trk;

    step = $sformatf("counts %0d pairs, %0d offset conversions", pairs, offsets);
    disable_converter();
    read_weights();
    write_register(9, weight_register[9] + 5 * 1024);
    write_register(11, 5 * 1024);
    write_register(12, pairs);
    write_register(13, offsets);
    read_weights();
    for (int k = 0; k < 10; k++)
      written_weight[k] = weight_register[k];
    written_delta = delta_register;

    enable_converter();
    @(posedge dut.trk);
    #1;
    frames = 2 * pairs + offsets + 3;
    expected_trk = pairs != 0 || offsets != 0 ? 32 + 16 * frames : 32;
    if (edge_of(trk_rise) != expected_trk)
      fail($sformatf("first trk rose at edge %0d, not %0d", edge_of(trk_rise), expected_trk));
    if (pairs != 0 || offsets != 0) begin
      if (busy_rise < 0.0 || busy_fall < 0.0)
        fail("cal_busy did not rise and fall");
      else begin
        if (edge_of(busy_rise) != 32)
          fail($sformatf("cal_busy rose at edge %0d, not 32", edge_of(busy_rise)));
        if (busy_fall - busy_rise != 16.0 * frames * PERIOD)
          fail($sformatf("cal_busy was high for %0.0f cycles, not 16 (2P + O + 3) %0d",
                         (busy_fall - busy_rise) / PERIOD, 16 * frames));
      end
    end else if (busy_rise >= 0.0)
      fail("cal_busy rose with both counts zero");

    @(posedge valid);
    #1;
    if (edge_of(valid_rise) != expected_trk + 16)
      fail($sformatf("first valid at edge %0d, not %0d", edge_of(valid_rise), expected_trk + 16));

    read_weights();
    if (pairs == 0) begin
      for (int k = 0; k < 10; k++)
        if (weight_register[k] != written_weight[k])
          fail($sformatf("W_%0d moved from %0d to %0d with no pairs", k, written_weight[k], weight_register[k]));
      if (delta_register != written_delta)
        fail($sformatf("delta moved from %0d to %0d with no pairs", written_delta, delta_register));
    end else if (weight_sum() != 524288)
      fail($sformatf("the weights sum to %0d / 1024 LSB after the pairs, not 512 LSB", weight_sum()));
    if (offsets == 0 && offset_register != 5 * 1024)
      fail($sformatf("the offset moved to %0d with no offset conversions", offset_register));
    if (offsets != 0 && offset_register == 5 * 1024)
      fail("the offset conversions left the written offset");

    check_datapath(0.2);
  endtask

  // Output lines that must be low while en is low
  task automatic check_quiet(input int cycles);
    int loud;
    loud = 0;
    repeat (2 * cycles) begin
      @(clk);
      #1;
      if (dut.trk || dut.tsw || dut.dacp != '0 || dut.dacn != '0 || dut.cmp_clk || dut.bias_en ||
          valid || cal_busy)
        loud++;
    end
    if (loud != 0)
      fail($sformatf("outputs active in %0d of %0d half cycles with en low", loud, 2 * cycles));
  endtask

  // A comparator that never decides, forced at the core's output
  task automatic check_dead_comparator(input logic level);
    longint status;
    longint offset;
    step = $sformatf("comparator stuck at %b", level);
    if (level)
      force dut.core.cmp = 1'b1;
    else
      force dut.core.cmp = 1'b0;
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    @(posedge cal_busy);
    #1;
    @(negedge cal_busy);
    #1;
    release dut.core.cmp;
    read_register(14, status);
    read_register(11, offset);
    if (!cal_fail)
      fail("cal_fail not set");
    if (status != 20'h00402)
      fail($sformatf("status %b, not the offset flag and cal_fail alone", 20'(status)));
    if (offset != (level ? 20'h07FFF : 20'hF8000))
      fail($sformatf("offset %h, not saturated", 20'(offset)));
  endtask

  // A start in cycle at_cycle of a free frame, seen at the edge that ends that cycle. The frame is
  // dropped unless its last cycle has begun, and the conversion samples 5 cycles after the edge.
  task automatic start_in_frame(input int kind, input int at_cycle);
    real    start_edge;
    real    instant;
    longint pairs_before;
    longint pairs_after;
    longint difference;
    longint expected;
    int     code;
    int     next_kind;

    wait_frame(kind, 0, 400);
    keep_weights();
    read_register(17, pairs_before);
    repeat (at_cycle)
      next_cycle();
    if (frame_now() != kind || cycle_now() != at_cycle)
      fail($sformatf("frame %0d cycle %0d where frame %0d cycle %0d was due", frame_now(), cycle_now(),
                     kind, at_cycle));
    pulse_start(start_edge);
    if (at_cycle == 14 ? frame_now() != kind || cycle_now() != 15 : frame_now() != GAP_FRAME)
      fail($sformatf("frame %0d cycle %0d after the start", frame_now(), cycle_now()));
    wait_conversion(start_edge, 40, instant);
    check_latency(start_edge, instant, 5.0);

    read_weights();
    if (int'(data) != datapath_code(conversion_decisions))
      fail($sformatf("code %0d, the decisions %b and registers give %0d", data, conversion_decisions,
                     datapath_code(conversion_decisions)));
    read_register(17, pairs_after);

    if (kind == BG_PAIR2_FRAME && at_cycle <= 13) begin
      // dropped: not counted, not used, and S1 kept for the next second frame
      if (pairs_after != pairs_before)
        fail($sformatf("register 17 went from %0d to %0d over a dropped second frame", pairs_before,
                       pairs_after));
      if (moved_count() != 0 || weight_register[9] != kept_weight[9])
        fail($sformatf("%0d learned registers moved after a dropped second frame", moved_count()));
      wait_free_frame_end(100, next_kind);
      if (next_kind != BG_PAIR2_FRAME)
        fail($sformatf("frame %0d followed a dropped second frame, not the second frame again", next_kind));
      repeat (2)
        next_cycle();
      read_register(17, pairs_after);
      if (pairs_after != pairs_before + 1)
        fail($sformatf("register 17 reads %0d after the second frame ran again, not %0d", pairs_after,
                       pairs_before + 1));
    end else if (kind == BG_PAIR2_FRAME) begin
      // completed: counted, and the step landed in the conversion
      read_signed(15, difference);
      expected = kept_delta + (difference > kept_delta ? MU_FIRST : difference < kept_delta ? -MU_FIRST : 0);
      if (pairs_after != pairs_before + 1)
        fail($sformatf("register 17 went from %0d to %0d over a completed second frame", pairs_before,
                       pairs_after));
      if (delta_register != expected)
        fail($sformatf("delta went from %0d to %0d with D1 - D2 at %0d, not to %0d", kept_delta,
                       delta_register, difference, expected));
      for (int k = 3; k <= 8; k++)
        if (weight_register[k] - kept_weight[k] != 0 && weight_register[k] - kept_weight[k] != MU_FIRST &&
            weight_register[k] - kept_weight[k] != -MU_FIRST)
          fail($sformatf("W_%0d moved by %0d", k, weight_register[k] - kept_weight[k]));
    end else if (kind == BG_ZERO_FRAME) begin
      expected = kept_offset;
      if (at_cycle > 13)
        expected = kept_offset + floor_divide(decision_sum(zero_decisions) - kept_offset + 32, 64);
      if (offset_register != expected)
        fail($sformatf("offset went from %0d to %0d, not to %0d", kept_offset, offset_register, expected));
    end
  endtask

  // A start every period cycles, count times. Each samples 5 cycles after the edge that saw it.
  task automatic periodic_starts(input int period, input int count);
    real    start_edge;
    longint pairs_first;
    longint pairs_last;
    int     valid_first;
    int     free_frames;
    logic   overrun;

    step = $sformatf("a start every %0d cycles", period);
    clear_overrun();
    wait_frame(BG_PAIR1_FRAME, 5, 400);
    valid_first = valid_count;
    for (int i = 0; i < count; i++) begin
      start = 1'b1;
      @(posedge clk);
      start_edge = $realtime;
      if (i == 0) begin
        #1;
        read_register(17, pairs_first);
      end
      @(negedge clk);
      start = 1'b0;
      repeat (i == count - 1 ? 18 : period - 1)
        @(negedge clk);
      #2;
      if (conversion_sample - start_edge != 5.0 * PERIOD)
        fail($sformatf("start %0d: tsw fell %0.1f cycles after the edge that saw it", i,
                       (conversion_sample - start_edge) / PERIOD));
    end
    read_register(17, pairs_last);
    read_overrun(overrun);
    free_frames = (count - 1) * (period / 16 - 1);
    $display("  start every %0d cycles: %0d valid, register 17 from %0d to %0d over %0d background frames",
             period, valid_count - valid_first, pairs_first, pairs_last, free_frames);
    if (valid_count - valid_first != count)
      fail($sformatf("%0d valid pulses for %0d starts", valid_count - valid_first, count));
    if (overrun)
      fail("overrun set");
    if (16 * (pairs_last - pairs_first) < 7 * free_frames - 32 ||
        16 * (pairs_last - pairs_first) > 7 * free_frames + 32)
      fail($sformatf("register 17 moved by %0d over %0d background frames, not 7/16 of them within 2",
                     pairs_last - pairs_first, free_frames));
    if (free_frames != 0 && pairs_last == pairs_first)
      fail("register 17 did not advance");
  endtask

  // Continuous mode with the background stealing one frame in 2^(3 + s)
  task automatic check_steal(input int steal, input int frames);
    int     missing;
    int     last_missing;
    int     index;
    int     expected_gap;
    longint pairs_first;
    longint pairs_last;
    longint status;
    real    first;

    if (steal == 0)
      step = "no stealing";
    else
      step = $sformatf("stealing one frame in %0d", 1 << (3 + steal));
    write_register(16, BACKGROUND | steal << 2);
    repeat (64)
      @(negedge clk);
    read_register(17, pairs_first);
    valid_logged = 0;
    valid_logging = 1'b1;
    for (int i = 0; i < frames * 16; i++) begin
      @(negedge clk);
      // starts are ignored in continuous mode
      start = steal == 0 && i % 37 == 0;
    end
    start = 1'b0;
    valid_logging = 1'b0;
    read_register(17, pairs_last);
    read_register(14, status);

    // frames counted from the first valid; a 32-cycle interval is one frame without valid
    expected_gap = steal == 0 ? 0 : 1 << (3 + steal);
    missing = 0;
    last_missing = -1;
    first = valid_log[0];
    for (int i = 1; i < valid_logged; i++) begin
      if ((valid_log[i] - valid_log[i - 1]) / PERIOD != 16.0 && (valid_log[i] - valid_log[i - 1]) / PERIOD != 32.0)
        fail($sformatf("valid rose %0.1f cycles after the last one", (valid_log[i] - valid_log[i - 1]) / PERIOD));
      if ((valid_log[i] - valid_log[i - 1]) / PERIOD == 32.0) begin
        index = $rtoi((valid_log[i] - first) / (16.0 * PERIOD) + 0.5) - 1;
        if (last_missing >= 0 && index - last_missing != expected_gap)
          fail($sformatf("frames %0d and %0d without valid, not %0d apart", last_missing, index, expected_gap));
        last_missing = index;
        missing++;
      end
    end
    $display("  steal %0d: %0d valid and %0d frames without one over %0d frames, register 17 from %0d to %0d",
             steal, valid_logged, missing, frames, pairs_first, pairs_last);
    if (steal == 0 && missing != 0)
      fail($sformatf("%0d frames without valid", missing));
    if (steal != 0 && (missing < frames / expected_gap - 1 || missing > frames / expected_gap))
      fail($sformatf("%0d frames without valid in %0d, not one in %0d", missing, frames, expected_gap));
    if (valid_logged + missing < frames - 2)
      fail($sformatf("%0d valid and %0d stolen frames in %0d frames", valid_logged, missing, frames));
    if (steal != 0 && pairs_last == pairs_first)
      fail("no background pair completed");
    if (((status & BACKGROUND_RUNNING) != 0) != (steal != 0))
      fail($sformatf("status %b", 20'(status)));
  endtask

  // After a restart the background runs BG_LEAD, BG_PAIR1 and BG_PAIR2 before any weight moves,
  // and register 17 counts from 0. A frame under way at the restart may run out first.
  task automatic check_restart(input logic frame_under_way);
    int     kind;
    longint pairs;
    int     first;

    first = frame_under_way ? 0 : 1;
    for (int j = first; j <= 3; j++) begin
      wait_free_frame_end(200, kind);
      if (j == 0) begin
        read_register(17, pairs);
        if (pairs != 0)
          fail($sformatf("register 17 reads %0d after the restart", pairs));
      end else if (kind != (j == 1 ? BG_LEAD_FRAME : j == 2 ? BG_PAIR1_FRAME : BG_PAIR2_FRAME))
        fail($sformatf("background frame %0d after the restart is frame %0d", j, kind));
    end

    // last cycle of the first whole pair, before its step
    read_weights();
    read_register(17, pairs);
    if (moved_count() != 0)
      fail($sformatf("%0d learned registers moved before the first whole pair", moved_count()));
    if (weight_sum() != 524288)
      fail($sformatf("the weights sum to %0d after BG_LEAD, not 512 LSB", weight_sum()));
    if (pairs != 0)
      fail($sformatf("register 17 reads %0d before the first whole pair ends", pairs));
    repeat (4)
      next_cycle();
    read_register(17, pairs);
    if (pairs != 1)
      fail($sformatf("register 17 reads %0d after the first whole pair, not 1", pairs));
  endtask

  // cal_req seen at the edge that ends cycle 14 of a frame and a start at the edge that ends its
  // cycle 15. The start is served first, and the foreground calibration follows its conversion.
  task automatic start_with_cal_req(input int kind);
    real  start_edge;
    real  instant;
    int   valid_before;
    int   valid_expected;
    int   waited;
    logic overrun;

    step = $sformatf("cal_req and a start in cycles 14 and 15 of frame %0d", kind);
    clear_overrun();
    valid_expected = 1;
    if (kind == CONVERT_FRAME) begin
      pulse_start(start_edge);
      valid_expected = 2;
    end
    wait_frame(kind, 14, 400);
    valid_before = valid_count;
    busy_rise = -1.0;
    cal_req = 1'b1;
    next_cycle();
    cal_req = 1'b0;
    pulse_start(start_edge);
    wait_conversion(start_edge, 40, instant);
    if (instant > start_edge) begin
      check_latency(start_edge, instant, 5.0);
      read_weights();
      if (int'(data) != datapath_code(conversion_decisions))
        fail($sformatf("code %0d, the decisions %b and registers give %0d", data, conversion_decisions,
                       datapath_code(conversion_decisions)));
    end

    waited = 0;
    while ((busy_rise < 0.0 || cal_busy) && waited < 400) begin
      next_cycle();
      waited++;
    end
    if (busy_rise < 0.0 || cal_busy)
      fail($sformatf("no whole foreground calibration within %0d cycles of cal_req", waited));
    else if (busy_rise != valid_rise)
      fail($sformatf("cal_busy rose %0.1f cycles after the edge that saw start, not with the valid of its conversion",
                     (busy_rise - start_edge) / PERIOD));
    read_overrun(overrun);
    if (overrun)
      fail("overrun set");
    if (valid_count - valid_before != valid_expected)
      fail($sformatf("%0d valid pulses from cycle 14, not %0d", valid_count - valid_before, valid_expected));
  endtask

  // With b = 3 every step of W_3 .. W_8 and delta is 2^-10 LSB or none once the schedule holds its
  // step. Register 17 is preset by hierarchy, and the next eight pairs are watched. A force takes
  // no automatic variable in Icarus, so the preset goes through a static one.
  logic [15:0] pairs_preset;

  task automatic check_held_step(input int preset);
    longint pairs;
    longint last_weight [10];
    longint last_delta;
    int     target;
    int     oversized;
    int     waited;

    step = $sformatf("held step from register 17 at %0d", preset);
    wait_frame(BG_PAIR1_FRAME, 0, 400);
    pairs_preset = 16'(preset);
    force dut.logic_core.background_pairs = pairs_preset;
    #1;
    release dut.logic_core.background_pairs;
    target = (preset + 8) % 65536;
    read_weights();
    for (int k = 3; k <= 8; k++)
      last_weight[k] = weight_register[k];
    last_delta = delta_register;
    read_register(17, pairs);
    oversized = 0;
    waited = 0;
    while (pairs != target && waited < 1000) begin
      next_cycle();
      waited++;
      read_weights();
      for (int k = 3; k <= 8; k++) begin
        if (weight_register[k] - last_weight[k] > 1 || last_weight[k] - weight_register[k] > 1)
          oversized++;
        last_weight[k] = weight_register[k];
      end
      if (delta_register - last_delta > 1 || last_delta - delta_register > 1)
        oversized++;
      last_delta = delta_register;
      read_register(17, pairs);
    end
    $display("  register 17 from %0d to %0d, %0d steps over 2^-10 LSB", preset, pairs, oversized);
    if (pairs != target)
      fail($sformatf("register 17 reads %0d after %0d cycles, not %0d", pairs, waited, target));
    if (oversized != 0)
      fail($sformatf("%0d steps of W_3 .. W_8 or delta over 2^-10 LSB", oversized));
    if (dut.logic_core.background_gear != 2'd2)
      fail($sformatf("gear %0d, not the held step's", dut.logic_core.background_gear));
  endtask

  real levels [7] = '{-1.1312, -0.48715, -0.00203, 0.00088, 0.31274, 0.88431, 1.16217};

  // Simulated-time limit, in case a wait never ends
  initial begin
    #120_000_000;
    fail("timed out");
    $display("failures = %0d", errors);
    $finish(0);
  end

  initial begin
    longint value;
    longint status;
    int     code;
    longint learned_weight [10];
    longint learned_offset;
    longint written [10];
    int     previous_code;
    int     valid_before;
    real    start_edge;
    real    instant;
    real    first_instant;
    logic   overrun;
    int     zero_first;
    int     waited;
    real    zero_sum;
    longint pairs;

    #1;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;

    // Reset values
    for (int address = 0; address < 18; address++) begin
      read_register(address, value);
      if (value != reset_value[address])
        fail($sformatf("register %0d reads %0d after reset, not %0d", address, value,
                       reset_value[address]));
    end
    if (data != '0 || valid || cal_busy || cal_fail)
      fail($sformatf("data %0d, valid %b, cal_busy %b, cal_fail %b after reset", data, valid, cal_busy,
                     cal_fail));

    // Register widths and write rules
    step = "register writes";
    for (int k = 0; k < 3; k++)
      check_register(k, 20'h00400, reset_value[k]);
    for (int k = 3; k < 10; k++) begin
      check_register(k, 20'hFFFFF, weight_mask[k]);
      check_register(k, weight_mask[k] + 1 + 5, 5);
      check_register(k, reset_value[k], reset_value[k]);
    end
    check_register(10, 20'hFFFFF, 20'h0FFFF);
    check_register(10, reset_value[10], reset_value[10]);
    check_register(11, 20'h08000, 20'hF8000);
    check_register(11, 20'h07FFF, 20'h07FFF);
    check_register(11, 20'h0FC00, 20'hFFC00);
    check_register(11, 0, 0);
    check_register(13, 3, 2);
    check_register(13, 1, 1);
    check_register(13, 96, 64);
    check_register(13, 1500, 1024);
    check_register(13, 20'hFFFFF, 1024);
    check_register(13, 0, 0);
    check_register(13, reset_value[13], reset_value[13]);
    check_register(16, 20'hFFFFF, 20'h000FF);
    check_register(16, 0, 0);

    // Worked example of +300 LSB on the design weights, with an ideal core, in both formats
    step = "+300 LSB example";
    make_core_ideal();
    write_register(12, 0);
    write_register(13, 0);
    enable_converter();
    convert(0.703125, code);
    $display("+300 LSB: decisions %b, code %0d", conversion_decisions, code);
    if (conversion_decisions != 11'b11001111000 || code != 812)
      fail($sformatf("decisions %b and code %0d, not 11001111000 and 812", conversion_decisions, code));
    write_register(16, FINE);
    convert(0.703125, code);
    $display("+300 LSB, fine format: code %0d", code);
    if (code != 3247)
      fail($sformatf("fine code %0d, not 3247", code));
    step = "fine code at the clamps";
    convert(1.4, code);
    if (code != 4095)
      fail($sformatf("+1.4 V gave fine code %0d, not 4095", code));
    convert(-1.4, code);
    if (code != 0)
      fail($sformatf("-1.4 V gave fine code %0d, not 0", code));
    write_register(16, 0);

    // A register write in cycle 12 of a lead frame, where the lead writes W_9. The register write
    // wins, and W_9 keeps its value until the lead that the write's restart brings.
    step = "W_5 written in cycle 12 of a background lead frame";
    write_register(16, BACKGROUND | 7 << 2);
    wait_frame(BG_LEAD_FRAME, 12, 1100 * 16);
    write_now(5, reset_value[5]);
    read_register(9, value);
    if (value != reset_value[9])
      fail($sformatf("W_9 reads %0d after a write of W_5, not %0d", value, reset_value[9]));
    for (int i = 0; i < 4; i++) begin
      convert(0.703125, code);
      if (code != 812)
        fail($sformatf("+300 LSB gave code %0d after the write, not 812", code));
    end

    step = "W_5 written 2 LSB off in cycle 12 of a background lead frame";
    write_register(16, BACKGROUND | 1 << 2);
    wait_frame(BG_LEAD_FRAME, 12, 40 * 16);
    write_now(5, reset_value[5] + 2048);
    read_register(9, value);
    if (value != reset_value[9])
      fail($sformatf("W_9 reads %0d after a write of W_5, not %0d", value, reset_value[9]));
    wait_frame(BG_LEAD_FRAME, 0, 40 * 16);
    wait_frame(BG_LEAD_FRAME, 15, 20);
    next_cycle();
    read_weights();
    if (weight_register[9] != reset_value[9] - 2048 || weight_sum() != 524288)
      fail($sformatf("W_9 reads %0d after the next lead, the weights summing to %0d, not %0d and 524288",
                     weight_register[9], weight_sum(), reset_value[9] - 2048));
    write_register(16, 0);
    write_register(5, reset_value[5]);
    write_register(9, reset_value[9]);

    step = "W_5 written in cycle 12 of a foreground lead frame";
    write_register(12, 2);
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    wait_frame(LEAD_FRAME, 12, 40);
    write_now(5, reset_value[5]);
    waited = 0;
    while (cal_busy && waited < 200) begin
      next_cycle();
      waited++;
    end
    read_weights();
    if (cal_busy || cal_fail)
      fail($sformatf("cal_busy %b and cal_fail %b after two pairs", cal_busy, cal_fail));
    if (weight_register[9] - reset_value[9] > 192 || reset_value[9] - weight_register[9] > 192 ||
        weight_sum() != 524288)
      fail($sformatf("W_9 reads %0d after two pairs from the design weights, the weights summing to %0d",
                     weight_register[9], weight_sum()));
    write_register(12, 0);
    for (int k = 3; k <= 10; k++)
      write_register(k, reset_value[k]);
    restore_core();

    // Calibration counts
    check_counts(0, 0);
    check_counts(0, 4);
    check_counts(2, 0);
    check_counts(2, 4);

    step = "cal_req with both counts zero";
    write_register(12, 0);
    write_register(13, 0);
    busy_rise = -1.0;
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    repeat (48) @(negedge clk);
    if (busy_rise >= 0.0)
      fail("cal_busy rose");

    // Power-up calibration with the reset counts and the model's noise, from weights 3 LSB
    // off the array's own
    step = "power-up calibration";
    disable_converter();
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    find_array_weights();
    write_start_weights();
    noise_on = 1'b1;
    enable_converter();
    @(posedge cal_busy);
    #1;
    repeat (40) @(negedge clk);
    read_register(14, status);
    if (status != 20'h00001)
      fail($sformatf("status %b during the calibration, not cal_busy alone", 20'(status)));
    @(negedge cal_busy);
    #1;
    noise_on = 1'b0;
    if (edge_of(busy_rise) != 32 ||
        busy_fall - busy_rise != 16.0 * (2 * POWER_UP_PAIRS + POWER_UP_OFFSETS + 3) * PERIOD)
      fail($sformatf("cal_busy from edge %0d for %0.0f cycles", edge_of(busy_rise),
                     (busy_fall - busy_rise) / PERIOD));
    check_learned($sformatf("Power-up calibration, %0d pairs", POWER_UP_PAIRS));
    read_register(14, status);
    if (cal_fail || status != '0)
      fail($sformatf("cal_fail %b, status %b after a good calibration", cal_fail, 20'(status)));

    // DC levels and valid, noise off
    step = "DC levels after calibration";
    valid_watch = 1'b1;
    last_valid_rise = -1.0;
    valid_before = valid_count;
    for (int i = 0; i < 7; i++)
      check_level(levels[i]);
    valid_watch = 1'b0;
    if (valid_count - valid_before < 7)
      fail($sformatf("%0d valid pulses for seven conversions", valid_count - valid_before));

    // Rails, with the offset written to zero, in both formats
    step = "rails";
    read_weights();
    learned_offset = offset_register;
    write_register(11, 0);
    read_weights();
    convert(1.4, code);
    if (code != 1023 || conversion_decisions != '1)
      fail($sformatf("+1.4 V gave decisions %b and code %0d", conversion_decisions, code));
    convert(-1.4, code);
    if (code != 0 || conversion_decisions != '0)
      fail($sformatf("-1.4 V gave decisions %b and code %0d", conversion_decisions, code));
    write_register(16, FINE);
    convert(1.4, code);
    if (code != 4095)
      fail($sformatf("+1.4 V gave fine code %0d", code));
    convert(-1.4, code);
    if (code != 0)
      fail($sformatf("-1.4 V gave fine code %0d", code));
    write_register(11, learned_offset);
    read_weights();
    convert(0.4321, code);
    if (code != datapath_fine_code(conversion_decisions))
      fail($sformatf("fine code %0d, the decisions %b and registers give %0d", code, conversion_decisions,
                     datapath_fine_code(conversion_decisions)));
    write_register(16, 0);

    // Written weights are used by the next conversion, and W_0 .. W_2 keep their design values
    step = "written weights";
    read_weights();
    for (int k = 0; k < 10; k++) begin
      learned_weight[k] = weight_register[k];
      written[k] = weight_register[k] + (k < 3 ? 0 : k % 2 == 1 ? 2 * 1024 : -2 * 1024);
    end
    convert(0.4321, previous_code);
    for (int k = 0; k < 10; k++)
      write_register(k, k < 3 ? written[k] + 1024 : written[k]);
    read_weights();
    for (int k = 0; k < 10; k++)
      if (weight_register[k] != written[k])
        fail($sformatf("W_%0d reads %0d after a write, not %0d", k, weight_register[k], written[k]));
    convert(0.4321, code);
    if (code != datapath_code(conversion_decisions))
      fail($sformatf("code %0d, the written weights give %0d", code, datapath_code(conversion_decisions)));
    if (code == previous_code)
      fail($sformatf("code %0d both before and after the weights were written", code));
    for (int k = 0; k < 10; k++)
      write_register(k, learned_weight[k]);

    // cal_req in the middle of a conversion
    step = "cal_req during conversions";
    write_register(12, 2);
    write_register(13, 4);
    source_dc = -0.6;
    @(negedge dut.tsw);
    repeat (3) @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    @(posedge cal_busy);
    #1;
    if (busy_rise - sample_time != 12.0 * PERIOD)
      fail($sformatf("cal_busy rose %0.1f ns after the sampling instant, not at the frame's end",
                     busy_rise - sample_time));
    if (last_valid_rise != busy_rise)
      fail("the conversion under way gave no valid");
    @(negedge cal_busy);
    #1;
    if (busy_fall - busy_rise != 16.0 * (2 * 2 + 4 + 3) * PERIOD)
      fail($sformatf("cal_busy was high for %0.0f cycles", (busy_fall - busy_rise) / PERIOD));
    if (trk_rise != busy_fall)
      fail("trk did not rise as cal_busy fell");
    @(posedge valid);
    #1;
    if (valid_rise - busy_fall != 16.0 * PERIOD)
      fail($sformatf("first valid %0.1f ns after cal_busy fell", valid_rise - busy_fall));
    check_level(-0.6);
    check_level(0.75);

    // en falling inside a conversion frame, then inside a calibration
    step = "en falling inside a frame";
    write_register(12, 0);
    write_register(13, 0);
    @(negedge dut.tsw);
    repeat (3) @(negedge clk);
    #10;
    en = 1'b0;
    valid_before = valid_count;
    repeat (2) @(negedge clk);
    check_quiet(40);
    if (valid_count != valid_before)
      fail("valid rose after en fell");
    enable_converter();
    @(posedge dut.trk);
    #1;
    if (edge_of(trk_rise) != 32)
      fail($sformatf("first trk at edge %0d after en rose again, not 32", edge_of(trk_rise)));
    @(posedge valid);
    #1;
    if (edge_of(valid_rise) != 48)
      fail($sformatf("first valid at edge %0d after en rose again, not 48", edge_of(valid_rise)));
    check_level(0.1234);

    step = "en falling inside a calibration";
    disable_converter();
    write_register(12, 2);
    write_register(13, 4);
    enable_converter();
    @(posedge cal_busy);
    #1;
    repeat (37) @(negedge clk);
    #10;
    en = 1'b0;
    repeat (2) @(negedge clk);
    check_quiet(40);
    write_register(12, 0);
    write_register(13, 0);
    enable_converter();
    @(posedge dut.trk);
    #1;
    if (edge_of(trk_rise) != 32)
      fail($sformatf("first trk at edge %0d after en rose again, not 32", edge_of(trk_rise)));
    check_level(-0.9876);

    // Triggered mode, background off: a start in each cycle of a pause frame
    step = "start in a pause frame";
    source_dc = 0.3;
    write_register(16, TRIGGERED);
    for (int c = 0; c < 16; c++) begin
      step = $sformatf("start in cycle %0d of a pause frame", c);
      start_in_frame(PAUSE_FRAME, c);
    end

    // A start during a conversion is held for its end, a second one is an overrun
    step = "start held during a conversion";
    write_register(16, TRIGGERED | BACKGROUND);
    clear_overrun();
    wait_frame(BG_PAIR1_FRAME, 5, 400);
    valid_before = valid_count;
    pulse_start(start_edge);
    wait_frame(CONVERT_FRAME, 6, 20);
    pulse_start(start_edge);
    read_overrun(overrun);
    if (overrun)
      fail("overrun set by a start held during a conversion");
    first_instant = conversion_sample;
    wait_frame(CONVERT_FRAME, 9, 10);
    pulse_start(start_edge);
    read_overrun(overrun);
    if (!overrun)
      fail("a second start during a conversion did not set overrun");
    repeat (3 * 16)
      next_cycle();
    if (conversion_sample - first_instant != 16.0 * PERIOD)
      fail($sformatf("the held start sampled %0.1f cycles after the conversion before it",
                     (conversion_sample - first_instant) / PERIOD));
    if (valid_count - valid_before != 2)
      fail($sformatf("%0d valid pulses for one start, one held start and one overrun", valid_count - valid_before));
    clear_overrun();
    read_overrun(overrun);
    if (overrun)
      fail("a write to register 14 did not clear overrun");

    step = "start during the gap";
    wait_frame(BG_PAIR1_FRAME, 5, 400);
    valid_before = valid_count;
    pulse_start(start_edge);
    if (frame_now() != GAP_FRAME)
      fail($sformatf("frame %0d after a start in cycle 5, not the gap", frame_now()));
    pulse_start(start_edge);
    wait_conversion(start_edge, 40, first_instant);
    repeat (2 * 16)
      next_cycle();
    if (conversion_sample - first_instant != 16.0 * PERIOD)
      fail($sformatf("the start held in the gap sampled %0.1f cycles after the conversion before it",
                     (conversion_sample - first_instant) / PERIOD));
    if (valid_count - valid_before != 2)
      fail($sformatf("%0d valid pulses for two starts", valid_count - valid_before));
    read_overrun(overrun);
    if (overrun)
      fail("overrun set");

    // Starts are lost in the bias wait and the foreground calibration
    step = "start during the bias wait";
    disable_converter();
    write_register(12, 2);
    write_register(13, 4);
    clear_overrun();
    valid_before = valid_count;
    enable_converter();
    repeat (5)
      next_cycle();
    pulse_start(start_edge);
    read_overrun(overrun);
    if (!overrun)
      fail("a start in the bias wait did not set overrun");
    clear_overrun();
    step = "start during a calibration";
    @(posedge cal_busy);
    repeat (20)
      next_cycle();
    pulse_start(start_edge);
    read_overrun(overrun);
    if (!overrun)
      fail("a start during the calibration did not set overrun");
    @(negedge cal_busy);
    repeat (3 * 16)
      next_cycle();
    if (valid_count != valid_before)
      fail($sformatf("%0d valid pulses after starts that were lost", valid_count - valid_before));
    clear_overrun();

    start_with_cal_req(BG_PAIR2_FRAME);
    start_with_cal_req(CONVERT_FRAME);
    write_register(16, TRIGGERED);
    start_with_cal_req(PAUSE_FRAME);
    write_register(16, TRIGGERED | BACKGROUND);
    write_register(12, 0);
    write_register(13, 0);

    // A start in each cycle of a background pair's second frame, and of an offset frame
    for (int c = 0; c < 16; c++) begin
      step = $sformatf("start in cycle %0d of a second frame", c);
      start_in_frame(BG_PAIR2_FRAME, c);
    end
    for (int c = 12; c < 16; c++) begin
      step = $sformatf("start in cycle %0d of a background offset frame", c);
      start_in_frame(BG_ZERO_FRAME, c);
    end
    step = "start in cycle 0 of a background offset frame";
    start_in_frame(BG_ZERO_FRAME, 0);
    read_overrun(overrun);
    if (overrun)
      fail("overrun set by starts in free frames");

    // Starts at a steady rate
    periodic_starts(16, 16);
    periodic_starts(32, 16);
    periodic_starts(48, 16);

    // Restarts in the middle of a pair
    step = "en falling between the frames of a background pair";
    wait_frame(BG_PAIR2_FRAME, 0, 400);
    keep_weights();
    repeat (6)
      next_cycle();
    en = 1'b0;
    repeat (3)
      next_cycle();
    en = 1'b1;
    check_restart(1'b0);

    step = "cal_req during a background pair";
    wait_frame(BG_PAIR2_FRAME, 0, 400);
    keep_weights();
    repeat (6)
      next_cycle();
    cal_req = 1'b1;
    next_cycle();
    cal_req = 1'b0;
    check_restart(1'b1);

    // A weight write in the cycle of the engine's own step to that weight
    step = "weight write during the background";
    waited = 0;
    next_cycle();
    while (!(dut.logic_core.refresh && cycle_now() == 9 && dut.logic_core.step != '0) && waited < 4000) begin
      next_cycle();
      waited++;
    end
    if (!(dut.logic_core.refresh && cycle_now() == 9 && dut.logic_core.step != '0))
      fail("no step of W_5 within 4,000 cycles");
    keep_weights();
    write_now(5, kept_weight[5] + 1024);
    read_register(5, value);
    read_register(17, pairs);
    if (value != kept_weight[5] + 1024)
      fail($sformatf("W_5 reads %0d after a write of %0d in the engine's step", value, kept_weight[5] + 1024));
    if (pairs != 0)
      fail($sformatf("register 17 reads %0d after a weight write", pairs));
    kept_weight[5] += 1024;
    check_restart(1'b1);

    // A restart at the edge that ends a frame leaves nothing under way, so the lead that follows
    // counts
    step = "weight write in cycle 15 of a background frame";
    wait_frame(BG_PAIR1_FRAME, 15, 400);
    keep_weights();
    write_now(5, kept_weight[5]);
    check_restart(1'b0);

    step = "cal_req in cycle 15 of a background frame";
    wait_frame(BG_PAIR2_FRAME, 15, 400);
    keep_weights();
    cal_req = 1'b1;
    next_cycle();
    cal_req = 1'b0;
    check_restart(1'b0);

    // The offset follows a 2 LSB step of the comparator's in background offset frames
    step = "offset step in background";
    zero_first = zero_frames_seen;
    waited = 0;
    while (zero_frames_seen < zero_first + 64 && waited < 64 * 200) begin
      next_cycle();
      waited++;
    end
    read_weights();
    learned_offset = offset_register;
    dut.core.offset_lsb += 2.0;
    zero_first = zero_frames_seen;
    waited = 0;
    while (zero_frames_seen < zero_first + OFFSET_STEP_FRAMES && waited < OFFSET_STEP_FRAMES * 200) begin
      next_cycle();
      waited++;
    end
    repeat (4)
      next_cycle();
    read_weights();
    zero_sum = 0.0;
    for (int i = 0; i < 64; i++)
      zero_sum += zero_sums[i] / 64.0;
    $display("  offset step: %0d offset frames, mean zero-input sum of the last 64 %0.3f LSB",
             zero_frames_seen - zero_first, zero_sum / 1024.0);
    $display("  offset %0.3f LSB before the step, %0.3f LSB after", learned_offset / 1024.0, offset_register / 1024.0);
    if (zero_frames_seen - zero_first < OFFSET_STEP_FRAMES)
      fail($sformatf("%0d offset frames in %0d cycles", zero_frames_seen - zero_first, waited));
    if (learned_offset - zero_sum < 1536 && zero_sum - learned_offset < 1536)
      fail("the zero-input sum did not move with the comparator offset");
    if (offset_register - zero_sum > OFFSET_TOLERANCE * 1024 || zero_sum - offset_register > OFFSET_TOLERANCE * 1024)
      fail($sformatf("offset %0.3f LSB after %0d offset frames, the mean zero-input sum is %0.3f LSB",
                     offset_register / 1024.0, OFFSET_STEP_FRAMES, zero_sum / 1024.0));
    dut.core.offset_lsb -= 2.0;

    // An offset step out of range, from an offset frame between the two frames of a pair. The
    // background stops at that step, and the pair's second frame, already under way, lands no
    // step and is not counted.
    step = "cal_fail between the frames of a background pair";
    wait_frame(BG_PAIR1_FRAME, 15, 400);
    next_cycle();
    for (int attempt = 0; attempt < 16 && frame_now() != BG_ZERO_FRAME; attempt++) begin
      wait_frame(BG_PAIR1_FRAME, 15, 400);
      next_cycle();
    end
    if (frame_now() != BG_ZERO_FRAME || cycle_now() != 0)
      fail($sformatf("frame %0d cycle %0d, not an offset frame after a first frame", frame_now(), cycle_now()));
    read_signed(11, learned_offset);
    dut.core.offset_lsb += 100.0;
    write_register(11, -15872);
    wait_frame(BG_PAIR2_FRAME, 2, 40);
    if (!cal_fail)
      fail("cal_fail not set by an offset step beyond 16 LSB");
    keep_weights();
    read_register(17, pairs);
    wait_frame(PAUSE_FRAME, 12, 40);
    read_weights();
    read_register(17, value);
    if (moved_count() != 0 || weight_register[9] != kept_weight[9])
      fail($sformatf("%0d learned registers moved after the background stopped", moved_count()));
    if (value != pairs)
      fail($sformatf("register 17 went from %0d to %0d after the background stopped", pairs, value));
    dut.core.offset_lsb -= 100.0;
    write_register(11, learned_offset);
    read_register(14, status);
    if (cal_fail || status != BACKGROUND_RUNNING)
      fail($sformatf("cal_fail %b, status %b after the offset was written", cal_fail, 20'(status)));

    // Continuous mode with stealing
    step = "stealing";
    disable_converter();
    write_register(16, 0);
    enable_converter();
    check_steal(1, 128);
    check_steal(2, 256);
    check_steal(0, 256);
    write_register(16, 0);

    // Dead comparator
    write_register(12, 8);
    write_register(13, 4);
    check_dead_comparator(1'b0);
    check_dead_comparator(1'b1);

    // Background learning in triggered mode, with the model's noise, from weights 3 LSB off
    // the array's own and no foreground calibration
    step = "background learning";
    disable_converter();
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    write_register(12, 0);
    write_register(13, 0);
    write_register(16, TRIGGERED | BACKGROUND);
    find_array_weights();
    write_start_weights();
    noise_on = 1'b1;
    enable_converter();
    pairs = 0;
    waited = 0;
    while (pairs < BACKGROUND_PAIRS && waited < 3 * BACKGROUND_PAIRS) begin
      repeat (16)
        @(negedge clk);
      read_register(17, pairs);
      waited++;
    end
    noise_on = 1'b0;
    if (pairs < BACKGROUND_PAIRS)
      fail($sformatf("%0d background pairs in %0d frames", pairs, waited));
    check_learned($sformatf("Background calibration, %0d pairs", pairs));
    read_register(14, status);
    if (cal_fail || status != BACKGROUND_RUNNING)
      fail($sformatf("cal_fail %b, status %b after background learning", cal_fail, 20'(status)));

    // Register 17 wraps every 65,536 pairs, after which it passes 4,095 and 8,191 again
    write_register(16, TRIGGERED | BACKGROUND | 3 << 6);
    check_held_step(65533);
    check_held_step(4093);
    check_held_step(8189);

    $display("simulated %0.3f ms", $realtime / 1.0e6);
    $display("failures = %0d", errors);
    $finish(0);
  end

endmodule
