// Sequencer, SAR register, weight registers and calibration engine of the converter.
//
// Every 16-cycle frame tracks the input (or holds a calibration code) for four cycles,
// samples, and then makes eleven decisions, adding one weighted decision to an
// accumulator each cycle. After enable and the bias wait, the engine learns the
// weights with the calibration pairs of the reference paper (Signal independent
// digital calibration technique for SAR ADC with one bit redundancy, Section 2,
// Eq. 2 and 3), measures the offset, and the logic then converts back to back.

module sar_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        cal_req,
  input  logic        cmp,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [19:0] reg_wdata,
  output logic [19:0] reg_rdata,
  output logic [9:0]  data,
  output logic        valid,
  output logic        cal_busy,
  output logic        cal_fail,
  output logic        trk,
  output logic        tsw,
  output logic [9:0]  dacp,
  output logic [9:0]  dacn,
  output logic        cmp_clk,
  output logic        bias_en
);

  // Design weights in LSB with 10 fraction bits. W_9 is chosen so that the ten sum to
  // exactly 512 LSB.
  localparam logic [19:0] W0_DESIGN = 20'd1013;
  localparam logic [19:0] W1_DESIGN = 20'd1535;
  localparam logic [19:0] W2_DESIGN = 20'd3069;
  localparam logic [19:0] W3_DESIGN = 20'd4604;
  localparam logic [19:0] W4_DESIGN = 20'd9207;
  localparam logic [19:0] W5_DESIGN = 20'd18414;
  localparam logic [19:0] W6_DESIGN = 20'd36829;
  localparam logic [19:0] W7_DESIGN = 20'd69054;
  localparam logic [19:0] W8_DESIGN = 20'd131970;
  localparam logic [19:0] W9_DESIGN = 20'd248593;
  localparam logic [19:0] DELTA_DESIGN = 20'd36829;

  localparam logic [19:0] PAIRS_RESET = 20'd16384;
  localparam logic [19:0] OFFSETS_RESET = 20'd256;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  localparam logic [41:0] FULL_SCALE = 42'd524288;   // 512 LSB
  localparam logic [41:0] MID_CODE = 42'd524800;     // 512.5 LSB, so the floor rounds
  localparam logic signed [19:0] OFFSET_LIMIT = 20'sd16384;

  // Operand indices: 0 to 9 are the capacitor weights
  localparam logic [3:0] HALF_LSB = 4'd10;
  localparam logic [3:0] DELTA = 4'd11;
  localparam logic [3:0] OFFSET = 4'd12;

  typedef enum logic [3:0] {
    IDLE, WAIT1, WAIT2, LEAD, PAIR1, PAIR2, OFFSETS, TAIL1, TAIL2, CONVERT
  } frame_t;

  function automatic logic [19:0] design_weight(input int k);
    case (k)
      0: return W0_DESIGN;
      1: return W1_DESIGN;
      2: return W2_DESIGN;
      3: return W3_DESIGN;
      4: return W4_DESIGN;
      5: return W5_DESIGN;
      6: return W6_DESIGN;
      7: return W7_DESIGN;
      8: return W8_DESIGN;
      default: return W9_DESIGN;
    endcase
  endfunction

  // A learned value fails when it is more than 25 % from its design value, that is when
  // 4 W > 5 W_design or 4 W < 3 W_design
  function automatic logic out_of_range(input logic [3:0] index, input logic [19:0] value);
    logic [22:0] nominal;
    logic [22:0] high;
    logic [22:0] low;
    case (index)
      4'd3: nominal = {3'd0, W3_DESIGN};
      4'd4: nominal = {3'd0, W4_DESIGN};
      4'd5: nominal = {3'd0, W5_DESIGN};
      4'd6: nominal = {3'd0, W6_DESIGN};
      4'd7: nominal = {3'd0, W7_DESIGN};
      4'd8: nominal = {3'd0, W8_DESIGN};
      4'd9: nominal = {3'd0, W9_DESIGN};
      default: nominal = {3'd0, DELTA_DESIGN};
    endcase
    high = 23'd5 * nominal;
    low = 23'd3 * nominal;
    return {1'b0, value, 2'b00} > high || {1'b0, value, 2'b00} < low;
  endfunction

  function automatic logic signed [1:0] sign_of(input logic signed [2:0] value);
    return value > 0 ? 2'sd1 : value < 0 ? -2'sd1 : 2'sd0;
  endfunction

  // sign of g_k = (d1_k - d2_k) - (d1_9 - d2_9), with decisions held as 1 for +1
  function automatic logic signed [1:0] gradient_sign(input logic first_k, input logic second_k,
                                                      input logic first_9, input logic second_9);
    logic signed [2:0] g;
    g = $signed({2'b00, first_k}) - $signed({2'b00, second_k})
        - $signed({2'b00, first_9}) + $signed({2'b00, second_9});
    return sign_of(g);
  endfunction

  function automatic logic [19:0] saturate_unsigned(input logic [41:0] value);
    if (value[41])
      return '0;
    if (value[40:20] != '0)
      return '1;
    return value[19:0];
  endfunction

  function automatic logic [19:0] saturate_signed(input logic [41:0] value);
    if (value[41] && value[40:19] != '1)
      return 20'h80000;
    if (!value[41] && value[40:19] != '0)
      return 20'h7FFFF;
    return value[19:0];
  endfunction

  // Registers
  logic [19:0] weight [10];
  logic [19:0] delta;
  logic [19:0] offset;
  logic [19:0] pair_count;
  logic [19:0] offset_count;
  logic [19:0] difference;
  logic [9:3]  weight_flags;
  logic        delta_flag;
  logic        offset_flag;

  // Sequencer state
  frame_t      frame, frame_next, frame_d;
  logic [3:0]  cycle, cycle_d;
  logic [19:0] count;
  logic        cal_pending;
  logic        converting;
  logic        calibrate;

  // Datapath state
  logic [41:0] acc;
  logic        decision;
  logic [9:0]  decisions;
  logic [6:0]  first_decisions;   // d1_9 .. d1_3
  logic [15:0] lfsr;
  logic [9:0]  stimulus;
  logic        update_pending;
  logic signed [1:0] error_sign;
  logic signed [1:0] gradient [3:8];
  logic [1:0]  gear;
  logic [4:0]  divide_steps;
  logic [19:0] remainder;
  logic        track_rise;
  logic        track_hold;
  logic        cmp_gate;

  assign bias_en = en;
  assign converting = frame == PAIR1 || frame == PAIR2 || frame == OFFSETS || frame == CONVERT;
  assign calibrate = pair_count != '0 || offset_count != '0;

  // Frame sequence
  //
  // Edge 0 is the first rising edge of clk that sees en high, and the first frame starts
  // at edge 32. With the pair and offset counts both zero that frame is a conversion and
  // its trk rises at edge 32. Otherwise the calibration runs first, in 2P + O + 3 frames
  // (a lead frame, two a pair, one an offset conversion and two tail frames), and the
  // first conversion's trk rises at edge 32 + 16 (2P + O + 3), which is edge 112 for one
  // pair and no offset conversions. Counting edges from a frame's start, tsw falls at
  // edge 4 (the sampling instant), trk half a cycle later, and valid is high from edge 16
  // for one cycle.
  logic [20:0] count_plus;
  assign count_plus = {1'b0, count} + 21'd1;

  always_comb begin
    frame_next = frame;
    case (frame)
      WAIT1:
        frame_next = WAIT2;
      WAIT2:
        if (calibrate)
          frame_next = LEAD;
        else
          frame_next = CONVERT;
      LEAD, PAIR2:
        if (pair_count != '0 && (frame == LEAD || count_plus < {1'b0, pair_count}))
          frame_next = PAIR1;
        else if (offset_count != '0)
          frame_next = OFFSETS;
        else
          frame_next = TAIL1;
      PAIR1:
        frame_next = PAIR2;
      OFFSETS:
        if (count_plus < {1'b0, offset_count})
          frame_next = OFFSETS;
        else
          frame_next = TAIL1;
      TAIL1:
        frame_next = TAIL2;
      TAIL2:
        frame_next = CONVERT;
      CONVERT:
        if ((cal_pending || cal_req) && calibrate)
          frame_next = LEAD;
      default:
        frame_next = WAIT1;
    endcase
  end

  always_comb begin
    if (!en) begin
      frame_d = IDLE;
      cycle_d = '0;
    end else if (frame == IDLE) begin
      frame_d = WAIT1;
      cycle_d = '0;
    end else begin
      frame_d = frame;
      if (cycle == 4'd15)
        frame_d = frame_next;
      cycle_d = cycle + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      frame <= IDLE;
      cycle <= '0;
      count <= '0;
      cal_pending <= 1'b0;
      cal_busy <= 1'b0;
      tsw <= 1'b0;
      track_rise <= 1'b0;
    end else begin
      frame <= frame_d;
      cycle <= cycle_d;
      cal_busy <= frame_d == LEAD || frame_d == PAIR1 || frame_d == PAIR2 ||
                  frame_d == OFFSETS || frame_d == TAIL1 || frame_d == TAIL2;
      tsw <= (frame_d == PAIR1 || frame_d == PAIR2 || frame_d == OFFSETS || frame_d == CONVERT) &&
             cycle_d < 4'd4;
      track_rise <= frame_d == CONVERT && cycle_d <= 4'd4;

      if (!en || frame != CONVERT || cycle == 4'd15)
        cal_pending <= 1'b0;
      else if (cal_req)
        cal_pending <= 1'b1;

      // pair index, then offset frame index
      if (cycle == 4'd15)
        case (frame)
          PAIR1:   count <= count;
          PAIR2:   count <= frame_next == PAIR1 ? count_plus[19:0] : '0;
          OFFSETS: count <= count_plus[19:0];
          default: count <= '0;
        endcase
    end

  // track_rise moves only at rising edges and track_hold only at falling edges, so trk
  // cannot glitch
  assign trk = track_rise && track_hold;

  // The gate changes only while clk is low, so cmp_clk is free of glitches
  assign cmp_clk = clk && cmp_gate;

  // Falling edge: decisions and bottom plates
  logic [9:0] plate_code;
  assign plate_code = frame == PAIR2 ? stimulus & ~10'b00_0010_0000 : stimulus;

  // The calibration code goes onto the bottom plates half a cycle after tsw closes, so the
  // floating top plates never see the step from the last conversion's code.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      decision <= 1'b0;
      dacp <= '0;
      dacn <= '0;
      cmp_gate <= 1'b0;
      track_hold <= 1'b0;
    end else begin
      track_hold <= cycle != 4'd4;
      cmp_gate <= converting && cycle >= 4'd4 && cycle != 4'd15;
      if (converting && cycle >= 4'd5)
        decision <= cmp;

      if (!converting || cycle == 4'd4 || cycle == 4'd15) begin
        dacp <= '0;
        dacn <= '0;
      end else if (cycle == 4'd0 && (frame == PAIR1 || frame == PAIR2)) begin
        dacp <= plate_code;
        dacn <= ~plate_code;
      end else if (cycle >= 4'd5) begin
        for (int k = 0; k < 10; k++)
          if (cycle == 4'(14 - k)) begin
            dacp[k] <= cmp;
            dacn[k] <= !cmp;
          end
      end
    end

  // Accumulator control
  logic        acc_load;
  logic        acc_add;
  logic [41:0] load_value;
  logic [3:0]  operand_index;
  logic        subtract;
  logic [41:0] operand;
  logic [41:0] addend;
  logic [41:0] acc_sum;
  logic        refresh;
  logic [19:0] update_result;

  // The operand follows the cycle in every frame: delta in cycle 0, the offset or delta in
  // cycle 4, W_9 .. W_0 in cycles 5 to 14 and W_h in cycle 15. The lead frame instead
  // walks W_0 .. W_8.
  always_comb begin
    if (frame == LEAD)
      operand_index = cycle - 4'd1;
    else if (cycle == 4'd15)
      operand_index = HALF_LSB;
    else if (cycle >= 4'd5)
      operand_index = 4'd14 - cycle;
    else if (cycle == 4'd4 && frame == CONVERT)
      operand_index = OFFSET;
    else
      operand_index = DELTA;
  end

  always_comb begin
    acc_load = 1'b0;
    acc_add = 1'b0;
    load_value = '0;
    subtract = 1'b0;

    if (update_pending && cycle == 4'd0) begin
      // D1 - D2 of the pair that just ended, for the difference register
      acc_add = 1'b1;
    end else if (frame == LEAD) begin
      // W_9 = 512 - (W_0 + ... + W_8)
      if (cycle == 4'd0) begin
        acc_load = 1'b1;
        load_value = FULL_SCALE;
      end else if (cycle <= 4'd9) begin
        acc_add = 1'b1;
        subtract = 1'b1;
      end
    end else if (converting) begin
      if (cycle == 4'd3 && frame == CONVERT) begin
        acc_load = 1'b1;
        load_value = MID_CODE;
      end else if (cycle == 4'd4) begin
        case (frame)
          CONVERT, PAIR2: begin
            acc_add = 1'b1;
            subtract = 1'b1;
          end
          OFFSETS: begin
            // Start the sum at O 2^21 so that it stays positive for the divider
            acc_load = count == '0;
            load_value = {1'b0, offset_count, 21'd0};
          end
          default:
            acc_load = 1'b1;
        endcase
      end else if (cycle >= 4'd5) begin
        acc_add = 1'b1;
        // the second conversion of a pair is subtracted, leaving D1 - delta - D2
        subtract = frame == PAIR2 ? decision : !decision;
      end
    end
  end

  logic [19:0] half_lsb_weight;
  logic [41:0] offset_extended;
  assign half_lsb_weight = weight[0] >> 1;
  assign offset_extended = 42'($signed(offset));

  always_comb begin
    case (operand_index)
      HALF_LSB: operand = {22'd0, half_lsb_weight};
      DELTA:    operand = {22'd0, delta};
      OFFSET:   operand = offset_extended;
      default:  operand = operand_index <= 4'd9 ? {22'd0, weight[operand_index]} : '0;
    endcase
  end

  // A weight that the LMS step is moving enters the sum with its new value
  assign refresh = update_pending && cycle >= 4'd5 && cycle <= 4'd11;
  assign addend = refresh ? {22'd0, update_result} : operand;
  assign acc_sum = acc + (addend ^ {42{subtract}}) + {41'd0, subtract};

  // Offset divider: restoring division of the offset sum by O, one quotient bit a cycle
  logic [20:0] trial;
  logic [19:0] reduced;
  logic        quotient_bit;
  logic        dividing;
  assign trial = {remainder, acc[21]};
  assign quotient_bit = trial >= {1'b0, offset_count};
  // the remainder stays below O, so the difference fits in 20 bits
  assign reduced = 20'(trial - {1'b0, offset_count});
  assign dividing = divide_steps >= 5'd2 && divide_steps <= 5'd23;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= '0;
      remainder <= '0;
      divide_steps <= '0;
    end else begin
      if (acc_load)
        acc <= load_value;
      else if (acc_add)
        acc <= acc_sum;
      else if (dividing)
        acc[21:0] <= {acc[20:0], quotient_bit};

      if (divide_steps == 5'd24)
        remainder <= acc[41:22];
      else if (dividing)
        remainder <= quotient_bit ? reduced : trial[19:0];

      if (!en)
        divide_steps <= '0;
      else if (frame == OFFSETS && cycle == 4'd15 && frame_next == TAIL1)
        divide_steps <= 5'd24;
      else if (divide_steps != '0)
        divide_steps <= divide_steps - 5'd1;
    end

  // Decisions and the stimulus code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decisions <= '0;
      first_decisions <= '0;
      lfsr <= LFSR_SEED;
      stimulus <= '0;
    end else begin
      if (converting && cycle >= 4'd5 && cycle <= 4'd14)
        decisions <= {decisions[8:0], decision};
      if (frame == PAIR1 && cycle == 4'd15)
        first_decisions <= decisions[9:3];

      if (frame_d == LEAD && frame != LEAD)
        lfsr <= LFSR_SEED;
      else
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};

      // capacitors 9 and 8 opposite, c5 the stimulus
      if (frame_d == PAIR1 && cycle == 4'd15)
        stimulus <= {!lfsr[7], lfsr[7], lfsr[6], lfsr[5], 1'b1, lfsr[4:0]};
    end

  // LMS step
  //
  // The signs are taken as the second conversion of a pair ends. In the next frame the
  // step moves delta in cycle 0 and each learned weight in the cycle in which that
  // frame's conversion reads it (W_9 in cycle 5 .. W_3 in cycle 11), so the conversion
  // already adds the new value.
  logic signed [3:0] gradient_sum;
  logic signed [3:0] step_sign;
  logic signed [21:0] step;
  logic [21:0] update_sum;

  always_comb begin
    gradient_sum = '0;
    for (int k = 3; k <= 8; k++)
      gradient_sum = gradient_sum + 4'(gradient[k]);
  end

  // W_k moves by -mu sign(e) sign(g_k), W_9 by the opposite of their sum, delta by +mu sign(e)
  always_comb begin
    if (cycle == 4'd0)
      step_sign = 4'(error_sign);
    else if (cycle == 4'd5)
      step_sign = error_sign == 2'sd1 ? gradient_sum : error_sign == -2'sd1 ? -gradient_sum : 4'sd0;
    else if (cycle >= 4'd6 && cycle <= 4'd11)
      step_sign = -(4'(error_sign) * 4'(gradient[4'd14 - cycle]));
    else
      step_sign = '0;
  end

  assign step = 22'(step_sign) <<< (gear == 2'd0 ? 4 : gear == 2'd1 ? 2 : 0);
  assign update_sum = {2'b00, operand[19:0]} + step;
  assign update_result = update_sum[21] ? '0 : update_sum[20] ? '1 : update_sum[19:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      update_pending <= 1'b0;
      error_sign <= '0;
      for (int k = 3; k <= 8; k++)
        gradient[k] <= '0;
      gear <= '0;
    end else if (!en) begin
      update_pending <= 1'b0;
    end else if (frame == PAIR2 && cycle == 4'd15) begin
      update_pending <= 1'b1;
      error_sign <= acc_sum == '0 ? 2'sd0 : acc_sum[41] ? -2'sd1 : 2'sd1;
      for (int k = 3; k <= 8; k++)
        gradient[k] <= gradient_sign(first_decisions[k - 3], decisions[k],
                                     first_decisions[6], decisions[9]);
      // mu = 2^-6 LSB to pair 4,095, 2^-8 LSB to pair 8,191, 2^-10 LSB after
      gear <= count[19:12] == '0 ? 2'd0 : count[19:13] == '0 ? 2'd1 : 2'd2;
    end else if (cycle == 4'd11) begin
      update_pending <= 1'b0;
    end

  // Weights, stimulus step and offset. A write from the register port wins over the
  // engine in the same cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 10; k++)
        weight[k] <= design_weight(k);
    end else begin
      for (int k = 0; k < 10; k++)
        if (reg_we && reg_addr == 4'(k))
          weight[k] <= reg_wdata;
        else if (k >= 3 && refresh && cycle == 4'(14 - k))
          weight[k] <= update_result;
        else if (k == 9 && frame == LEAD && cycle == 4'd10 && pair_count != '0)
          weight[k] <= saturate_unsigned(acc);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delta <= DELTA_DESIGN;
      offset <= '0;
      pair_count <= PAIRS_RESET;
      offset_count <= OFFSETS_RESET;
      difference <= '0;
    end else begin
      if (reg_we && reg_addr == 4'd10)
        delta <= reg_wdata;
      else if (update_pending && cycle == 4'd0)
        delta <= update_result;

      // mean = quotient - 2^21
      if (reg_we && reg_addr == 4'd11)
        offset <= reg_wdata;
      else if (divide_steps == 5'd1)
        offset <= saturate_signed(42'($signed({!acc[21], acc[20:0]})));

      if (reg_we && reg_addr == 4'd12)
        pair_count <= reg_wdata;
      if (reg_we && reg_addr == 4'd13)
        offset_count <= reg_wdata;

      if (update_pending && cycle == 4'd0)
        difference <= saturate_signed(acc_sum);
    end

  // Range checks and the result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      weight_flags <= '0;
      delta_flag <= 1'b0;
      offset_flag <= 1'b0;
      cal_fail <= 1'b0;
    end else if (frame_d == LEAD && frame != LEAD) begin
      weight_flags <= '0;
      delta_flag <= 1'b0;
      offset_flag <= 1'b0;
      cal_fail <= 1'b0;
    end else if (frame == TAIL2 && cycle == 4'd0) begin
      delta_flag <= out_of_range(operand_index, operand[19:0]);
    end else if (frame == TAIL2 && cycle >= 4'd5 && cycle <= 4'd11) begin
      weight_flags[4'd14 - cycle] <= out_of_range(operand_index, operand[19:0]);
    end else if (frame == TAIL2 && cycle == 4'd15) begin
      // also catches a comparator that never decided, whose offset reads near 512 LSB
      offset_flag <= $signed(offset) > OFFSET_LIMIT || $signed(offset) < -OFFSET_LIMIT;
      cal_fail <= |weight_flags || delta_flag ||
                  $signed(offset) > OFFSET_LIMIT || $signed(offset) < -OFFSET_LIMIT;
    end

  // Code out
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= frame == CONVERT && cycle == 4'd15;
      if (frame == CONVERT && cycle == 4'd15)
        data <= acc_sum[41] ? 10'd0 : acc_sum[40:20] != '0 ? 10'd1023 : acc_sum[19:10];
    end

  // Register read
  always_comb begin
    case (reg_addr)
      4'd10: reg_rdata = delta;
      4'd11: reg_rdata = offset;
      4'd12: reg_rdata = pair_count;
      4'd13: reg_rdata = offset_count;
      4'd14: reg_rdata = {9'd0, offset_flag, delta_flag, weight_flags, cal_fail, cal_busy};
      4'd15: reg_rdata = difference;
      default: reg_rdata = weight[reg_addr];
    endcase
  end

endmodule
