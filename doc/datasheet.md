# Onevra datasheet

Onevra is a pseudodifferential third-order Butterworth log-domain low-pass filter with a 1 MHz corner for a
low-power narrowband receiver on IHP SG13G2. Each half is a leapfrog of three log-domain integrators on cap_cmim,
fed by an input log compressor and read out by an exponentiator. Both halves take the same bias current, 4 uA
times a 5-bit code, and opposite signal currents, so the bias cancels in the differential output and may follow
the signal envelope. The design follows "Noise and Power Reduction in Filters Through the Use of Adjustable
Biasing" (N. Krishnapura and Y. P. Tsividis), Sections II.A and II.B.

## Operation

The signal enters as currents into inp and inn, which sit near 1.5 V. The outputs are the collector currents of
the output transistors and must be held between 1.0 and 1.6 V by the next stage. Each carries its half's DAC
current, 8 uA times the code (the 4 uA bias of the specification and a 4 uA lift, lambda = 1), plus the
filtered signal current. The differential current gain is 0 dB in the passband. The lift keeps every state of
the ladder away from zero when the signal peak reaches the bias near the corner.

When the code changes, the DAC current moves at a fixed rate in the logarithm of the current, rising at about
2.0 and falling at about 1.5 e-folds per us at tt (dac_settle bench, trim 8, schematic). Both halves take their
current from one slew-limited node, so the edge is the same in both and cancels in the differential output. The
rates follow I_tune, and so the trim and the filter's corner. A step from 6 to 28 settles in about 0.8 us, from
28 to 6 in about 1.1 us and from 31 to 1 in about 2.4 us (step and fall benches, tt, extracted core, CI).

The corner follows I_tune and the core capacitors, not the bias. I_tune comes from a PTAT reference with a 4-bit
trim, code 8 untrimmed, which is set once per part at 27 C and 2.5 V. Two 6-bit trims of half p, bal (DC gain)
and shape (band edge), remove the mismatch between the halves; code 32 is untrimmed for both, and a higher code
lowers the trimmed current. A test-mode sequencer between the code pins and the DAC lets the production tester
set bal and check every code from its own clock (section Test mode).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 2.3 to 2.7 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the sequencer and the logic inputs |
| vss | ground | 0 V | ground and substrate |
| inp, inn | in | about 1.5 V | signal currents, single-ended peak at most I_bias |
| outp, outn | out | 1.0 to 1.6 V | output currents, 8 uA x code plus signal |
| code[4:0] | in | vddd | bias code 1 to 31, I_bias = 4 uA x code per half, with a lift of 4 uA x code |
| trim[3:0] | in | vddd | corner trim, I_tune = I_8 (18 + code) / 26 |
| bal[5:0] | in | vddd | DC gain trim of half p, 1% of its gain a code |
| shape[5:0] | in | vddd | I_g trim of the section 2 follower of half p, 1% of I_g a code |
| test_mode | in | vddd | high: production test sequence |
| tclk | in | vddd | tester clock, at most 12 MHz |
| rst_n | in | vddd | asynchronous reset of the sequencer, low active |

The code pins reach the DAC through the test-mode sequencer, which also drives the zero line. Outside test mode
the sequencer passes code[4:0] straight through and holds zero low. The analog top level (spice/onevra.spice)
takes the sequencer's outputs, code[4:0] and zero, as its pins, and every bench but testmode drives them there
as the sequencer does with test_mode low. When zero is high, both input pins are disconnected and tied to vss.

## Test mode

With test_mode high, the sequencer asserts zero and then steps the code on the rising edges of tclk:

| Phase | Code | Dwell in tclk cycles | At 8 MHz |
|---|---|---|---|
| alternation, four pairs | 6, 28, 6, 28, 6, 28, 6, 28 | 32 each | 4 us each, 32 us in all |
| first walk code | 1 | 48 | 6 us |
| walk | 2 to 31 | 16 each | 2 us each, 60 us in all |
| finished | 31, done high | until test_mode falls | |

The first code appears on the first rising edge of tclk after test_mode rises, and the whole sequence takes 784
cycles. The first walk code is held three times as long as the others, because it follows the deepest fall of the
bias (28 to 1), which takes up to 2.81 us (dac_settle bench at the crossing fast_hot_wcs, schematic). test_mode low
at a rising edge of tclk returns the sequencer to its idle state, and raising it again restarts the sequence from
the first pair. rst_n low clears every register at once, so code follows code[4:0] and zero is low with or without
a clock. done is an internal status bit of the sequencer and is not a port of the macro.

| Register | Bits | Contents |
|---|---|---|
| state | 2 | idle, alternation, walk or finished |
| level | 5 | the code put out in test mode |
| remaining | 6 | tclk cycles left in the present dwell |
| dwells | 3 | alternation dwells completed |

The dwells set the tester's clock range. The first walk code binds: it must outlast the 28 to 1 fall, 2.81 us at
the worst crossing, and still hold a settled plateau, which ends near 17 MHz. At 12 MHz it lasts 4.0 us and keeps
1.2 us settled, each alternation code lasts 2.7 us against 1.30 us for 28 to 6, and each walk code 1.33 us against
about 0.4 us for a rise of one code (design review, section Review of the drawn core), so the tester's clock must
stay at or below 12 MHz. The sequencer's logic is static, so there is no lower limit, and a slower clock only
lengthens the test.

### Trim procedure

The trims are set once per part at 27 C and 2.5 V, in this order:

1. Hold rst_n low while the supplies come up, then release it with test_mode low.
2. trim: sweep a tone into the inputs at code 16 and choose the trim code whose -3 dB frequency lies closest to
   1 MHz (the search of the ftrim bench).
3. bal: raise test_mode. Each pair of the alternation gives one comparison of the DC differential output current
   at codes 6 and 28 with the inputs released. bal is found by successive approximation on the sign of that step,
   one trial for each pair, with the next trial code set before the next pair starts. The six bits and the
   final choice between the two nearest codes take a second entry into test mode (test_mode low for one tclk
   edge and high again). This is the search of the cmrr bench.
4. The walk that follows the alternation checks every code. The tester counts the plateaus of the vdda current
   that each rise by 0.5 to 1.5 of the first step (20.7 to 22.4 uA a code, testmode bench, tt, CI); a working part
   gives 31.
5. shape: with test_mode low, drive both inputs with the same 0.9 MHz tone and choose the shape code of least
   differential output, by bisection on the slope of the residue (the search of the cmrr bench).

### Logic and flow

rtl/seq.sv is synthesisable SystemVerilog. Through the kit's stock OpenROAD flow on sg13g2_stdcell (flow/run.py)
it takes 130 cells and 1,910 um2, 16 of the cells registers (flow bench, synthesis statistics), on a die of 140
by 140 um that the platform's power ring sets. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate against a
20 ns tclk, far above the tester's clock. The logic bench checks the sequencer in Verilator against a behavioural
stand-in of the supply current (351 checks, every dwell count among them) and in Icarus from reset (5,166 output
samples, none unknown), both in the CI run of the Performance section. The testmode bench runs the sequencer in ngspice's d_cosim on the whole macro at 8 MHz
and counts the walk from the simulated vdda current.

## Performance

Every figure below is from the clean-clone CI run of commit 1d4288c on 8 cores (`.ci/run`, which runs `signoff
run` on each configuration), at tt, slow_cold and fast_hot. The column Netlist names what was simulated. "Extracted core"
is the macro with its drawn core extracted (Magic, capacitance only) and the other five blocks as schematic
netlists with estimated wire loads; signoff's own table labels these runs "schematic", since five of the six
blocks are, and each run's netlist holds "core_pair, extracted by the project". "Reference" is ptat_ref alone as
schematic. Rows marked with an asterisk are the project's own, and a range is given where the row has more than
one figure. The section Drawn core compares the earlier figures with the schematic figures of the core before it
was drawn.

| Row | Limit | Worst | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| Passband gain at 100 kHz, code 16, typical | -1 to 1 dB | -0.12 dB | tt | extracted core | function |
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | -0.24 dB (-0.24 to +0.07) | fast_hot | extracted core | function |
| Gain at 100 kHz over gain at 3 MHz, typical | at least 20 dB | 31.2 dB | tt | extracted core | function |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 25.5 dB (25.5 to 36.9) | fast_hot | extracted core | function |
| Output noise, 1 kHz to 3 MHz, code 1 | at most 20 nA | 13.0 nA (12.2 to 13.0) | fast_hot | extracted core | noise |
| Step disturbance, code 6 to 28 | at most 5% | 3.04% (1.83 to 3.04) | slow_cold | extracted core | step |
| Bias settling, code 6 to 28 | at most 1 us | 0.88 us (0.75 to 0.88) | slow_cold | extracted core | step |
| CM to DM rejection, 20 mismatch samples | at least 30 dB | 35.7 dB (35.7 to 46.5) | tt, sample 10 | extracted core | cmrr |
| -3 dB frequency after trim, codes 1 and 31 | 0.9 to 1.1 MHz | 0.980 MHz (0.980 to 1.015) | fast_hot | extracted core | ftrim |
| DC gain change over codes 1 to 31 | at most 1 dB | 0.19 dB (0.09 to 0.19) | slow_cold | extracted core | dcgain |
| THD at 100 kHz, codes 5 and 31 | at most 1% | 0.010% (0.0037 to 0.010) | fast_hot, code 31 | extracted core | thd |
| Quiescent power, code 1 | at most 600 uW | 407 uW | tt | extracted core | power |
| Largest npn13G2 Vce at 2.7 V | at most 1.4 V | 1.25 V (0.97 to 1.25) | slow_cold | extracted core | vce |
| Trim range, code 0 over code 8 | at most -25% | -30.7% | slow_cold | reference | trim |
| Trim range, code 15 over code 8 | at least 25% | +26.9% | slow_cold | reference | trim |
| Largest trim step | at most 4% | 3.86% (3.84 to 3.86) | fast_hot | reference | trim |
| Phase margin of every loop, codes 1 and 31 | at least 45 deg | 47.9 deg (47.9 to 95.6) | slow_cold | extracted core | loops |
| Reference start-up | at most 20 us | 14.8 us (12.7 to 14.8) | slow_cold | reference | startup |
| Model f3db against the transistors, codes 1 and 31 | at most 5% | 2.28% (1.71 to 2.28) | tt | model and extracted core | model |
| Codes walked in test mode | at least 31 | 31 at every corner | all | extracted core, sequencer RTL in d_cosim | testmode |
| Sequencer bench failures | 0 | 0 (351 checks) | none | RTL in Verilator | logic |
| Unknown outputs after reset | 0 | 0 (5,166 samples) | none | RTL in Icarus | logic |
| Flow violations (routing, DRC, antenna) | 0 | 0 | none | routed layout | flow |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 8.82 ns | slow | routed netlist with SPEF | flow |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.150 ns | fast | routed netlist with SPEF | flow |
| Least state under the step tone * | at least 0.1 | 0.35 (0.35 to 0.52) | slow_cold | extracted core | step |
| Step disturbance, code 28 to 6 * | at most 5% | 2.53% (1.37 to 2.53) | slow_cold | extracted core | step |
| Bias edge, code 28 to 6 * | at most 1.5 us | 1.20 us (1.06 to 1.20) | slow_cold | extracted core | step |
| Step disturbance, code 31 to 1, 1 uA tone * | at most 5% | 3.11% (1.76 to 3.11) | slow_cold | extracted core | fall |
| Bias edge, code 31 to 1 * | at most 3 us | 2.58 us (2.32 to 2.58) | slow_cold | extracted core | fall |
| Least state, full-scale 1 MHz tone * | at least 0.1 | 0.158 (0.158 to 0.337) | slow_cold | extracted core | fullscale |
| Passband flatness, 1 kHz to 700 kHz over 100 kHz * | at most 0.5 dB | 0.037 dB (0.030 to 0.037) | fast_hot | extracted core | ftrim |
| Passband gain after trims, 20 mismatch samples * | -1 to 1 dB | +0.84 dB (-0.84 to +0.84) | tt, sample 2 | extracted core | cmrr |
| Model noise against the transistors, code 1 * | at most 1 dB | 0.18 dB (0.17 to 0.18) | slow_cold | model and extracted core | model |
| Macro start-up from 1 and 100 us ramps * | at most 20 us | 11.5 us (24 cases) | slow_cold, code 1, 1 us ramp | extracted core | macro_startup |
| Input range on the model (stretch) | at least 75 dB | 88.9 dB (88.9 to 89.9) | slow_cold | model | model |
| S/IM3 at 1 MHz +- 20 kHz, code 31 (stretch) | at least 40 dB | 60.9 dB (60.9 to 70.6) | slow_cold | extracted core | im3 |
| Passband gain of the drawn core alone, code 16 | -1 to 1 dB | -0.24 dB (-0.24 to +0.07) | fast_hot | extracted core | function (signoff/core_pair.toml) |

In this run every planted fault is caught. The walk that ends at code 30 fails logic_bench (16 failures), the
lossy section 2 fails function_gain (-3.69 dB at fast_hot) and C2 on half its units fails f3db_trimmed (1.281 MHz
at fast_hot); the drawn core's configuration catches its own fault by LVS. Both configurations read SIGNOFF
PASS, and the pending list is empty.

The output noise is integrated from 1 kHz to exactly 3 MHz, in 1 kHz steps. Earlier runs swept 20 points a decade,
whose last point is 2.818 MHz, and read about 0.2 nA less (11.07 against 11.26 nA at tt with the lift of 0.75,
`make noise-budget`). The model bench's noise sweeps end at 3 MHz in the same way, which took the model's noise
error from 0.44 to 0.17 dB.

### Not met

| Item | Figure | Reason |
|---|---|---|
| Start-up at ngspice's default charge tolerance | every transient runs with chgtol at 1e-16 C | a reference whose trim and cascode arrays turned on over a microsecond still let macro_startup runs with the 100 us ramp stop at slow_cold, on an abrupt step elsewhere in the macro (failures note on the default charge tolerance) |
| Kit density rules on the sequencer | not checked | the rules M1.j to M5.j, AFil.g and GFil.g apply to a whole chip, and the block alone cannot meet them, so the flow bench runs the kit's deck without them |

## Bias edges

| Edge | tt | slow_cold | fast_hot |
|---|---|---|---|
| 6 to 28, to 2% of final | 0.81 us | 0.88 us | 0.75 us |
| 28 to 6 | 1.12 us | 1.19 us | 1.06 us |
| 31 to 1 | 2.43 us | 2.58 us | 2.32 us |
| Least state, 31 to 1 under 1 uA per half | 0.84 | 0.78 | 0.87 |
| Output follower current through 6 to 28 and back | 3.67 to 3.78 uA | 3.03 to 3.13 uA | 4.89 to 5.02 uA |

From the step and fall benches of the same run (extracted core). The core's own followers are units of the
extracted netlist without schematic names, so the step and fall benches print the output follower only; the
dcgain bench finds the core's followers by their nets and reads 3.73 to 3.77 uA at tt, 3.08 to 3.11 uA at
slow_cold and 4.95 to 5.01 uA at fast_hot, code 16. At tt with the trims for 0.88 and 1.11 MHz (codes 5 and 11,
`make step-trims`, before the fall was made faster and with the lift of 0.75) the step from 6 to 28 read 3.0 and
2.8%, and the 31 to 1 edge 3.18 and 2.50 us, which led to the faster fall.

## Mismatch

The cmrr bench draws 20 fixed-seed mismatch samples at tt, searches bal and shape for each as the tester does (bal
from the DC step between codes 6 and 28 with the input at zero, shape from a common-mode tone at 0.9 MHz), and then
measures the rejection and the passband gain at codes 1, 16 and 31. In CI (tt, extracted core) the trimmed gain
stays within -0.84 dB (sample 20, code 1) and +0.84 dB (sample 2, code 31), inside the -1 to 1 dB of the function
rows, with bal codes 26 to 45 and shape codes 21 to 41, no end code. The gain rises by 0.09 to 0.16 dB from code 1
to code 31 in every sample. The samples draw mismatch on each extracted device, MOS fingers apart, so sample k of
the extracted core is not the same draw as sample k of the schematic, and any device added to the netlist draws
every sample anew; compare ranges, not samples. On one such other draw (the reference with one resistor more, otherwise the same
macro) sample 16 read -1.063 dB at code 1 and the other 19 samples -0.58 to +0.75 dB (failures note on the trimmed
gain), so about one draw in 20 lies outside the row.

With mismatch, part of the bias step leaks into the differential output at the common-mode rejection, so the
step bench was run on each sample with its own trims (`make mismatch-step`, tt, 20 samples, on the schematic
before the core was drawn; not rerun on the extracted core). The five samples of least rejection then:

| Sample | Rejection | Step 6 to 28 | Step 28 to 6 | Least state |
|---|---|---|---|---|
| 10 | 36.9 dB | 2.47% | 1.52% | 0.375 |
| 16 | 37.2 dB | 3.81% | 1.97% | 0.413 |
| 8 | 37.3 dB | 2.99% | 2.44% | 0.341 |
| 1 | 37.8 dB | 1.92% | 1.92% | 0.329 |
| 4 | 38.0 dB | 4.40% | 2.39% | 0.440 |

Over all 20 samples the step from 6 to 28 reads 1.92 to 4.40% (sample 4 the largest), the step back 0.96 to 3.48%,
and the least state 0.29 to 0.47, against 2.81%, 1.34% and 0.38 without mismatch (step bench, tt, CI, schematic
before the core was drawn).
These figures are recorded and not gated.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the
three sign-off corners leave out (`make crossings`, trim searched per corner at 27 C and 2.5 V where the bench
does so), on the schematic before the core was drawn and with the lift of 0.75. The table below is that run.

`make crossings` was run again on commit 468c806 (extracted core, lift of 1.0, chgtol 1e-16 C). Every run completed,
and every row held at every crossing. The worst figures were:
- passband gain -0.14 dB (fast_hot_wcs), gain ratio 25.4 dB (slow_cold_bcs);
- step 3.24% and 6 to 28 settling 0.95 us (fast_hot_wcs), 28 to 6 edge 1.30 us (fast_hot_wcs);
- least state 0.35 (slow_cold), -3 dB frequency 0.975 to 1.015 MHz, flatness 0.040 dB (slow_cold_bcs);
- least margin 47.9 deg (slow_cold), Vce 1.25 V (slow_cold), reference start-up 14.8 us (slow_cold);
- trim range -30.7% and +26.9%, largest trim step 3.86%.

The DAC edges were 0.70 to 0.94 us (6 to 28), 0.98 to 1.30 us (28 to 6) and 2.12 to 2.83 us (31 to 1). The DAC
level read -7.9, +14.1, -6.6 and +12.8% against 8 uA a code at slow_cold, fast_hot_low, fast_hot_wcs and
slow_cold_bcs, from the levels that the dac_settle bench printed. In that run the bench still compared them with
7 uA a code, and it now compares them with 8 uA.
slow_cold is the sign-off corner, repeated here for the block benches that CI does not run.

| Crossing | MOS | vdda | Temperature | res, cap, hbt | vddd |
|---|---|---|---|---|---|
| slow_cold | ss | 2.3 V | 0 C | wcs | 1.08 V |
| fast_hot_low | ff | 2.3 V | 85 C | bcs | 1.08 V |
| fast_hot_wcs | ff | 2.7 V | 85 C | wcs | 1.32 V |
| slow_cold_bcs | ss | 2.3 V | 0 C | bcs | 1.08 V |

| Figure | Limit | slow_cold | fast_hot_low | fast_hot_wcs | slow_cold_bcs | Bench |
|---|---|---|---|---|---|---|
| Reference start-up | at most 20 us | 14.8 us | 13.4 us | 13.4 us | 14.1 us | startup |
| I_tune at trim 8 | | 3.08 uA | 4.95 uA | 4.06 uA | 3.77 uA | ptat_levels |
| DAC unit | at least 3.6 uA | 3.70 uA | 4.53 uA | 3.74 uA | 4.50 uA | ptat_levels |
| Trim range, code 0 and 15 | -25% and +25% | -30.7%, +26.9% | -30.8%, +26.9% | -30.8%, +27.0% | -30.7%, +26.9% | trim |
| Largest trim step | at most 4% | 3.84% | 3.85% | 3.86% | 3.84% | trim |
| DAC level against 7 uA a code | | -7.9% | +14.1% | -6.6% | +12.8% | dac_settle |
| DAC edges 6 to 28, 28 to 6, 31 to 1 | | 0.87, 1.19, 2.57 us | 0.75, 1.06, 2.32 us | 0.94, 1.30, 2.81 us | 0.70, 0.98, 2.11 us | dac_settle |
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | +0.08 dB | -0.08 dB | -0.13 dB | +0.02 dB | function |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 36.3 dB | 25.2 dB | 36.6 dB | 24.9 dB | function |
| -3 dB frequency after trim, codes 1 and 31 | 0.9 to 1.1 MHz | 1.013 to 1.021 MHz | 0.985 to 0.993 MHz | 1.009 to 1.022 MHz | 0.993 to 0.999 MHz | ftrim |
| Trim code chosen | | 14 | 3 | 14 | 3 | ftrim |
| Passband flatness | at most 0.5 dB | 0.026 dB | 0.027 dB | 0.024 dB | 0.027 dB | ftrim |
| Least phase margin of any loop | at least 45 deg | 52.7 deg | 54.1 deg | 54.0 deg | 53.1 deg | loops |
| Largest npn13G2 Vce, at 2.7 V | at most 1.4 V | 1.25 V | 0.96 V | 0.99 V | 1.20 V | vce |
| Step disturbance, 6 to 28 and 28 to 6 | at most 5% | 2.99, 2.08% | 2.27, 0.97% | 3.17, 1.93% | 1.96, 0.92% | step |
| Bias settling, 6 to 28 | at most 1 us | 0.88 us | 0.75 us | 0.94 us | 0.70 us | step |
| Bias edge, 28 to 6 | at most 1.5 us | 1.19 us | 1.06 us | 1.30 us | 0.98 us | step |
| Least state under the step tone | at least 0.1 | 0.28 | 0.47 | 0.30 | 0.49 | step |
| Least Q_i current under the step tone | above 0 | 18.8 uA | 27.9 uA | 19.5 uA | 27.4 uA | step |

Every block works and every row holds at each crossing. The vce bench runs at 2.7 V at every corner, so its
fast_hot_low column is fast_hot with the low vddd. The absolute bias follows the rppd spread, so the DAC level
moves by -8 to +14% of its nominal level, and the step rows and the least Q_i current hold with it. The noise and power
benches were not run at the crossings. The tightest figure is the bias settling at fast_hot_wcs, 0.94 us against 1
us, where the DAC edges are slowest (rise at 1.73 e-folds per us, dac_settle bench). With the default charge
tolerance of ngspice, the vce runs at code 31 of fast_hot_wcs and slow_cold_bcs stopped on a time step too small
during start-up; the figures above are from the run with the configuration's chgtol of 1e-16 C, in which every run
completed.

## Margins

The largest Vce of any npn13G2 at 2.7 V is set at every corner by the reference's V_BB shunt q_2, whose collector
sits one 25 kOhm drop below V_BB, and every device of the signal path stays below it. It reads 1.25 V at slow_cold
(vce bench, CI), 0.15 V under the limit, where the first circuit read 1.36 V (vce bench, CI, schematic of the first
circuit). At 2.3 V it reads 1.24 V at slow_cold and 0.96 V at fast_hot, with the DAC's least headroom vdda - X at
0.61 and 0.88 V against its 0.45 V compliance (vce bench at 2.3 V, `signoff sim`, schematic).

The largest trim step is one unit of the 26 that make I_tune at code 8, 3.85% by construction, plus the spread of
the switch drops. It reads 3.84 to 3.86% at every corner and crossing, so its margin of 0.14 points is held by
the unit count and does not move with the rest of the circuit.

## Drawn core

core_pair, both halves' cores with their 24 capacitor units, is drawn by layout/core_pair.py (gdstk) from the
kit's npn13G2 cells (sg13g2_pr.gds) and its MOS, tie and cap_cmim PCells, which KLayout makes one at a time
(layout/pcell.py) and which are cached in build/pcells. The script reads its devices from the schematic
(spice/core_pair.spice and spice/units.spice) and flattens them, so the drawing holds the schematic's devices and
nets one for one. It measures 516 by 959 um (494,700 um2, the layout script), of which the capacitor array with
its ring of dummies takes 518 by 518 um. It holds 378 devices: 268 npn13G2 units and 18 dummies at the row ends,
86 MOS in 138 fingers of at most 10 um, and 24 cap_cmim of 70.8 um square, 120,303 um2 of MIM (68.8% of the
kit's recommended chip total of 174,800 um2, MIM.gR; the whole macro holds 121,680 um2, `make sizing`).

The capacitor units, 7.5 pF each, sit in a 5 by 5 array around a dummy at its centre. The sections of both halves
are interleaved, and each of the six groups (C1, C2 and C3 of half p and of half n) has its centroid on the
array's centre. A ring of 24 dummies surrounds the array. The dummies are Metal5 and TopMetal1 strips without MIM,
and Metal5 bridges join them and the bottom plates to vss. Each top plate rises to a TopMetal2 strip of its net
over its column, and every strip runs the whole height of the array down to the TopMetal1 buses between the array
and the rows. Twin states (C1 of half p and of half n, and so on) have as many strips as each other, and a group
with fewer columns than its twin takes plain strips in spare columns. Any difference between the twins' wiring
would turn the common-mode bias edge into a differential step.

Every matched npn group, the 16 units of a term or of a follower, shares a row with its twin of the other half,
interleaved p n n p. In each MOS row the devices of half p are placed from the centre line outward to the left,
and those of half n are their mirror image to the right. An nmos row has a substrate tie beside every device, and
a pmos row has a well tie along the top of each half.

Every device terminal drops a Metal2 stub into the channel above or below its row. Each net of a channel has its
own Metal3 track there, on a pitch of 1.2 um. A net that leaves its channel runs on a Metal4 trunk near the middle
of its stubs, at least 2 um from any trunk beside it. The trunks of half p lie left of the centre line and those
of half n at the mirrored places. The ports are labelled on the Metal4 of their trunks at the foot of the block.

![Layout of core_pair](layout.png)

In CI (signoff/core_pair.toml, clean clone) the drawing has no DRC violation in the kit's deck, its 378 devices
and 17 ports match the schematic in LVS, and Magic extracts 4,628 fF of wiring capacitance in 848 capacitors. The
netlist that every bench simulates is that extraction with the schematic's selft=0 on each npn13G2 and the
shorted row-end dummies left out, as LVS leaves them out (layout/extracted.py). Its wiring on the nodes that
set the filter's behaviour, in fF, total (to vss):

| Node | Half p | Half n |
|---|---|---|
| state of section 1 (C1 22.5 pF) | 436 (176) | 453 (156) |
| state of section 2 (C2 45 pF) | 717 (265) | 695 (250) |
| state of section 3 (C3 22.5 pF) | 483 (182) | 465 (195) |
| emitters of the followers, e1 / e2 / e3 | 104 / 148 / 103 | 97 / 138 / 94 |
| follower collectors, sections 1 / 2 / 3 | 70 / 94 / 77 | 69 / 94 / 78 |
| term mirror gates, sections 1 / 2 | 20 / 19 | 19 / 17 |
| mirrored term collectors, sections 1 / 2 | 40 / 39 | 42 / 40 |

The rows that move with the drawing, from the release run of commit adcc51b (extracted core, lift of 0.75) against the
CI run of the same macro with the core's schematic and estimated wire loads, before it was drawn (tt / slow_cold / fast_hot where three
figures stand):

| Figure | Limit | Schematic core | Extracted core |
|---|---|---|---|
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | -0.10 / +0.08 / -0.22 dB | -0.13 / +0.05 / -0.24 dB |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 30.8 / 36.3 / 25.0 dB | 31.2 / 36.9 / 25.5 dB |
| Output noise, code 1 | at most 20 nA | 11.1 / 10.7 / 11.4 nA | 11.1 / 10.6 / 11.3 nA |
| Step disturbance, 6 to 28 | at most 5% | 2.81 / 2.99 / 2.21% | 2.44 / 2.94 / 1.76% |
| Step disturbance, 28 to 6 * | at most 5% | 1.34 / 2.08 / 0.96% | 1.88 / 2.62 / 1.41% |
| Step disturbance, 31 to 1 * | at most 5% | 1.63 / 2.24 / 1.10% | 2.32 / 3.15 / 1.75% |
| Least state under the step tone * | at least 0.1 | 0.38 / 0.28 / 0.47 | 0.38 / 0.28 / 0.47 |
| -3 dB frequency after trim | 0.9 to 1.1 MHz | 0.990 to 1.021 MHz | 0.981 to 1.016 MHz |
| Passband flatness * | at most 0.5 dB | 0.026 dB | 0.037 dB |
| THD, worst | at most 1% | 0.0085% | 0.012% |
| Least phase margin | at least 45 deg | 52.7 deg | 47.9 deg (follower 1, slow_cold) |
| CM to DM rejection, 20 samples | at least 30 dB | 36.9 to 48.0 dB | 35.6 to 46.4 dB |
| Passband gain after trims, 20 samples * | -1 to 1 dB | -0.77 to +0.56 dB | -0.84 to +0.82 dB |
| Least state, full-scale tone * | at least 0.1 | 0.015 / 0.005 / 0.24 (unmet) | 0.017 / 0.006 / 0.24 (unmet) |

Every row met on the schematic stays met. The code edges and the state headroom do not move; the three step rows
move by at most 0.9 points, the fall most, as the states of the two halves still differ by 12 to 20 fF to vss
(the failures note on the fall). The core's follower loops lose about 5 degrees to the wiring on their collectors
(70 to 94 fF) and sink bases (37 fF), and are now the least margins, 47.9 to 50.1 degrees at slow_cold (loops
bench). The mismatch rows are over other draws (see Mismatch) and keep their margins. The core gain of the drawn
core's own configuration reads -0.13, +0.05 and -0.24 dB (signoff/core_pair.toml, same release run).

## Model

model/onevra.va is one half of the filter in Verilog-A for OpenVAF, externally linear from the X current to
the output current. Two instances with opposite inputs and one bias make the macro. Each half reads the current
into its input pin and its bias pin, both held near 0 V through 1 Ohm, and sinks its output current from the out
pin as Q_o does. With the bias I_b (the DAC unit, about 4 uA, times the code) and the input current i_in, the X
current is

    u = (1 + lambda) I_b + i_in

Q_i and its feedback loop are one pole. Its collector current i_q = I_ref exp(v_q / n V_t) follows u through

    C_x dv_q/dt = u - i_q

so i_q tracks u with a bandwidth of i_q / (2 pi n V_t C_x) and can never fall below zero. This is the input's
soft compression as the X current nears zero, which sets the 1% THD point. The three sections of the leapfrog
follow "Noise and Power Reduction in Filters Through the Use of Adjustable Biasing", Section II.A, Eq. (5),
with the state currents x1 to x3 and tau_k = C_k n V_t / I_tune:

    tau_1 dx1/dt = i_q - m_1 k x2 - x1
    tau_2 dx2/dt = x1 - m_2 x3
    tau_3 dx3/dt = k x2 - x3
    i_out = g_o x3

k is the I_g of the section 2 follower over I_tune, m_1 and m_2 are the gains of the term mirrors that push
the feedback of sections 2 and 3 back into sections 1 and 2, and g_o is Q_o's 32 units over Q_ef1's 16 times
Q_ef1's I_g over I_tune. At DC x3 = u / (m_1 + m_2), so the half's current gain is g_o / (m_1 + m_2), about 1.

The model holds five noise current sources. The state sources add x_k i_n,k / I_tune to section k, where i_n,k
has the density S_k of the current into that state node when all three state nodes are held at AC ground, so
each state's noise scales with the state as the shot noise of its terms does. The input source (S_in) adds to u,
and the output source (S_out) adds to the output current. Every source is white, at the density that gives the
transistors' integrated noise from 1 kHz to 3 MHz.

### Parameters

The model bench (onevra/model.py) takes every parameter from simulations at the corner, through the runner's
header and netlist, with the trim at code 8:

| Parameter | Taken from |
|---|---|
| I_tune, k | transient of ptat_ref loaded by a unit source at the cap-node level (1.3 V) and by an untrimmed follower source at 1.5 V |
| n V_t | slope of ln Ic against Vbe of one npn13G2 unit at I_tune / 16 |
| lambda | lift mirror over bias mirror of half p in bias_dac (208 over 208 um) |
| DAC unit | bias_dac with ptat_ref and the level shifters, outputs held at 1.65 V, at codes 1 and 31 |
| C_1, C_2, C_3 | .ac of the macro at its operating point, with an AC current into each state node while the other two of its half are held at AC ground: the slope of w Im Y against w^2 from 0.5 to 2 MHz, at each code |
| m_1, m_2 | operating point of the macro: output over diode finger current of each term mirror, found by their nets in the extracted core |
| C_x | bandwidth of the input loop at code 1, from the emitter voltage of Q_i against the input current, C_x = u / (2 pi n V_t f_3dB) |
| S_1, S_2, S_3 | .noise of the macro at code 1 with the three state nodes of half p held at AC ground through 1 F: the core_pair devices' noise in each short |
| S_out | the same run, the log_output devices' noise in the output current |
| S_in | half the density of the difference of the two DAC outputs (bias_dac block, code 1), in which the shared mirror and the reference cancel, plus the log_input devices' noise in the short of state 1, referred to the X current |

The cap-node capacitances are read from the circuit and not from w and l, because the kit scales cap_cmim per
area by 0.9 and 1.1 at its cap corners. Against w and l at the corner's scale, C_2 and C_3 read 2.0 to 3.5% more
(the terms' junctions and the wiring), and C_1 at code 1 reads -0.2 to +1.7%. C_1 reads about 1 pF more at code
31 than at code 1. The emitter of its input term sits on the input loop, five times faster at code 31; the
difference was not traced further.

Values from the model bench in the CI run of the Performance section (extracted core, code 1, half p; half n
within 0.2%):

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_tune | 3.749 uA | 3.083 uA | 4.978 uA |
| k | 0.9938 | 0.9983 | 0.9948 |
| n V_t | 26.48 mV | 23.99 mV (n = 1.019) | 31.90 mV |
| lambda | 1.0 | 1.0 | 1.0 |
| DAC unit, code 1 / 31 | 4.100 / 4.080 uA | 3.703 / 3.687 uA | 4.584 / 4.555 uA |
| C_1 / C_2 / C_3 | 22.96 / 46.54 / 23.05 pF | 25.38 / 51.09 / 25.32 pF | 20.45 / 42.01 / 20.77 pF |
| C_1 at code 31 | 23.77 pF | 26.09 pF | 21.48 pF |
| m_1 / m_2 | 1.0148 / 1.0147 | 1.0048 / 1.0047 | 1.0251 / 1.0249 |
| C_x | 1.493 pF | 1.458 pF | 1.705 pF |
| sqrt S_1 / S_2 / S_3 | 2.76 / 2.77 / 1.90 pA/rtHz | 2.51 / 2.51 / 1.72 pA/rtHz | 3.18 / 3.20 / 2.17 pA/rtHz |
| sqrt S_in / S_out | 2.26 / 3.42 pA/rtHz | 2.15 / 3.43 pA/rtHz | 2.39 / 3.34 pA/rtHz |

### Agreement

The model against the transistors with the extracted core, both at trim code 8 (model bench, same CI run):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| f3db, transistors, code 1 / 31 | 0.9982 / 0.9911 MHz | 0.8212 / 0.8170 MHz | 1.2276 / 1.2166 MHz |
| f3db, model, code 1 / 31 | 0.9754 / 0.9714 MHz | 0.8031 / 0.8009 MHz | 1.2027 / 1.1958 MHz |
| f3db error (model_f3db, at most 5%) | -2.28% | -2.21% | -2.03% |
| Output noise, code 1, transistors / model | 12.72 / 12.48 nA | 12.24 / 11.99 nA | 13.01 / 12.76 nA |
| Noise error (model_noise, at most 1 dB) | 0.17 dB | 0.18 dB | 0.17 dB |
| Single-ended peak at 1% THD, code 31, 100 kHz | 261.6 uA | 236.9 uA | 291.8 uA |
| Input range (input_range, stretch, at least 75 dB) | 89.3 dB | 88.9 dB | 89.9 dB |

The model reads the corner about 2% low at every corner. The term mirrors' gains account for 1% at tt (the
model gave 0.9669 MHz at code 1 with m_1 = m_2 = 1). The rest was not traced; the fast poles of the loops, which
the model leaves out, add phase near the corner. The model's noise is 0.17 dB low. Its sources are independent,
while the noise of a follower reaches both sections that it drives; that correlation was not measured.

The input range runs from the input whose differential output equals the model's noise at code 1 (0 dB S/N) to
the single-ended peak at which the model's THD at 100 kHz reaches 1% at code 31, both as differential rms. The
1% point lies at 1.033 to 1.036 times the X current of the code, where the troughs of i_q begin to flatten.
The comparison below was run with the lift of 0.75, where the X current at code 31 is 7 uA a code.
`make model-thd` runs the model bench at tt and then the thd bench's transistors at code 31 at that peak:

| Run (tt, code 31, 100 kHz) | Single-ended peak | THD |
|---|---|---|
| model (model bench) | 228.9 uA | 1.0% |
| transistors, extracted core (`make model-thd`) | 228.9 uA | 3.37% |
| transistors, extracted core (thd_peak bench of sweeps/model_thd.toml, `signoff sim`) | 221.3 uA | 2.76% |
| transistors, extracted core (the same) | 214.0 uA | 2.13% |

The circuit compresses earlier than the model: its THD passes 1% below 214 uA, 0.967 of the X current, where
the model still reads well under 1%. The model's 1% point is therefore at least 7% high in amplitude, and its
input range at least 0.6 dB high. The circuit's own 1% point was not searched, and what distorts it before the
X current reaches zero was not traced. The model's input pole is a small-signal figure, the bandwidth of the
input loop at code 1.


![Output noise of the model and the transistors](noise.png)

The differential output noise density at code 1, tt (model bench, extracted core). The transistors'
flicker noise below about 50 kHz is spread over the band by the model's white sources, whose densities give the
same integrated noise from 1 kHz to 3 MHz, less the 0.17 dB above.

With the fault c2_units planted (C2 on 3 of its 6 units in both halves, drawing and schematic), the model bench
on the faulted copy reads, at trim code 8: transistors 1.517 / 1.503 MHz and model 1.471 / 1.460 MHz at tt
(codes 1 / 31), 1.249 / 1.239 and 1.211 / 1.204 MHz at slow_cold, 1.869 / 1.843 and 1.811 / 1.793 MHz at
fast_hot (`signoff sim`, extracted faulted core). The model's corner moves with the circuit's, by 1.5 times,
and stays within 3.1% of it.

### Noise budget

The differential output noise at code 1 is divided below among groups of devices (`make noise-budget`, tt, 2.5 V,
27 C, code 1 with the other trims untrimmed, extracted core, commit 1d4288c). The run takes the noise bench's
settled macro and its .noise with every generator's integrated noise kept, and each group adds up the generators
of its devices as ngspice names them. The extracted core's devices are placed by their nets. Every group holds
both halves. The core's other devices are the tune unit sources, the start-up devices xsu1 to xsu3, the term
mirrors and the series resistance of the cap_cmim model, and its followers include their feedback sinks, their
current sources and the trim sink of section 2. The groups add up to the total within 0.01% in both bands (row
Rest). The column "lift 0.75" is the same run on commit c8fb83d, before the lift was raised.

| Group | lift 0.75, to 3 MHz (nA rms) | 1 kHz to 3 MHz (nA rms) | Share | 1 kHz to 2 MHz (nA rms) | Share |
|---|---:|---:|---:|---:|---:|
| Q_i of both halves | 2.165 | 2.313 | 3.31% | 2.309 | 4.05% |
| log_input, other devices | 0.186 | 0.188 | 0.02% | 0.184 | 0.03% |
| DAC bias outputs (xbp, xbn) | 1.549 | 1.548 | 1.48% | 1.545 | 1.81% |
| DAC lift outputs (xlp, xln) | 1.331 | 1.548 | 1.48% | 1.545 | 1.81% |
| DAC shared devices | 0.009 | 0.011 | 0.00% | 0.011 | 0.00% |
| Reference and level shifters | 0.018 | 0.021 | 0.00% | 0.021 | 0.00% |
| Core terms | 4.678 | 5.347 | 17.66% | 5.157 | 20.20% |
| Core followers, sinks and unit sources | 5.167 | 5.909 | 21.56% | 5.597 | 23.79% |
| Core, other devices | 3.678 | 4.204 | 10.92% | 4.107 | 12.81% |
| Output stage (log_output) | 7.463 | 8.397 | 43.55% | 6.833 | 35.46% |
| Bench source, load and pin resistors | 0.190 | 0.189 | 0.02% | 0.184 | 0.03% |
| Rest (total less the groups) | 0.001 | 0.007 | 0.00% | -0.008 | -0.00% |
| Total | 11.257 | 12.724 | 100.00% | 11.474 | 100.00% |

The lift of 1.0 raised the output noise at code 1 from 11.26 to 12.72 nA (tt, 1 kHz to 3 MHz; the noise bench's
own sweep read 11.07 nA before, when it ended at 2.818 MHz). The lift outputs' own shot noise gives only 0.6 of
the 35 nA^2 by which the noise power rose. The rest comes from the core and the output stage, whose states and
output current follow the X current, which rose from 7.18 to 8.21 uA: the core's three groups grow by 14.3% in
rms, as the current does, and the output stage by 12.5%.

The output stage is the largest group. Its noise enters after the filter and stays white, and its power in the
2 MHz band is 66% of that in the 3 MHz band, the ratio of the bands. Q_ef1 gives 5.81 nA of it and its current
source xmg 4.13 nA, because both set the emitter voltage of Q_o, and Q_o's own noise gives 3.94 nA (both halves, 1
kHz to 3 MHz, from the run's list of largest instances). The core gives half of the power. Its terms, followers and
unit sources each carry a few uA at code 1, and their noise is shaped by the loops. 92% of the core's power to 3
MHz lies below 2 MHz.

Q_i and the DAC outputs give 6.3% of the power to 3 MHz and 7.7% (3.18 nA) to 2 MHz. Q_i carries the X current
of 8.21 uA at code 1 (noise bench, tt), and each half's DAC outputs carry the 4 uA bias and the 4 uA lift. Their
shot noise enters at the input and is low-passed like the signal, so it hardly changes between the two bands.

The source chip of "Noise and Power Reduction in Filters Through the Use of Adjustable Biasing"
(N. Krishnapura and Y. P. Tsividis) is reported with 4.4 nA of output noise to 2 MHz at 3 uA of bias. The macro
gives 11.47 nA from 1 kHz to 2 MHz at code 1, with 8.07 uA in each of its two halves. Its Q_i and DAC outputs
alone give 3.18 nA of this, and the core (8.65 nA) and the output stage (6.83 nA) give most of the rest.

## Blocks

| Block | Contents | Supply current at code 1, tt |
|---|---|---|
| ptat_ref | delta-Vbe cell on rppd with start-up, 4-bit current-mode trim, V_BB buffer, vcol, vbn, 4 uA DAC unit, I_tune 3.75 uA | 29 uA (ptat_levels bench, tt, schematic, run by hand) |
| bias_dac | switched binary target into a diode npn, a slew-limited loop (two gain stages, a steering pair, 17 pF MOS capacitor, a start-up clamp) on one shared base line, one shared npn and pmos mirror with bias (4 uA) and lift (4 uA) outputs per code and half | about 22 uA plus the outputs (dac_settle bench, tt, schematic: 51 uA beside the outputs, less the reference's 29 uA) |
| level_shifter | vddd to vdda latch for the DAC and zero switches | leakage only |
| log_input | Q_i (16 units), feedback source M_f and Q_f, zero switches | |
| core_pair | both halves' three sections, 16-unit terms and followers, 22.5, 45 and 22.5 pF, term mirrors of 10u/0.65u | |
| log_output | Q_ef1 (16 units) with its feedback sink and bal trim, Q_o (32 units) | |
| seq | test-mode sequencer, 130 sg13g2_stdcell cells with 16 registers, on vddd | leakage only, from vddd |

## Capacitor area

The macro holds 121,680 um2 of cap_cmim (`make sizing`, multiplied out from the subcircuits), 69.6% of the kit's
recommended chip total. The core takes 120,300 um2 in 24 units of 7.5 pF; the drawn core holds 120,303 um2 (the
layout script), its dummies none.

## Plots

The plots are drawn by doc/plots.py (`make datasheet`) from the layout and from the records of the CI run of the
Performance section, except where a plot names another run. `python3 doc/plots.py response` redraws one plot
alone.

![Differential response after trim](response.png)

The differential response at code 1 after trim at tt, slow_cold and fast_hot, with the trim searched at 27 C and
2.5 V (codes 8, 14 and 3), from a run of the ftrim bench alone (`signoff sim`, commit 189a1ed, extracted core).
Each dotted curve is the third-order Butterworth response at that corner's measured -3 dB frequency (0.998, 1.015
and 0.987 MHz), scaled to the measured gain at 1 kHz. The lower panel gives the group delay, taken from the
unwrapped phase of the measured response, beside that of the Butterworth response. The circuit follows the
Butterworth magnitude to the corner and then falls faster, 1 dB below it at 2 MHz and 2 dB below it at 3 MHz. Its
group delay is 13 to 17 ns longer at low frequencies (333 against 319 ns at tt) and peaks 8 to 9% higher near 0.8
MHz (474 against 437 ns at tt). A notch of -66 to -69 dB near 7 to 8 MHz gives the second peak of group delay.
Neither the excess delay nor the notch was traced. At code 31 the -3 dB frequency is about 0.7% lower and the
passband gain 0.07 to 0.20 dB higher than at code 1.

![Common-mode leak](leak.png)

The differential response and the common-mode leak of one mismatch sample after its trims were searched (cmrr
bench, tt, sample 9, bal 45 and shape 37, extracted core), from 1 kHz to 0.9 MHz.

![Step test](step.png)

The step test at tt (step bench, extracted core): the bias steps from code 6 to 28 at 20 us under the 600 kHz
tone.

![Fall from code 31 to 1](fall.png)

The fall from code 31 to 1 at tt under a 1 uA tone per half (fall bench, extracted core), with the DAC current
of one half on a log scale.

![The sequencer as routed](seq_layout.png)

The sequencer as routed by the stock flow on sg13g2_stdcell (flow bench), 140 by 140 um with the platform's power
ring, the rows filled with fill cells; drawn by flow/picture.py from the flow's GDS (`make seq-layout`).
