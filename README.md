# lestra-sar

lestra-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 mixed-signal microcontrollers. Its
target is 9 effective bits from 1.62 to 1.98 V and -40 to 125 C with no factory trim. A foreground LMS engine
learns the weights of its sub-radix-2 capacitor DAC at power-up, and eleven decisions give ten bits, the eleventh
being the redundant one that the calibration needs. The ENOB is shown by the real-number model, which is not built
yet (see signoff/pending).

The inputs are sampled on the bottom plates, and the bottom plates then switch around vcm. With an input centred
on vcm the comparator's inputs stay at 0.9 V for the whole conversion, and an input common mode off vcm moves them
by about 0.95 times its departure. The comparator is a resistively loaded lvt preamplifier followed by a StrongARM
latch and an SR latch, biased by a constant-gm cell with start-up. It is drawn in Magic from the kit's device
generators (layout/sar_comparator.tcl), and every bench simulates its extracted netlist. The other circuits are
hand-written SPICE on the SKY130 kit, and the logic is one synthesisable SystemVerilog module that runs inside
ngspice through d_cosim.

```
              vrefp vcm vrefn
                  |  |  |
  vinp --+--[ bottom-plate drivers x10 ]--[ array p ]--top_p--+--[ top switch ]-- vcm
         |        ^ trk, dacp[9:0], dacn[9:0]                 |
         |                                                    +--> preamp --> StrongARM --> SR --> cmp
  vinn --+--[ bottom-plate drivers x10 ]--[ array n ]--top_n--+       ^ nbias     ^ cmp_clk
                                                                      |
                             en --> [ constant-gm bias with start-up ]
  clk --> [ sar_logic: sequencer, SAR, weights, LMS engine ] --> data[9:0], valid
```

![The drawn comparator](doc/sar_comparator.png)

The drawn comparator is 945.42 um2 (signoff/comparator.toml). The preamplifier's input pair is two rows of ten
2 um fingers in a common-centroid pattern with a dummy at each end, its loads are split into interleaved halves,
and the StrongARM is mirrored about its tail.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vinp, vinn | analog in | Input, 2.4 V differential full scale. The common mode (vinp + vinn) / 2 must be 0.9 V +/- 0.1 V, which keeps the comparator between about 0.8 and 1.0 V. A single-ended drive that leaves one input at vcm is outside this range. |
| vrefp, vcm, vrefn | analog in | 1.5 V, 0.9 V and 0.3 V references |
| vdda, vssa | supply | Analog, 1.62 V to 1.98 V |
| vddd, vssd | supply | Logic, 1.62 V to 1.98 V |
| clk | in | 16 MHz |
| rst_n, en | in | Reset, and enable (bias on, calibration as the control register sets it, then conversions) |
| cal_req | in | Run the calibration again |
| data[9:0], valid | out | Code and its one-cycle strobe, once a microsecond |
| cal_busy, cal_fail | out | Calibration running, and a weight, the stimulus step or the offset out of range after it |
| reg_we, reg_addr[3:0], reg_wdata[19:0], reg_rdata[19:0] | in, out | Read and write the weights, stimulus step, offset and control register |

## Results

Every figure below is from one CI run, `bash .ci/run` on a clean clone of commit 0a3182e with an empty HOME
(it runs `signoff run` on signoff/comparator.toml and then on signoff/sar.toml), and names its bench. Later commits
changed only comments and documents. In every bench the comparator is its extracted layout and the other blocks are schematics with junction
areas and estimated wire loads; signoff labels such a row "met on the schematic" because some of its blocks are.
The decision time at the three corners is from signoff/comparator.toml, which judges the drawn cell alone. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and ff_hot (ff, 1.98 V,
125 C, low resistance and capacitance). The open items are in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Comparator decision at 1 mV (ns) | 10 | 0.66 | 1.08 | 0.50 | comparator, signoff/comparator.toml |
| Decision at 1 mV, input common mode 0.8 / 1.0 V (ns) | 10 | 0.66 / 0.65 | 1.08 / 1.06 | 0.50 / 0.49 | comparator |
| Comparator offset, no mismatch, input common mode 0.8 / 1.0 V (LSB) | 8 | 0.050 / 0.056 | 0.048 / 0.058 | 0.051 / 0.079 | offset |
| Comparator offset, 30 mismatch samples (LSB) | 8 | worst 3.32 (sample 15), mean +0.37, sigma 1.47 | | | offset |
| Comparator noise, .noise estimate (LSB rms) | 0.3, stretch | 0.110 | 0.096 | 0.131 | noise |
| Full-scale track settling error (LSB) | 0.5 | 4.4e-5 | 4.1e-5 | 8.7e-5 | track |
| The same with vdda at 1.62 V (LSB) | 0.5 | | | 0.107 | track |
| Track time constant at 0.3 / 0.9 / 1.5 V (ns) | | 5.30 / 5.73 / 5.34 | 8.37 / 8.85 / 8.36 | 4.59 / 4.98 / 4.78 | track |
| Bias start-up, slower of enable and supply ramp (us) | 2 | 0.070 | 0.091 | 0.058 | startup |
| Running tail current, the start-up target (uA) | | 44.3 | 32.7 | 62.0 | startup |
| Smallest redundancy margin, 10 mismatch samples (LSB) | above 0 | 0.475 | 0.514 | 0.433 | weights |
| Worst unsettled DAC step over half its margin | 1 | 0.010 | 0.007 | 0.006 | settling |
| Code error, 16 DC levels, reset weights (LSB) | 2 | 1 | | | convert |
| Code error, 4 DC levels, two calibration pairs and two offset conversions (LSB) | 2 | 0.53 | 0.53 | 0.53 | convert_short |
| The same with vdda at 1.62 V (LSB) | 2 | | | 1.00 | convert_short |
| Calibration pair D1 - D2 (LSB, 2 W_5 = 35.97) | | 35.96 | 35.96 | 35.96 | convert_short |
| Analog supply current at 1 MS/s (uA) | 150 at tt | 59.5 | 44.8 | 93.0 | convert at tt, convert_short at the others |
| Outputs unknown after reset | 0 | 0 | | | logic (Icarus) |

The 16-level run's one miss is the level at +1.141 V, which gave 1000 against 999. In convert_short the pair
errors of about 0.5 LSB are the rounding of the eleventh decision, and the offset conversions read 0.08 LSB. The
runs at the crossings of the ranges (slow and cold with low resistance and capacitance, fast and hot at 1.62 V,
slow and hot, fast and cold with high resistance and capacitance) are in doc/crossings.rst. Two of them first
missed a row, and both cases are now rows of their own at ff_hot with a 1.62 V supply.

The 30 offset samples and the 30 weight samples are fixed-seed mismatch draws of the kit's _mm model sections,
which signoff selects for a row with samples. The weights bench measures each capacitor's weight as a charge
ratio through its real driver. The settling bench steps each capacitor through its own driver and control
buffer and reads what is left of the step at the next decision.

The CI run took 26.8 minutes on 8 cores: 1.3 minutes for the tests and the comparator's configuration, 21
minutes for the main run of signoff/sar.toml, then 4.5 minutes for its three circuit faults. The longest runs,
each one thread, are below (ngspice's own elapsed time in that run, with eight runs sharing the machine).

| Run | Simulated | Elapsed |
|---|---|---|
| convert, tt | 24.2 us | 19.5 min |
| convert_short, tt / ss_cold / ff_hot | 16.2 us | 12.1 / 12.2 / 12.0 min |
| convert_short, ff_hot at 1.62 V | 16.2 us | 9.6 min |

The plan allowed 10 minutes for each whole-circuit run, and convert is over it. The twenty bottom-plate drivers
hold 1,040 of the circuit's transistors, most of them in the break-before-make decode.

The calibration engine's own test (make test-engine, Icarus) learns weights that differ from the design values
by up to 3.1 LSB, with 0.3 LSB rms of comparator noise and a 2.7 LSB offset, and lands within 0.05 LSB of every
true weight after 16,384 pairs.

## Using it

Two commands cover the normal work. The first runs the main job, the 16-level conversion at tt on transistors
with the logic co-simulated, and prints each level's code. The second runs the project's tests and then the
whole sign-off.

    make convert
    make check

`make test` runs only the project's own tests (scripts, generated files, logic lint and synthesis, the engine
test and the reset test), and `make cosim` builds the co-simulated logic. `make layout` draws the comparator into
build/layout, and `make plot` redraws doc/sar_comparator.png from it. A single bench at a crossing of the ranges
runs as `signoff sim crossings/crossings.toml BENCH --corner CROSSING`; CI never runs that file whole.

## Tools

The project needs these tools on PATH. The CI script .ci/run installs the Debian packages and checks for the rest.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. `signoff run signoff/sar.toml` judges every row of the specification, and `signoff run signoff/comparator.toml` the drawn comparator. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Every bench, and the whole circuit with the logic through d_cosim |
| Icarus Verilog 13 | The logic's tests and the co-simulated logic |
| Verilator, Yosys with read_slang | Lint and synthesis of the logic |
| Magic, Netgen, KLayout | The comparator's layout, its DRC, LVS and extraction (through signoff) |
| Python with the klayout module ($PYTHON_EXE) | The layout plot |
| SKY130 kit (sky130A under PDK_ROOT) | Device models and standard cells |
| Python 3, make, patch | Scripts, build and planted faults |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: sar_cdac (generated by scripts/gen_cdac.py), sar_bpdrv, sar_topsw, sar_preamp, sar_latch, sar_comparator, sar_bias, and the analog top sar_core |
| layout/ | sar_comparator.tcl, the comparator drawn from the kit's Magic device generators |
| rtl/ | sar_logic.sv, the sequencer, SAR register, weights, register port and calibration engine |
| benches/ | ngspice decks, and the co-simulation shim in benches/cosim |
| scripts/ | Generators, the code error measurement and the layout plot |
| tests/ | Unit tests, logic testbenches, planted faults and test inputs |
| signoff/ | The two sign-off configurations, their locked limits and the list of open items |
| crossings/ | The sign-off configuration with the crossings of the ranges as extra corners, run by hand |
| doc/ | The design review table, the design notes, the crossing runs and the comparator plot |

## Logic registers

| Address | Register | Reset |
|---|---|---|
| 0 to 9 | W_0 to W_9, LSB with 10 fraction bits | design weights |
| 10 | delta, the stimulus step | 2 W_5 |
| 11 | offset, signed | 0 |
| 12 | calibration pairs (0 skips the step) | 16,384 |
| 13 | offset conversions (0 skips the step) | 256 |
| 14 | status: cal_busy, cal_fail and the failed test (read only) | |
| 15 | D1 - D2 of the last pair (read only) | 0 |

Saved weights can be written through the register port and are used at once. The transistor benches run this
way, since a 33 ms calibration can't be simulated on transistors.
