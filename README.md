# Onevra

Onevra is a hard macro for a low-power narrowband receiver on IHP SG13G2: a pseudodifferential third-order
Butterworth log-domain low-pass filter with a 1 MHz corner. It is built from npn13G2 translinear loops and sg13_hv
MOS current sources. Both halves share one bias current, 4 uA times a 5-bit code from the receiver's gain control,
and take opposite input currents, so the bias cancels in the differential output and can follow the signal
envelope without disturbing it. The technique is that of "Noise and Power Reduction in Filters Through the Use of
Adjustable Biasing" (N. Krishnapura and Y. P. Tsividis, IEEE Journal of Solid-State Circuits, 2001), Sections II.A
and II.B.

The bias DAC adds a lift of 5 uA a code (1.25 times the bias) to each half, so every state keeps its distance
from zero under a full-scale tone at the trimmed corner, and it moves its current at a fixed rate in the logarithm
of the current when the code changes (about 2.3 e-folds per us up and 1.6 down at tt, dac_settle bench, trim 8,
schematic), from one slew-limited node that both halves share.

```
 code[4:0]  trim[3:0]  bal[5:0]  shape[5:0]  zero           1.2 V logic (vddd)
     |          |          |          |        |
 level_shifter  |          |          |   level_shifter
     |          |          |          |        |
 bias_dac <- ptat_ref (I_tune, I_g, V_BB, vcol, vbn, 4 uA DAC unit)
  |     |                  |          |
  v     v                  v          v
 inp -> log_input_p -> ld_core_p -> log_output_p -> outp    (half p)
 inn -> log_input_n -> ld_core_n -> log_output_n -> outn    (half n)
                     \_ core_pair _/
```

## Results

Figures from the clean-clone CI run of commit 500966d (`.ci/run`, which runs `signoff run` on each configuration),
at tt, slow_cold and fast_hot, of the macro with its drawn core extracted (Magic, capacitance only) and the other
blocks' schematic netlists with estimated wire loads. Every row that holds core_pair, noise and step among them,
simulates the extracted core. The rows of loops, noise, step, fall, fullscale, im3 and macro_startup are read at
each corner's trim code (8 at tt, 14 at slow_cold, 3 at fast_hot); the others at the untrimmed code 8. Rows marked
with an asterisk are the project's own; the datasheet gives the edges, the notes and the earlier figures.
The row marked ** came after that run; its figure is the macro_startup bench's at fast_hot (trim 3, extracted
core, `signoff sim`) on the same circuit, and it is not met.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | -0.11 dB at tt, -0.23 to +0.08 dB over all | function |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 31.3 dB at tt, 25.5 dB worst (fast_hot) | function |
| -3 dB frequency after trim, codes 1 and 31 | 0.9 to 1.1 MHz | 0.980 to 1.014 MHz | ftrim |
| Passband peaking, largest gain from 1 kHz to 700 kHz over the gain at 100 kHz * | at most 0.5 dB | 0.038 dB worst | ftrim |
| Output noise, 1 kHz to 3 MHz, code 1 | at most 20 nA | 14.2 nA at tt, 15.2 nA worst (fast_hot) | noise |
| DC gain change over codes 1 to 31 | at most 1 dB | 0.21 dB worst (slow_cold) | dcgain |
| THD at 100 kHz, codes 5 and 31 | at most 1% | 0.0087% worst (fast_hot, code 31) | thd |
| Quiescent power, code 1 | at most 600 uW | 412 uW | power, tt |
| Largest npn13G2 Vce at 2.7 V | at most 1.4 V | 1.26 V worst (slow_cold) | vce |
| Largest npn13G2 Vce at power-up, vdda in 2.3 to 2.7 V ** | at most 1.4 V | **2.68 V (fast_hot), unmet, pending** | macro_startup |
| Step disturbance, code 6 to 28 | at most 5% | 2.5% worst (tt) | step |
| Bias settling, code 6 to 28 | at most 1 us | 0.73 us at tt, 0.89 us worst (fast_hot) | step |
| Least state under the step tone * | at least 0.1 | 0.49 worst (slow_cold) | step |
| Step disturbance, code 28 to 6 * | at most 5% | 1.9% worst | step |
| Bias edge, code 28 to 6 * | at most 1.5 us | 1.24 us worst (fast_hot) | step |
| Step disturbance, code 31 to 1, 1 uA tone * | at most 5% | 2.5% worst (slow_cold) | fall |
| Bias edge, code 31 to 1 * | at most 3 us | 2.64 us worst (fast_hot) | fall |
| Least state, full-scale 1 MHz tone * | at least 0.1 | 0.29 at tt, 0.21 worst (slow_cold) | fullscale |
| CM to DM rejection, 20 mismatch samples | at least 30 dB | 35.6 to 46.5 dB | cmrr, tt |
| Passband gain after trims, 20 mismatch samples * | -1 to 1 dB | -0.84 to +0.86 dB | cmrr, tt |
| Trim range, code 0 and 15 over code 8 | -25% and +25% | -30.7% and +26.9% | trim |
| Largest trim step | at most 4% | 3.86% | trim |
| Phase margin of every loop, codes 1 and 31 | at least 45 deg | 47.7 deg worst (slow_cold) | loops |
| Reference start-up | at most 20 us | 14.8 us worst | startup |
| Macro start-up from 1 and 100 us ramps * | at most 20 us | 11.0 us worst (tt) | macro_startup |
| S/IM3 at 1 MHz +- 20 kHz, code 31, two tones together peaking at half the bias (stretch) | at least 40 dB | 65.6 dB worst | im3 |
| Model f3db against the transistors, codes 1 and 31 | at most 5% | 2.27% worst (tt) | model |
| Model noise against the transistors, code 1 * | at most 1 dB | 0.18 dB worst (slow_cold) | model |
| Input range on the model (stretch) | at least 75 dB | 88.9 dB worst (slow_cold) | model |
| Codes walked in test mode, supply-current plateaus | at least 31 | 31 at every corner | testmode |
| Sequencer bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | logic |
| Flow violations (routing, DRC, antenna) | 0 | 0 | flow |
| Worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.82 ns (slow) and 0.150 ns (fast) | flow |

The drawn core alone (signoff/core_pair.toml, same CI run) is clean in DRC, matches its schematic in LVS (378
devices and 17 ports), and keeps the passband gain at 100 kHz, code 16, within -0.24 to +0.07 dB (tt, slow_cold,
fast_hot) with the extracted core; its planted fault, a cap unit of half n on the C1 net of half p, is caught by
LVS. Two planted faults of the core, each in its schematic and its drawing and rebuilt by `make layout`, are
[[fault]] entries of the macro's configuration: C2 on 3 of its 6 units (aimed at f3db_trimmed, which the trim
search misses at fast_hot) and an I_tune unit on the cap node of section 2 (aimed at function_gain). The
Verilog-A model (model/onevra.va) takes its parameters from block and macro simulations at each corner and is
compared with the transistors in the model bench. The test-mode sequencer (rtl/seq.sv) runs on the whole macro
in ngspice's d_cosim through Verilator (testmode bench), has a self-checking Verilator bench and an Icarus reset
bench (logic bench), and goes through the kit's stock OpenROAD flow on sg13g2_stdcell (flow bench); its planted
fault, a walk that ends at code 30, is aimed at the logic bench. Rows not met stand in `signoff/pending`, with
their figures and reasons.

## Use

`signoff` is the project's sign-off command and a tool the project needs, along with ngspice, OpenVAF (for the
model), KLayout (for the kit's PCells and DRC), the Python package gdstk, Verilator and Icarus Verilog (for the
sequencer), Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (for its flow) and the IHP SG13G2 kit
under `PDK_ROOT`. Its last line is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. There are
two configurations: signoff/core_pair.toml judges the drawn core alone (DRC, LVS, extraction, one row and its
planted fault), and signoff/onevra.toml the whole macro with that core extracted.

Run the main bench (function) at the typical corner and print the results table:

    make sim

Build everything from source, run the unit tests and the whole sign-off, as CI does:

    make test

`make sim` and every other target that simulates first run `make layout` when the extracted core is missing or
older than its sources. `make layout` draws the core (build/gds/core_pair.gds, from layout/core_pair.py), extracts it with `signoff
extract` and writes the netlist that both configurations simulate (build/extracted/core_pair.sim.spice: Magic's
extraction with the schematic's selft=0 on every npn13G2 and the shorted row-end dummies left out, as LVS leaves
them out). The benches probe the core's inner nets by their flat extracted names (xp_n1 for xp.n1), so they run on
the drawn core and not on its schematic, and they find every device that they probe or sum (Q_i, Q_ef1, the loop
breaks, the noise groups, every npn13G2 for the Vce figures) by its nets in the simulated netlist
(onevra/netlist.py), so a block keeps its benches once it is drawn.

The trim code is chosen per process corner at 27 C and 2.5 V and then held, so every bench whose figure follows
I_tune or the corner frequency runs at its corner's trim code: loops, noise, step, fall, fullscale, im3 and
macro_startup first search it by the ftrim bench's rule (the code whose -3 dB frequency at 27 C and 2.5 V lies
closest to 1 MHz) in a few AC sweeps, from the untrimmed code and the code it predicts, and print it as
trim_code. A run that sets the trim (`--at trim=5`) holds that code instead. vce, thd and dcgain stay at the
untrimmed code 8, where their figures moved by under a tenth of their margins (design review, R38). `make sizing` regenerates the device tables, prints every size with its
reason and adds up the macro's MIM area by block. `make review` runs the design review's cases that no sign-off row
holds (2.5 mV in series with a term of half p, and with the lift output of half p, trims searched). `make
step-trims` runs the step and fall benches at tt with the trims for 0.88 and 1.11 MHz. `make datasheet` redraws the
plots in doc/ from the records of the last `make signoff` and the layout. The sizes are carried by the subcircuits
in `spice/`, one block a file.

`make rtl` compiles the sequencer with Verilator into the library that the testmode bench loads in d_cosim
(build/rtl/seq_cosim.so). `make logic` runs the sequencer's Verilator and Icarus benches, `make flow` its
OpenROAD flow with the kit's DRC and antenna decks and the timing of each corner (build/flow), and `make
seq-layout` draws doc/seq_layout.png from the flow's GDS.

Two longer sweeps run outside CI, each in about 15 minutes on 8 cores, and their results are recorded in the
datasheet. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature, process
and passive ranges that the sign-off corners leave out (sweeps/crossings.toml). `make mismatch-step` runs the cmrr
searches and then the step bench with the chosen trims on each of the 20 mismatch samples (sweeps/mismatch.toml),
and lists the five samples of least rejection. `make model-thd` runs the model bench at tt and then the
transistors' THD at code 31 at the single-ended peak where the model reads 1% (sweeps/model_thd.toml). `make
noise-budget` splits the output noise at code 1, tt, into device groups from the noise bench's .noise
(sweeps/noise_budget.toml) and prints the table, in about a minute.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file, shared unit cells in units.spice, the top level onevra.spice |
| sizing/ | the device tables (Ic-Vbe of npn13G2, gm/ID of sg13_hv MOS) and the sizing scripts |
| layout/ | core_pair.py (gdstk), the kit's PCells one at a time (pcell.py), the simulated netlist (extracted.py) |
| benches/ | ngspice decks and the fixture they share |
| onevra/ | measurement code, the command benches (noise, dcgain, loops, cmrr, ftrim, model, logic, budget) and the review runs |
| model/ | onevra.va, the Verilog-A model of one half |
| signoff/ | the macro's configuration, the drawn core's configuration, the copied limits and the pending list |
| sweeps/ | configurations of the runs outside CI (crossings, mismatch step, model THD) and a listing script |
| rtl/ | the test-mode sequencer (seq.sv), its d_cosim wrapper and its Verilator and Icarus benches |
| flow/ | the sequencer's OpenROAD flow settings, constraints and the script that runs and reads it |
| tests/ | unit tests of the measurement, layout, logic and flow code, faults/ (planted patches) |
| doc/ | datasheet, design review, design failures |
