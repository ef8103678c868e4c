// Sequencer, SAR register, weights and calibration engine of the converter.
//
// Every frame is 16 cycles: four cycles of track (or of a calibration code on the bottom plates),
// the sampling edge, and eleven decisions, each adding one weighted decision to an accumulator.
// The engine learns the weights with the calibration pairs of the reference paper (Signal
// independent digital calibration technique for SAR ADC with one bit redundancy, Section 2, Eq. 2
// and 3), in foreground after enable and in background in the frames that no conversion needs.
// Conversions run back to back (continuous) or one per start pulse (triggered).

module sar_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        cal_req,
  input  logic        cmp,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [19:0] reg_wdata,
  output logic [19:0] reg_rdata,
  output logic [11:0] data,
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

  // Design weights, LSB with 10 fraction bits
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

  localparam int ACC_BITS = 31;
  localparam int OFFSET_BITS = 16;
  localparam int DIFFERENCE_BITS = 17;
  localparam int HOLD_BITS = 21;

  localparam logic [16:0] PAIRS_RESET = 17'd16384;
  localparam logic [3:0]  OFFSET_ORDER_RESET = 4'd9;   // 2^(9 - 1) = 256 conversions
  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  localparam logic signed [ACC_BITS-1:0] FULL_SCALE = 31'sd524288;   // 512 LSB
  localparam logic signed [ACC_BITS-1:0] CODE_MIDDLE = 31'sd524800;  // 512.5 LSB
  localparam logic signed [ACC_BITS-1:0] FINE_MIDDLE = 31'sd524416;  // 512.125 LSB
  localparam logic signed [ACC_BITS-1:0] ZERO_ROUNDING = 31'sd32;    // half of the 1/64 step
  localparam logic signed [OFFSET_BITS-1:0] OFFSET_LIMIT = 16'sd16384;

  // Operand indices past the weights
  localparam logic [3:0] HALF_LSB = 4'd10;
  localparam logic [3:0] DELTA = 4'd11;
  localparam logic [3:0] OFFSET = 4'd12;

  typedef enum logic [3:0] {
    IDLE, WAIT1, WAIT2, LEAD, PAIR1, PAIR2, OFFSETS, TAIL1, TAIL2, CONVERT,
    BG_LEAD, BG_PAIR1, BG_PAIR2, BG_ZERO, PAUSE, GAP
  } frame_t;

  function automatic logic [18:0] design_weight(input int k);
    case (k)
      0: return W0_DESIGN[18:0];
      1: return W1_DESIGN[18:0];
      2: return W2_DESIGN[18:0];
      3: return W3_DESIGN[18:0];
      4: return W4_DESIGN[18:0];
      5: return W5_DESIGN[18:0];
      6: return W6_DESIGN[18:0];
      7: return W7_DESIGN[18:0];
      8: return W8_DESIGN[18:0];
      default: return W9_DESIGN[18:0];
    endcase
  endfunction

  // Register widths
  function automatic logic [18:0] weight_mask(input int k);
    case (k)
      0, 1:    return 19'h007FF;
      2:       return 19'h00FFF;
      3:       return 19'h01FFF;
      4:       return 19'h03FFF;
      5:       return 19'h07FFF;
      6:       return 19'h0FFFF;
      7:       return 19'h1FFFF;
      8:       return 19'h3FFFF;
      default: return 19'h7FFFF;
    endcase
  endfunction

  // More than 25 % from design
  function automatic logic out_of_range(input logic [3:0] index, input logic [18:0] value);
    logic [21:0] high;
    logic [21:0] low;
    case (index)
      4'd3:    begin high = 22'(5 * W3_DESIGN); low = 22'(3 * W3_DESIGN); end
      4'd4:    begin high = 22'(5 * W4_DESIGN); low = 22'(3 * W4_DESIGN); end
      4'd5:    begin high = 22'(5 * W5_DESIGN); low = 22'(3 * W5_DESIGN); end
      4'd6:    begin high = 22'(5 * W6_DESIGN); low = 22'(3 * W6_DESIGN); end
      4'd7:    begin high = 22'(5 * W7_DESIGN); low = 22'(3 * W7_DESIGN); end
      4'd8:    begin high = 22'(5 * W8_DESIGN); low = 22'(3 * W8_DESIGN); end
      4'd9:    begin high = 22'(5 * W9_DESIGN); low = 22'(3 * W9_DESIGN); end
      default: begin high = 22'(5 * DELTA_DESIGN); low = 22'(3 * DELTA_DESIGN); end
    endcase
    return {1'b0, value, 2'b00} > high || {1'b0, value, 2'b00} < low;
  endfunction

  function automatic logic offset_out_of_range(input logic signed [OFFSET_BITS-1:0] value);
    return value > OFFSET_LIMIT || value < -OFFSET_LIMIT;
  endfunction

  // Gradient sign
  function automatic logic signed [1:0] gradient_sign(input logic first_k, input logic second_k,
                                                      input logic first_9, input logic second_9);
    logic signed [2:0] g;
    g = $signed({2'b00, first_k}) - $signed({2'b00, second_k})
        - $signed({2'b00, first_9}) + $signed({2'b00, second_9});
    return g > 0 ? 2'sd1 : g < 0 ? -2'sd1 : 2'sd0;
  endfunction

  // Saturating weight step
  function automatic logic [18:0] stepped(input logic [18:0] value, input logic signed [8:0] step,
                                          input logic [18:0] mask);
    logic signed [20:0] sum;
    sum = $signed({2'b00, value}) + 21'(step);
    if (sum[20])
      return '0;
    if ((sum[19:0] & ~{1'b0, mask}) != '0)
      return mask;
    return sum[18:0];
  endfunction

  function automatic logic signed [OFFSET_BITS-1:0] saturate_offset(input logic signed [ACC_BITS-1:0] value);
    if (value > ACC_BITS'(32767))
      return 16'sh7FFF;
    if (value < -ACC_BITS'(32768))
      return -16'sh8000;
    return value[OFFSET_BITS-1:0];
  endfunction

  // Registers
  logic [18:0] weight [10];
  logic [15:0] delta;
  logic signed [OFFSET_BITS-1:0] offset;
  logic [16:0] pair_count;
  logic [3:0]  offset_order;       // 0 skips, else 2^(order - 1) conversions
  logic [7:0]  control;
  logic signed [DIFFERENCE_BITS-1:0] difference;
  logic [15:0] background_pairs;
  logic [9:3]  weight_flags;
  logic        delta_flag;
  logic        offset_flag;
  logic        overrun;

  logic        triggered;
  logic        background;
  logic [2:0]  steal;
  logic        fine;
  logic [1:0]  background_step;
  assign {background_step, fine, steal, background, triggered} = control;

  logic        write_weight [10];
  logic        write_delta;
  logic        weight_write;
  logic        write_offset;
  logic        calibrate;

  always_comb
    for (int k = 0; k < 10; k++)
      write_weight[k] = reg_we && reg_addr == 5'(k);
  assign write_delta = reg_we && reg_addr == 5'd10;
  assign weight_write = reg_we && reg_addr >= 5'd3 && reg_addr <= 5'd10;
  assign write_offset = reg_we && reg_addr == 5'd11;
  assign calibrate = pair_count != '0 || offset_order != '0;

  // Sequencer state
  frame_t      frame, frame_next, frame_d;
  logic [3:0]  cycle, cycle_d;
  logic [16:0] count;
  logic        cal_pending;
  logic        start_pending;
  logic        converting;
  logic        foreground;
  logic        free_frame;
  logic        frame_end;
  logic        track_rise;
  logic        track_hold;
  logic        in_reset;

  // Background state
  logic        need_lead;
  logic        second_half;
  logic [2:0]  slot;
  logic [1:0]  background_gear;
  logic [9:0]  steal_count;
  logic        background_frozen;
  logic        frame_void;
  logic        frame_used;
  logic        background_allowed;
  logic        restart_background;
  logic        restart_event;
  logic        steal_due;
  frame_t      background_next;

  function automatic logic frame_converts(input frame_t f);
    return f == PAIR1 || f == PAIR2 || f == OFFSETS || f == CONVERT ||
           f == BG_PAIR1 || f == BG_PAIR2 || f == BG_ZERO;
  endfunction

  assign bias_en = en;
  assign in_reset = !rst_n;
  assign converting = frame_converts(frame);
  assign foreground = frame == LEAD || frame == PAIR1 || frame == PAIR2 || frame == OFFSETS ||
                      frame == TAIL1 || frame == TAIL2;
  assign free_frame = frame == BG_LEAD || frame == BG_PAIR1 || frame == BG_PAIR2 || frame == BG_ZERO ||
                      frame == PAUSE;
  assign frame_end = en && frame != IDLE && cycle == 4'd15;

  // Starts
  logic start_seen;
  logic start_lost;
  logic start_cut;
  logic start_fresh;
  logic start_held;
  logic start_served;

  assign start_seen = start && en && triggered && frame != IDLE;
  assign start_lost = start_seen && (frame == WAIT1 || frame == WAIT2 || foreground);
  assign start_cut = start_seen && free_frame && cycle <= 4'd13;
  assign start_fresh = start_seen && (frame == CONVERT || free_frame) && cycle == 4'd15 && !start_pending;
  assign start_held = start_seen && !start_lost && !start_cut && !start_fresh;
  assign start_served = start_pending && (frame == CONVERT || free_frame) && frame_end;

  // Background frames
  assign background_allowed = background && !background_frozen && (triggered || steal != '0);
  assign steal_due = (steal_count | ~10'((11'd1 << (4'd3 + 4'(steal))) - 11'd1)) == '1;

  // Next background frame, from the state that the ending frame leaves
  logic       lead_after;
  logic       second_after;
  logic [2:0] slot_after;
  always_comb begin
    lead_after = need_lead;
    second_after = second_half;
    slot_after = slot;
    if (restart_background) begin
      lead_after = 1'b1;
      second_after = 1'b0;
      slot_after = '0;
    end else if (frame_end && !frame_void && free_frame && frame != PAUSE) begin
      lead_after = need_lead && frame != BG_LEAD;
      second_after = frame == BG_PAIR1 || (second_half && frame != BG_PAIR2);
      slot_after = frame == BG_LEAD ? slot : slot + 3'd1;
    end
  end

  always_comb
    if (lead_after)
      background_next = BG_LEAD;
    else if (slot_after == 3'd7)
      background_next = BG_ZERO;
    else if (second_after)
      background_next = BG_PAIR2;
    else
      background_next = BG_PAIR1;

  // Frame after a conversion or a free frame
  frame_t scheduled;
  always_comb begin
    if (triggered) begin
      if (start_pending)
        scheduled = CONVERT;
      else if (start_fresh)
        scheduled = GAP;
      else if ((cal_pending || cal_req) && calibrate)
        scheduled = LEAD;
      else if (background_allowed)
        scheduled = background_next;
      else
        scheduled = PAUSE;
    end else begin
      if ((cal_pending || cal_req) && calibrate)
        scheduled = LEAD;
      else if (background_allowed && steal_due)
        scheduled = background_next;
      else
        scheduled = CONVERT;
    end
  end

  logic [17:0] count_plus;
  logic [11:0] offset_frames;
  assign count_plus = {1'b0, count} + 18'd1;
  assign offset_frames = offset_order == '0 ? '0 : 12'(11'd1 << (offset_order - 4'd1));

  always_comb begin
    frame_next = frame;
    case (frame)
      WAIT1:
        frame_next = WAIT2;
      WAIT2:
        if (calibrate)
          frame_next = LEAD;
        else
          frame_next = scheduled;
      LEAD, PAIR2:
        if (pair_count != '0 && (frame == LEAD || count_plus < {1'b0, pair_count}))
          frame_next = PAIR1;
        else if (offset_order != '0)
          frame_next = OFFSETS;
        else
          frame_next = TAIL1;
      PAIR1:
        frame_next = PAIR2;
      OFFSETS:
        if (count_plus < 18'(offset_frames))
          frame_next = OFFSETS;
        else
          frame_next = TAIL1;
      TAIL1:
        frame_next = TAIL2;
      TAIL2, CONVERT, BG_LEAD, BG_PAIR1, BG_PAIR2, BG_ZERO, PAUSE:
        frame_next = scheduled;
      GAP:
        frame_next = CONVERT;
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
    end else if (start_cut) begin
      frame_d = GAP;
      cycle_d = 4'd15;
    end else if (cycle == 4'd15) begin
      frame_d = frame_next;
      cycle_d = frame_next == GAP ? 4'd15 : 4'd0;
    end else begin
      frame_d = frame;
      cycle_d = cycle + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      frame <= IDLE;
      cycle <= '0;
      cal_pending <= 1'b0;
      start_pending <= 1'b0;
      overrun <= 1'b0;
      cal_busy <= 1'b0;
      tsw <= 1'b0;
      track_rise <= 1'b0;
    end else begin
      frame <= frame_d;
      cycle <= cycle_d;
      cal_busy <= frame_d == LEAD || frame_d == PAIR1 || frame_d == PAIR2 ||
                  frame_d == OFFSETS || frame_d == TAIL1 || frame_d == TAIL2;
      tsw <= frame_converts(frame_d) && cycle_d < 4'd4;
      track_rise <= frame_d == CONVERT && cycle_d <= 4'd4;

      if (!en || !calibrate || frame_d == LEAD)
        cal_pending <= 1'b0;
      else if (cal_req && (frame == CONVERT || free_frame || frame == GAP))
        cal_pending <= 1'b1;

      if (!en || !triggered)
        start_pending <= 1'b0;
      else
        start_pending <= (start_pending && !start_served) || start_held;

      if (reg_we && reg_addr == 5'd14)
        overrun <= 1'b0;
      else if (start_lost || (start_seen && start_pending && !start_served))
        overrun <= 1'b1;
    end

  // Foreground pair and offset frame index
  logic count_clk;
  sar_clock_gate count_gate (.clk, .force_on(in_reset), .enable(frame_end), .gated_clk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      case (frame)
        PAIR1:   count <= count;
        PAIR2:   count <= frame_next == PAIR1 ? count_plus[16:0] : '0;
        OFFSETS: count <= count_plus[16:0];
        default: count <= '0;
      endcase

  // track_rise moves only at rising edges and track_hold only at falling edges, so trk
  // cannot glitch
  assign trk = track_rise && track_hold;

  // Comparator clock
  sar_clock_gate comparator_gate (
    .clk,
    .force_on(1'b0),
    .enable(converting && cycle >= 4'd4 && cycle != 4'd15),
    .gated_clk(cmp_clk)
  );

  // Decisions and bottom plates
  logic       decision;
  logic [9:0] stimulus;
  logic [9:0] plate_code;
  logic       pair_frame;
  assign pair_frame = frame == PAIR1 || frame == PAIR2 || frame == BG_PAIR1 || frame == BG_PAIR2;
  assign plate_code = frame == PAIR2 || frame == BG_PAIR2 ? stimulus & ~10'b00_0010_0000 : stimulus;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      track_hold <= 1'b0;
    else
      track_hold <= cycle != 4'd4;

  // Plate clock gate on the inverted clock
  logic clk_inverted;
  logic plate_clk;
  assign clk_inverted = !clk;
  sar_clock_gate plate_gate (
    .clk(clk_inverted),
    .force_on(in_reset),
    .enable(converting || dacp != '0 || dacn != '0),
    .gated_clk(plate_clk)
  );

  // The calibration code goes onto the bottom plates half a cycle after tsw closes, so the
  // floating top plates never see the step from the last conversion's code.
  always_ff @(posedge plate_clk or negedge rst_n)
    if (!rst_n) begin
      decision <= 1'b0;
      dacp <= '0;
      dacn <= '0;
    end else begin
      if (converting && cycle >= 4'd5)
        decision <= cmp;

      if (!converting || cycle == 4'd4 || cycle == 4'd15) begin
        dacp <= '0;
        dacn <= '0;
      end else if (cycle == 4'd0 && pair_frame) begin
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

  // Steps left from the last frame. The LMS step lands as the next frame reads each weight, and
  // the offset step takes the accumulator in cycles 0 and 1, which no frame uses.
  logic       update_pending;
  logic [3:0] refresh_from;
  logic       refresh;
  logic       delta_refresh;
  logic [1:0] zero_due;

  // Accumulator control
  typedef enum logic [1:0] {HOLD, LOAD, ADD, SHIFT} acc_op_t;
  acc_op_t     acc_op;
  logic signed [ACC_BITS-1:0] acc;
  logic signed [ACC_BITS-1:0] load_value;
  logic signed [ACC_BITS-1:0] operand;
  logic signed [ACC_BITS-1:0] acc_sum;
  logic signed [HOLD_BITS-1:0] first_sum;
  logic [3:0]  operand_index;
  logic        subtract;
  logic        fine_frame;
  logic [3:0]  mean_shift;

  assign mean_shift = offset_order == '0 ? '0 : offset_order - 4'd1;

  always_comb begin
    if (zero_due == 2'd2)
      operand_index = OFFSET;
    else if (frame == LEAD || frame == BG_LEAD)
      operand_index = cycle - 4'd3;
    else if (cycle == 4'd15)
      operand_index = HALF_LSB;
    else if (cycle >= 4'd5)
      operand_index = 4'd14 - cycle;
    else if (cycle == 4'd4 && (frame == CONVERT || frame == BG_ZERO))
      operand_index = OFFSET;
    else
      operand_index = DELTA;
  end

  always_comb begin
    acc_op = HOLD;
    load_value = '0;
    subtract = 1'b0;

    if (delta_refresh || zero_due == 2'd2) begin
      // the sum is read, not kept
    end else if (zero_due == 2'd1) begin
      acc_op = LOAD;
      load_value = acc >>> 6;
    end else if (frame == LEAD || frame == BG_LEAD) begin
      // W_9 = 512 - (W_0 + ... + W_8)
      if (cycle == 4'd2) begin
        acc_op = LOAD;
        load_value = FULL_SCALE;
      end else if (cycle >= 4'd3 && cycle <= 4'd11) begin
        acc_op = ADD;
        subtract = 1'b1;
      end
    end else if (frame == TAIL1) begin
      if (cycle < mean_shift)
        acc_op = SHIFT;
    end else if (converting) begin
      if (cycle == 4'd3) begin
        case (frame)
          CONVERT: begin
            acc_op = LOAD;
            load_value = fine ? FINE_MIDDLE : CODE_MIDDLE;
          end
          PAIR2, BG_PAIR2: begin
            acc_op = LOAD;
            load_value = ACC_BITS'(first_sum);
          end
          BG_ZERO: begin
            acc_op = LOAD;
            load_value = ZERO_ROUNDING;
          end
          default: ;
        endcase
      end else if (cycle == 4'd4) begin
        case (frame)
          PAIR1, BG_PAIR1:
            acc_op = LOAD;
          OFFSETS:
            if (count == '0)
              acc_op = LOAD;
          default: begin
            // offset, or delta in a second frame
            acc_op = ADD;
            subtract = 1'b1;
          end
        endcase
      end else if (cycle >= 4'd5) begin
        acc_op = ADD;
        // the second frame of a pair is subtracted, leaving D1 - delta - D2
        subtract = frame == PAIR2 || frame == BG_PAIR2 ? decision : !decision;
      end
    end
  end

  always_comb begin
    case (operand_index)
      HALF_LSB: operand = ACC_BITS'({weight[0][18:1]});
      DELTA:    operand = ACC_BITS'(delta);
      OFFSET:   operand = ACC_BITS'(offset);
      default:  operand = operand_index <= 4'd9 ? ACC_BITS'(weight[operand_index]) : '0;
    endcase
  end

  // A weight that the LMS step is moving enters the sum with its new value
  logic signed [ACC_BITS-1:0] addend;
  logic [18:0] update_result;
  assign addend = refresh ? ACC_BITS'(update_result) : operand;
  assign acc_sum = acc + (addend ^ {ACC_BITS{subtract}}) + ACC_BITS'(subtract);

  logic acc_clk;
  sar_clock_gate acc_gate (.clk, .force_on(in_reset), .enable(acc_op != HOLD), .gated_clk(acc_clk));

  // The datapath registers are reset too, so that no unknown reaches a routed netlist's
  // simulation through logic that the mapping has merged
  always_ff @(posedge acc_clk or negedge rst_n)
    if (!rst_n)
      acc <= '0;
    else
      case (acc_op)
        LOAD:    acc <= load_value;
        SHIFT:   acc <= acc >>> 1;
        default: acc <= acc_sum;
      endcase

  // Decisions of the frame, d_9 first
  logic [9:0] decisions;
  logic       decisions_clk;
  sar_clock_gate decisions_gate (
    .clk, .force_on(in_reset),
    .enable(converting && cycle >= 4'd5 && cycle <= 4'd14),
    .gated_clk(decisions_clk)
  );

  always_ff @(posedge decisions_clk or negedge rst_n)
    if (!rst_n)
      decisions <= '0;
    else
      decisions <= {decisions[8:0], decision};

  // Background bookkeeping
  logic background_done;
  assign restart_event = cal_req || weight_write || (reg_we && background_frozen);
  assign restart_background = restart_event || ((!en || foreground) && !need_lead);
  assign background_done = frame_end && frame_used &&
                           (frame == BG_LEAD || frame == BG_PAIR1 || frame == BG_PAIR2 || frame == BG_ZERO);

  logic background_clk;
  sar_clock_gate background_gate (
    .clk, .force_on(in_reset),
    .enable(restart_background || background_done),
    .gated_clk(background_clk)
  );

  always_ff @(posedge background_clk or negedge rst_n)
    if (!rst_n) begin
      need_lead <= 1'b1;
      second_half <= 1'b0;
      slot <= '0;
      background_gear <= '0;
      background_pairs <= '0;
    end else if (restart_background) begin
      need_lead <= 1'b1;
      second_half <= 1'b0;
      slot <= '0;
      background_gear <= '0;
      background_pairs <= '0;
    end else
      case (frame)
        BG_LEAD:
          need_lead <= 1'b0;
        BG_PAIR1: begin
          second_half <= 1'b1;
          slot <= slot + 3'd1;
        end
        BG_PAIR2: begin
          second_half <= 1'b0;
          slot <= slot + 3'd1;
          background_pairs <= background_pairs + 16'd1;
          // register 17 wraps, so a gear is entered only from the one before it
          if (background_gear == 2'd0 && background_pairs == 16'd4095)
            background_gear <= 2'd1;
          else if (background_gear == 2'd1 && background_pairs == 16'd8191)
            background_gear <= 2'd2;
        end
        default:
          slot <= slot + 3'd1;
      endcase

  // A background frame under way when the schedule restarts is run out but not used. A restart at
  // the edge that ends a frame leaves nothing under way, since the next frame is already chosen
  // from the restarted schedule.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      frame_void <= 1'b0;
    else if (cycle_d == 4'd0 || frame_d != frame)
      frame_void <= 1'b0;
    else if (restart_event)
      frame_void <= 1'b1;

  // Nor is one that ends after a range check has stopped the background
  assign frame_used = !frame_void && !background_frozen;

  logic steal_clk;
  sar_clock_gate steal_gate (.clk, .force_on(in_reset), .enable((!en && steal_count != '0) || (frame_end && !triggered)),
                            .gated_clk(steal_clk));

  always_ff @(posedge steal_clk or negedge rst_n)
    if (!rst_n)
      steal_count <= '0;
    else if (!en)
      steal_count <= '0;
    else if (frame == CONVERT || free_frame)
      steal_count <= steal_count + 10'd1;

  // Stimulus, c9 and c8 opposite, c5 the stimulus
  // The generator restarts from its seed at en, each foreground run and each background restart,
  // so the first pair after a restart always has the same code.
  logic [15:0] lfsr;
  logic        first_frame_starts;
  logic        lfsr_seed;
  logic        lfsr_clk;
  assign lfsr_seed = (frame_d == LEAD && frame != LEAD) || restart_event || (frame == IDLE && en);
  assign first_frame_starts = (frame_d == PAIR1 || frame_d == BG_PAIR1) && cycle_d == 4'd0;
  sar_clock_gate lfsr_gate (
    .clk, .force_on(in_reset),
    .enable(frame == PAIR1 || (frame == BG_PAIR1 && !frame_void) || first_frame_starts || lfsr_seed),
    .gated_clk(lfsr_clk)
  );

  always_ff @(posedge lfsr_clk or negedge rst_n)
    if (!rst_n) begin
      lfsr <= LFSR_SEED;
      stimulus <= '0;
    end else begin
      if (lfsr_seed)
        lfsr <= LFSR_SEED;
      else
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
      if (first_frame_starts)
        stimulus <= {!lfsr[7], lfsr[7], lfsr[6], lfsr[5], 1'b1, lfsr[4:0]};
    end

  // First frame of a pair
  logic [6:0] first_decisions;   // d1_9 .. d1_3
  logic       first_clk;
  logic       first_done;
  assign first_done = frame_end && (frame == PAIR1 || (frame == BG_PAIR1 && !frame_void));
  sar_clock_gate first_gate (.clk, .force_on(in_reset), .enable(first_done), .gated_clk(first_clk));

  always_ff @(posedge first_clk or negedge rst_n)
    if (!rst_n) begin
      first_sum <= '0;
      first_decisions <= '0;
    end else begin
      first_sum <= acc_sum[HOLD_BITS-1:0];
      first_decisions <= decisions[9:3];
    end

  // LMS step
  logic signed [1:0] error_sign;
  logic signed [1:0] gradient [3:8];
  logic [2:0]  step_shift;        // mu = 2^(step_shift - 10) LSB
  logic        step_skip;
  logic [2:0]  background_shift;
  logic        second_done;
  logic        engine_clk;
  assign second_done = frame_end && (frame == PAIR2 || (frame == BG_PAIR2 && frame_used));

  // Step schedule
  // 2^-11 LSB is below the weights' resolution, so it is taken as 2^-10 LSB on every second pair.
  assign background_shift = background_step == 2'd0 ? 3'd2 : background_step == 2'd1 ? 3'd1 : 3'd0;

  sar_clock_gate engine_gate (.clk, .force_on(in_reset), .enable(second_done), .gated_clk(engine_clk));

  always_ff @(posedge engine_clk or negedge rst_n)
    if (!rst_n) begin
      error_sign <= '0;
      for (int k = 3; k <= 8; k++)
        gradient[k] <= '0;
      step_shift <= '0;
      step_skip <= 1'b0;
    end else begin
      error_sign <= acc_sum == '0 ? 2'sd0 : acc_sum[ACC_BITS-1] ? -2'sd1 : 2'sd1;
      for (int k = 3; k <= 8; k++)
        gradient[k] <= gradient_sign(first_decisions[k - 3], decisions[k], first_decisions[6], decisions[9]);
      if (frame == PAIR2)
        step_shift <= count[16:12] == '0 ? 3'd4 : count[16:13] == '0 ? 3'd2 : 3'd0;
      else
        step_shift <= background_gear == 2'd0 ? 3'd4 : background_gear == 2'd1 ? 3'd2 : background_shift;
      step_skip <= frame == BG_PAIR2 && background_gear == 2'd2 && background_step == 2'd3 &&
                   !background_pairs[0];
    end

  // A frame dropped for a start leaves the rest of the step to the conversion after it, from
  // the cycle where it stopped. A restart of the schedule drops a step that has not landed.
  logic lead_frame;
  assign lead_frame = frame == LEAD || frame == BG_LEAD;
  assign refresh = update_pending && !lead_frame && !weight_write && cycle >= 4'd5 && cycle <= 4'd11 &&
                   cycle >= refresh_from;
  assign delta_refresh = update_pending && !lead_frame && !weight_write && cycle == 4'd0 && refresh_from == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      update_pending <= 1'b0;
      refresh_from <= '0;
      zero_due <= '0;
    end else begin
      if (!en || (restart_event && !foreground) || lead_frame) begin
        update_pending <= 1'b0;
      end else if (second_done) begin
        update_pending <= 1'b1;
        refresh_from <= '0;
      end else if (update_pending && start_cut) begin
        refresh_from <= cycle + 4'd1;
      end else if (update_pending && cycle == 4'd11) begin
        update_pending <= 1'b0;
      end

      if (!en)
        zero_due <= '0;
      else if (frame_end && frame == BG_ZERO && frame_used)
        zero_due <= 2'd1;
      else
        zero_due <= zero_due == 2'd1 ? 2'd2 : 2'd0;
    end

  logic signed [3:0] gradient_sum;
  logic signed [8:0] step;
  logic [18:0] update_mask;

  always_comb begin
    gradient_sum = '0;
    for (int k = 3; k <= 8; k++)
      gradient_sum = gradient_sum + 4'(gradient[k]);
  end

  // Step sign and size in units of mu
  logic signed [3:0] step_units;
  logic [3:0]  refreshed_index;
  assign refreshed_index = 4'd14 - cycle;
  logic [3:0]  step_magnitude;
  logic        step_negative;

  always_comb begin
    if (cycle == 4'd0)
      step_units = 4'sd1;
    else if (cycle == 4'd5)
      step_units = gradient_sum;
    else if (cycle >= 4'd6 && cycle <= 4'd11)
      step_units = -4'(gradient[4'd14 - cycle]);
    else
      step_units = '0;
    step_negative = step_units[3] ^ error_sign[1];
    step_magnitude = error_sign == '0 || step_skip ? '0 : step_units[3] ? -step_units : step_units;
    step = step_negative ? -9'(8'(step_magnitude) << step_shift) : 9'(8'(step_magnitude) << step_shift);
    update_mask = cycle == 4'd0 ? 19'h0FFFF : weight_mask(int'(refreshed_index));
  end

  // Step adder, isolated between steps
  logic [18:0] step_operand;
  assign step_operand = refresh || delta_refresh ? operand[18:0] : '0;
  assign update_result = stepped(step_operand, step, update_mask);

  // Weights
  logic lead_write;
  assign lead_write = cycle == 4'd12 && !weight_write &&
                      ((frame == BG_LEAD && !frame_void) || (frame == LEAD && pair_count != '0));

  // W_0 .. W_2 keep their design values
  assign weight[0] = design_weight(0);
  assign weight[1] = design_weight(1);
  assign weight[2] = design_weight(2);

  // One data bus for the learned registers. A register write takes it, and an engine step in
  // the same cycle is skipped, in the register and in the sum alike.
  logic [18:0] learned_value;
  assign learned_value = weight_write ? reg_wdata[18:0] :
                         lead_write ? (acc[ACC_BITS-1] ? '0 : acc[ACC_BITS-2:19] != '0 ? '1 : acc[18:0]) :
                         update_result;

  for (genvar k = 3; k < 10; k++) begin : weights
    logic        weight_clk;
    logic        weight_enable;
    logic [18:0] value;

    if (k < 9) begin : moved
      assign weight_enable = write_weight[k] || (refresh && cycle == 4'(14 - k));
    end else begin : balance
      assign weight_enable = write_weight[k] || (refresh && cycle == 4'd5) || lead_write;
    end

    sar_clock_gate gate (.clk, .force_on(in_reset), .enable(weight_enable), .gated_clk(weight_clk));

    always_ff @(posedge weight_clk or negedge rst_n)
      if (!rst_n)
        value <= design_weight(k);
      else
        value <= learned_value & weight_mask(k);

    assign weight[k] = value;
  end

  logic delta_clk;
  sar_clock_gate delta_gate (.clk, .force_on(in_reset), .enable(write_delta || delta_refresh), .gated_clk(delta_clk));

  always_ff @(posedge delta_clk or negedge rst_n)
    if (!rst_n)
      delta <= DELTA_DESIGN[15:0];
    else
      delta <= learned_value[15:0];

  // D1 - D2 of the last pair
  logic difference_clk;
  sar_clock_gate difference_gate (.clk, .force_on(in_reset), .enable(delta_refresh), .gated_clk(difference_clk));

  always_ff @(posedge difference_clk or negedge rst_n)
    if (!rst_n)
      difference <= '0;
    else if (acc_sum > ACC_BITS'(65535))
      difference <= 17'sh0FFFF;
    else if (acc_sum < -ACC_BITS'(65536))
      difference <= -17'sh10000;
    else
      difference <= acc_sum[DIFFERENCE_BITS-1:0];

  // Offset, foreground mean and background step
  logic mean_write;
  logic zero_write;
  logic offset_clk;
  assign mean_write = frame == TAIL1 && cycle == 4'd12 && offset_order != '0;
  assign zero_write = zero_due == 2'd2;
  sar_clock_gate offset_gate (.clk, .force_on(in_reset), .enable(write_offset || mean_write || zero_write), .gated_clk(offset_clk));

  always_ff @(posedge offset_clk or negedge rst_n)
    if (!rst_n)
      offset <= '0;
    else if (write_offset)
      offset <= reg_wdata[OFFSET_BITS-1:0];
    else if (mean_write)
      offset <= saturate_offset(acc);
    else
      offset <= saturate_offset(acc_sum);

  // Counts and control
  logic pairs_clk;
  logic order_clk;
  logic control_clk;
  sar_clock_gate pairs_gate (.clk, .force_on(in_reset), .enable(reg_we && reg_addr == 5'd12), .gated_clk(pairs_clk));
  sar_clock_gate order_gate (.clk, .force_on(in_reset), .enable(reg_we && reg_addr == 5'd13), .gated_clk(order_clk));
  sar_clock_gate control_gate (.clk, .force_on(in_reset), .enable(reg_we && reg_addr == 5'd16), .gated_clk(control_clk));

  always_ff @(posedge pairs_clk or negedge rst_n)
    if (!rst_n)
      pair_count <= PAIRS_RESET;
    else
      pair_count <= reg_wdata[19:17] != '0 ? '1 : reg_wdata[16:0];

  // Offset conversions, a power of two
  always_ff @(posedge order_clk or negedge rst_n)
    if (!rst_n)
      offset_order <= OFFSET_ORDER_RESET;
    else if (reg_wdata[19:10] != '0)
      offset_order <= 4'd11;
    else begin
      offset_order <= '0;
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (reg_wdata[bit_index])
          offset_order <= 4'(bit_index + 1);
    end

  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n)
      control <= '0;
    else
      control <= reg_wdata[7:0];

  // Range checks
  // Weights may be written or restored far off, so the background checks them only once its
  // schedule has reached the held step.
  logic check_delta;
  logic check_weight;
  logic background_check;
  logic value_bad;
  logic foreground_fail;
  assign background_check = (frame == BG_PAIR1 || frame == BG_PAIR2 || frame == BG_ZERO) && !frame_void &&
                            background_gear == 2'd2;
  assign check_delta = operand_index == DELTA && cycle == 4'd4 && (frame == TAIL2 || background_check);
  assign check_weight = cycle >= 4'd5 && cycle <= 4'd11 && (frame == TAIL2 || background_check);
  assign value_bad = out_of_range(operand_index, check_delta || check_weight ? addend[18:0] : 19'd0);
  assign foreground_fail = |weight_flags || delta_flag || offset_out_of_range(offset);

  logic check_clk;
  logic check_clear;
  assign check_clear = (frame_d == LEAD && frame != LEAD) || (background_frozen && (cal_req || reg_we));
  sar_clock_gate check_gate (
    .clk,
    .force_on(in_reset),
    .enable(check_clear || check_delta || check_weight || zero_write || (frame == TAIL2 && cycle == 4'd15)),
    .gated_clk(check_clk)
  );

  always_ff @(posedge check_clk or negedge rst_n)
    if (!rst_n) begin
      weight_flags <= '0;
      delta_flag <= 1'b0;
      offset_flag <= 1'b0;
      cal_fail <= 1'b0;
      background_frozen <= 1'b0;
    end else if (check_clear) begin
      weight_flags <= '0;
      delta_flag <= 1'b0;
      offset_flag <= 1'b0;
      cal_fail <= 1'b0;
      background_frozen <= 1'b0;
    end else begin
      if (check_delta && (frame == TAIL2 || value_bad))
        delta_flag <= value_bad;
      if (check_weight && (frame == TAIL2 || value_bad))
        weight_flags[4'd14 - cycle] <= value_bad;
      if (zero_write && offset_out_of_range(saturate_offset(acc_sum)))
        offset_flag <= 1'b1;

      if (frame == TAIL2 && cycle == 4'd15) begin
        // also catches a comparator that never decided, whose offset saturates
        offset_flag <= offset_out_of_range(offset);
        cal_fail <= foreground_fail;
      end else if ((background_check && (check_delta || check_weight) && value_bad) ||
                   (zero_write && offset_out_of_range(saturate_offset(acc_sum)))) begin
        cal_fail <= 1'b1;
        background_frozen <= 1'b1;
      end
    end

  // Result
  logic data_clk;
  logic result_ready;
  assign result_ready = frame == CONVERT && cycle == 4'd15;
  sar_clock_gate data_gate (.clk, .force_on(in_reset), .enable(result_ready || (frame == CONVERT && cycle == 4'd3)),
                            .gated_clk(data_clk));

  always_ff @(posedge data_clk or negedge rst_n)
    if (!rst_n) begin
      data <= '0;
      fine_frame <= 1'b0;
    end else if (!result_ready)
      fine_frame <= fine;
    else if (acc_sum[ACC_BITS-1])
      data <= '0;
    else if (acc_sum[ACC_BITS-2:20] != '0)
      data <= fine_frame ? 12'd4095 : 12'd1023;
    else
      data <= fine_frame ? acc_sum[19:8] : {2'b00, acc_sum[19:10]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= result_ready;

  // Register read
  logic background_running;
  assign background_running = background_allowed && en && frame != IDLE && frame != WAIT1 &&
                              frame != WAIT2 && !foreground;

  always_comb begin
    case (reg_addr)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5, 5'd6, 5'd7, 5'd8, 5'd9:
        reg_rdata = {1'b0, weight[reg_addr[3:0]]};
      5'd10: reg_rdata = {4'd0, delta};
      5'd11: reg_rdata = 20'(offset);
      5'd12: reg_rdata = {3'd0, pair_count};
      5'd13: reg_rdata = offset_order == '0 ? '0 : 20'(11'd1 << (offset_order - 4'd1));
      5'd14: reg_rdata = {7'd0, background_running, overrun, offset_flag, delta_flag, weight_flags,
                          cal_fail, cal_busy};
      5'd15: reg_rdata = 20'(difference);
      5'd16: reg_rdata = {12'd0, control};
      5'd17: reg_rdata = {4'd0, background_pairs};
      default: reg_rdata = '0;
    endcase
  end

endmodule
