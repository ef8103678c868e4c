# lestra-sar

lestra-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for SKY130 mixed-signal microcontrollers. Its
target is 9 effective bits from 1.62 to 1.98 V and -40 to 125 C with no factory trim. An LMS engine learns the
weights of its sub-radix-2 capacitor DAC, in foreground at power-up and in background between conversions, and
eleven decisions give ten bits, the eleventh being the redundant one that the calibration needs. A microcontroller
runs it back to back or triggers each conversion from a timer, and reads a 10-bit code or a 12-bit fine code.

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
  clk, start --> [ sar_logic: frames, SAR, weights, LMS engine ] --> data[11:0], valid
```

![The drawn comparator](doc/sar_comparator.png)

The drawn comparator is 945.42 um2 (signoff/comparator.toml). The preamplifier's input pair is two rows of ten
2 um fingers in a common-centroid pattern with a dummy at each end, its loads are split into interleaved halves,
and the StrongARM is mirrored about its tail. The capacitor arrays, the drivers, the top switches and the bias are
schematics so far, and the macro is not assembled yet (signoff/pending).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vinp, vinn | analog in | Input, 2.4 V differential full scale. The common mode must be 0.9 V (vcm); the datasheet says why. |
| vrefp, vcm, vrefn | analog in | 1.5 V, 0.9 V and 0.3 V references |
| vdda, vssa | supply | Analog, 1.62 V to 1.98 V |
| vddd, vssd | supply | Logic, 1.62 V to 1.98 V |
| clk | in | 16 MHz |
| rst_n, en | in | Reset, and enable (bias on, calibration as the count registers say, then conversions) |
| start | in | One conversion in triggered mode, a pulse of one cycle |
| cal_req | in | Run the foreground calibration again |
| data[11:0], valid | out | Result and its one-cycle strobe |
| cal_busy, cal_fail | out | Foreground calibration running, and a weight, the stimulus step or the offset out of range |
| reg_we, reg_addr[4:0], reg_wdata[19:0], reg_rdata[19:0] | in, out | Weights, stimulus step, offset, counts, control and status |

The registers, the modes and their timing are in doc/datasheet.md.

## Results

Every figure below is from one CI run, `bash .ci/run` on a clean clone of commit eda63f2 with an empty HOME. It
ran `signoff run` on signoff/comparator.toml (SIGNOFF PASS) and on signoff/sar.toml, which ended SIGNOFF OPEN: every
row of the specification was met, and the two rows of our own on the logic's power and size were missed and stand
in signoff/pending. In every transistor bench the comparator is its extracted layout and the other blocks are
schematics with junction areas and estimated wire loads, which signoff labels "met on the schematic". Where a row
has mismatch samples the worst of its draws is given. The full table, with every corner, is in doc/datasheet.md.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Comparator decision at 1 mV, ss_cold (ns) | 10 | 1.08 | extracted, signoff/comparator.toml |
| Full-scale track settling error, worst corner (LSB) | 0.5 | 8.7e-5 | schematic |
| Code error, 16 DC levels, reset weights, tt (LSB) | 2 | 1 | schematic |
| Code error, 4 DC levels after two pairs and two offset conversions, every corner (LSB) | 2 | 0.53 | schematic |
| Calibrated code error, 16 DC levels, the model's learned weights, tt (LSB) | 2 | 1 | schematic |
| Model against transistor codes, tt (LSB) | 1 | 0 | model and schematic |
| Triggered run with the background on, code and pair error against the written registers, tt (LSB) | 2 | 1 | schematic |
| Triggered run, top plates at the first decision after opposite full scales, difference (LSB) | 0.1 | 0.0002 | schematic |
| Triggered run, start edge to tsw falling in the core (ns, cycles) | 5 cycles | 314.1 to 314.4, 5 | schematic |
| Analog supply current at 1 MS/s, tt (uA) | 150 | 59.5 | schematic |
| Calibrated ENOB, 10-bit code, 30 draws (bit) | 9.0 | 9.30 | model |
| Calibrated ENOB, fine code, 30 draws (bit) | 9.6 | 9.70 | model |
| Pairs to converge, foreground and background, 30 draws | 20,000 | 5,725 and 5,730 | model |
| ENOB while the background runs at 500 kS/s, 30 draws (bit) | 9.0 | 9.33 | model |
| Background offset register's mean after the temperature moves, 9 draws and the nominal array (LSB) | 0.1 | 0.018 | model |
| Logic power at 1 MS/s, tt (uW) | 150 | 275, missed | routed logic |
| Logic cells (sky130hd) | 2,500 | 3,400, missed | routed logic |

The 16-level runs miss by one code at +1.141 V (1000 against 999), with the reset weights in convert and with the
learned ones in calibrated, where the model gives 1000 as well. That is the 10-bit code's gain error of about +0.1 %
on the nominal array (model, 0.96 LSB at full scale), which the fine code removes. The logic's power and size are
the design's open items: 275 uW against 150 and 3,400 cells against 2,500. In the routed netlist of the earlier CI
run of commit 5817bd2 (282 uW), 70 uW were buffers (452 of them, the port buffers among them), 64 uW flip-flops and
54 uW the clock buffers and gates (OpenROAD's power of each instance). The attempts so far are listed in
signoff/pending and doc/design_notes.rst. The CI run took 16.3 minutes and 101.5 CPU-minutes, the main run of
signoff/sar.toml 14.1 minutes and its longest fault 1.3 minutes, inside the aims of 30 minutes and 150 CPU-minutes
on that machine. The CI run of commit 4a0be5e, a change to the documents alone, ran on a slower machine, where it took
38.9 minutes and 249.0 CPU-minutes, over the bound of 200 (signoff/pending, and doc/design_notes.rst, Run time).

## Using it

Two commands cover the normal work. The first runs the main job, the 16-level conversion at tt on transistors
with the logic co-simulated, and prints each level's code. The second runs the project's tests and then the
whole sign-off.

    make convert
    make check

`make test` runs only the project's own tests (scripts, generated files, logic lint and synthesis, the engine
test, the reset test and the logic bench), and `make cosim` builds the co-simulated logic. `make model` builds the
real-number model in Verilator, and `make flow` takes the logic through the stock OpenROAD flow into build/flow.
`make layout` draws the comparator into build/layout, and `make plot` redraws doc/sar_comparator.png from it.
`make plots` reruns the sweeps behind the datasheet's curves and redraws them. `make triggered-schedule` runs the
triggered transistor run's frames in Icarus around the core model, to check a schedule before spending a
transistor run on it. A single bench at a crossing of the ranges runs as
`signoff sim crossings/crossings.toml BENCH --corner CROSSING`; CI never runs that file whole. That file also keeps
the slower weights and settling benches, which the model's block runs replace in sign-off, and the track_tau bench
behind the datasheet's track time constant curve. `python3 scripts/run_times.py build/signoff/sar` lists the
longest runs of a sign-off, which CI prints after its total CPU time.

## The model and the calibrated run

model/sar_core_model.sv is a real-number model of sar_core, and model/sar_adc_model.sv puts the real
rtl/sar_logic.sv around it. In each conversion it samples the input on the bottom plates with the track lag
tau(v) dv/dt of each side, adds the sampled kT/C noise of the capacitance that the charge sees, makes each decision
on the residue that the weights of both arrays leave, adds to it the part of the last step that has not settled,
and then adds the comparator's offset and input noise. The noise comes from a seeded generator of our own, and the
bench holds the rms of what the model applied to the .noise figure within 5 %.

Every parameter comes from block runs at the same corner and mismatch draw (model/model_blocks.py). One deck of
the analog top gives the twenty weights in a single .ac run by reciprocity, the track time constants at 0.3, 0.9
and 1.5 V, and the unsettled part of each step at the next decision. The noise and offset benches give the rest,
and at three draws a corner and the nominal point the offset and noise benches run again at the other end of the
temperature range. The Verilator build (model/model_bench.py) then

- calibrates in foreground from weights written 3 LSB away from the array's own, with the product's 16,384 pairs
  and 256 offset conversions and the noise on,
- converts a -0.5 dBFS sine of 4,096 points at 1847/4096 of the sample rate in both formats, and 512 DC levels,
- learns again for 65,536 pairs while it records every weight,
- starts again from weights 3 LSB off with no foreground run, converting triggered at 500 kS/s with the background
  on, counts background pairs until every weight stays within 0.25 LSB and converts the sine again,
- and, where the second offset and noise runs exist, moves the comparator's offset, its noise and the sampled
  noise to the other temperature, keeps converting with the background on, and compares the offset register's
  mean over 256 updates with the mean of 4,096 zero-input conversions made over the same stretch.

The calibrated bench (scripts/calibrated_bench.py) lets the model learn at tt on the nominal array, writes the
learned weights, stimulus step and offset into the whole transistor circuit through the shim's register port, and
converts the 16 DC levels. The model converts the same levels with its noise off, and the two sets of codes are
compared. The bench writes its own deck, with the run's header and netlist first, so that the extracted comparator
is the one simulated, and it prints extracted_tail_v from a net that only the extracted comparator has.

The triggered bench runs the whole circuit in triggered mode with the background on. Before en it writes W_5 and
the offset 3 LSB above their reset values and W_9 3 LSB below, and reads registers 3 to 11 back. It then makes four
conversions at DC levels with calibration frames between them, drops one calibration frame by a start in its cycle
7, completes one pair whose two frames have a conversion between them, and repeats the first calibration frame
after a restart after conversions of opposite full scales. The codes and the pair's D1 - D2 are held to what the
written registers give, the top plates at the first decision of the two repeated frames must agree within 0.1 LSB,
and the delay from each start's clock edge to the fall of tsw in the core gives the latency.

## Tools

The project needs these tools on PATH. The CI script .ci/run installs the Debian packages and checks for the rest.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off command. `signoff run signoff/sar.toml` judges every row of the specification, and `signoff run signoff/comparator.toml` the drawn comparator. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | Every bench, and the whole circuit with the logic through d_cosim |
| Icarus Verilog 13 | The engine and reset tests, the co-simulated logic and the routed netlist's activity runs |
| Verilator | Lint of the logic, the logic bench, and the real-number model's build (`make model`) |
| Yosys with read_slang | Synthesis of the logic, alone and in the flow |
| OpenROAD and OpenROAD-flow-scripts (at FLOW_HOME) | The logic's stock flow for sky130hd (flow/run.sh) |
| Magic, Netgen, KLayout | The comparator's layout, its DRC, LVS and extraction (through signoff) |
| Python with the klayout module ($PYTHON_EXE) | The layout plot |
| Python 3 with NumPy, and matplotlib (which `make plots` installs) | The model's figures and the datasheet's curves |
| SKY130 kit (sky130A under PDK_ROOT) | Device models and standard cells |
| Python 3, make, patch | Scripts, build and planted faults |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: sar_cdac (generated by scripts/gen_cdac.py), sar_bpdrv, sar_topsw, sar_preamp, sar_latch, sar_comparator, sar_bias, and the analog top sar_core |
| model/ | The real-number model of sar_core, the converter around the real logic, the model bench, its block runs and its figures |
| flow/ | The logic's stock OpenROAD flow: its configuration, constraints, hooks and run script |
| layout/ | sar_comparator.tcl, the comparator drawn from the kit's Magic device generators |
| rtl/ | sar_logic.sv, the frames, SAR register, weights, register port and calibration engine, and sar_clock_gate.sv |
| benches/ | ngspice decks, the model's block decks in benches/model, and the co-simulation shim in benches/cosim |
| scripts/ | Generators, the code error measurements, the calibrated bench and the plots |
| tests/ | Unit tests, logic testbenches, planted faults and test inputs |
| signoff/ | The sign-off configurations, their locked limits and the list of open items |
| crossings/ | The sign-off configuration with the crossings of the ranges as extra corners, run by hand |
| doc/ | The datasheet and its curves, the design review table, the design notes and the crossing runs |
