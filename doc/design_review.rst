Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and later by a
second reading of the plan against the specification. Each finding below names its failing case, how severe it
is, the fix or the reason for none, the run that covers it and that run's result on the current circuit. Runs
named by bench are the project's own benches in ``benches/`` and ``onevra/``. Every result is from one ``signoff
run`` in CI on a clean clone, of the revised macro with its drawn core extracted (Magic, capacitance only) and the
other blocks' schematic netlists with estimated wire loads, unless the entry names another run. Entries marked
*not run yet* belong to parts that are not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R1
     - Q_o with its emitter at vss makes the product of input and output currents constant, so the output is
       1.4 uA instead of 64 uA at code 16 and the gain moves by 60 dB over the codes.
     - high
     - Q_o has its base on V_BB and its emitter on the emitter node of Q_ef1, whose feedback sink carries I_g
       plus the output current.
     - dcgain bench: output bias over 4 uA times the code at every code; function and dcgain rows.
     - Output bias over the Q_i bias within 1.78% (tt), 0.67% (slow_cold) and 2.77% (fast_hot). function and
       dc_gain_change met.
   * - R2
     - The doubly terminated ladder has a DC gain of 1/2, so equal Q_i and Q_o read -6 dB.
     - high
     - Q_o has twice the units of Q_ef1 (32 against 16).
     - function bench at tt; dcgain bench at code 16.
     - -0.13 dB at tt (function); -0.24 to 0.05 dB over the corners.
   * - R3
     - A follower biased by a plain I_g sink is turned off by the emitter-driven terms that draw from its
       emitter.
     - high
     - Every follower has its collector current forced to I_g by a feedback sink on its emitter node.
     - dcgain bench prints the collector current of every follower of half p at code 16, the extracted core's
       units found by their nets; the step and fall benches print the output follower's through the edges (the
       extracted core's units carry no schematic names to probe there).
     - 3.726 to 3.772 uA against I_g of 3.75 uA (dcgain, tt); 3.08 to 3.11 uA (slow_cold) and 4.95 to 5.01 uA
       (fast_hot). The output follower through 6 to 28 and back: 3.67 to 3.79 uA (tt), 3.02 to 3.14 uA
       (slow_cold), 4.89 to 5.02 uA (fast_hot). The core's followers through the edges were last read on the
       schematic core: within 1.5% of each corner's I_g.
   * - R4
     - The model uses kT/q where the npn follows n kT/q, which puts the model 2 to 3% high in f3db.
     - medium
     - n V_t from the slope of ln Ic against Vbe of a unit npn at the corner.
     - model bench at fast_hot.
     - n V_t of a unit npn13G2 at I_tune / 16 reads 26.48 mV at tt, 23.99 mV at slow_cold (n = 1.019 against
       kT/q) and 31.90 mV at fast_hot; with it, the capacitances of the circuit and the term mirrors' gains the
       model's f3db lies 2.33, 2.24 and 2.10% below the transistors' (model bench, ``signoff sim``, extracted
       core). Met.
   * - R5
     - A 1 MOhm resistor to ground at the pin leaks 1.5 uA of the 4 uA bias at code 1.
     - medium
     - The source resistor is in series with 1 uF, and the bench fixture charges that capacitor to the pin level
       during start-up of a transient.
     - noise bench: Q_i collector current at its operating point, code 1.
     - 7.18 uA at tt, the unit of 4.08 uA plus the lift of 0.75 of it; the noise bench prints an output bias
       of 7.06 uA per half. With the lift of 1.0 the noise bench reads Q_i at 8.21 uA and an output bias of
       8.07 uA per half (tt, ``signoff sim``).
   * - R6
     - nmos cascodes with their gates referenced to vss saturate the core terms.
     - high
     - The cascode gate line vcol is a replica cascode on the 2 Vbe string less a PTAT drop, so the mirrored
       term collectors sit about 0.17 V below V_BB.
     - vce bench: least Vce and largest Vbc of every npn13G2 group at codes 1 and 31.
     - At 2.7 V with a full-scale 100 kHz tone: least Vce 0.39, 0.45 and 0.26 V and largest Vbc 0.30, 0.28 and
       0.36 V (tt, slow_cold, fast_hot). With a full-scale 1 MHz tone (fullscale bench) and the lift of 0.75 the
       mirrored terms reached a Vce of 0.041 V and a Vbc of 0.69 V at tt, and 0.014 V and 0.78 V at slow_cold;
       with the lift of 1.0 their least Vce is 0.32, 0.34 and 0.22 V (R21). Met.
   * - R7
     - Follower collectors on vdda give a Vce of about 2 V.
     - high
     - Each follower collector is fed by its own I_g source and sits at a gate-source voltage plus a Vbe above
       vss, near 1.5 V.
     - vce bench, vce_max row at 2.7 V.
     - 1.13 V (tt, the V_BB shunt of the reference), 1.25 V (slow_cold), 0.96 V (fast_hot), met.
   * - R8
     - With single-unit followers the half-to-half gain error is beyond the reach of a 5-bit bal trim.
     - high
     - 16 separate units in every loop term, follower and Q_i, 32 in Q_o; 6-bit bal and shape trims.
     - cmrr bench prints each sample's codes; an end code is a miss. It also prints each sample's passband gain
       at 100 kHz after its trims (project row trimmed_gain, -1 to 1 dB at codes 1, 16 and 31).
     - 20 samples at tt: bal codes 26 to 45, shape codes 21 to 41, no end code. Trimmed gain -0.84 dB (sample
       20, code 1) to +0.82 dB (sample 2, code 31), met.
   * - R9
     - A mismatch in one section 2 term leaves a band-edge error that no DC trim removes.
     - high
     - 6-bit shape trim on I_g of the section 2 follower of half p, searched with a common-mode tone at
       0.9 MHz.
     - a fixed case with 2.5 mV in series with the base of the section 2 term from section 3 in half p, trims
       searched; then cmrr at 20 samples.
     - Fixed case (``make review``, tt, on the circuit before the capacitor of the reference cell's diode node):
       bal 28, shape 37, 46.8 dB. cmrr at 20 samples: 35.6 to 46.4 dB, met.
   * - R10
     - A PTAT DAC unit leaves the step tone above the bias at slow_cold.
     - high
     - The DAC unit is temperature-flat (Vbe/R plus delta-Vbe/R).
     - step bench prints the least i_i+ at every corner; the crossings run outside CI (``make crossings``).
     - Least i_i+ 23.0 uA (tt), 18.8 uA (slow_cold), 28.1 uA (fast_hot), with the lift. At the crossings 27.9 uA
       (fast_hot_low), 19.5 uA (fast_hot_wcs) and 27.4 uA (slow_cold_bcs); the DAC unit reads 3.70 to 4.53 uA
       over slow_cold and the crossings (ptat_levels bench).
   * - R11
     - The test-mode walk counted as rising steps reads 30, not 31.
     - high
     - Count plateaus that each rise by 0.5 to 1.5 of the first step.
     - measurement tests on synthetic walks (done); testmode bench.
     - tests pass (full walk 31, stop at 30 reads 30, entry by a fall from 28 reads 31). testmode bench
       (``signoff sim``, sequencer in d_cosim, extracted core): 31 codes at tt, slow_cold and fast_hot, steps of
       19.4 to 19.6 uA a code at tt. Met.
   * - R12
     - Body effect on M_f puts X 0.3 V above the plan at slow_cold, code 31 peak.
     - medium
     - M_f in weak inversion, V_BB on 2 Vbe, DAC compliance 0.45 V.
     - vce bench at code 31 with peak I_bias prints the least headroom vdda - X of the DAC.
     - Least vdda - X 1.12 V (tt), 1.01 V (slow_cold) and 1.29 V (fast_hot) at 2.7 V. At 2.3 V (vce bench,
       ``signoff sim`` at slow_cold and fast_hot) 0.61 and 0.88 V, with the largest Vce 1.24 and 0.96 V. Met.
   * - R13
     - A tester-like trim search could exceed the CI time.
     - medium
     - bal by .op at codes 6 and 28 with a binary search, shape by AC, in one ngspice run per sample.
     - time of one cmrr sample at tt.
     - The bal search now runs from Python with one .op a code and trial, after one transient that walks the
       codes (the .op at a new code no longer converged from hints of another). One sample takes 195 to 288 s
       with the extracted core and eight running at once (132 to 176 s on the schematic core); the shape search
       leaves the hints of the shape legs' drains out, which the extracted core's .op needs. The testmode deck
       takes 226 to 244 CPU-s a corner (``signoff sim``, one at a time), under the 4 minutes a deck.
   * - R14
     - The planted fault "followers merged" moves no row.
     - medium
     - Plant section 2 made lossy by an I_tune leg instead.
     - the patch applied, function at every corner.
     - The fault lossy_section2 (an I_tune unit on the cap node of section 2, schematic and drawing, rebuilt by
       ``make layout``) reads -3.61, -3.45 and -3.70 dB at tt, slow_cold and fast_hot (function bench,
       ``signoff sim`` on the faulted copy, its own extracted core), so function_gain fails at every corner. It
       is a [[fault]] of the macro's configuration, caught in CI by function_gain at every corner (-3.45 to
       -3.70 dB).
   * - R15
     - Trimming the cell's resistor gives a top step of 7.9%.
     - medium
     - Linear current-mode trim after the cell, 18 fixed units plus 8, 4, 2 and 1, step 3.85% of code 8.
     - trim bench at every corner.
     - -30.7%, +26.9% and a largest step of 3.86% at all three corners, met.
   * - R16
     - Base currents into V_BB move the gain over the codes.
     - medium
     - V_BB buffered below 100 Ohm at 1 MHz.
     - dcgain bench at slow_cold.
     - 0.16 dB over codes 1 to 31 at slow_cold, met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - C1
     - The 600 kHz step tone drives the state of section 1 close to zero at code 6, because the internal states
       peak above the input at that frequency.
     - high
     - A lift output of the bias DAC into X, 0.75 times the bias (R17, R21).
     - step bench prints the least state of each section relative to its quiescent value
       (least_state_ratio, a project row with a floor of 0.1).
     - Least state 0.38 of quiescent (tt), 0.28 (slow_cold), 0.47 (fast_hot). Met.
   * - C2
     - A downward code step with a signal present can cut off both halves, and no bench steps down.
     - high
     - The DAC current falls at a fixed rate in the logarithm of the current (R18).
     - step bench steps 28 back to 6 under the tone (disturbance_down_pct, a project row at 5%).
     - Disturbance 1.9% (tt), 2.6% (slow_cold), 1.4% (fast_hot). From 31 to 1 under 1 uA per half (fall
       bench): 2.3, 3.2 and 1.8%. Met.
   * - C3
     - With every follower collector on the shared vcol rail, no node shows a follower's current, so the
       feedback sink has nothing to sense.
     - high
     - Each follower collector has its own I_g source and drives its own sink; vcol is only a cascode gate line.
     - dcgain bench prints every follower's collector current (R3); loops bench shows each follower loop's
       phase margin.
     - Follower currents within 0.7% of I_g at every corner (dcgain); the core's follower loops have margins of
       47.9 to 51.2 degrees over the corners, the least of any loop with the extracted core (loops). Fixed.

Review of the revisions
-----------------------

The first circuit missed the three rows of the code step. The revisions (fast loop devices, a lift output of the
bias DAC, shaped bias edges, smaller core capacitors, whole-macro start-up) were reviewed once more against the
specification, with the ideal ladder integrated where a figure was needed. Figures here are from single-bench
runs (``signoff sim``) or from the CI run of the revised schematic netlists with estimated wire loads, as each
entry says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R17
     - A lift term of its own in the core is weighed with the signal path by the bal search, which leaves a
       signal-gain error of about 1.5% sigma at lambda = 1/3.
     - high
     - The lift is a second output of the bias DAC into X, 3 uA a code per half beside the 4 uA of the bias, so
       it passes Q_i and t1a with the signal and bal trims both.
     - cmrr at 20 samples; a fixed case with 2.5 mV in series with the gate of the lift output of half p
       (``make review``).
     - cmrr (CI): 35.6 to 46.4 dB over the 20 samples. Fixed case (``make review``, tt, before the capacitor of
       the reference cell's diode node): bal 32, shape 32, 57.8 dB.
   * - R18
     - No bias edge that settles within 1 us keeps state 2 alive on the step from 31 to 1.
     - high
     - The DAC current moves at a fixed rate in the logarithm of the current from one slew-limited node shared by
       both halves: rises at 2.0 and falls at 1.46 e-folds per us at tt (dac_settle bench, trim 8), both
       following I_tune.
     - step bench (6 to 28 and back) and fall bench (31 to 1 under a 1 uA tone per half) at every corner, and at
       trims 5 and 11 (0.88 and 1.11 MHz at tt, ``make step-trims``).
     - CI: edges 6 to 28 of 0.81, 0.88 and 0.75 us, 28 to 6 of 1.12, 1.19 and 1.06 us, 31 to 1 of 2.42, 2.57
       and 2.31 us (tt, slow_cold, fast_hot); least state on 31 to 1 at least 0.76. At trim 5 the 31 to 1 edge
       took 3.18 us with the first fall rate of 1.3 e-folds per us (``make step-trims``), which led to the
       faster fall; the trim runs were not repeated after it.
   * - R19
     - A ring of dummy MIM units would fail the kit's MIM.gR, and the macro already held 99.5% of the chip's
       recommended MIM area.
     - high
     - I_tune, I_g and the core capacitors scaled to 3.75 uA and 3, 6 and 3 units of 7.5 pF; the V_BB snubber
       and two small reference capacitors moved to MOS gates; the DAC uses MOS capacitors only.
     - MIM area multiplied out from the subcircuits (``make sizing``); the drc item of the drawn core
       (signoff/core_pair.toml) and the MIM area that layout/core_pair.py prints.
     - 121,680 um2 for the macro, under 131,000. The drawn core holds 120,303 um2 of MIM in 24 units, with its
       dummies drawn without MIM; its drc item passes, MIM.gR and MIM.g included (CI).
   * - R20
     - The test-mode walk loses code 1 behind the slower fall.
     - high
     - The first walk code is held 48 cycles and the alternation codes 32.
     - testmode at slow_cold; the logic bench's dwell counts.
     - testmode at slow_cold (``signoff sim``): code 1 holds a plateau from 42.07 us to 48.32 us, the 28 to 1
       fall inside it, then 30 plateaus of 1.93 to 2.04 us rising 16.2 to 19.1 uA each; 31 codes. The logic
       bench checks all 39 dwells of three whole sequences (351 checks, no failure). Met.
   * - R21
     - A lift sized on the step tone misses full scale, and the output bias moves with lambda.
     - medium
     - lambda = 1.0 (second attempt; the first was 0.75): the lift mirrors are the size of the bias mirrors. The
       output bias is written as (1 + lambda) 4 uA times the code where it is checked.
     - fullscale bench: a full-scale 1 MHz tone at codes 31 and 1, least state and the mirrored terms' least
       Vce and largest Vbc (project row fullscale_headroom, least state at least 0.1).
     - With 0.75 (CI): least state 0.017 (tt), 0.006 (slow_cold) and 0.24 (fast_hot), always state 1 at code 1
       at its trough, where the mirrored term of section 1 saturates (Vce 0.014 V at slow_cold); the ladder
       alone gives 1 - 1.58 / (1 + lambda) = 0.097. With 1.0 (clean-clone CI of 1d4288c): 0.198 (tt), 0.158
       (slow_cold) and 0.337 (fast_hot), every other row still met; output noise 12.7 nA at tt against 11.3 nA
       (both to 3 MHz). 1.25 read 0.264 at slow_cold and was not taken then. With the benches at each
       corner's trim code (R38) the lift of 1.0 read 0.082 at slow_cold (trim 14, code 1), so the third value,
       1.25 (lift mirrors 260u/2u), was taken: 0.211 at slow_cold in a single-bench run. Clean-clone CI of
       500966d: 0.295 (tt), 0.211 (slow_cold) and 0.370 (fast_hot), output noise 14.2, 13.0 and 15.2 nA at the
       trimmed codes. Met.

Checked and held: the term mirrors were to have their pole above 150 MHz at the least current of code 6 under the
step tone. A plain mirror reaches 73 MHz at 1.9 uA and keeps its pair sigma near 3%; a standing current of 6 uA
put it at 169 MHz but cost up to 7 dB of CM rejection, and was dropped. The step rows are met without it (step
bench: 2.9, 3.0 and 2.3% at tt, slow_cold and fast_hot), so the pole aim is recorded as missed, not the rows.
Checked again on the extracted core: the mirror gates carry 17 to 20 fF of wiring and the mirrored term
collectors 39 to 42 fF (layout/extracted.py's netlist), and the step rows read 2.4, 2.9 and 1.8% (CI).

Review of the drawn core
------------------------

Held after the core was drawn, by reading the circuit as built, a clean-clone CI run and the plan for the model,
the sequencer and the planted faults. Figures are from single-bench runs (``signoff sim``) with the extracted
core unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R22
     - CI took 47.5 minutes and 344 CPU-minutes on 8 cores, past the 240 CPU-minutes that fit two hours on two
       cores, before the model, the sequencer and the faults.
     - high
     - Budget CI at 240 CPU-minutes; aim the logic fault at logic_bench alone; the transistors' THD at the
       model's 1% point is a make target outside CI; coarser step limits in the long settling transients.
     - the CPU time of each group of a clean-clone ``.ci/run``.
     - Clean-clone ``.ci/run`` with the model and both circuit faults, 8 cores: 60 minutes wall, 407
       CPU-minutes of user time. By group (CPU time of the processes in each run folder): the macro's spec 355
       minutes, its faults 31 (c2_units 20, lossy_section2 10), the drawn core's configuration 12, the build
       and unit tests 4. The model bench takes 17, the cmrr samples 126 and macro_startup's 24 runs 53. Not met:
       on two cores this run would take over two hours.
       With the sequencer, its logic and flow benches and the logic fault, on a later machine of 8 cores:
       clean-clone ``.ci/run`` of 2fb96fe in 36 minutes wall and 236.6 CPU-minutes of user time (1.4 of
       system), under the 240 by 3 minutes; the same run of 8b9fdc7, which changes only how the testmode
       post counts, took 39.7 minutes and 253.0 CPU-minutes, over the 240. By group in the first of the two
       (sampled CPU time of each run folder): the macro's spec 208 (cmrr 63,
       macro_startup 38, testmode 17, fullscale 11, dcgain 11, thd 9.5, ftrim 9.2, loops 9.0, model 7.9, the
       rest under 7 each, logic 0.3), its faults 15 (c2_units 9.6, lossy_section2 4.8, logic_walk 0.4), the
       flow 1.8, the drawn core's configuration 5.3, the build and unit tests 2. The same benches take less CPU
       with fewer processes at once (``signoff run --release`` of the macro alone: 174 CPU-minutes), so the
       figure moves with the machine's load by more than the margin. Not met reliably. chgtol is still 1e-16
       C.
       With the settling transients of the cmrr walk and the small-signal benches at a step limit of 50 ns
       instead of 10 ns and macro_startup at 100 ns instead of 20 and 50 ns (the cmrr walk 28% and two
       macro_startup runs 30% cheaper, figures moved by under 0.12 mV and 0.03 us): clean-clone ``.ci/run`` of
       1d4288c in 24.8 minutes wall and 156.1 CPU-minutes of user time (1.1 of system). By group (sampled, 9,085
       of its 9,366 s): the macro's spec 135 CPU-minutes (cmrr 39.8, macro_startup 14.5, testmode 12.9, dcgain
       9.6, model 8.2, the rest under 7 each), its faults 9.0, the drawn core's configuration 4.3, the flow 1.5,
       the build and unit tests 1.7. Benches that did not change took 30 to 40% less CPU than in the run of
       8b9fdc7 (thd 6.5 against 10.4, testmode 12.9 against 19.3), so most of the drop is the machine's load, not
       the step limits. Met in this run, with 84 CPU-minutes to spare. Both configurations read SIGNOFF PASS in
       it; the run then stopped on printing the empty pending list (grep found no row), which the Makefile now
       prints as none. The clean-clone run of 468c806 (green, the same figures), with ``make crossings`` and
       other simulations beside it on the same 8 cores, took 57.6 minutes wall and 225.8 CPU-minutes of user
       time, so the figure still moves with the machine's load by tens of CPU-minutes. A gradual start-up to bring chgtol back
       to its default was tried and taken out again (failures note on the default charge tolerance).
       With the trim search in seven benches (21 searches of about 45 CPU-seconds each) and macro_startup's
       eight cases in one command a corner: clean-clone ``.ci/run`` of 500966d in 31.8 minutes wall and 191.2
       CPU-minutes of user time (1.4 of system), nothing else running. By group (wall seconds of each run folder,
       whose runs use one thread each, so roughly their CPU time): the macro's spec 179 minutes (cmrr 47.3,
       macro_startup 17.6, testmode 14.0, dcgain 10.5, step 9.9, model 9.2, im3 8.3, fullscale 8.3, loops 8.3,
       function 7.8, noise 7.8, ftrim 7.7, thd 7.5, fall 5.9, vce 5.5, flow 2.1, the rest under 1 each), its
       faults 7.4 (c2_units 4.5, lossy_section2 2.7, logic_walk 0.2) and the drawn core's configuration 7.3;
       these add up to 194 minutes, a little over the user time, because the two configurations overlapped on
       the cores at first. Met, with 49 CPU-minutes to spare. The clean-clone run of 61707fa, which changes only
       how the model bench finds the term mirrors, gave the same figures row by row in 37.8 minutes wall and
       230.7 CPU-minutes, with nothing else running; benches that did not change took 25 to 35% longer (cmrr
       54.1, testmode 18.2, thd 9.9 minutes). The clean-clone run of 48c9e1d, whose circuit and benches are
       those of 61707fa but for macro_startup's Vce record, took 55.1 minutes wall and 366.1 CPU-minutes with
       nothing else running (that of e34cf5d 55.3 and 361.1): every group took 1.6 to 2.2 times its time in the
       run of 500966d (cmrr 98.6, macro_startup 34.4, testmode 26.0, thd 14.3 minutes), and the two thd cases
       at tt took 92 CPU-seconds each on the idle host (``signoff sim``) against 128 and 151 in that run. Not
       met in these runs: the figure moves with the host's speed and load by more than the margin.
   * - R23
     - The trim hides a C2 at half its units at tt and slow_cold, and passband_flatness never sees it, so a fault
       aimed elsewhere is not caught; a fault inside core_pair that patches only the schematic changes nothing
       that the benches simulate.
     - medium
     - The fault c2_units patches the schematic and the layout script alike and its build is ``make layout``;
       it is aimed at f3db_trimmed.
     - the fault in CI; ftrim at every corner on the faulted copy; the model bench on the faulted copy.
     - ftrim on the faulted copy (``signoff sim``): trim code 0 and 1.043 / 1.036 MHz at tt, code 3 and 1.006 /
       1.000 MHz at slow_cold, code 0 and 1.282 / 1.272 MHz at fast_hot (codes 1 / 31), so f3db_trimmed fails at
       fast_hot only; the peaking stays under 0.39 dB. DRC and LVS of the faulted drawing pass (372 devices). At
       trim code 8 the model reads 1.471 MHz against the transistors' 1.517 MHz at tt, code 1, against 0.976
       and 1.000 MHz without the fault. In CI the fault is caught by f3db_trimmed at fast_hot, 1.282 MHz.
   * - R24
     - A model that takes C from w times l is 10% off at slow_cold and fast_hot, where the kit scales cap_cmim per
       area, and the junctions on each node add 1 to 2%.
     - medium
     - Each state node's capacitance from an .ac of the macro at the corner, with the other states of its half
       held at AC ground.
     - model bench, every corner.
     - C_1 / C_2 / C_3 of half p at code 1: 22.80 / 46.54 / 23.05 pF at tt, 25.24 / 51.09 / 25.32 pF at
       slow_cold, 20.26 / 42.01 / 20.77 pF at fast_hot, against 22.5 / 45 / 22.5 pF from w and l. model_f3db
       is met at every corner (-2.33% worst).
   * - R25
     - Shot noise on the states alone reads the model's noise about 4 dB low, and the DAC's noise at one output
       reads it high, since the shared mirror cancels in the differential output.
     - medium
     - State densities from the core_pair devices' noise in each state node held at AC ground; the input
       density from the difference of the two DAC outputs and the input stage; an output density from the
       output stage; project row model_noise at 1 dB.
     - model bench, every corner.
     - Model 10.53, 10.10 and 10.78 nA against the transistors' 11.07, 10.63 and 11.34 nA at tt, slow_cold and
       fast_hot: 0.44, 0.45 and 0.44 dB. Both sweeps then ended at 2.818 MHz while the densities were formed over
       3 MHz. With the sweeps ending at 3 MHz and the lift of 1.0 (CI of 1d4288c): 12.48, 11.99 and 12.76 nA
       against 12.72, 12.24 and 13.01 nA, 0.17, 0.18 and 0.17 dB. Met.
   * - R26
     - The platform's fill cells hold decaps that are not clean after detailed routing.
     - medium
     - FILL_CELLS without decaps, CTS_CLUSTER_SIZE at most 8 and a hold margin.
     - flow bench, violations row.
     - flow bench (``signoff sim``): 0 routing, 0 DRC (the kit's deck with its extra rules, without the
       chip-level density rules) and 0 antenna violations; worst setup slack 8.82 ns, hold 0.150 ns. Met.
   * - R27
     - ``make sim``, the first command of the README, stops on a fresh clone, because the extracted core that
       every bench simulates is written only by ``make layout``.
     - low
     - Every make target that simulates depends on the extracted netlist, which ``make layout`` writes when it
       is missing or older than the layout script or the core's schematic.
     - ``make sim`` on a fresh clone.
     - On a fresh clone ``make sim`` ran ``make layout`` and then the function bench at tt, and printed the
       results table (-0.129 dB and 31.2 dB) in 6 minutes on 8 cores. Fixed.


Review of the plan for the whole macro drawn
--------------------------------------------

Held when the specification stood whole, by reading the plan for drawing every block against the circuit, the
benches and the CI figures as built. Entries of parts not built yet are marked *not run yet*; their runs belong to
the step that builds the part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R28
     - Once the input and output stages are drawn, their devices carry no schematic names: the step and fall
       decks, the noise and dcgain benches and the loop probes stop, and the model's output-stage noise group
       sums nothing without an error, which drops 43.6% of the noise power and fails model_noise.
     - high
     - Every bench and command finds the devices that it probes or sums by their nets in the simulated netlist
       (onevra/netlist.py): Q_i of each half from the DAC output, V_BB and its emitter net, Q_o and Q_ef1 from the
       pin outp, each loop break as the feedback npn on its emitter net, the noise groups as the devices that
       reach Q_i or Q_o through nets other than the supply, bias and logic lines, and every npn13G2 for the Vce
       figures. A group checks its unit count and fails when it matches nothing. The simulated copy of every
       drawn block comes with the pairs.
     - 16 unit tests of the finders on a hierarchical and a Magic-style flat netlist, with empty and short
       groups; loops, vce, fullscale, noise, dcgain, model and the noise budget at tt before and after; the
       whole CI.
     - Before and after at tt (``signoff sim``, lift 1.0, trim 8): the loop margins agree to every printed
       digit, vce 1.137 V on the reference's q_2 both times (424 npn13G2 read), fullscale 0.196, noise
       12.72 nA, model noise 0.164 dB, and the noise budget's groups are the same. In the clean-clone CI of
       500966d every bench reads its devices by their nets and every row is met. The simulated copies of the
       pairs: *not run yet*.
   * - R29
     - Drawing every block takes CI past 240 CPU-minutes: Magic writes every finger as its own device.
     - high
     - Simulated copies that merge MOS fingers sharing all four nets, w and l into one instance with m; block
       rows that settle once a corner; each fault's build redraws only its own block.
     - the power bench's CPU per simulated us with every drawn block extracted; CI's CPU time by group.
     - *not run yet* (only the core is drawn). CI with the core drawn: 191.2 CPU-minutes (R22).
   * - R30
     - The trimmed gain will miss on a redraw: bal leaves half n's own gain error, about 0.4 dB sigma, and each
       drawn block reshuffles the draws.
     - high
     - Find the device groups that set a half's gain and enlarge them until the trimmed gain's sigma is about
       0.28 dB, before the pairs are drawn.
     - cmrr with mismatch on one group at a time, outside CI.
     - *not run yet*. In the clean-clone CI of 500966d the trimmed gain reads -0.84 to +0.86 dB over the 20
       samples (the lift mirrors grew, which changes their draws' spread).
   * - R31
     - The straps between blocks are not simulated, though the fall moved from 1.5 to 4.7% with a 27 to 38 fF
       half-to-half difference on the states.
     - medium
     - Estimated loads on the nets between blocks in spice/onevra.spice, equal in both halves: 0.5 pF on each of
       vbb, vcol, vtp, vtpc and vbn, 50 fF on idac and zero_h, 40 fF on each of xp, xn, vep, ven, v3p and v3n,
       20 fF on each level shifter output. The pairs on the core's centre line with mirror-image straps, and step
       and fall on the assembled extraction, come with the assembly.
     - step and fall at every corner in CI; ftrim before and after the loads.
     - ftrim at tt moved from 0.9982 to 0.9981 MHz (code 1) and from 0.9911 to 0.9908 MHz (code 31) with the
       loads. Step and fall at slow_cold, trim 8, lift 1.0: 3.05 and 3.08% with the loads against 3.04 and
       3.11% in the CI of f16a872 without them.
       Clean-clone CI of 500966d (each corner's trim, lift 1.25): step 2.50, 2.11 and 2.49%, fall 2.37, 2.54 and
       2.46% at tt, slow_cold and fast_hot. Met. The assembly: *not run yet*.
   * - R32
     - The envelope release cycles at low codes.
     - medium
     - Taken into the envelope mode's own plan and review (R33 to R37).
     - env_threshold bench.
     - *not run yet*.

Review of the envelope mode's plan
----------------------------------

Held on the plan of the envelope mode. None of it is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R33
     - The release threshold cannot come from a mirror of code - 1 alone, and as a difference it is sensitive
       to the replica.
     - high
     - The comparator takes the rest copy less the replica against binary thresholds, with a 3-bit trim of the
       rest copy set after reset by successive approximation with zero asserted.
     - env_threshold at codes 1, 2, 8 and 31 and over the 20 mismatch samples.
     - *not run yet*.
   * - R34
     - A 20-fold attack clips, so the disturbance row fails on it.
     - high
     - The 20-fold rise is judged by its settling against a run that holds the final code; the 5% row applies to
       one doubling from 0.7 to 1.1 of the bias and to one release.
     - envelope bench.
     - *not run yet*.
   * - R35
     - At fast_hot the code moves inside the steady window.
     - high
     - The tone's amplitude comes from each corner's DAC unit, mid-band for the final code.
     - envelope bench.
     - *not run yet*.
   * - R36
     - A hold-off on the synchroniser's output lets the attack double twice.
     - medium
     - The attack threshold follows the commanded code through a binary mirror; the hold-off only flushes the
       synchroniser (3 cycles).
     - logic bench at 12 MHz.
     - *not run yet*.
   * - R37
     - A 60 us whole-macro run cannot show the release chain, and a long enough one breaks CI.
     - medium
     - The whole-macro run checks one release step; the chain, the restarts and the floor are the logic
       bench's.
     - envelope and logic benches.
     - *not run yet*.

Found while measuring the built design
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run
     - Result
   * - R38
     - The rows are read at the untrimmed code 8, not at the part's trim: the ftrim search picks code 14 at
       slow_cold and code 3 at fast_hot, which moves I_tune and I_g by +23% and -19%.
     - medium
     - loops, noise, step, fall, fullscale, im3 and macro_startup search the trim inside the bench as ftrim
       does, in a few AC sweeps at 27 C and 2.5 V (code 8, the code it predicts and its neighbours, until the
       closest code has both neighbours measured). vce, thd and dcgain keep code 8, where a recorded run a
       corner shows their figures moving by under a tenth of their margins. The two rows that the trim moved
       out or to their edge were mended: the lift to 1.25 of the bias (R21) and the slew capacitors from 31.6u
       to 30u square.
     - unit tests of the short search on the full searches of three corners; a run of every trim-dependent
       bench at code 8 and at the trimmed code at slow_cold and fast_hot (``signoff sim`` with the trim set,
       lift 1.0); the whole CI.
     - Code 8 against the trimmed code at slow_cold / fast_hot: vce_max 1.2546 / 1.2545 V and 0.968 / 0.960 V
       (a tenth of the margin 0.0145 V), thd at most 0.0058 / 0.0046% and 0.0101 / 0.0121% (0.099%),
       dc_gain_change 0.186 / 0.189 dB and 0.086 / 0.069 dB (0.081 dB), so these keep code 8; sim3 60.8 /
       63.4 dB and 70.0 / 65.1 dB (2.08 dB), macro_startup 11.70 / 10.96 us with one case moving 1.23 us
       (0.83 us), step 3.05 / 2.20% and 1.84 / 2.43%, fall 3.08 / 2.26% and 1.61 / 2.19%, fullscale 0.156 /
       0.082 (unmet) and 0.336 / 0.287, bias settling 0.75 / 1.00 us at fast_hot, so these search. In the
       clean-clone CI of 500966d all 21 searches chose 8, 14 and 3 at tt, slow_cold and fast_hot, the codes of
       ftrim's full search, in 3 sweeps at tt and 4 at slow_cold and fast_hot; every row is met (step 6 to 28 settles in 0.89 us at fast_hot,
       fullscale 0.211 at slow_cold, least loop margin 47.7 degrees at slow_cold).
   * - R39
     - After a 1 us ramp, follower and Q_ef1 collectors sit at vdda.
     - high
     - Clamps tried five ways.
     - macro_startup vce_max_v.
     - Unmet: 2.68 V at fast_hot; pending.
   * - R40
     - The documents named the peaking row flatness, gave the bal and shape steps as a uniform 1%, and left out
       the S/IM3 tone level.
     - low
     - Row renamed; steps and tone level stated.
     - None; documents only.
     - No run.
   * - R41
     - The 65.6 um long trim source of code 32 had n+ active more than 20 um from a substrate tie (LU.b).
     - medium
     - A substrate tie strip along each nmos row.
     - A KLayout region measure of each part on the GDS of bdc1fc8, run once; the drc check of the drawn core's
       configuration on bdc1fc8.
     - No part beyond 20 um; no drc violation.
