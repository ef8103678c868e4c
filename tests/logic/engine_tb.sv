`timescale 1ns / 1ps

// Engine test: sar_logic against an ideal comparator and a capacitor array with known errors

module engine_tb;

  localparam real PERIOD = 62.5;
  localparam int PAIRS = 16384;
  localparam int OFFSET_FRAMES = 128;
  localparam real TOLERANCE = 0.25;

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

  integer errors = 0;

  task automatic fail(input string message);
    errors++;
    $display("FAIL: %s", message);
  endtask

  // Capacitor array and comparator, in LSB
  real units [10] = '{0.66, 1.0, 2.0, 3.0, 6.0, 12.0, 24.0, 45.0, 86.0, 162.0};
  real mismatch [10] = '{0.0, 0.0, 0.0, 0.35, -0.6, 1.1, -1.7, 2.4, -3.1, 0.0};
  real design_weight [10];
  real true_weight [10];
  real vin = 0.0;
  real sampled = 0.0;
  real comparator_offset = 0.0;
  real noise_rms = 0.0;
  integer noise_seed = 11;
  logic stuck = 1'b0;

  function automatic real plate_sum();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 10; k++)
      sum += ((dacp[k] ? 1.0 : 0.0) - (dacn[k] ? 1.0 : 0.0)) * true_weight[k];
    return sum;
  endfunction

  // Frames as the analog side sees them
  localparam int CONVERSION = 0;
  localparam int PAIR = 1;
  localparam int OFFSET = 2;

  integer      frame_kind = CONVERSION;
  integer      decision_count = 0;
  logic [10:0] frame_decisions = '0;   // d_9 in bit 10 .. d_0 in bit 1, d_h in bit 0
  logic [10:0] conversion_decisions = '0;
  logic [10:0] offset_decisions [OFFSET_FRAMES];
  integer      offset_frames_seen = 0;
  real         edge_zero = 0.0;
  real         tsw_rise = 0.0;
  real         trk_rise = 0.0;
  real         sample_time = 0.0;
  integer      first_trk_edge = -1;
  logic        watch_first_trk = 1'b0;

  always @(posedge tsw)
    tsw_rise = $realtime;

  always @(posedge trk) begin
    trk_rise = $realtime;
    if (trk_rise != tsw_rise)
      fail($sformatf("trk rose at %0.2f ns, tsw at %0.2f ns", trk_rise, tsw_rise));
    if (watch_first_trk) begin
      first_trk_edge = $rtoi((trk_rise - edge_zero) / PERIOD + 0.5);
      watch_first_trk = 1'b0;
    end
  end

  always @(negedge trk)
    if (en && $realtime - trk_rise != 4.5 * PERIOD)
      fail($sformatf("trk fell %0.2f ns after it rose", $realtime - trk_rise));

  always @(negedge tsw) begin
    sample_time = $realtime;
    if (en && sample_time - tsw_rise != 4.0 * PERIOD)
      fail($sformatf("tsw fell %0.2f ns after it rose", sample_time - tsw_rise));
    sampled = (trk ? vin : 0.0) + plate_sum();
    frame_kind = trk ? CONVERSION : (dacp | dacn) == '0 ? OFFSET : PAIR;
    decision_count = 0;
  end

  always @(posedge cmp_clk) begin
    real residue;
    logic decision;
    if (decision_count > 10)
      fail("more than eleven cmp_clk pulses in a frame");
    else if ($realtime - sample_time != (decision_count + 1) * PERIOD)
      fail($sformatf("cmp_clk rose %0.2f ns after the sampling instant", $realtime - sample_time));
    residue = sampled - plate_sum() + comparator_offset +
              noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    decision = !stuck && residue > 0.0;
    cmp <= decision;
    if (decision_count <= 10)
      frame_decisions[10 - decision_count] = decision;
    decision_count++;
    if (decision_count == 11) begin
      if (frame_kind == CONVERSION)
        conversion_decisions = frame_decisions;
      else if (frame_kind == OFFSET && offset_frames_seen < OFFSET_FRAMES) begin
        offset_decisions[offset_frames_seen] = frame_decisions;
        offset_frames_seen++;
      end
    end
  end

  always @(dacp or dacn)
    if ((dacp & dacn) != '0)
      fail($sformatf("dacp %b and dacn %b both high", dacp, dacn));

  always @(posedge valid)
    if ($realtime - sample_time != 12.0 * PERIOD)
      fail($sformatf("valid rose %0.2f ns after the sampling instant", $realtime - sample_time));

  // Register port
  task automatic write_register(input int address, input int value);
    @(negedge clk);
    reg_addr = 5'(address);
    reg_wdata = 20'(value);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input int address, output longint value);
    reg_addr = 5'(address);
    #1;
    value = longint'(reg_rdata);
  endtask

  // Register copy for the expected codes
  longint weight_register [10];
  int reset_value [18] = '{1013, 1535, 3069, 4604, 9207, 18414, 36829, 69054, 131970, 248593,
                           36829, 0, 16384, 256, 0, 0, 0, 0};
  longint offset_register;

  task automatic read_weights();
    for (int k = 0; k < 10; k++)
      read_register(k, weight_register[k]);
    read_register(11, offset_register);
    if (offset_register >= 524288)
      offset_register -= 1048576;
  endtask

  function automatic longint weighted_sum(input logic [10:0] decisions);
    longint sum;
    sum = decisions[0] ? weight_register[0] / 2 : -(weight_register[0] / 2);
    for (int k = 0; k < 10; k++)
      sum += decisions[k + 1] ? weight_register[k] : -weight_register[k];
    return sum;
  endfunction

  function automatic longint floor_divide(input longint numerator, input longint denominator);
    longint quotient;
    quotient = numerator / denominator;
    if (quotient * denominator > numerator)
      quotient--;
    return quotient;
  endfunction

  // One conversion of x LSB; checks the code against the datapath and returns it
  task automatic convert(input real x, output int code);
    longint expected;
    vin = x;
    @(negedge tsw);
    do
      @(posedge clk);
    while (!valid);
    code = data;
    expected = floor_divide(524800 + weighted_sum(conversion_decisions) - offset_register, 1024);
    if (expected < 0)
      expected = 0;
    if (expected > 1023)
      expected = 1023;
    if (code != expected)
      fail($sformatf("input %0.3f LSB gave code %0d, the datapath should give %0d", x, code, expected));
  endtask

  // DC codes against the ideal round(512 + x), within 1 LSB. Inputs beyond full scale
  // take every decision the same way, and give the rail codes when the offset is zero.
  // A measured offset uses up that much of the DAC range at one end.
  task automatic convert_levels();
    real levels [8] = '{-511.6, -300.3, -37.5, -0.2, 0.3, 127.45, 300.0, 511.4};
    int code;
    int ideal;
    for (int i = 0; i < 8; i++) begin
      convert(levels[i], code);
      ideal = $rtoi($floor(512.0 + levels[i] + 0.5));
      $display("  input %8.2f LSB  code %4d  ideal %4d", levels[i], code, ideal);
      if (code - ideal > 1 || ideal - code > 1)
        fail($sformatf("input %0.2f LSB gave code %0d, ideal %0d", levels[i], code, ideal));
    end
    convert(-700.0, code);
    if (conversion_decisions != '0 || (offset_register == 0 && code != 0))
      fail($sformatf("input -700 LSB gave decisions %b and code %0d", conversion_decisions, code));
    convert(700.0, code);
    if (conversion_decisions != '1 || (offset_register == 0 && code != 1023))
      fail($sformatf("input +700 LSB gave decisions %b and code %0d", conversion_decisions, code));
  endtask

  task automatic enable_with(input int pairs, input int offsets);
    @(negedge clk);
    en = 1'b0;
    repeat (3) @(negedge clk);
    write_register(12, pairs);
    write_register(13, offsets);
    #10;
    en = 1'b1;
    watch_first_trk = 1'b1;
    @(posedge clk);
    edge_zero = $realtime;
  endtask

  task automatic calibrate(input int pairs, input int offsets);
    real busy_rise;
    real busy_time;
    write_register(12, pairs);
    write_register(13, offsets);
    offset_frames_seen = 0;
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    @(posedge cal_busy);
    busy_rise = $realtime;
    @(negedge cal_busy);
    busy_time = $realtime - busy_rise;
    if (busy_time != 16.0 * (2 * pairs + offsets + 3) * PERIOD)
      fail($sformatf("calibration of %0d pairs and %0d offset frames took %0.1f ns",
                     pairs, offsets, busy_time));
    @(negedge clk);
    if (!trk)
      fail("trk did not rise as cal_busy fell");
  endtask

  initial begin
    real sum;
    int code;
    longint value;
    longint expected;
    longint offset_sum;
    real learned;
    real truth;
    int bad_weights;
    logic [19:0] status;

    sum = 0.0;
    for (int k = 0; k < 10; k++)
      sum += units[k];
    for (int k = 0; k < 10; k++) begin
      design_weight[k] = 512.0 * units[k] / sum;
      true_weight[k] = design_weight[k];
    end

    #1;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;

    // Reset values
    begin
      for (int address = 0; address < 18; address++) begin
        read_register(address, value);
        if (value != reset_value[address])
          fail($sformatf("register %0d reads %0d after reset, not %0d", address, value,
                         reset_value[address]));
      end
    end

    // Design weights, no calibration
    enable_with(0, 0);
    read_weights();
    convert(300.0, code);
    if (conversion_decisions != 11'b11001111000 || code != 812)
      fail($sformatf("+300 LSB gave decisions %b and code %0d, not 11001111000 and 812",
                     conversion_decisions, code));
    if (first_trk_edge != 32)
      fail($sformatf("with no calibration the first trk rose at edge %0d, not 32", first_trk_edge));
    $display("Design weights: +300 LSB gives code %0d, first trk at edge %0d", code, first_trk_edge);
    convert_levels();

    // Calibration against a mismatched array, comparator offset and noise
    begin
      sum = 0.0;
      for (int k = 0; k < 9; k++) begin
        true_weight[k] = design_weight[k] + mismatch[k];
        sum += true_weight[k];
      end
      true_weight[9] = 512.0 - sum;
    end
    // The comparator gets 0.3 LSB rms of noise while the engine learns. Without that dither
    // sign-error LMS settles up to about 0.25 LSB off on this array, at the tolerance itself.
    comparator_offset = 2.7;
    noise_rms = 0.3;
    calibrate(PAIRS, OFFSET_FRAMES);
    noise_rms = 0.0;
    read_weights();

    $display("Calibration, %0d pairs:", PAIRS);
    $display("   k   design    true  learned   error");
    bad_weights = 0;
    for (int k = 3; k < 10; k++) begin
      learned = weight_register[k] / 1024.0;
      $display("  %2d  %7.3f  %7.3f  %7.3f  %+6.3f", k, design_weight[k], true_weight[k], learned,
               learned - true_weight[k]);
      if (learned - true_weight[k] > TOLERANCE || true_weight[k] - learned > TOLERANCE)
        bad_weights++;
    end
    read_register(10, value);
    learned = value / 1024.0;
    truth = 2.0 * true_weight[5];
    $display("  delta    %7.3f  %7.3f  %+6.3f", truth, learned, learned - truth);
    if (bad_weights != 0)
      fail("learned weights not within 0.25 LSB of the true ones");
    if (learned - truth > TOLERANCE || truth - learned > TOLERANCE)
      fail("delta not within 0.25 LSB of 2 W_5");

    sum = 0.0;
    for (int k = 0; k < 10; k++)
      sum += weight_register[k];
    if (sum != 524288.0)
      fail($sformatf("the learned weights sum to %0.0f / 1024 LSB, not 512 LSB", sum));

    read_register(15, value);
    learned = (value >= 524288 ? value - 1048576 : value) / 1024.0;
    $display("  last pair D1 - D2 %7.3f LSB", learned);
    if (learned - truth > 1.5 || truth - learned > 1.5)
      fail($sformatf("last pair difference %0.3f LSB, 2 W_5 is %0.3f LSB", learned, truth));

    // Offset: the floor of the mean of the offset frames' weighted sums
    if (offset_frames_seen != OFFSET_FRAMES)
      fail($sformatf("%0d offset frames seen, not %0d", offset_frames_seen, OFFSET_FRAMES));
    offset_sum = 0;
    for (int i = 0; i < OFFSET_FRAMES; i++)
      offset_sum += weighted_sum(offset_decisions[i]);
    expected = floor_divide(offset_sum, OFFSET_FRAMES);
    $display("  offset %0.4f LSB (comparator offset %0.2f LSB)", offset_register / 1024.0,
             comparator_offset);
    if (offset_register != expected)
      fail($sformatf("offset register %0d, mean of the offset frames %0d", offset_register, expected));

    read_register(14, value);
    status = 20'(value);
    if (cal_fail || status != '0)
      fail($sformatf("cal_fail %b, status %b after a good calibration", cal_fail, status));

    convert_levels();

    // Start-up with a calibration: the first conversion's trk rises at 32 + 16 (2P + O + 3)
    enable_with(4, 4);
    @(negedge cal_busy);
    @(posedge trk);
    #1;
    if (first_trk_edge != 32 + 16 * (2 * 4 + 4 + 3))
      fail($sformatf("after 4 pairs and 4 offset frames the first trk rose at edge %0d, not %0d",
                     first_trk_edge, 32 + 16 * 15));

    // A comparator that never decides, so no weight moves. W_9 is written 5 LSB high first,
    // and the calibration must put it back to 512 LSB less the other nine.
    read_weights();
    write_register(9, weight_register[9] + 5 * 1024);
    stuck = 1'b1;
    calibrate(32, 8);
    stuck = 1'b0;
    read_weights();
    sum = 0.0;
    for (int k = 0; k < 10; k++)
      sum += weight_register[k];
    if (sum != 524288.0)
      fail($sformatf("after a W_9 write the weights sum to %0.0f / 1024 LSB, not 512 LSB", sum));
    read_register(14, value);
    status = 20'(value);
    read_register(11, value);
    if (!cal_fail || !status[10] || value != 20'hF8000)
      fail($sformatf("dead comparator: cal_fail %b, status %b, offset %h", cal_fail, status, value));

    // Weights written just outside their range, W_4 high and W_3 low
    write_register(4, 11969);
    write_register(3, 3223);
    calibrate(0, 1);
    read_register(14, value);
    status = 20'(value);
    if (!cal_fail || status[10:2] != 9'b000000011)
      fail($sformatf("W_4 30 %% high and W_3 30 %% low: cal_fail %b, status %b", cal_fail, status));

    // Written weights are used at once
    read_weights();
    convert(123.4, code);

    if (errors == 0) begin
      $display("engine test PASS");
      $finish(0);
    end
    $fatal(1, "engine test FAIL (%0d errors)", errors);
  end

endmodule
