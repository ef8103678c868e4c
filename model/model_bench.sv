`timescale 1ns / 1ps

// Model bench, whose files model/model_bench.py turns into figures
module model_bench;

  localparam real PERIOD = 62.5;
  localparam real FULL_SCALE_VOLTS = 1.2;      // differential, peak
  localparam int  RECORD = 4096;
  localparam int  SINE_CYCLES = 1847;          // prime, near 0.45 fs
  localparam int  CONVERGENCE_PAIRS = 65536;
  localparam int  DC_LEVELS = 512;
  localparam real DC_SPAN = 0.95;              // of full scale, each way

  // Frame numbers of sar_logic
  localparam int  PAIR2_FRAME = 5;
  localparam int  BG_ZERO_FRAME = 13;

  // Control register
  localparam int  TRIGGERED = 1;
  localparam int  BACKGROUND = 2;
  localparam int  FINE = 32;

  // Background run: a start every 32 cycles, 500 kS/s
  localparam int  START_PERIOD = 32;
  localparam real TRIGGERED_RATE = 16.0e6 / START_PERIOD;
  localparam int  DELTA_RESET = 36829;
  localparam int  OFFSET_START_ERROR = 2048;   // 2 LSB
  localparam int  OFFSET_FRAMES = 512;         // 8 time constants of the 1/64 offset step
  localparam int  OFFSET_UPDATES = 256;
  localparam int  ZERO_CONVERSIONS = 4096;
  localparam int  ZERO_FROM_FRAME = 384;       // 8 conversions an offset frame, centred on the updates
  localparam int  CODE_MIDDLE = 524800;        // 512.5 LSB, the conversion's start in sar_logic

  // A stage that sees no pair, or no offset frame, for this many cycles has stalled
  localparam longint STALL_CYCLES = 8192;

  // Start errors of W_3 .. W_8, LSB
  localparam real START_ERROR [3:8] = '{3.0, -3.0, 3.0, -3.0, 3.0, -3.0};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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
  logic        noise_on = 1'b1;

  sar_adc_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // Register port
  task automatic write_register(input int address, input int value);
    @(negedge clk);
    reg_addr = 5'(address);
    reg_wdata = 20'(value);
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    @(negedge clk);
    reg_addr = 5'(address);
    #1;
    value = int'(reg_rdata);
  endtask

  // The offset register reads as a 20-bit two's complement value
  task automatic read_offset(output int value);
    read_register(11, value);
    if (value >= 2 ** 19)
      value -= 2 ** 20;
  endtask

  task automatic write_start_weights();
    for (int k = 3; k <= 8; k++)
      write_register(k, $rtoi((dut.core.weight[k] + START_ERROR[k]) * 1024.0 + 0.5));
  endtask

  task automatic wait_calibration();
    @(posedge cal_busy);
    @(negedge cal_busy);
  endtask

  task automatic next_code(output int code, output real sum);
    do
      @(posedge clk);
    while (!valid);
    code = int'(data);
    sum = real'(dut.logic_core.acc) / 1024.0 - 0.5;
  endtask

  task automatic sine_on(input real rate);
    source_amplitude = FULL_SCALE_VOLTS * 10.0 ** (-0.5 / 20.0);
    source_frequency = rate * SINE_CYCLES / RECORD;
  endtask

  // A sine record of codes alone
  task automatic record_codes(input string name);
    integer file;
    integer code;
    real    sum;
    file = $fopen(name, "w");
    for (int i = 0; i < RECORD; i++) begin
      next_code(code, sum);
      $fdisplay(file, "%0d", code);
    end
    $fclose(file);
  endtask

  // Starts in triggered mode, one clock wide
  logic starting = 1'b0;
  int   start_phase = 0;
  always @(negedge clk) begin
    start <= starting && start_phase == 0;
    start_phase <= starting ? (start_phase + 1) % START_PERIOD : 0;
  end

  // Weights after each pair, taken in the second frame of the next one
  integer trajectory_file = 0;
  always @(posedge clk)
    if (trajectory_file != 0 && int'(dut.logic_core.frame) == PAIR2_FRAME &&
        dut.logic_core.cycle == 4'd0) begin
      $fwrite(trajectory_file, "%0d", dut.logic_core.count);
      for (int k = 3; k <= 9; k++)
        $fwrite(trajectory_file, " %0d", dut.logic_core.weight[k]);
      $fwrite(trajectory_file, "\n");
    end

  // Background pairs and their weights
  integer background_file = 0;
  int     background_pairs = 0;
  longint background_seen_at = 0;
  longint cycles = 0;
  always @(negedge clk) begin
    cycles++;
    if (background_file != 0 && reg_addr == 5'd17 && int'(reg_rdata) != background_pairs) begin
      background_pairs = int'(reg_rdata);
      background_seen_at = cycles;
      $fwrite(background_file, "%0d", background_pairs);
      for (int k = 3; k <= 9; k++)
        $fwrite(background_file, " %0d", dut.logic_core.weight[k]);
      $fwrite(background_file, "\n");
    end
  end

  // Background offset frames run out. The offset register at the end of one already holds the
  // step of the one before, which lands two cycles after its frame.
  int     offset_frames = 0;
  longint offset_frame_at = 0;
  integer offset_file = 0;
  logic   offset_recording = 1'b0;
  int     offset_updates = 0;
  always @(negedge clk)
    if (int'(dut.logic_core.frame) == BG_ZERO_FRAME && dut.logic_core.cycle == 4'd15 &&
        dut.logic_core.frame_used) begin
      offset_frames++;
      offset_frame_at = cycles;
      if (offset_recording && offset_updates < OFFSET_UPDATES) begin
        $fdisplay(offset_file, "update %0d", int'(dut.logic_core.offset));
        offset_updates++;
      end
    end

  initial begin
    integer file;
    integer value;
    integer code;
    real    sum;
    real    level;
    string  levels_file;
    integer levels_handle;
    integer ramp_steps;
    integer histogram [1024];
    integer dc_codes [2][DC_LEVELS];
    integer power_up_offset;
    integer wanted_pairs;
    real    temperature_second;
    integer offset_before;
    integer frames_from;

    for (int i = 0; i < 1024; i++)
      histogram[i] = 0;
    #100;
    rst_n = 1'b1;

    // Power-up calibration with the reset counts, 16,384 pairs and 256 offset conversions
    write_start_weights();
    en = 1'b1;
    wait_calibration();

    file = $fopen("learned.txt", "w");
    for (int address = 0; address <= 11; address++) begin
      read_register(address, value);
      $fdisplay(file, "%0d %0d", address, value);
    end
    $fclose(file);
    read_offset(power_up_offset);
    file = $fopen("array.txt", "w");
    for (int k = 0; k < 10; k++)
      $fdisplay(file, "%0d %0.6f", k, dut.core.weight[k]);
    $fclose(file);
    $display("model: cal_fail %b after the power-up calibration", cal_fail);

    // DC levels with the noise off, for the transistor comparison
    if ($value$plusargs("levels=%s", levels_file)) begin
      noise_on = 1'b0;
      levels_handle = $fopen(levels_file, "r");
      if (levels_handle == 0)
        $fatal(1, "model bench: cannot open %s", levels_file);
      file = $fopen("model_codes.txt", "w");
      while ($fscanf(levels_handle, "%f\n", level) == 1) begin
        next_code(code, sum);
        source_dc = level;
        next_code(code, sum);
        $fdisplay(file, "%0.7f %0d %0.4f", level, code, sum);
      end
      $fclose(file);
      $fclose(levels_handle);
      source_dc = 0.0;
      noise_on = 1'b1;
    end

    // Sine, -0.5 dBFS
    sine_on(1.0e6);
    next_code(code, sum);
    file = $fopen("sine.txt", "w");
    for (int i = 0; i < RECORD; i++) begin
      next_code(code, sum);
      $fdisplay(file, "%0d %0.4f", code, sum);
    end
    $fclose(file);
    source_amplitude = 0.0;

    // Code histogram of a slow ramp from just below to just above full scale, for DNL and INL
    if ($value$plusargs("histogram=%d", ramp_steps)) begin
      file = $fopen("histogram.txt", "w");
      for (int i = 0; i < ramp_steps; i++) begin
        // each step is set just after a valid, ahead of the next sampling instant
        source_dc = 2.0 * FULL_SCALE_VOLTS * (1.02 * (real'(i) + 0.5) / ramp_steps - 0.51);
        next_code(code, sum);
        histogram[code]++;
      end
      for (int i = 0; i < 1024; i++)
        $fdisplay(file, "%0d %0d", i, histogram[i]);
      $fclose(file);
      source_dc = 0.0;
    end

    // The same sine in the fine code. The first code after the write may still be a 10-bit one.
    write_register(16, FINE);
    next_code(code, sum);
    next_code(code, sum);
    sine_on(1.0e6);
    next_code(code, sum);
    record_codes("sine_fine.txt");
    source_amplitude = 0.0;

    // DC levels, both formats
    for (int format = 0; format < 2; format++) begin
      write_register(16, format == 0 ? 0 : FINE);
      next_code(code, sum);
      next_code(code, sum);
      for (int i = 0; i < DC_LEVELS; i++) begin
        source_dc = FULL_SCALE_VOLTS * DC_SPAN * (2.0 * i / (DC_LEVELS - 1) - 1.0);
        next_code(dc_codes[format][i], sum);
      end
    end
    source_dc = 0.0;
    write_register(16, 0);
    file = $fopen("dc.txt", "w");
    for (int i = 0; i < DC_LEVELS; i++)
      $fdisplay(file, "%0.7f %0d %0d", FULL_SCALE_VOLTS * DC_SPAN * (2.0 * i / (DC_LEVELS - 1) - 1.0),
                dc_codes[0][i], dc_codes[1][i]);
    $fclose(file);

    // Learning again, weights recorded
    write_register(12, CONVERGENCE_PAIRS);
    write_register(13, 0);
    write_start_weights();
    trajectory_file = $fopen("trajectory.txt", "w");
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    wait_calibration();
    $fclose(trajectory_file);
    trajectory_file = 0;

    // Background start, 3 LSB and 2 LSB off
    if (!$value$plusargs("background_pairs=%d", wanted_pairs))
      $fatal(1, "model bench: no +background_pairs=N");
    @(negedge clk);
    en = 1'b0;
    write_register(12, 0);
    write_register(13, 0);
    write_start_weights();
    write_register(10, DELTA_RESET);
    write_register(11, power_up_offset + OFFSET_START_ERROR);
    write_register(16, TRIGGERED | BACKGROUND);
    sine_on(TRIGGERED_RATE);
    @(negedge clk);
    reg_addr = 5'd17;
    background_pairs = 0;
    background_seen_at = cycles;
    background_file = $fopen("background_trajectory.txt", "w");
    en = 1'b1;
    starting = 1'b1;
    while (background_pairs < wanted_pairs && cycles - background_seen_at < STALL_CYCLES)
      repeat (16) @(negedge clk);
    $fclose(background_file);
    background_file = 0;
    $display("model: %0d background pairs recorded", background_pairs);

    // Sine with the background running
    next_code(code, sum);
    record_codes("background_sine.txt");

    // Offset at the other temperature, with the input at zero and the background running. The
    // weights wander by a few hundredths of an LSB as the background learns, and the zero-input
    // sum with them, so the conversions are taken over the same stretch as the register's
    // updates: 4,096 from offset frame 384 on, and the register's 256 updates from frame 512.
    if ($value$plusargs("temp_second=%f", temperature_second)) begin
      read_offset(offset_before);
      dut.core.move_temperature(temperature_second);
      source_amplitude = 0.0;
      offset_file = $fopen("background_offset.txt", "w");
      $fdisplay(offset_file, "switch %0d", offset_before);
      frames_from = offset_frames;
      offset_frame_at = cycles;
      while (offset_frames < frames_from + ZERO_FROM_FRAME && cycles - offset_frame_at < STALL_CYCLES)
        repeat (16) @(negedge clk);

      // Each sum is taken back to the offset register's zero, and must be the one behind its code
      for (int i = 0; i < ZERO_CONVERSIONS && cycles - offset_frame_at < STALL_CYCLES; i++) begin
        next_code(code, sum);
        offset_recording = offset_frames >= frames_from + OFFSET_FRAMES;
        if (int'(dut.logic_core.acc[19:10]) != code)
          $fatal(1, "model bench: the accumulator does not hold the sum behind code %0d", code);
        $fdisplay(offset_file, "zero %0d", int'(dut.logic_core.acc) - CODE_MIDDLE + int'(dut.logic_core.offset));
      end
      offset_recording = 1'b0;

      // A background that a range check has stopped makes no more offset frames
      if (dut.logic_core.background_frozen)
        $fdisplay(offset_file, "stopped 1");
      $fclose(offset_file);
      offset_file = 0;
      $display("model: %0d background offset frames after the switch", offset_frames - frames_from);
    end
    starting = 1'b0;

    $display("model: comparator noise applied %0.5f LSB rms over %0d decisions",
             $sqrt(dut.core.noise_square_sum[0] / dut.core.noise_draws[0]), dut.core.noise_draws[0]);
    if (dut.core.temperature_index == 1)
      $display("model: comparator noise applied at the second temperature %0.5f LSB rms over %0d decisions",
               $sqrt(dut.core.noise_square_sum[1] / dut.core.noise_draws[1]), dut.core.noise_draws[1]);
    $finish;
  end

endmodule
