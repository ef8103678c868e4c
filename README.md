# lestra-sar

lestra-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 mixed-signal microcontrollers. Its
target is 9 effective bits from 1.62 to 1.98 V and -40 to 125 C with no factory trim. A foreground LMS engine
learns the weights of its sub-radix-2 capacitor DAC at power-up, and eleven decisions give ten bits, the eleventh
being the redundant one that the calibration needs. The ENOB is shown by the real-number model, which is not built
yet (see signoff/pending).

The inputs are sampled on the bottom plates, and the bottom plates then switch around vcm, so the comparator's
inputs stay at 0.9 V for the whole conversion. The comparator is a resistively loaded lvt preamplifier followed by
a StrongARM latch and an SR latch, biased by a constant-gm cell with start-up. All circuits are hand-written SPICE
on the SKY130 kit, and the logic is one synthesisable SystemVerilog module that runs inside ngspice through
d_cosim.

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

## Results

Every figure below is from the schematics (with junction areas and estimated wire loads) and names the bench and
corner of the `signoff sim` run that made it. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 125 C, low resistance and capacitance). The open items are in
signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error, 16 DC levels, reset weights (LSB) | 2 | 0 | | | convert |
| Code error, 4 DC levels, reset weights (LSB) | 2 | 0 | 1 | 1 | convert_short |
| Analog supply current at 1 MS/s (uA) | 150 at tt | 58.7 | | | convert |
| Analog supply current at 1 MS/s (uA) | | 58.7 | 45.5 | 90.3 | convert_short |
| Calibration pair D1 - D2 (LSB, 2 W_5 = 35.97) | | 34.98 | 35.96 | 34.98 | convert at tt, convert_short at the others |
| Comparator decision at 1 mV (ns) | 10 at ss_cold | 0.43 | 0.70 | 0.32 | comparator |
| Comparator noise, .noise estimate (LSB rms) | 0.3, stretch | 0.153 | 0.129 | 0.187 | noise |
| Full-scale track settling error (LSB) | 0.5 | 4.4e-5 | 4.3e-5 | 1.9e-4 | track |
| Track time constant at 0.3 / 0.9 / 1.5 V (ns) | | 5.26 / 5.69 / 5.31 | 7.23 / 7.71 / 7.22 | 4.58 / 4.96 / 4.77 | track |
| Bias start-up (us) | 2 | 0.079 | 0.107 | 0.070 | startup |
| Outputs unknown after reset | 0 | 0 | | | logic (Icarus) |

The whole-circuit runs are the longest part of CI. Their times below are ngspice's own elapsed time on one thread
of the development machine, from the same `signoff sim` runs as the figures above.

| Run | Simulated | Elapsed |
|---|---|---|
| convert, tt | 24.2 us | 14.8 min |
| convert_short, tt | 12.2 us | 5.3 min |
| convert_short, ss_cold | 12.2 us | 5.9 min |
| convert_short, ff_hot | 12.2 us | 6.2 min |

The plan allowed 10 minutes for each whole-circuit run, and convert is over it. The twenty bottom-plate drivers
hold 1,040 of the circuit's 1,337 transistors, most of them in the break-before-make decode.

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
test and the reset test), and `make cosim` builds the co-simulated logic.

## Tools

The project needs these tools on PATH. The CI script .ci/run installs the Debian packages and checks for the rest.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. `signoff run signoff/sar.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Every bench, and the whole circuit with the logic through d_cosim |
| Icarus Verilog 13 | The logic's tests and the co-simulated logic |
| Verilator, Yosys with read_slang | Lint and synthesis of the logic |
| SKY130 kit (sky130A under PDK_ROOT) | Device models and standard cells |
| Python 3, make, patch | Scripts, build and planted faults |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: sar_cdac (generated by scripts/gen_cdac.py), sar_bpdrv, sar_topsw, sar_preamp, sar_latch, sar_comparator, sar_bias, and the analog top sar_core |
| rtl/ | sar_logic.sv, the sequencer, SAR register, weights, register port and calibration engine |
| benches/ | ngspice decks, and the co-simulation shim in benches/cosim |
| scripts/ | Generators and the code error measurement |
| tests/ | Unit tests, logic testbenches, planted faults and test inputs |
| signoff/ | The sign-off configuration, its locked limits and the list of open items |
| doc/ | The design review table and the design notes |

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
