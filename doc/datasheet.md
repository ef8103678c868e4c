# lestra-sar datasheet

lestra-sar is a fully differential 10-bit, 1 MS/s successive-approximation ADC hard macro for SKY130
mixed-signal microcontrollers. The input is sampled on the bottom plates of two sub-radix-2 capacitor arrays,
and eleven decisions a sample give ten bits, the eleventh being redundant. An LMS engine learns the weight of every
capacitor from pairs of conversions on the array itself, with no extra DAC and no input signal: in foreground at
power-up, and in background in the frames that no conversion needs, where it also follows the comparator's offset
over temperature. Conversions run back to back or one per start pulse from a timer, and the result comes as a
10-bit code or as a 12-bit fine code. No factory trim is needed.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Input, 2.4 V differential full scale. The common mode (vinp + vinn) / 2 must be 0.9 V (vcm), so each input stays within 0.3 V to 1.5 V. At 0.8 V a near-full-scale input fails to hold 9 effective bits with a 1.62 V analog supply at 125 C on fast transistors, because the higher top plate leaks through the top switch. |
| vrefp, vcm, vrefn | analog in | References of 1.5 V, 0.9 V and 0.3 V |
| vdda, vssa | supply | Analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | Logic supply, 1.62 V to 1.98 V |
| clk | in | Conversion clock, 16 MHz |
| rst_n | in | Asynchronous reset, active low |
| en | in | Enable. The bias starts, the logic waits 2 us, calibrates as the count registers say, then converts. |
| start | in | Start of one conversion in triggered mode, a pulse of one clock cycle |
| cal_req | in | Run the foreground calibration again, from the end of the current frame |
| data[11:0], valid | out | Result and its one-cycle strobe |
| cal_busy, cal_fail | out | Foreground calibration running, and a learned value or the offset out of range |
| reg_we, reg_addr[4:0], reg_wdata[19:0], reg_rdata[19:0] | in, out | Register port, synchronous to clk |

## Operating range

| Quantity | Range |
|---|---|
| Analog and logic supplies | 1.62 V to 1.98 V |
| Temperature | -40 C to 125 C |
| Clock | 16 MHz, up to 1 MS/s |
| Input | 2.4 V differential full scale (LSB = 2.34375 mV), common mode 0.9 V |
| Reference source impedance | 50 Ohm on each reference, as in every bench |
| Input source impedance | 1 kOhm on each input, as in every bench |

## Conversion timing

A conversion is a frame of 16 clock cycles. The input is tracked for four cycles and sampled at the rising edge
that starts cycle 4, when tsw falls. The bottom plates then go to vcm, and eleven decisions follow, one a cycle.
The comparator decides while clk is high, and the logic takes its output at the falling edge and switches the
next capacitor, which settles in the low half of the cycle. The code is ready at the end of the frame, and valid
is high for the first cycle after it.

| Cycles | Activity |
|---|---|
| 0 to 3 | Bottom plates track the input, top plates held at vcm (250 ns) |
| 4 | Sampling at the rising edge, bottom plates to vcm at the falling edge |
| 5 to 15 | Decisions d_9 to d_0, then the redundant d_h |
| next 0 | valid high for one cycle, data holds the result until the next valid |

With D = d_9 W_9 + ... + d_0 W_0 + d_h W_h, where each decision d is +1 or -1, W_k is the learned weight of
capacitor k and W_h = W_0 / 2, the 10-bit code is round(512 + D - offset), clamped to 0 and 1023, and sits in
data[9:0] with data[11:10] at zero. The fine code is round(4 (512 + D - offset)), clamped to 0 and 4095, in
data[11:0]. Each rounding is taken after its own half step (512.5 LSB for the code, 512.125 LSB for the fine code).
For example, an input of +300 LSB (0.703 V differential) on the design weights gives the decisions +1, +1, -1,
-1, +1, +1, +1, +1, -1, -1 and d_h = -1, the code 812 and the fine code 3247. The fine code keeps the two bits
that the 10-bit code's second rounding throws away, and with them most of its gain error.

After en rises, the logic waits 32 cycles for the bias. With both calibration counts at zero the first frame
starts there. Otherwise the foreground calibration takes 2P + O + 3 frames for P pairs and O offset conversions
first. If en falls inside a frame, the logic returns to idle at once, and the whole sequence restarts when en
rises again.

### Continuous and triggered modes

In continuous mode (the reset state) every frame is a conversion, and valid comes once a microsecond. With the
background calibration on and a steal setting s of 1 to 7, one frame in 2^(3+s) is a calibration frame with no
valid, so one sample is missing from the 1 us grid and the others keep their instants.

In triggered mode a conversion starts for each start pulse, and the input is sampled (tsw falls) exactly 5 cycles
after the rising edge that saw start. Between conversions the logic runs background calibration frames, or waits
if the background is off. A calibration frame with more than its last cycle to go is dropped at once and run
again later. One whose last cycle has begun finishes, and the conversion starts at its end. A start that comes
during a conversion is held and served when that conversion ends, and a further one sets the overrun status bit
and is lost, as is a start during the bias wait or a foreground calibration. A start seen in the same frame as
cal_req is served first: its conversion runs, and the foreground calibration follows it. The rate stays at most
1 MS/s. At 500 kS/s (a start every 32 cycles) every other frame is free for the calibration.

A start seen at edge E in cycle 7 of a calibration frame:

```
edge     E-1    E      E+1    E+2    E+3    E+4    E+5    E+6    ...    E+17   E+18
         |      |      |      |      |      |      |      |             |      |
start    -------_______________________________________________________________
frame     cal 7  gap    conv 0 conv 1 conv 2 conv 3 conv 4        conv15 next
tsw      ______________----------------------------____________________________
valid    _______________________________________________________________-------
```

The calibration frame is dropped at E, a one-cycle gap follows, the conversion frame starts at E+1, tsw falls at
E+5, and valid is high from E+17.

## Registers

Every register is 20 bits on the port. Weights and the stimulus step are in LSB with 10 fraction bits, and the
offset is the same format in two's complement. Each register holds only the bits its value needs: the bits above
them read as zero (sign bits for the offset and register 15) and are dropped on a write.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0 to 2 | W_0 to W_2, the three smallest weights, not learned | read | | 1013, 1535, 3069 |
| 3 to 9 | W_3 to W_9, the learned weights | read, write | 13 to 19 | 4604, 9207, 18414, 36829, 69054, 131970, 248593 |
| 10 | delta, the stimulus step | read, write | 16 | 36829 (2 W_5) |
| 11 | offset | read, write | 16, signed (+/-32 LSB) | 0 |
| 12 | foreground pairs, 0 skips the pairs | read, write | 17 | 16384 |
| 13 | foreground offset conversions, 0 skips the offset | read, write | a power of two up to 1024; a write keeps its highest set bit | 256 |
| 14 | status | read; a write clears overrun | 13 | 0 |
| 15 | D1 - D2 of the last calibration pair | read | 17, signed | 0 |
| 16 | control | read, write | 8 | 0 |
| 17 | background pairs completed since the background last restarted, wrapping | read | 16 | 0 |

| Status bit | Meaning |
|---|---|
| 0 | cal_busy |
| 1 | cal_fail |
| 2 to 8 | W_3 to W_9 more than 25 % from its design value |
| 9 | delta more than 25 % from 2 W_5 |
| 10 | the offset beyond +/- 16 LSB, which a comparator that never decides also gives |
| 11 | overrun: a start was lost |
| 12 | the background calibration is running |

| Control bits | Meaning |
|---|---|
| 0 | triggered mode |
| 1 | background calibration on |
| 4:2 | steal setting s in continuous mode (one frame in 2^(3+s); 0 steals none) |
| 5 | fine format |
| 7:6 | background step b, the held step 2^-(8+b) LSB |

A write takes effect at the next clock edge and wins over the engine in the same cycle.

## Calibration

In each calibration pair the top plates sample vcm while the bottom plates hold a pseudo-random code, and the
conversion that follows is a normal one. The second conversion of the pair uses the same code with capacitor 5
flipped. The difference of the two weighted sums, less the stimulus step delta, is the error, and its sign moves
W_3 to W_8 and delta by one step each pair. W_9 is kept at 512 LSB less the other nine, and W_0 to W_2 keep their
design values.

### Foreground

The power-up calibration runs 16,384 pairs (33 ms) and then 256 conversions with every bottom plate on vcm, whose
mean is the offset. The step is 2^-6 LSB for the first 4,096 pairs, 2^-8 LSB to pair 8,191 and 2^-10 LSB after.
cal_busy is high for the whole calibration, and no code is given during it. cal_fail is set if a learned value or
the offset is out of its range, and the status register says which.

### Background

With the background on, the same pairs run in the frames that no conversion needs: every free frame in triggered
mode, and one frame in 2^(3+s) in continuous mode. A calibration frame samples vcm on the top plates and holds its
own code on the bottom plates, so it depends on nothing before it. The two frames of a pair need not be adjacent,
and only a completed pair moves the weights, in the frame after its second conversion, so a conversion never mixes
two weight sets. Every eighth calibration frame is an offset frame, which moves the offset register by a 64th of
its distance to that frame's zero-input sum, so the offset follows the comparator over temperature.

The step follows the foreground's schedule counted in background pairs (2^-6 LSB to pair 4,095, 2^-8 LSB to 8,191),
then holds 2^-(8+b) LSB. en, cal_req and a write to registers 3 to 10 restart the schedule, drop a half-finished
pair, and make W_9 512 LSB less the others again, so restored weights that do not sum to 512 are mended. Once the
schedule reaches its held step, a weight or delta that leaves its 25 % range, or an offset beyond 16 LSB at any
time, sets cal_fail and the status bit and stops the background until cal_req or a register write. A pair whose
second frame ends after that is neither counted nor used. Register 17 wraps at 65,536, and the held step stays as
it is when it does.

So the macro can convert from the first frame after the bias wait, with the design or saved weights, and learn
while it converts, with no 33 ms pause.

### Saving and restoring the weights

The learned registers 3 to 11 can be read after cal_busy falls, or at any time with the background off, and stored
by the microcontroller. To restore them, write both counts (registers 12 and 13) to zero before en rises, then
write registers 3 to 11. A write during the 2 us wait after en lands before the first conversion, and written
weights are used by the very next conversion. The transistor benches of this macro run in exactly this way, since
a 33 ms calibration cannot be simulated on transistors.

## Results

Every figure is from the CI run of commit eda63f2 (`bash .ci/run` on a clean clone). It signed off
signoff/comparator.toml, and signoff/sar.toml ended SIGNOFF OPEN with every row of the specification met and the two
rows of our own on the logic's power and size missed. "Extracted" is the drawn comparator alone, from its own
configuration. "Schematic" is signoff's label for a bench whose other blocks are schematics, with the comparator's
extracted netlist in place. "Model" is the real-number model, with its parameters from transistor runs at the same
corner and draw. Where a row has mismatch samples the worst draw is given.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Comparator decision time at 1 mV (ns) | 10 | 0.66 | 1.08 | 0.50 | extracted, signoff/comparator.toml |
| Decision time, input common mode 0.8 and 1.0 V (ns) | 10 | 0.66 / 0.65 | 1.08 / 1.06 | 0.50 / 0.49 | schematic |
| Comparator input-referred noise, stretch (LSB rms) | 0.3 | 0.110 | 0.096 | 0.131 | schematic, .noise estimate |
| Comparator offset, 30 mismatch draws (LSB) | 8 | 3.32 | | | schematic |
| Comparator offset, input common mode 0.8 and 1.0 V, no mismatch (LSB) | 8 | 0.056 | 0.058 | 0.079 | schematic |
| Full-scale track settling in 250 ns (LSB) | 0.5 | 4.4e-5 | 4.1e-5 | 8.7e-5 | schematic |
| The same at 1.62 V (LSB) | 0.5 | | | 0.107 | schematic |
| Bias start-up (us) | 2 | 0.070 | 0.091 | 0.058 | schematic |
| Code error, 16 DC levels, no calibration (LSB) | 2 | 1 | | | schematic |
| Code error, 4 DC levels after two pairs and two offset conversions (LSB) | 2 | 0.53 | 0.53 | 0.53 | schematic |
| The same at 1.62 V (LSB) | 2 | | | 1.00 | schematic |
| Calibrated code error, 16 DC levels, the model's learned weights (LSB) | 2 | 1 | | | schematic |
| Model against transistor codes, noise off (LSB) | 1 | 0 | | | model and schematic |
| Triggered with the background on, code and pair error against the registers written 3 LSB off (LSB) | 2 | 1 | | | schematic |
| Triggered, top plates at the first decision of one calibration code after opposite full scales, difference (LSB) | 0.1 | 0.0002 | | | schematic |
| Triggered, cycles from the edge that sees start to tsw falling in the core (measured 314.1 to 314.4 ns) | 5 | 5 | | | schematic |
| Analog supply current at 1 MS/s (uA) | 150 at tt | 59.5 | 44.8 | 93.0 | schematic |
| Smallest redundancy margin, 10 draws (LSB) | above 0 | 0.475 | 0.514 | 0.433 | schematic block runs |
| Unsettled DAC step over half its margin, 10 draws | 1 | 0.009 | 0.015 | 0.013 | schematic block runs |
| Calibrated ENOB of the 10-bit code, -0.5 dBFS sine, 10 draws (bit) | 9.0 | 9.31 | 9.48 | 9.30 | model |
| The same on the nominal array (bit) | 9.0 | 9.76 | | | model |
| Calibrated ENOB of the fine code, 10 draws (bit) | 9.6 | 9.73 | 9.71 | 9.70 | model |
| Foreground pairs until every weight stays within 0.25 LSB, 10 draws | 20,000 | 5,725 | 5,610 | 5,519 | model |
| Learned weight against the array's own, 10 draws (LSB) | 0.25 | 0.037 | 0.044 | 0.034 | model |
| cal_fail after the power-up calibration, 10 draws | 0 | 0 | 0 | 0 | model |
| Background pairs until every weight stays within 0.25 LSB, 500 kS/s, 10 draws | 20,000 | 5,730 | 5,573 | 5,567 | model |
| ENOB of the 10-bit code while the background runs, 10 draws (bit) | 9.0 | 9.33 | 9.42 | 9.33 | model |
| Background offset register, its mean over 256 updates against 4,096 zero-input conversions, after the temperature moves, 3 draws (LSB) | 0.1 | 0.010 | 0.011 | 0.018 | model |
| The same on the nominal array (LSB) | 0.1 | 0.001 | | | model |
| Logic bench, failed checks | 0 | 0 | | | logic, Verilator |
| Outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| Setup and hold slack, slow and fast corners, 5 % derate (ns) | 0 or more | 0.854 and 0.100 | | | routed logic |
| Routing violations | 0 | 0 | | | routed logic |
| Logic power converting continuously at 1 MS/s (uW) | 150 | 275, missed | | | routed logic |
| Logic cells (sky130hd, less fill, tap, decap and diodes) | 2,500 | 3,400, missed | | | routed logic |

With the background off, the offset register misses the new temperature's zero-input mean by up to 0.58 LSB
(ff_hot sample 2, moving from 125 C to -40 C), which the background brings to 0.014 LSB. The register jitters about
its own mean by 0.003 to 0.053 LSB rms over those points, the larger figures where the zero-input sum straddles two
code steps, which is why the row takes its mean over 256 updates. The model's kT/C noise is 0.018 to 0.029 LSB rms
over the 31 points, and 0.022 to 0.026 LSB rms at the other temperature, where the model also takes the
comparator's noise from a second .noise run (model, printed).

The 10-bit code and the fine code differ in their static errors. Measured on 512 DC levels across 95 % of full
scale after the power-up calibration (model, printed, no row), the 10-bit code's gain error is +0.96 LSB at full
scale on the nominal array (+0.09 %) and -0.48 to +1.11 LSB over the 30 draws, and its offset error -0.30 to
+0.22 LSB. The fine code's gain error is -0.49 to +0.66 of its own LSB (a quarter of the 10-bit LSB) and its offset
error -1.02 to +0.74 of its own LSB. The same gain error shows in the transistor runs, whose 16 levels miss by one
code at +1.141 V (1000 against 999), and the model gives 1000 there as well. The ENOB of the calibrated sum before
any rounding is 9.73 to 9.80 bits, so the 10-bit code's second rounding costs up to half a bit, which the fine code
keeps.

## Logic power and size

The logic converting back to back at 1 MS/s draws 275 uW at tt, and 312 uW triggered at 500 kS/s with the
background on in every free frame (flow bench, the routed netlist with its parasitics and the activity of
tests/logic/activity_tb.sv). The routed block holds 3,400 sky130hd cells. While converting,
only the sequencer, the SAR register, the accumulator and the result see a running clock. The weights, the engine,
the offset, the counts and the control register each sit behind one of 25 clock gates (sky130_fd_sc_hd__sdlclkp).
Both figures miss the budgets of 150 uW and 2,500 cells, and stand as open items.

## Curves

Every curve below was drawn by `make plots` (scripts/plot_datasheet.py) from `signoff sim` runs of commit 5817bd2,
the commit of the earlier sign-off run, and were not drawn again for this one. Since then the offset search moved
the comparator's offset at tt by under 1e-4 LSB, the track time constants moved into the track_tau bench with the
same circuit and stimulus, and the logic's fixes left the logic bench's codes and learned weights unchanged
(doc/design_notes.rst). The model curves are at tt on the
nominal array, and the comparator is its extracted layout.

![Spectrum of the calibrated 10-bit code](spectrum.png)

The spectrum of 4,096 codes of a -0.5 dBFS sine at 1847/4096 of the sample rate, after the power-up calibration.
The spur near 0.35 fs is the third harmonic of the input folded back, at -72 dBc. It comes from the spread of the
track time constant: on the block figures of an earlier plot run (commit bcf367d), the same model run with the three
time constants set equal put it at -95 dBc, in the noise floor.

![DNL and INL from a ramp histogram](linearity.png)

DNL and INL from 262,144 conversions of a slow ramp. Near the bottom rail no larger capacitor is left to make up
for the smallest three, and codes 2 to 15 are between 0.5 and 1.5 LSB wide. Elsewhere the DNL stays within 0.093
LSB.

![Weights during calibration](calibration.png)

The learned weights W_3 to W_9, less their final values, during a calibration that starts every weight 3 LSB off.
The step shrinks at pairs 4,096 and 8,192, and the dashed line is where every weight stays within 0.25 LSB.

![Decision time against overdrive](decision_time.png)

![Track time constant against input level](track_tau.png)

![The drawn comparator](sar_comparator.png)
