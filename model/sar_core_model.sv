`timescale 1ns / 1ps

// Real-number model of sar_core. It samples the input on the bottom plates with the track lag
// and the kT/C noise of the array, makes each decision on the residue left by the weights of
// both arrays with the unsettled part of the last step, and adds the comparator's offset and
// input noise. Every figure is read from the block runs of the same corner and seed (+blocks=FILE).
module sar_core_model (
  input  logic       trk,
  input  logic       tsw,
  input  logic [9:0] dacp,
  input  logic [9:0] dacn,
  input  logic       cmp_clk,
  input  logic       bias_en,
  output logic       cmp,
  input  real        source_dc,            // differential volts
  input  real        source_amplitude,     // differential volts, peak
  input  real        source_frequency,     // Hz
  input  real        source_common_mode,   // volts
  input  logic       noise_on
);

  localparam real LSB_VOLTS = 2.4 / 1024.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  // Block figures. The core deck gives the weights, the unsettled steps, the track time constants
  // and the array's capacitance, the noise and offset decks the rest. Those two decks place their
  // instances in another order than the core deck, which ngspice draws in netlist order, so at a
  // mismatch sample their comparator is another draw of the kit's statistics than the devices
  // behind the weights.
  real weight [10];       // LSB, differential, summing to 512: charge ratios of both arrays
  real unsettled [10];    // LSB, positive where the top plates lag, taken on the design weights' steps
  real tau_ns [3];        // track time constant at 0.3, 0.9 and 1.5 V
  real noise_lsb;         // comparator input noise, LSB rms, a .noise estimate
  real offset_lsb;        // input at which the decision flips, LSB
  real csample_ff;        // array of one side seen from its top plate
  real atten;             // top plate's attenuation, bottom plates to top plates
  real temperature;
  real ktc_lsb;

  // Applied comparator noise, at the first temperature and after move_temperature
  real    noise_square_sum [2] = '{0.0, 0.0};
  integer noise_draws [2] = '{0, 0};
  int     temperature_index = 0;

  string  blocks_file;
  integer seed_value;
  longint unsigned random_state;

  function automatic real read_figure(input string path, input string key);
    integer handle;
    integer fields;
    string  name;
    real    value;
    logic   found;
    found = 1'b0;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sar_core_model: cannot open %s", path);
    while (!$feof(handle) && !found) begin
      fields = $fscanf(handle, "%s %f\n", name, value);
      if (fields == 2 && name == key)
        found = 1'b1;
    end
    $fclose(handle);
    if (!found)
      $fatal(1, "sar_core_model: %s has no %s", path, key);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("blocks=%s", blocks_file))
      $fatal(1, "sar_core_model: no +blocks=FILE");
    if (!$value$plusargs("temp=%f", temperature))
      $fatal(1, "sar_core_model: no +temp=CELSIUS");
    if (!$value$plusargs("seed=%d", seed_value))
      $fatal(1, "sar_core_model: no +seed=N");
    for (int k = 0; k < 10; k++) begin
      weight[k] = read_figure(blocks_file, $sformatf("w%0d", k));
      unsettled[k] = read_figure(blocks_file, $sformatf("u%0d", k));
    end
    tau_ns[0] = read_figure(blocks_file, "tau_0p3");
    tau_ns[1] = read_figure(blocks_file, "tau_0p9");
    tau_ns[2] = read_figure(blocks_file, "tau_1p5");
    noise_lsb = read_figure(blocks_file, "noise_lsb");
    offset_lsb = read_figure(blocks_file, "offset_lsb");
    csample_ff = read_figure(blocks_file, "csample_ff");
    atten = read_figure(blocks_file, "atten");
    if (atten <= 0.0 || atten > 1.0)
      $fatal(1, "sar_core_model: an attenuation of %f is not a capacitive divider", atten);

    ktc_lsb = ktc_at(temperature);
    random_state = 64'h9E3779B97F4A7C15 ^ 64'(seed_value);
    $display("model: kT/C %0.5f LSB rms, comparator noise %0.4f LSB rms, offset %0.3f LSB",
             ktc_lsb, noise_lsb, offset_lsb);
  end

  // Sampled kT/C of both sides, differential. The top switch leaves kT C_top of charge noise on
  // the whole top node, and the input sees it through the array, so referred to the bottom
  // plates it is kT / (C_array atten).
  function automatic real ktc_at(input real celsius);
    return $sqrt(2.0 * BOLTZMANN * (celsius + 273.15) / (csample_ff * atten * 1.0e-15)) / LSB_VOLTS;
  endfunction

  // The other end of the temperature range: the offset and noise benches' second runs, on the
  // same draw
  task automatic move_temperature(input real celsius);
    temperature = celsius;
    offset_lsb = read_figure(blocks_file, "offset_second_lsb");
    noise_lsb = read_figure(blocks_file, "noise_second_lsb");
    atten = read_figure(blocks_file, "atten_second");
    if (atten <= 0.0 || atten > 1.0)
      $fatal(1, "sar_core_model: an attenuation of %f is not a capacitive divider", atten);
    ktc_lsb = ktc_at(temperature);
    temperature_index = 1;
    $display("model: second temperature %0g C, kT/C %0.5f LSB rms, comparator noise %0.4f LSB rms, offset %0.3f LSB",
             temperature, ktc_lsb, noise_lsb, offset_lsb);
  endtask

  // Seeded normal draws, xorshift64* and Box-Muller. Our own generator, because Verilator's
  // $dist_normal has returned a narrower spread than asked for in an always block.
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // Track time constant at v, through the three points
  function automatic real tau_at(input real v);
    real a;
    real b;
    real c;
    a = (v - 0.9) * (v - 1.5) / ((0.3 - 0.9) * (0.3 - 1.5));
    b = (v - 0.3) * (v - 1.5) / ((0.9 - 0.3) * (0.9 - 1.5));
    c = (v - 0.3) * (v - 0.9) / ((1.5 - 0.3) * (1.5 - 0.9));
    return (a * tau_ns[0] + b * tau_ns[1] + c * tau_ns[2]) * 1.0e-9;
  endfunction

  // Plate k: +1 at vrefp, -1 at vrefn, 0 at vcm
  function automatic real plate(input int k);
    return real'(int'(dacp[k])) - real'(int'(dacn[k]));
  endfunction

  real sampled;           // LSB
  real plate_before [10]; // at the last decision, or the sampling instant

  // Sampling: v_side - tau(v_side) dv_side/dt on each bottom plate
  always @(negedge tsw) begin
    real phase;
    real input_volts;
    real slope;
    real positive;
    real negative;
    phase = 2.0 * PI * source_frequency * $realtime * 1.0e-9;
    input_volts = source_dc + source_amplitude * $sin(phase);
    slope = source_amplitude * 2.0 * PI * source_frequency * $cos(phase);
    positive = source_common_mode + input_volts / 2.0;
    negative = source_common_mode - input_volts / 2.0;
    if (trk) begin
      sampled = ((positive - tau_at(positive) * slope / 2.0) -
                 (negative + tau_at(negative) * slope / 2.0)) / LSB_VOLTS;
      for (int k = 0; k < 10; k++)
        plate_before[k] = sampled / 512.0;
    end else begin
      sampled = 0.0;
      for (int k = 0; k < 10; k++) begin
        sampled += weight[k] * plate(k);
        plate_before[k] = plate(k);
      end
    end
    if (noise_on)
      sampled += ktc_lsb * normal();
  end

  // Decision: the residue, the unsettled part of the steps since the last decision, offset and noise
  always @(posedge cmp_clk)
    if (bias_en) begin
      real residue;
      real draw;
      residue = sampled;
      for (int k = 0; k < 10; k++) begin
        residue += -weight[k] * plate(k) + unsettled[k] * (plate(k) - plate_before[k]);
        plate_before[k] = plate(k);
      end
      draw = 0.0;
      if (noise_on) begin
        draw = noise_lsb * normal();
        noise_square_sum[temperature_index] += draw * draw;
        noise_draws[temperature_index]++;
      end
      cmp <= residue - offset_lsb + draw > 0.0;
    end

  initial
    cmp = 1'b0;

endmodule
