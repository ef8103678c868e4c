`timescale 1ns / 1ps

// Bench top that runs sar_logic inside ngspice through d_cosim; bench code, not product

module sar_shim (
  input  logic [4:0]  in,
  output logic [23:0] out
);

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        start;
  logic        cmp;
  logic        reg_we;
  logic [4:0]  reg_addr;
  logic [19:0] reg_wdata;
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

  // The first node of a bracketed list in the deck is the top bit of the vector, on both
  // sides, so the deck lists [clk rst_n en start cmp] and [trk tsw dacp9 .. dacp0 dacn9 .. dacn0
  // cmp_clk bias_en].
  assign {clk, rst_n, en, start, cmp} = in;
  assign out = {trk, tsw, dacp, dacn, cmp_clk, bias_en};

  sar_logic logic_core (
    .clk,
    .rst_n,
    .en,
    .start,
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

  // codes.txt, one line an event:
  //   code C at T        a conversion's code and its sampling instant in ns
  //   d1 plate P sum S   first conversion of a pair, its plate code (dacp) and its sum in LSB
  //   d2 plate P sum S   second conversion of the pair
  //   zero sum S         an offset conversion's sum in LSB
  //   stimulus S         D1 - D2 of the last pair, from the register port
  //   offset S from N    the offset that the logic measured over N conversions, in LSB
  //   registers N from F saved registers written from the file F
  //   register A reads V with +readback, each saved register read back through the port after
  //                      the writes, V the port's 20 bits
  // and in triggered or background runs:
  //   start at edge E    a rising clock edge that saw start, counted from 0 at 10 ns
  //   sample at edge E   the edge at which tsw fell in a conversion frame
  //   convert decisions D at edge E
  //                      a conversion's eleven decisions (d_9 first, the redundant one last),
  //                      E its sample edge
  //   background d1 plate P sum S decisions D at edge E
  //   background d2 plate P sum S decisions D at edge E
  //                      a background pair's frame, with its eleven decisions (d_9 first, the
  //                      redundant one last) and the edge at which its tsw fell
  integer codes_file;

  // Register writes made after reset, one a cycle: the calibration counts, the control register
  // with +control=N, and the saved registers, in that order
  localparam int WRITES = 24;
  integer      write_count = 0;
  logic [4:0]  write_address [WRITES];
  logic [19:0] write_value [WRITES];

  task automatic add_write(input integer address, input integer value);
    write_address[write_count] = 5'(address);
    write_value[write_count] = 20'(value);
    write_count = write_count + 1;
  endtask

  // Saved registers are one "address value" a line, from saved_registers.txt in the run folder
  // with +saved_registers, or from a file of the project with +registers:PATH. ngspice evaluates
  // a sim_args entry NAME=VALUE as an expression and lowers the case of every entry, so the path
  // follows a colon, relative to the project, whose root make builds into the shim.
`ifndef PROJECT_ROOT
  `define PROJECT_ROOT "."
`endif

  integer pairs;
  integer offsets;
  integer control;
  integer restart_edge;
  logic   restart_given;
  integer loaded = 0;
  logic   read_back;

  initial begin
    string  name;
    string  path;
    string  line;
    integer handle;
    integer address;
    integer value;
    codes_file = $fopen("codes.txt", "w");

    // A deck that leaves out a count gets a line that code_error.py rejects, so its run fails
    if ($value$plusargs("calibration_pairs=%d", pairs) && $value$plusargs("offset_conversions=%d", offsets)) begin
      add_write(12, pairs);
      add_write(13, offsets);
    end else
      $fdisplay(codes_file, "error: sim_args lack +calibration_pairs= or +offset_conversions=");
    if ($value$plusargs("control=%d", control))
      add_write(16, control);

    path = "";
    if ($value$plusargs("registers:%s", name))
      path = {`PROJECT_ROOT, "/", name};
    else if ($test$plusargs("saved_registers")) begin
      name = "saved_registers.txt";
      path = name;
    end
    if (path != "") begin
      handle = $fopen(path, "r");
      if (handle == 0)
        $fdisplay(codes_file, "error: cannot read %0s", name);
      else begin
        loaded = 0;
        while ($fgets(line, handle) > 0)
          if ($sscanf(line, "%d %d", address, value) == 2 && write_count < WRITES) begin
            add_write(address, value);
            loaded = loaded + 1;
          end else if (line != "\n" && line.substr(0, 0) != "#")
            $fdisplay(codes_file, "error: %0s has a line that is not 'address value'", name);
        $fclose(handle);
        $fdisplay(codes_file, "registers %0d from %0s", loaded, name);
      end
    end
    $fflush(codes_file);

    restart_given = $value$plusargs("restart_edge=%d", restart_edge);
    read_back = $test$plusargs("readback");
  end

  // Rising edges from 0 at 10 ns
  integer edge_count = -1;

  always @(posedge clk) begin
    edge_count = edge_count + 1;
    if (start === 1'b1 && rst_n === 1'b1) begin
      $fdisplay(codes_file, "start at edge %0d", edge_count);
      $fflush(codes_file);
    end
  end

  // The writes start in the first cycle after reset, ahead of en, which the deck raises at least
  // 1 us after rst_n, and land within the 32 cycles that the logic waits after en. With +readback
  // the saved registers are then read back, one a cycle, before en. A restart of the background
  // schedule, with +restart_edge=E, reads register 3 and writes it back with its own value, the
  // write taken at edge E.
  integer setup_step;
  logic   reading;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      setup_step <= 0;
      reading <= 1'b0;
      reg_we <= 1'b0;
      reg_addr <= 5'd12;
      reg_wdata <= '0;
    end else begin
      reading <= 1'b0;
      if (setup_step < write_count) begin
        reg_we <= 1'b1;
        reg_addr <= write_address[setup_step];
        reg_wdata <= write_value[setup_step];
        setup_step <= setup_step + 1;
      end else if (read_back && setup_step < write_count + loaded) begin
        reg_we <= 1'b0;
        reg_addr <= write_address[setup_step - loaded];
        reading <= 1'b1;
        setup_step <= setup_step + 1;
      end else if (restart_given && edge_count == restart_edge - 2) begin
        reg_we <= 1'b0;
        reg_addr <= 5'd3;
      end else if (restart_given && edge_count == restart_edge - 1) begin
        reg_we <= 1'b1;
        reg_addr <= 5'd3;
        reg_wdata <= reg_rdata;
      end else begin
        reg_we <= 1'b0;
        reg_addr <= 5'd15;
      end
    end

  // A register read back, the address set at the last falling edge. The reads must all come
  // before en, which the deck raises late enough for them.
  always @(negedge clk)
    if (reading === 1'b1) begin
      if (en !== 1'b0)
        $fdisplay(codes_file, "error: register %0d read back with en high", reg_addr);
      $fdisplay(codes_file, "register %0d reads %0d", reg_addr, reg_rdata);
      $fflush(codes_file);
    end

  // Sampling instant and plate code
  real        sample_time;
  integer     sample_edge;
  logic [9:0] plate_code;

  initial
    sample_time = 0.0;

  always @(negedge tsw) begin
    sample_time = $realtime;
    plate_code = dacp;
    if (logic_core.triggered && logic_core.frame == logic_core.CONVERT) begin
      sample_edge = edge_count;
      $fdisplay(codes_file, "sample at edge %0d", edge_count);
      $fflush(codes_file);
    end
  end

  always @(posedge clk)
    if (valid) begin
      $fdisplay(codes_file, "code %0d at %0.3f", data, sample_time);
      if (logic_core.triggered)
        $fdisplay(codes_file, "convert decisions %b at edge %0d", {logic_core.decisions, logic_core.decision},
                  sample_edge);
      $fflush(codes_file);
    end

  // Pair and offset sums from the accumulator
  logic signed [41:0] second_start;
  logic               second_ending = 1'b0;
  logic signed [41:0] zero_start;
  logic               zero_ending = 1'b0;
  integer             offset_samples = 0;

  always @(negedge clk) begin
    if (logic_core.frame == logic_core.PAIR2 && logic_core.cycle == 4'd0) begin
      $fdisplay(codes_file, "d1 plate %b sum %0.4f", plate_code, $signed(logic_core.acc) / 1024.0);
      $fflush(codes_file);
    end
    if (logic_core.frame == logic_core.PAIR2 && logic_core.cycle == 4'd5)
      second_start = $signed(logic_core.acc);
    if (second_ending) begin
      $fdisplay(codes_file, "d2 plate %b sum %0.4f", plate_code,
                (second_start - $signed(logic_core.acc)) / 1024.0);
      $fflush(codes_file);
    end
    second_ending = logic_core.frame == logic_core.PAIR2 && logic_core.cycle == 4'd15;

    if (logic_core.frame == logic_core.OFFSETS && logic_core.cycle == 4'd5)
      zero_start = $signed(logic_core.acc);
    if (zero_ending) begin
      $fdisplay(codes_file, "zero sum %0.4f", ($signed(logic_core.acc) - zero_start) / 1024.0);
      $fflush(codes_file);
    end
    zero_ending = logic_core.frame == logic_core.OFFSETS && logic_core.cycle == 4'd15;
    if (logic_core.frame == logic_core.OFFSETS && logic_core.cycle == 4'd4)
      offset_samples = offset_samples + 1;
  end

  // Background pairs, written in the cycle after each frame
  // A frame under way at a restart of the schedule, or one that ends after a range check has
  // stopped the background, is not used, so it is not written.
  logic               background_first_ending = 1'b0;
  logic               background_second_ending = 1'b0;
  logic signed [41:0] background_second_start;
  integer             background_edge;

  always @(negedge clk) begin
    if ((logic_core.frame == logic_core.BG_PAIR1 || logic_core.frame == logic_core.BG_PAIR2) &&
        logic_core.cycle == 4'd4)
      background_edge = edge_count;
    if (logic_core.frame == logic_core.BG_PAIR2 && logic_core.cycle == 4'd5)
      background_second_start = $signed(logic_core.acc);
    if (background_first_ending) begin
      $fdisplay(codes_file, "background d1 plate %b sum %0.4f decisions %b at edge %0d", plate_code,
                $signed(logic_core.first_sum) / 1024.0, {logic_core.decisions, logic_core.decision},
                background_edge);
      $fflush(codes_file);
    end
    if (background_second_ending) begin
      $fdisplay(codes_file, "background d2 plate %b sum %0.4f decisions %b at edge %0d", plate_code,
                (background_second_start - $signed(logic_core.acc)) / 1024.0,
                {logic_core.decisions, logic_core.decision}, background_edge);
      $fflush(codes_file);
    end
    background_first_ending = logic_core.frame == logic_core.BG_PAIR1 && logic_core.cycle == 4'd15 &&
                              logic_core.frame_used;
    background_second_ending = logic_core.frame == logic_core.BG_PAIR2 && logic_core.cycle == 4'd15 &&
                               logic_core.frame_used;
  end

  // cal_busy starts unknown, so its fall is taken from the clock, not from an edge event
  logic was_busy = 1'b0;

  always @(posedge clk) begin
    if (was_busy === 1'b1 && cal_busy === 1'b0) begin
      $fdisplay(codes_file, "stimulus %0.4f", $signed(reg_rdata) / 1024.0);
      if (offset_samples != 0)
        $fdisplay(codes_file, "offset %0.4f from %0d", $signed(logic_core.offset) / 1024.0, offset_samples);
      $fflush(codes_file);
    end
    was_busy <= cal_busy;
  end

endmodule
