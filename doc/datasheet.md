# Onevra datasheet

Onevra is a pseudodifferential third-order Butterworth log-domain low-pass filter with a 1 MHz corner for a
low-power narrowband receiver on IHP SG13G2. Each half is a leapfrog of three log-domain integrators on cap_cmim,
fed by an input log compressor and read out by an exponentiator. Both halves take the same bias current, 4 uA
times a 5-bit code, and opposite signal currents, so the bias cancels in the differential output and may follow
the signal envelope. The design follows "Noise and Power Reduction in Filters Through the Use of Adjustable
Biasing" (N. Krishnapura and Y. P. Tsividis), Sections II.A and II.B.

## Operation

The signal enters as currents into inp and inn, which sit near 1.5 V. The outputs are the collector currents of the
output transistors and must be held between 1.0 and 1.6 V by the next stage. Each carries its half's DAC current,
9 uA times the code (the 4 uA bias of the specification and a 5 uA lift, lambda = 1.25), plus the filtered signal
current. The differential current gain is 0 dB in the passband. Toward the corner the gain falls as the Butterworth
response does, and the row of passband peaking reads only the rise of the gain above its level at 100 kHz, not that
fall. The lift keeps every state of the ladder away from zero when the signal peak reaches the bias near the
corner. Its mirrors are 260u/2u against 208u/2u for the bias mirrors.

When the code changes, the DAC current moves at a fixed rate in the logarithm of the current, rising at 2.27 and
falling at 1.61 e-folds per us at tt and trim 8 (dac_settle bench, section Bias edges). Both halves take their
current from one slew-limited node, so the edge is the same in both and cancels in the differential output. The
slew currents are I_tune units, so the rates follow the trim: the part's trim scales them by 32/26 at slow_cold
(trim 14) and by 21/26 at fast_hot (trim 3). At each corner's trim code a step from 6 to 28 settles in 0.71 to
0.89 us, a step from 28 to 6 in 0.86 to 1.24 us and a fall from 31 to 1 in 1.91 to 2.64 us, the slowest at
fast_hot (step and fall benches, extracted core, CI of commit 500966d).

The corner follows I_tune and the core capacitors, not the bias. I_tune comes from a PTAT reference with a 4-bit
trim, I_tune = I_8 (18 + code) / 26 with code 8 untrimmed, which is set once per part at 27 C and 2.5 V. The ftrim
bench's search chooses code 8 at tt, 14 at slow_cold and 3 at fast_hot (CI of commit 500966d). Two 6-bit trims of
half p, bal (DC gain) and shape (band edge), remove the mismatch between the halves. Code 32 is untrimmed for both,
and a higher code lowers the trimmed current. A test-mode sequencer between the code pins and the DAC lets the
production tester set bal and check every code from its own clock (section Test mode).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 2.3 to 2.7 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the sequencer and the logic inputs |
| vss | ground | 0 V | ground and substrate |
| inp, inn | in | about 1.5 V | signal currents, single-ended peak at most I_bias |
| outp, outn | out | 1.0 to 1.6 V | output currents, 9 uA x code plus signal |
| code[4:0] | in | vddd | bias code 1 to 31, I_bias = 4 uA x code per half, with a lift of 5 uA x code |
| trim[3:0] | in | vddd | corner trim, I_tune = I_8 (18 + code) / 26 |
| bal[5:0] | in | vddd | DC gain trim of half p, about 1% of its gain a code on average, in steps that are not uniform: smaller at the lowest bits and largest between codes 31 and 32 |
| shape[5:0] | in | vddd | I_g trim of the section 2 follower of half p, about 1% of I_g a code on average, in steps that are not uniform: smaller at the lowest bits and largest between codes 31 and 32 |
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
bias (28 to 1). test_mode low at a rising edge of tclk returns the sequencer to its idle state, and raising it
again restarts the sequence from the first pair. rst_n low clears every register at once, so code follows
code[4:0] and zero is low with or without a clock. done is an internal status bit of the sequencer and is not a
port of the macro.

| Register | Bits | Contents |
|---|---|---|
| state | 2 | idle, alternation, walk or finished |
| level | 5 | the code put out in test mode |
| remaining | 6 | tclk cycles left in the present dwell |
| dwells | 3 | alternation dwells completed |

The dwells set the tester's clock range. The first walk code binds, because it must outlast the fall to code 1 and
still hold a settled plateau. That fall is shorter than the fall from 31 to 1, which reads at most 2.64 us in the
CI run of commit 500966d (fall bench, fast_hot at trim 3, extracted core) and read up to 2.83 us in the
crossings run of commit 468c806 (dac_settle bench, trim 8, lift of 1.0, slew capacitors of 31.6u square). At 12 MHz
the first walk code lasts 4.0 us and keeps about 1.2 us settled, and near 17 MHz its 48 cycles would no longer
cover 2.83 us. Each alternation code lasts 2.7 us at 12 MHz against at most 1.24 us for the step from 28 to 6 (step
bench, fast_hot at trim 3, same CI run), and each walk code lasts 1.33 us. At 8 MHz the testmode bench finds every
walk plateau 1.86 to 2.04 us long within its 2 us dwell at every corner (trim 8, same CI run). The tester's clock
must therefore stay at or below 12 MHz. The sequencer's logic is static, so there is no lower limit, and a slower
clock only lengthens the test.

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
   that each rise by 0.5 to 1.5 of the first step. A working part gives 31. The steps read 23.4 to 23.7 uA a
   code at tt, 20.9 to 21.8 uA at slow_cold and 26.1 to 26.4 uA at fast_hot (testmode bench, trim 8, CI of
   commit 500966d).
5. shape: with test_mode low, drive both inputs with the same 0.9 MHz tone and choose the shape code of least
   differential output, by bisection on the slope of the residue (the search of the cmrr bench).

### Logic and flow

rtl/seq.sv is synthesisable SystemVerilog. Through the kit's stock OpenROAD flow on sg13g2_stdcell (flow/run.py)
it takes 130 cells and 1,910 um2, 16 of the cells registers (flow bench, synthesis statistics), on a die of 140
by 140 um that the platform's power ring sets. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners with a 5% derate against a 20 ns tclk, far above the tester's clock. The logic bench checks the sequencer
in Verilator against a behavioural stand-in of the supply current (351 checks, every dwell count among them) and
in Icarus from reset (5,166 output samples, none unknown), both in the CI run of the Performance section. The
testmode bench runs the sequencer in ngspice's d_cosim on the whole macro at 8 MHz and counts the walk from the
simulated vdda current.

## Performance

Every figure below is from the release run, the clean-clone CI run of commit 500966d on 8 cores (`.ci/run` with an
empty HOME, which runs `signoff run` on each configuration), at tt, slow_cold and fast_hot. The run took 31 min 46
s and 191.2 CPU-minutes of user time. Both configurations read SIGNOFF PASS, the macro with spec 35 of 35 and faults
3 of 3, and the pending list was empty.
The specification's row for the largest Vce at power-up came after that run and is not met; its row below and
the section Margins give its figure from a `signoff sim` run of the same circuit.

The column Netlist names what was simulated. "Extracted core" is the macro with its drawn core extracted
(Magic, capacitance only) and the other five blocks as schematic netlists with estimated loads on the straps
between blocks. signoff's own table labels these runs "schematic", since five of the six blocks are, and each
run's netlist holds "core_pair, extracted by the project". "Reference" is ptat_ref alone as schematic. The column
Trim gives the trim code at tt, slow_cold and fast_hot. loops, noise, step, fall, fullscale, im3 and
macro_startup search each corner's trim code before they simulate and are read at trim 8, 14 and 3
(section Trim code of the benches). Rows marked with an asterisk are the project's own, and a range is given where
the row has more than one figure.

| Row | Limit | Worst | Corner | Trim | Netlist | Bench |
|---|---|---|---|---|---|---|
| Passband gain at 100 kHz, code 16, typical | -1 to 1 dB | -0.11 dB | tt | 8 | extracted core | function |
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | -0.23 dB (-0.23 to +0.08) | fast_hot | 8 | extracted core | function |
| Gain at 100 kHz over gain at 3 MHz, typical | at least 20 dB | 31.3 dB | tt | 8 | extracted core | function |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 25.5 dB (25.5 to 36.9) | fast_hot | 8 | extracted core | function |
| Output noise, 1 kHz to 3 MHz, code 1 | at most 20 nA | 15.2 nA (13.0 to 15.2) | fast_hot | 8 / 14 / 3 | extracted core | noise |
| Step disturbance, code 6 to 28 | at most 5% | 2.50% (2.11 to 2.50) | tt | 8 / 14 / 3 | extracted core | step |
| Bias settling, code 6 to 28 | at most 1 us | 0.89 us (0.71 to 0.89) | fast_hot | 8 / 14 / 3 | extracted core | step |
| CM to DM rejection, 20 mismatch samples | at least 30 dB | 35.6 dB (35.6 to 46.5) | tt, sample 10 | 8 | extracted core | cmrr |
| -3 dB frequency after trim, codes 1 and 31 | 0.9 to 1.1 MHz | 0.980 MHz (0.980 to 1.014) | fast_hot | searched, 8 / 14 / 3 | extracted core | ftrim |
| DC gain change over codes 1 to 31 | at most 1 dB | 0.21 dB (0.10 to 0.21) | slow_cold | 8 | extracted core | dcgain |
| THD at 100 kHz, codes 5 and 31 | at most 1% | 0.0087% (0.0031 to 0.0087) | fast_hot, code 31 | 8 | extracted core | thd |
| Quiescent power, code 1 | at most 600 uW | 412 uW | tt | 8 | extracted core | power |
| Largest npn13G2 Vce at 2.7 V | at most 1.4 V | 1.26 V (0.98 to 1.26) | slow_cold | 8 | extracted core | vce |
| Largest npn13G2 Vce at power-up, vdda in 2.3 to 2.7 V | at most 1.4 V | 2.68 V, unmet | fast_hot, 1 us ramp | 3 | extracted core | macro_startup |
| Trim range, code 0 over code 8 | at most -25% | -30.7% (-30.9 to -30.7) | slow_cold | 0 and 8 | reference | trim |
| Trim range, code 15 over code 8 | at least 25% | +26.9% (+26.9 to +27.0) | slow_cold | 15 and 8 | reference | trim |
| Largest trim step | at most 4% | 3.86% (3.84 to 3.86) | fast_hot | 0 to 15 | reference | trim |
| Phase margin of every loop, codes 1 and 31 | at least 45 deg | 47.7 deg (47.7 to 94.5) | slow_cold, follower 1, code 31 | 8 / 14 / 3 | extracted core | loops |
| Reference start-up | at most 20 us | 14.8 us (12.7 to 14.8) | slow_cold | 8 | reference | startup |
| Model f3db against the transistors, codes 1 and 31 | at most 5% | 2.27% (1.72 to 2.27) | tt | 8 | model and extracted core | model |
| Codes walked in test mode | at least 31 | 31 at every corner | all | 8 | extracted core, sequencer RTL in d_cosim | testmode |
| Sequencer bench failures | 0 | 0 (351 checks) | none | | RTL in Verilator | logic |
| Unknown outputs after reset | 0 | 0 (5,166 samples) | none | | RTL in Icarus | logic |
| Flow violations (routing, DRC, antenna) | 0 | 0 | none | | routed layout | flow |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 8.82 ns | slow | | routed netlist with SPEF | flow |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.150 ns | fast | | routed netlist with SPEF | flow |
| Least state under the step tone * | at least 0.1 | 0.49 (0.49 to 0.55) | slow_cold | 8 / 14 / 3 | extracted core | step |
| Step disturbance, code 28 to 6 * | at most 5% | 1.94% (1.60 to 1.94) | slow_cold | 8 / 14 / 3 | extracted core | step |
| Bias edge, code 28 to 6 * | at most 1.5 us | 1.24 us (0.86 to 1.24) | fast_hot | 8 / 14 / 3 | extracted core | step |
| Step disturbance, code 31 to 1, 1 uA tone * | at most 5% | 2.54% (2.37 to 2.54) | slow_cold | 8 / 14 / 3 | extracted core | fall |
| Bias edge, code 31 to 1 * | at most 3 us | 2.64 us (1.91 to 2.64) | fast_hot | 8 / 14 / 3 | extracted core | fall |
| Least state, full-scale 1 MHz tone * | at least 0.1 | 0.211 (0.211 to 0.370) | slow_cold, code 1 | 8 / 14 / 3 | extracted core | fullscale |
| Passband peaking, largest gain from 1 kHz to 700 kHz over the gain at 100 kHz * | at most 0.5 dB | 0.038 dB (0.030 to 0.038) | fast_hot | searched, 8 / 14 / 3 | extracted core | ftrim |
| Passband gain after trims, 20 mismatch samples * | -1 to 1 dB | +0.86 dB (-0.84 to +0.86) | tt, sample 2, code 31 | 8 | extracted core | cmrr |
| Model noise against the transistors, code 1 * | at most 1 dB | 0.18 dB (0.17 to 0.18) | slow_cold | 8 | model and extracted core | model |
| Macro start-up from 1 and 100 us ramps * | at most 20 us | 11.0 us (24 cases, 0 to 11.0) | tt, code 31, 1 us ramp, vddd first | 8 / 14 / 3 | extracted core | macro_startup |
| Input range on the model (stretch) | at least 75 dB | 88.9 dB (88.9 to 90.0) | slow_cold | 8 | model | model |
| S/IM3 at 1 MHz +- 20 kHz, code 31, two tones together peaking at half the bias (stretch) | at least 40 dB | 65.6 dB (65.6 to 67.1) | slow_cold | 8 / 14 / 3 | extracted core | im3 |
| Passband gain of the drawn core alone, code 16 | -1 to 1 dB | -0.23 dB (-0.23 to +0.08) | fast_hot | 8 | extracted core | function (signoff/core_pair.toml) |

In this run every planted fault is caught. The walk that ends at code 30 fails logic_bench with 16 failures. The
lossy section 2 fails function_gain at every corner, -3.58, -3.41 and -3.68 dB at tt, slow_cold and fast_hot. C2 on
half its units fails f3db_trimmed at fast_hot, 1.279 and 1.271 MHz at codes 1 and 31 with the trim at its end code
0, while the trim search takes it back inside 0.9 to 1.1 MHz at tt (trim 0, 1.041 and 1.035 MHz) and slow_cold
(trim 3, 1.004 and 1.000 MHz). The drawn core's configuration catches its own fault by LVS.

The output noise is integrated from 1 kHz to exactly 3 MHz, in 1 kHz steps. Earlier runs swept 20 points a decade,
whose last point is 2.818 MHz, and read about 0.2 nA less (11.07 against 11.26 nA at tt with the lift of 0.75,
`make noise-budget` on commit c8fb83d). The model bench's noise sweeps end at 3 MHz in the same way, which took
the model's noise error from 0.44 to 0.17 dB.

The eight start-up cases of each corner read 10.48 to 10.98 us at tt, 10.43 to 10.94 us at slow_cold and 8.83 to
8.97 us at fast_hot with the 1 us ramp, and 0 to 3.77 us after the end of the 100 us ramp, with vddd before or
after vdda. No case stuck.

### Trim code of the benches

The specification chooses the trim per process corner at 27 C and 2.5 V and holds it, so every bench whose
figure follows I_tune or the corner frequency runs at its corner's trim code. These benches search the code
before they simulate, as the ftrim bench does but in fewer sweeps (onevra/ftrim.py, part_trim). The search
settles the macro at 27 C and 2.5 V, sweeps the response at trim 8, then at the code that this predicts from
I_tune = I_8 (18 + code) / 26 and at its neighbours, and goes on until the code closest to 1 MHz has both
neighbours measured. In the release run all 21 searches chose 8, 14 and 3 at tt, slow_cold and fast_hot, the
codes of ftrim's full search of 16 sweeps, with three sweeps at tt and four at slow_cold and fast_hot. A search
costs about 45 s of one core, so the 21 searches add about 16 CPU-minutes to CI. macro_startup runs its eight
cases in one command after one search.

| Bench | Trim code | Reason |
|---|---|---|
| ftrim | full search of codes 0 to 15 | its rows are the trimmed corner |
| loops, noise | searched | I_g and the noise band follow the trim by design |
| step, fall, fullscale, im3, macro_startup | searched | moved by more than a tenth of their margins between code 8 and the trimmed code (table below) |
| vce, thd, dcgain | 8 | moved by less than a tenth of their margins (table below) |
| function | 8 | the specification runs it untrimmed |
| cmrr, power | 8 | run at tt only, whose trim is 8 |
| model | 8 | compares the model with the transistors at the same code |
| testmode | 8 | counts the walk's steps, which follow the DAC unit and not the trim |
| startup, trim | 8, and every code in the trim bench | reference alone |

Each bench below was run at code 8 and at the trimmed code at slow_cold and fast_hot (`signoff sim` with the
trim set, extracted core, loads on the straps, lift of 1.0 and slew capacitors of 31.6u square, before the two
changes that these runs led to). The margin is the row's limit less its worst figure in that run.

| Bench, row | A tenth of the margin | slow_cold, trim 8 / 14 | fast_hot, trim 8 / 3 | Kept at |
|---|---|---|---|---|
| vce, vce_max | 0.0145 V | 1.2546 / 1.2545 V | 0.968 / 0.960 V | code 8 |
| thd, thd (codes 5, 31) | 0.099% | 0.0058, 0.0054 / 0.0046, 0.0044% | 0.0038, 0.0101 / 0.0047, 0.0121% | code 8 |
| dcgain, dc_gain_change | 0.081 dB | 0.186 / 0.189 dB | 0.086 / 0.069 dB | code 8 |
| im3, sim3 (stretch) | 2.08 dB | 60.8 / 63.4 dB | 70.0 / 65.1 dB | searches |
| macro_startup, worst case | 0.83 us | 11.70 / 10.96 us (one case moved 1.23 us) | 8.49 / 8.93 us | searches |
| step, step_disturbance | 0.196% | 3.05 / 2.20% | 1.84 / 2.43% | searches |
| fall, fall_disturbance | 0.19% | 3.08 / 2.26% | 1.61 / 2.19% | searches |
| fullscale, fullscale_headroom | 0.0056 | 0.156 / 0.082 | 0.336 / 0.287 | searches |

Two rows failed or reached their limits at the trimmed code in those runs: the full-scale least state read 0.082
at slow_cold (trim 14) and the bias settling from 6 to 28 read 0.997 us at fast_hot (trim 3). The lift was raised
from 1.0 to 1.25 and the slew node's four MOS capacitors cut from 31.6u to 30u square (3.8 pF each instead of 4.2
pF), which gives the figures of the release run above (Design failures, sections Full-scale headroom at the
part's trim and Bias edges at the part's trim). In the same CI run the model bench, at trim 8, reads the output
noise at code 1 as 13.66 nA at slow_cold and 14.48 nA at fast_hot, against 13.02 and 15.20 nA from the noise
bench at trims 14 and 3.

### Not met

| Item | Figure | Reason |
|---|---|---|
| Start-up at ngspice's default charge tolerance | every transient runs with chgtol at 1e-16 C | a reference whose trim and cascode arrays turned on over a microsecond still let macro_startup runs with the 100 us ramp stop at slow_cold, on an abrupt step elsewhere in the macro (Design failures, section Start-up transients at ngspice's default charge tolerance) |
| Kit density rules on the sequencer | not checked | the rules M1.j to M5.j, AFil.g and GFil.g apply to a whole chip, and the block alone cannot meet them, so the flow bench runs the kit's deck without them |

## Bias edges

From the step and fall benches of the CI run of commit 500966d (extracted core), each corner at its trim code:

| Figure | tt, trim 8 | slow_cold, trim 14 | fast_hot, trim 3 |
|---|---|---|---|
| Edge 6 to 28, to 2% of final | 0.73 us | 0.71 us | 0.89 us |
| Edge 28 to 6 | 1.01 us | 0.86 us | 1.24 us |
| Edge 31 to 1 | 2.22 us | 1.91 us | 2.64 us |
| Q_i current at codes 6 and 28, mean of the halves | 55.3 and 257.1 uA | 49.9 and 232.2 uA | 61.9 and 287.6 uA |
| Least state under the step tone | 0.49 | 0.49 | 0.55 |
| Least Q_i current under the step tone | 35.3 uA | 29.9 uA | 41.9 uA |
| Least state, 31 to 1 under 1 uA per half | 0.80 | 0.74 | 0.84 |
| Output follower current through 6 to 28 and back | 3.67 to 3.78 uA | 3.74 to 3.85 uA | 3.93 to 4.05 uA |
| Output follower current through 31 to 1 | 3.72 to 3.77 uA | 3.79 to 3.85 uA | 3.98 to 4.03 uA |

The step and fall benches print the output follower of half p (Q_ef1, 16 units), which they find by its nets in
the simulated netlist. The dcgain bench, at trim 8, finds the core's followers the same way and reads 3.73 to
3.77 uA at tt, 3.08 to 3.11 uA at slow_cold and 4.95 to 5.01 uA at fast_hot, code 16. The followers carry I_g,
which follows I_tune, so the output follower's current is nearly the same at every corner once the trim is set.

The rates of the DAC alone come from the dac_settle bench at trim 8 (ptat_ref, level_shifter and bias_dac as
schematic, `signoff sim` on commit 500966d outside CI). Its edges are measured on the DAC current without the
macro's load on the outputs.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Rise rate, 6 to 28 | 2.27 e-folds per us | 2.09 e-folds per us | 2.47 e-folds per us |
| Fall rate, 28 to 6 | 1.61 e-folds per us | 1.51 e-folds per us | 1.71 e-folds per us |
| Fall rate, 31 to 1 | 1.63 e-folds per us | 1.54 e-folds per us | 1.72 e-folds per us |
| Edges 6 to 28, 28 to 6, 31 to 1, 1 to 31 | 0.73, 1.01, 2.21, 1.55 us | 0.79, 1.08, 2.34, 1.67 us | 0.67, 0.96, 2.11, 1.43 us |
| Overshoot past the final level | 0.49% | 0.44% | 0.46% |
| DAC level against 9 uA a code, worst of codes 1, 6, 28 and 31 | +2.5% | -7.9% | +14.6% |

At trim 8 fast_hot has the fastest edges and slow_cold the slowest. The part's trim turns this round,
since it raises I_tune by 23% at slow_cold and lowers it by 19% at fast_hot. With the lift of 1.0 and the earlier
slew capacitors, fast_hot at trim 3 settled from 6 to 28 in 0.997 us (step bench, `signoff sim` with the trim
set, extracted core), which led to the smaller capacitors. The absolute level follows the rppd spread of the
reference, -7.9 to +14.6% against 9 uA a code.

## Mismatch

The cmrr bench draws 20 fixed-seed mismatch samples at tt, searches bal and shape for each as the tester does (bal
from the DC step between codes 6 and 28 with the input at zero, shape from a common-mode tone at 0.9 MHz), and then
measures the rejection and the passband gain at codes 1, 16 and 31. In the CI run of commit 500966d (tt, trim 8,
extracted core) the rejection is 35.6 to 46.5 dB (sample 10 the least) and the trimmed gain stays within -0.84 dB
(sample 20, code 1) and +0.86 dB (sample 2, code 31), inside the -1 to 1 dB of the function rows, with bal codes
26 to 45 and shape codes 21 to 41, no end code. The gain rises by 0.10 to 0.21 dB from code 1 to code 31 in every
sample. The CI run of commit 1d4288c, with the lift mirrors at 208u/2u, read 35.7 to 46.5 dB and -0.84 to +0.84 dB.
The lift mirrors' larger area changes their draws, and the trimmed gain of sample 2 moved from +0.84 to +0.86 dB.

The samples draw mismatch on each extracted device, MOS fingers apart, so sample k of the extracted core is not the
same draw as sample k of the schematic, and any device added to the netlist draws every sample anew. Compare
ranges, not samples. On one such other draw (the reference with one resistor more, otherwise the macro with the
lift of 1.0) sample 16 read -1.063 dB at code 1 and the other 19 samples -0.58 to +0.75 dB (Design failures,
section Trimmed gain beyond 1 dB on another mismatch draw), so about one draw in 20 lies outside the row.

With mismatch, part of the bias step leaks into the differential output at the common-mode rejection, so the
step bench was run on each sample with its own trims (`make mismatch-step`, tt, 20 samples, on the schematic
before the core was drawn, with the lift of 0.75). It was not rerun on the extracted core or with the lift of
1.25. The five samples of least rejection then:

| Sample | Rejection | Step 6 to 28 | Step 28 to 6 | Least state |
|---|---|---|---|---|
| 10 | 36.9 dB | 2.47% | 1.52% | 0.375 |
| 16 | 37.2 dB | 3.81% | 1.97% | 0.413 |
| 8 | 37.3 dB | 2.99% | 2.44% | 0.341 |
| 1 | 37.8 dB | 1.92% | 1.92% | 0.329 |
| 4 | 38.0 dB | 4.40% | 2.39% | 0.440 |

Over all 20 samples of that run the step from 6 to 28 reads 1.92 to 4.40% (sample 4 the largest), the step back
0.96 to 3.48%, and the least state 0.29 to 0.47, against 2.81%, 1.34% and 0.38 without mismatch (step bench, tt,
CI, schematic before the core was drawn, lift of 0.75). These figures are recorded and not gated.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that the
three sign-off corners leave out (`make crossings`, trim searched per corner at 27 C and 2.5 V where the bench
does so), on the schematic before the core was drawn and with the lift of 0.75. The tables below are that run. A
second run on commit 468c806 (extracted core, lift of 1.0, chgtol 1e-16 C) is summed up after them. Neither run
was repeated with the lift of 1.25, the slew capacitors of 30u square or the benches at the part's trim code. In
both, ftrim alone searched the trim and every other bench ran at code 8, so the step, fall and loop figures below
are at code 8 where the part would run at trim 14 (slow_cold, fast_hot_wcs) or 3 (fast_hot_low, slow_cold_bcs).
The present design's figures are those of the Performance section, at the three sign-off corners only.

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
| Passband peaking, largest gain from 1 kHz to 700 kHz over the gain at 100 kHz | at most 0.5 dB | 0.026 dB | 0.027 dB | 0.024 dB | 0.027 dB | ftrim |
| Least phase margin of any loop | at least 45 deg | 52.7 deg | 54.1 deg | 54.0 deg | 53.1 deg | loops |
| Largest npn13G2 Vce, at 2.7 V | at most 1.4 V | 1.25 V | 0.96 V | 0.99 V | 1.20 V | vce |
| Step disturbance, 6 to 28 and 28 to 6 | at most 5% | 2.99, 2.08% | 2.27, 0.97% | 3.17, 1.93% | 1.96, 0.92% | step |
| Bias settling, 6 to 28 | at most 1 us | 0.88 us | 0.75 us | 0.94 us | 0.70 us | step |
| Bias edge, 28 to 6 | at most 1.5 us | 1.19 us | 1.06 us | 1.30 us | 0.98 us | step |
| Least state under the step tone | at least 0.1 | 0.28 | 0.47 | 0.30 | 0.49 | step |
| Least Q_i current under the step tone | above 0 | 18.8 uA | 27.9 uA | 19.5 uA | 27.4 uA | step |

In the first run every block worked and every row held at each crossing. The vce bench runs at 2.7 V at every
corner, so its fast_hot_low column is fast_hot with the low vddd. The absolute bias follows the rppd spread, so the
DAC level moves by -8 to +14% of its nominal level, and the step rows and the least Q_i current hold with it. The
noise and power benches were not run at the crossings. The tightest figure is the bias settling at fast_hot_wcs,
0.94 us against 1 us, where the DAC edges are slowest (rise at 1.73 e-folds per us, dac_settle bench). With the
default charge tolerance of ngspice, the vce runs at code 31 of fast_hot_wcs and slow_cold_bcs stopped on a time
step too small during start-up. The figures above are from the run with the configuration's chgtol of 1e-16 C, in
which every run completed.

In the second run, on commit 468c806, every run completed and every row held at every crossing. Its worst figures
were:

| Figure | Worst | Crossing |
|---|---|---|
| Passband gain at 100 kHz, code 16 | -0.14 dB | fast_hot_wcs |
| Gain at 100 kHz over gain at 3 MHz | 25.4 dB | slow_cold_bcs |
| Step disturbance, 6 to 28 | 3.24% | fast_hot_wcs |
| Bias settling, 6 to 28 | 0.95 us | fast_hot_wcs |
| Bias edge, 28 to 6 | 1.30 us | fast_hot_wcs |
| Least state under the step tone | 0.35 | slow_cold |
| -3 dB frequency after trim | 0.975 to 1.015 MHz | all |
| Passband peaking, largest gain from 1 kHz to 700 kHz over the gain at 100 kHz | 0.040 dB | slow_cold_bcs |
| Least phase margin | 47.9 deg | slow_cold |
| Largest npn13G2 Vce | 1.25 V | slow_cold |
| Reference start-up | 14.8 us | slow_cold |
| Trim range, code 0 and 15 | -30.7% and +26.9% | all |
| Largest trim step | 3.86% | all |

The DAC edges of that run were 0.70 to 0.94 us (6 to 28), 0.98 to 1.30 us (28 to 6) and 2.12 to 2.83 us (31 to
1). The DAC level read -7.9, +14.1, -6.6 and +12.8% against its nominal level at slow_cold, fast_hot_low,
fast_hot_wcs and slow_cold_bcs. The dac_settle bench now compares the level with 9 uA a code (section Bias edges).

## Margins

The largest Vce of any npn13G2 at 2.7 V is set at tt and slow_cold by the reference's V_BB shunt q_2, whose
collector sits one 25 kOhm drop below V_BB, and every device of the signal path stays below it there. It reads
1.26 V at slow_cold (vce bench, trim 8, CI of commit 500966d), 0.14 V under the limit, where the first circuit
read 1.36 V (vce bench, CI, schematic of the first circuit). At fast_hot the largest is 0.98 V, on a unit of Q_i.
The DAC's least headroom vdda - X at 2.7 V is 1.11 V at tt, 1.00 V at slow_cold and 1.28 V at fast_hot in the
same run. At 2.3 V the vce bench read 1.24 V at slow_cold and 0.96 V at fast_hot, with the least headroom at 0.61
and 0.88 V against the DAC's 0.45 V compliance (`signoff sim`, schematic before the core was drawn, lift of
0.75). That run was not repeated with the lift of 1.25, which puts 9 uA a code through each half's DAC outputs
against 7 uA then.

At power-up the largest Vce is not met. After a 1 us vdda ramp the unit sources turn on while the states are still
near 0.4 V, so the core followers and Q_ef1 are off and their I_g sources pull their collectors up to vdda: 2.68 V
at fast_hot while vdda is within 2.3 to 2.7 V, for several microseconds (macro_startup, trim 3, extracted core,
`signoff sim`). After 100 us ramps the same run reads 0.92 to 0.95 V; the clean-clone CI run of 48c9e1d reads
1.12 to 1.20 V at tt and 1.20 to 1.33 V at slow_cold after them. The row stands on the pending list; the clamps
tried on it are in the failure notes.

The largest trim step is one unit of the 26 that make I_tune at code 8, 3.85% by construction, plus the spread of
the switch drops. It reads 3.84 to 3.86% at every corner and crossing, so its margin of 0.14 points is held by
the unit count and does not move with the rest of the circuit.

## Drawn core

core_pair, both halves' cores with their 24 capacitor units, is drawn by layout/core_pair.py (gdstk) from the
kit's npn13G2 cells (sg13g2_pr.gds) and its MOS, tie and cap_cmim PCells, which KLayout makes one at a time
(layout/pcell.py) and which are cached in build/pcells. The script reads its devices from the schematic
(spice/core_pair.spice and spice/units.spice) and flattens them, so the drawing holds the schematic's devices and
nets one for one. It measures 516 by 969 um (499,900 um2, the layout script), of which the capacitor array with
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
and those of half n are their mirror image to the right. Every MOS row has a tie strip along the top of each
half, substrate ties in an nmos row and well ties in a pmos row, so that no part of an n+ active outside a well
lies more than 20 um from a substrate tie (LU.b), the 65.6 um long trim source of code 32 included, and no part of
a p+ active in a well more than 20 um from a well tie (LU.a). An nmos row also has a substrate tie beside every
device.

Every device terminal drops a Metal2 stub into the channel above or below its row. Each net of a channel has its
own Metal3 track there, on a pitch of 1.2 um. A net that leaves its channel runs on a Metal4 trunk near the middle
of its stubs, at least 2 um from any trunk beside it. The trunks of half p lie left of the centre line and those
of half n at the mirrored places. The ports are labelled on the Metal4 of their trunks at the foot of the block.

![Layout of core_pair](layout.png)

In the drc, lvs and pex checks of signoff/core_pair.toml on commit bdc1fc8 (`signoff run --only drc,lvs,pex`)
the drawing has no DRC violation in the kit's deck, its 378 devices and 17 ports match the schematic in LVS, and
Magic extracts 4,662 fF of wiring capacitance in 848 capacitors. The netlist that every bench simulates is that
extraction with the schematic's selft=0 on each npn13G2 and the shorted row-end dummies left out, as LVS leaves
them out (layout/extracted.py). Its wiring on the nodes that set the filter's behaviour, in fF, total (to vss),
summed from the capacitors on each node of the same commit's `make layout` netlist:

| Node | Half p | Half n |
|---|---|---|
| state of section 1 (C1 22.5 pF) | 437 (176) | 453 (157) |
| state of section 2 (C2 45 pF) | 718 (265) | 696 (250) |
| state of section 3 (C3 22.5 pF) | 484 (183) | 466 (196) |
| emitters of the followers, e1 / e2 / e3 | 104 / 148 / 103 | 97 / 138 / 94 |
| follower collectors, sections 1 / 2 / 3 | 71 / 95 / 78 | 70 / 95 / 79 |
| term mirror gates, sections 1 / 2 | 20 / 19 | 19 / 17 |
| mirrored term collectors, sections 1 / 2 | 40 / 40 | 42 / 41 |

The rows that move with the drawing are compared below, from the CI run of commit adcc51b (extracted core,
lift of 0.75, every bench at code 8) against the CI run of the same macro with the core's schematic and estimated
wire loads, before it was drawn (tt / slow_cold / fast_hot where three figures stand). The comparison was not
repeated with the lift of 1.25 or the benches at the part's trim. It is kept for the change that the drawing
itself made.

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
| Passband peaking, largest gain from 1 kHz to 700 kHz over the gain at 100 kHz * | at most 0.5 dB | 0.026 dB | 0.037 dB |
| THD, worst | at most 1% | 0.0085% | 0.012% |
| Least phase margin | at least 45 deg | 52.7 deg | 47.9 deg (follower 1, slow_cold) |
| CM to DM rejection, 20 samples | at least 30 dB | 36.9 to 48.0 dB | 35.6 to 46.4 dB |
| Passband gain after trims, 20 samples * | -1 to 1 dB | -0.77 to +0.56 dB | -0.84 to +0.82 dB |
| Least state, full-scale tone * | at least 0.1 | 0.015 / 0.005 / 0.24 (unmet) | 0.017 / 0.006 / 0.24 (unmet) |

Every row met on the schematic stays met. The code edges and the state headroom do not move. The three step rows
move by at most 0.9 points, the fall most, as the states of the two halves still differ by 12 to 20 fF to vss
(Design failures, section Drawn core: code fall disturbance up from 2.2 to 4.7% with unequal state wiring). The
core's follower loops lose about 5 degrees to the wiring on their collectors (70 to 94 fF) and sink bases (37 fF),
and became the least margins, 47.9 to 50.1 degrees at slow_cold in that run. In the CI run of commit 500966d, at
slow_cold's trim 14, they read 47.7 to 49.7 degrees and are still the least (loops bench). The mismatch rows are
over other draws (section Mismatch) and keep their margins. The core gain of the drawn core's own configuration
read -0.13, +0.05 and -0.24 dB in the run of adcc51b, and reads -0.11, +0.08 and -0.23 dB in the CI run of commit
500966d (signoff/core_pair.toml).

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
| lambda | lift mirror over bias mirror of half p in bias_dac (260 over 208 um) |
| DAC unit | bias_dac with ptat_ref and the level shifters, outputs held at 1.65 V, at codes 1 and 31 |
| C_1, C_2, C_3 | .ac of the macro at its operating point, with an AC current into each state node while the other two of its half are held at AC ground: the slope of w Im Y against w^2 from 0.5 to 2 MHz, at each code |
| m_1, m_2 | operating point of the macro: output over diode finger current of each term mirror, found by their nets in the extracted core |
| C_x | bandwidth of the input loop at code 1, from the emitter voltage of Q_i against the input current, C_x = u / (2 pi n V_t f_3dB) |
| S_1, S_2, S_3 | .noise of the macro at code 1 with the three state nodes of half p held at AC ground through 1 F: the core_pair devices' noise in each short |
| S_out | the same run, the log_output devices' noise in the output current |
| S_in | half the density of the difference of the two DAC outputs (bias_dac block, code 1), in which the shared mirror and the reference cancel, plus the log_input devices' noise in the short of state 1, referred to the X current |

The cap-node capacitances are read from the circuit and not from w and l, because the kit scales cap_cmim per
area by 0.9 and 1.1 at its cap corners. Against w and l at the corner's scale, C_2 and C_3 read 2.5 to 3.7% more
(the terms' junctions and the wiring), and C_1 at code 1 reads 1.7 to 2.9% more. C_1 reads 0.6 to 0.9 pF more at
code 31 than at code 1. The emitter of its input term sits on the input loop, five times faster at code 31. The
difference was not traced further.

Values from the model bench in the CI run of commit 500966d (trim 8, extracted core, code 1, half p; half n
within 0.2%):

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| I_tune | 3.749 uA | 3.083 uA | 4.978 uA |
| k | 0.9938 | 0.9983 | 0.9948 |
| n V_t | 26.48 mV (n = 1.024) | 23.99 mV (n = 1.019) | 31.90 mV (n = 1.034) |
| lambda | 1.25 | 1.25 | 1.25 |
| DAC outputs, code 1, each half | 9.226 uA | 8.333 uA | 10.315 uA |
| DAC unit, code 1 / 31 | 4.100 / 4.080 uA | 3.704 / 3.687 uA | 4.584 / 4.555 uA |
| C_1 / C_2 / C_3 | 23.08 / 46.54 / 23.09 pF | 25.48 / 51.09 / 25.36 pF | 20.60 / 42.01 / 20.81 pF |
| C_1 at code 31 | 23.80 pF | 26.10 pF | 21.50 pF |
| m_1 / m_2 | 1.0149 / 1.0148 | 1.0049 / 1.0048 | 1.0252 / 1.0250 |
| Input loop bandwidth, code 1 / 31 | 35.7 / 166.9 MHz | 36.3 / 188.1 MHz | 29.0 / 113.5 MHz |
| C_x | 1.552 pF | 1.524 pF | 1.774 pF |
| sqrt S_1 / S_2 / S_3 | 2.76 / 2.77 / 1.90 pA/rtHz | 2.51 / 2.51 / 1.72 pA/rtHz | 3.18 / 3.20 / 2.17 pA/rtHz |
| sqrt S_in / S_out | 2.40 / 3.79 pA/rtHz | 2.28 / 3.81 pA/rtHz | 2.54 / 3.70 pA/rtHz |

### Agreement

The model against the transistors with the extracted core, both at trim code 8 (model bench, same CI run):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| f3db, transistors, code 1 / 31 | 0.9969 / 0.9908 MHz | 0.8204 / 0.8168 MHz | 1.2258 / 1.2162 MHz |
| f3db, model, code 1 / 31 | 0.9743 / 0.9710 MHz | 0.8024 / 0.8007 MHz | 1.2011 / 1.1953 MHz |
| f3db error (model_f3db, at most 5%) | -2.27% | -2.19% | -2.01% |
| Output noise, code 1, transistors / model | 14.19 / 13.92 nA | 13.66 / 13.38 nA | 14.48 / 14.20 nA |
| Noise error (model_noise, at most 1 dB) | 0.17 dB | 0.18 dB | 0.17 dB |
| Single-ended peak at 1% THD, code 31, 100 kHz | 294.3 uA | 266.5 uA | 328.2 uA |
| Input range (input_range, stretch, at least 75 dB) | 89.3 dB | 88.9 dB | 90.0 dB |

The model reads the corner about 2% low at every corner. The term mirrors' gains account for 1% at tt (with the
lift of 0.75 the model gave 0.9669 MHz at code 1 with m_1 = m_2 = 1, model bench, tt, extracted core). The rest was
not traced. The fast poles of the loops, which the model leaves out, add phase near the corner. The model's noise
is 0.17 to 0.18 dB low. Its sources are independent, while the noise of a follower reaches both sections that it
drives, and that correlation was not measured.

The input range runs from the input whose differential output equals the model's noise at code 1 (0 dB S/N) to
the single-ended peak at which the model's THD at 100 kHz reaches 1% at code 31, both as differential rms. The
1% point lies at 1.033 to 1.036 times the X current of the code, where the troughs of i_q begin to flatten.
The comparison below was run with the lift of 0.75, where the X current at code 31 is 7 uA a code, and was not
repeated with the lift of 1.25. `make model-thd` runs the model bench at tt and then the thd bench's transistors
at code 31 at that peak:

| Run (tt, code 31, 100 kHz, lift of 0.75) | Single-ended peak | THD |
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

The differential output noise density at code 1, tt, trim 8 (model bench, extracted core, CI of commit 500966d).
The transistors' flicker noise below about 50 kHz is spread over the band by the model's white sources, whose
densities give the same integrated noise from 1 kHz to 3 MHz, less the 0.17 dB above.

With the fault c2_units planted (C2 on 3 of its 6 units in both halves, drawing and schematic), the model bench
on the faulted copy read, at trim code 8: transistors 1.517 / 1.503 MHz and model 1.471 / 1.460 MHz at tt (codes
1 / 31), 1.249 / 1.239 and 1.211 / 1.204 MHz at slow_cold, 1.869 / 1.843 and 1.811 / 1.793 MHz at fast_hot
(`signoff sim`, extracted faulted core, lift of 0.75, not repeated since). The model's corner moves with the
circuit's, by 1.5 times, and stays within 3.1% of it.

### Noise budget

The differential output noise at code 1 is divided below among groups of devices (`make noise-budget`, tt, 2.5 V,
27 C, code 1 at the searched trim 8 with the other trims untrimmed, extracted core, run on commit 500966d outside
CI). The run takes the noise bench's settled macro and its .noise with every generator's integrated noise kept,
and each group adds up the generators of its devices, which it finds by their nets. Every group holds both halves.
The core's other devices are the tune unit sources, the start-up devices xsu1 to xsu3, the term mirrors and the
series resistance of the cap_cmim model, and its followers include their feedback sinks, their current sources
and the trim sink of section 2. The groups add up to the total within 0.01% in both bands (row Rest). Its total
to 3 MHz, 14.187 nA, is the noise bench's own figure at tt in the CI run. The column "lift 1.0" is the same
command on commit 1d4288c.

| Group | lift 1.0, 1 kHz to 3 MHz (nA rms) | 1 kHz to 3 MHz (nA rms) | Share | 1 kHz to 2 MHz (nA rms) | Share |
|---|---:|---:|---:|---:|---:|
| Q_i of both halves | 2.313 | 2.453 | 2.99% | 2.449 | 3.66% |
| log_input, other devices | 0.188 | 0.195 | 0.02% | 0.191 | 0.02% |
| DAC bias outputs (xbp, xbn) | 1.548 | 1.547 | 1.19% | 1.544 | 1.46% |
| DAC lift outputs (xlp, xln) | 1.548 | 1.745 | 1.51% | 1.742 | 1.85% |
| DAC shared devices | 0.011 | 0.012 | 0.00% | 0.012 | 0.00% |
| Reference and level shifters | 0.021 | 0.023 | 0.00% | 0.022 | 0.00% |
| Core terms | 5.347 | 6.013 | 17.97% | 5.800 | 20.55% |
| Core followers, sinks and unit sources | 5.909 | 6.646 | 21.95% | 6.296 | 24.21% |
| Core, other devices | 4.204 | 4.728 | 11.11% | 4.620 | 13.03% |
| Output stage (log_output) | 8.397 | 9.330 | 43.25% | 7.592 | 35.20% |
| Bench source, load and pin resistors | 0.189 | 0.189 | 0.02% | 0.184 | 0.02% |
| Rest (total less the groups) | 0.007 | 0.002 | 0.00% | 0.007 | 0.00% |
| Total | 12.724 | 14.187 | 100.00% | 12.796 | 100.00% |

The lift of 1.25 raised the output noise at code 1 from 12.72 to 14.19 nA (tt, 1 kHz to 3 MHz), by 11.5%, and the
lift of 1.0 had raised it from 11.26 nA with the lift of 0.75 (the same command on commit c8fb83d). The lift
outputs' own shot noise gives only 0.65 nA^2 of the 39 nA^2 by which the noise power rose. The rest comes from the
core and the output stage, whose states and output current follow the X current. That current rose from 8.21 to
9.24 uA at code 1 (noise bench, tt, CI of commits 1d4288c and 500966d), and the core's three groups grow by 12.5%
in rms, as the current does, and the output stage by 11.1%.

The output stage is the largest group. Its noise enters after the filter and stays white, and its power in the
2 MHz band is 66% of that in the 3 MHz band, the ratio of the bands. Q_ef1 gives 6.54 nA of it and its current
source xmg 4.65 nA, because both set the emitter voltage of Q_o, and Q_o's own two devices (xqo1 and xqo2) give
4.18 nA (both halves, 1 kHz to 3 MHz, from the run's list of largest instances). The core gives half of the power.
Its terms, followers and unit sources each carry a few uA at code 1, and their noise is shaped by the loops. 92%
of the core's power to 3 MHz lies below 2 MHz.

Q_i and the DAC outputs give 5.7% of the power to 3 MHz and 7.0% (3.38 nA) to 2 MHz. Q_i carries the X current
of 9.24 uA at code 1 (noise bench, tt), and each half's DAC outputs carry the 4 uA bias and the 5 uA lift, 9.08 uA
together. Their shot noise enters at the input and is low-passed like the signal, so it hardly changes between
the two bands.

The source chip of "Noise and Power Reduction in Filters Through the Use of Adjustable Biasing"
(N. Krishnapura and Y. P. Tsividis) is reported with 4.4 nA of output noise to 2 MHz at 3 uA of bias. The macro
gives 12.80 nA from 1 kHz to 2 MHz at code 1, with 9.08 uA in each of its two halves. Its Q_i and DAC outputs
alone give 3.38 nA of this, and the core (9.73 nA) and the output stage (7.59 nA) give most of the rest.

## Blocks

| Block | Contents | Supply current at code 1, tt |
|---|---|---|
| ptat_ref | delta-Vbe cell on rppd with start-up, 4-bit current-mode trim, V_BB buffer, vcol, vbn, 4 uA DAC unit, I_tune 3.75 uA | 29 uA (ptat_levels bench, tt, schematic, run by hand before the lift of 1.25) |
| bias_dac | switched binary target into a diode npn, a slew-limited loop (two gain stages, a steering pair, four MOS capacitors of 3.8 pF, a start-up clamp) on one shared base line, one shared npn and pmos mirror with bias (4 uA) and lift (5 uA) outputs per code and half | about 22 uA plus the outputs (dac_settle bench, tt, trim 8, schematic, commit 500966d outside CI: 51 uA beside the outputs, less the reference's 29 uA) |
| level_shifter | vddd to vdda latch for the DAC and zero switches | leakage only |
| log_input | Q_i (16 units), feedback source M_f and Q_f, zero switches | |
| core_pair | both halves' three sections, 16-unit terms and followers, 22.5, 45 and 22.5 pF, term mirrors of 10u/0.65u | |
| log_output | Q_ef1 (16 units) with its feedback sink and bal trim, Q_o (32 units) | |
| seq | test-mode sequencer, 130 sg13g2_stdcell cells with 16 registers, on vddd | leakage only, from vddd |

The whole macro draws 164.9 uA from vdda at code 1, 412 uW in all (power bench, tt, CI of commit 500966d).

## Capacitor area

The macro holds 121,680 um2 of cap_cmim (`make sizing`, multiplied out from the subcircuits), 69.6% of the kit's
recommended chip total. The core takes 120,300 um2 in 24 units of 7.5 pF, and the drawn core holds 120,303 um2
(the layout script), its dummies none. The lift and slew changes added no cap_cmim.

## Plots

The plots are drawn by doc/plots.py (`make datasheet`) from the layout and from the records of a signoff run.
Those below, but for the layout and the routed sequencer, are drawn from the records of the CI run of commit
500966d (`python3 doc/plots.py --build` with that run's build folder). `python3 doc/plots.py response` redraws
one plot alone from the local build.

![Differential response after trim](response.png)

The differential response at code 1 after trim at tt, slow_cold and fast_hot, with the trim searched at 27 C and
2.5 V (codes 8, 14 and 3), from the ftrim bench of the CI run of commit 500966d (extracted core). Each dotted
curve is the third-order Butterworth response at that corner's measured -3 dB frequency (0.997, 1.014 and 0.986
MHz), scaled to the measured gain at 1 kHz. The lower panel gives the group delay, taken from the unwrapped phase
of the measured response, beside that of the Butterworth response. The circuit follows the Butterworth magnitude
to the corner and then falls faster, 1.0 to 1.2 dB below it at 2 MHz and 1.8 to 2.3 dB below it at 3 MHz. Its
group delay is 12 to 16 ns longer at low frequencies (333 against 319 ns at tt) and peaks 8 to 9% higher near 0.8
MHz (475 against 437 ns at tt). A notch of -66 to -69 dB near 7 to 8 MHz gives the second peak of group delay.
Neither the excess delay nor the notch was traced. At code 31 the -3 dB frequency is about 0.6% lower and the
passband gain at 100 kHz 0.08 to 0.22 dB higher than at code 1.

![Common-mode leak](leak.png)

The differential response and the common-mode leak of one mismatch sample after its trims were searched (cmrr
bench, tt, trim 8, sample 9, bal 45 and shape 37, extracted core, CI of commit 500966d), from 1 kHz to 0.9 MHz.

![Step test](step.png)

The step test at tt, trim 8 (step bench, extracted core, CI of commit 500966d): the bias steps from code 6 to 28
at 20 us under the 600 kHz tone.

![Fall from code 31 to 1](fall.png)

The fall from code 31 to 1 at tt, trim 8, under a 1 uA tone per half (fall bench, extracted core, CI of commit
500966d), with the DAC current of one half on a log scale.

![The sequencer as routed](seq_layout.png)

The sequencer as routed by the stock flow on sg13g2_stdcell (flow bench), 140 by 140 um with the platform's power
ring, the rows filled with fill cells; drawn by flow/picture.py from the flow's GDS (`make seq-layout`).
