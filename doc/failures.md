# Design failures

Each entry is a failure met while designing Onevra, with its cause and its fix.

## Unit current source with no headroom

The first unit source for I_tune and I_g was an sg13_hv_pmos of 10u/20u. At 5 uA it needs a source-gate voltage
of about 1.8 V, so with its cascode it left under 1 V for the cap nodes at 2.3 V. The unit is now 30u/6u (180 um2,
about 0.9 V source-gate voltage at 5 uA, 0.25% current sigma), with a 30u/1u cascode.

## Lossless section stuck after power-up

In a transient from zero, the cap node of section 2 stayed near 0 V for good. Section 2 has no loss current, and
both of its terms are off while its cap node sits below their emitters, so nothing charges it. The other sections
then sat at the wrong levels and the outputs carried 17 mA. Each cap node now has a small start-up clamp, an
sg13_hv_nmos of 0.5u/4u from vdda with its gate on vcol, which lifts the node close to V_BB at power-up and is
off by more than 0.1 V in operation (about 2.5 nA of leakage at code 16, tt).

## Operating point of the whole macro

ngspice finds no operating point for the whole macro from its default start: gmin stepping, source stepping and
its transient operating point all fail. The chains of exponential junctions behind current-source nodes start too
far from the solution. A hint of the main node voltages (.nodeset) makes it converge in about a second for one
half at one code. Benches that need an operating point start from the end of a short transient instead.

## Bias leaking out of the pins in transients

A transient started from zero begins with the 1 uF coupling capacitors of the pin sources empty, so about 1.5 uA
flowed out of each pin through the 1 MOhm resistor for the whole run. At code 1 the outputs read 2.55 uA instead
of 4 uA. The bench fixture now charges those capacitors to the pin level during the first 12 us, as they would be
long after power-up.

## Negative-term collectors saturate at full-scale input

With a single-ended peak equal to the bias at code 1, the states come close to zero at the troughs and the cap
nodes rise by up to 0.25 V. The collectors of the mirrored terms sit at vcol less one gate-source voltage, near
1.1 V, so those terms saturate (Vce down to 7 mV, Vbc up to 0.86 V, vce bench, tt, 2.7 V, schematic). Widening
their cascodes to 20u/1u did not remove it. This is open: the cure is to keep the states away from zero (bias-only
terms that lift every state, equal in both halves) or to let the cascode level follow the cap node.

## Pin switch limiting the outflow at code 31

At code 31 with a peak of half the bias, Q_i's current stopped falling once about 49 uA left X through the pin,
which gave 4.8% THD (thd bench, tt, schematic, with an ideal reference). The pass switch of the zero function, an
sg13_hv_pmos of 4u/0.45u, saturated, the pin fell to -0.6 V and the tie nmos and its junction then fed the source
from vss. The pass switch is now 20u/0.45u, which stays in triode with a 0.2 V drop at 250 uA, and Q_i follows the
input down to 62 uA.

## Follower loops with too little phase margin

The feedback loops that force each follower to I_g first had their unity gain near 95 MHz, where the emitter and
sink nodes add their poles, and only 33 to 35 degrees of margin (22 degrees for the output follower at code 1;
loops bench, tt, schematic, ideal reference). A MOS capacitor from each collector node to vss now sets a dominant
pole: about 1.9 pF in the core followers and 3.7 pF in the output follower, whose emitter also carries Q_o. The
loops now cross near 13 and 6 MHz with 78 to 85 degrees.
Those loops then lagged the term currents through the code step, so their capacitors were cut to 0.3 pF in the
core followers and 0.57 pF in the output follower, and the input loop's capacitor across m_f to 0.25 pF, which
also added 5 degrees at code 1. The followers now cross near 36 MHz and the output near 23 MHz, with 52.7 degrees
the least margin (loops bench, tt, slow_cold and fast_hot, schematic).

## Start-up stuck with the real reference

With the reference block in place of ideal bias lines, the macro powered up into a stuck state drawing 2.6 mA,
with 4.4 mA in each output (power bench, tt, schematic). While the cap nodes are still low, the output follower's
loop pulls Q_o's emitter to ground, the base current of Q_o overloads the V_BB buffer, V_BB falls to 0.86 V, and
vcol, which was derived from V_BB, falls with it, so the start-up clamps could not lift the cap nodes. vcol now
hangs on the unbuffered 2 Vbe string of the reference, which fed 1 uA more for it, and the macro starts in about
12 us.

## Shape trim out of range

With bal and shape sinks whose least bit was 0.75% of I_g (0.3u/32u up to 9.6u/32u), the shape search of one
mismatch sample ended at code 0 and that sample gave 23.1 dB (cmrr bench, tt, sample 12, schematic). The narrow
least bit also carries less than its share, so the step from code 31 to 32 was about three ordinary steps. The
sink widths are now 4/3 larger (0.4u to 12.8u, a least bit of 1% and a range of about +-32%), and the trimmed
followers' I_g sources are 1.32 units. All 20 samples then meet the row, 32.3 to 48.3 dB, with shape codes 2 to 41.
A version with every bit built of one long unit (1u/80u, m = 1 to 32) was tried first and was much worse (8 of 20
samples under 30 dB, the shape search stuck near code 32); why was not found, and it was not kept. The uneven step
at code 32 is still there.

## Step disturbance

The step from code 6 to 28 under the 600 kHz tone disturbs the differential output by 20 to 23% of its peak
(step bench, all corners, schematic), against 5%. The deviation lasts about 0.5 us and sits on the fast rise of
the bias (the DAC moves about 100 uA in 0.3 us and overshoots briefly while its bits change). Halving the tone
leaves the relative figure unchanged. The first suspect was the output follower's loop, whose sink must pick up
the rising output current while Q_ef1 stays at I_g. This is open.
Three runs narrowed it down (step bench, tt, schematic): an output follower loop about four times faster gave
26%, faster core follower loops 21.6%, and an ideal V_BB 22.9%, so none of these is the cause. Clipping is not
the cause either: with a 10 uA tone the state of section 1 stays above 0.45 of its quiescent value before the step
(from the small-signal state gain at 600 kHz, 1.33 times its DC value at code 6, where the ladder gives 1.20), and
the relative disturbance is still 23%. With the full 20 uA tone the state of section 1 does reach zero at code 6,
as the second review foresaw, which is a separate miss (state_headroom). What makes the fast bias rise show in the
differential output is not known yet.
The cause was found later in the term mirrors, as the entry "Slow term mirrors inside the leapfrog loops" describes.

## Reference start-up slowed by the cell's gate load

With the reference scaled to 3.75 uA the startup bench read 17.2 us at tt and 18.5 us at slow_cold, against 14.5
and 15.6 us at 5 uA. After the supply ramp the whole cell settled with one time constant of about 1.6 us, seen
alike on g, vn, vtpc and I_tune. The cell's pmos gate g carries 113 units of 2u/10u, about 2,300 um2 of gate, and
is driven by a diode at 0.94 uA. The 12 uA top source of the V_BB buffer made 64 of those units, and it is now 16
devices of 4u/5u with the same W/L and a quarter of the gate area. The bench then reads 13.9 us at tt, 15.0 us at
slow_cold and 12.8 us at fast_hot (startup bench, schematic).

## Reference running away while vddd is down

The replica switch under the sink diode of the trim array was driven from vddd, like the trim switches. With vdda
up and vddd still down the diode had no path, vn rose toward vdda and every mirror on vn ran at full current. The
macro drew 1.1 mA at tt, 0.47 mA at slow_cold and 2.05 mA at fast_hot before vddd arrived, and at fast_hot the run
stopped on a time step too small at 114 us with 8 mA in each output (macro_startup, code 1, 100 us ramp, vddd after
vdda, schematic). The replica switch is now driven from vdda and is 1u/1.6u, so that its drop stays within
0.35 mV of that of the 1u/0.5u trim switches on vddd at every corner. I_tune at code 8 moved by +0.2% at tt, -0.1%
at slow_cold and +0.4% at fast_hot, and r1 was retuned for 3.75 uA at tt. The fast_hot case then settles in 5.7 us
(3.5 us with the change below).

## Time step too small while vddd rises

With the replica switch on vdda but the fixed trim units still switched from vddd, the runs of macro_startup with
vddd rising after a 100 us vdda ramp stopped on a time step too small at 102.5 us (tt, codes 1 and 31), just as
vddd passed about 0.6 V. Until then every trim switch was off, so vtp sat at vdda, all unit sources were off and
their inner nodes floated; at that moment the trim switches closed and the six level shifter latches flipped
together. A finer step limit (30 ns, or a 5 ns print step) stopped at the same time. `rshunt=1e12` and
`gmin=1e-13` each passed the tt case, but rshunt then failed at slow_cold (code 1, vddd after), and gmin=1e-13
failed two other slow_cold runs at the cell's xq1 (mid-ramp and after a dip), so neither was kept. The switch of
the 18 fixed units is now driven from vdda too, 1u/1.6u like the replica, so the reference runs at 18/26 of I_tune
before vddd and only the trim bits switch when it arrives. With the kit's default options every case of the
three corners then runs to the end.

## High-current phase at power-up

From a 1 us vdda ramp the outputs pass through a phase of 2.8 mA (slow_cold) to 4.8 mA (tt) each, lasting about
10 us, before the macro settles (macro_startup, code 1, schematic). While cap node 2 of each core is still low, the
follower sinks pull the emitter nodes to ground, the output follower pulls Q_o's emitter to ground, and Q_o runs at
beta times the base current that the V_BB buffer can source, with V_BB held near 0.87 V. Node 2 is lifted only by
its start-up clamp, about 3 uA into 60 pF. Once its follower turns on, all cap nodes and V_BB rise together at about
0.09 V/us, the rate at which I_tune and the clamps charge the core capacitors. V_BB cannot lead them, because any
lead raises Q_o's base current. With I_tune at 3.75 uA and the core capacitors still sized for 5 uA (30, 60 and
30 pF), the slow_cold cases from a 1 us ramp settle in 20.45 us at code 1 and 18.76 us at code 31, so
macro_startup misses at slow_cold by 0.45 us. On a copy with the core capacitors cut to 3, 6 and 3 units, as for
the core at 3.75 uA, the slow_cold cases read 16.5 us (code 1) and 15.5 us (code 31) and the tt case at code 1
14.7 us (vddd first).

Two changes in the reference did not help. vcol forced to its final value from the start of the ramp (a behavioural
source on a throwaway copy, tt, code 1) stretched the settling to 47 us, with V_BB stuck between 0.66 and 0.77 V.
A 5 pF snubber, which lets V_BB slew faster, gave 11 to 14% overshoot on the load step of ptat_levels. The phase
is set in the core, by the clamp of the lossless node and by the output follower's sink while v3 is low.

## A second operating point

At slow_cold and code 1, a .op started from hints taken at code 16 fails, and ngspice's fallback lands on a state
with 16 mA in each output, while a transient from zero settles normally to 3.8 uA. Every bench reaches its
operating point from a transient at its own code, so this state is not reached there.

No transient found so far reaches it. With the macro settled, vdda was taken from its corner value to 1.0 V in
1 us, held there for 5 us and brought back in 1 us (macro_startup with dip=1, 1 us ramp, vddd first):

| Corner | Code | Back within 2% of the values before the dip | Peak output current | Output above 1 mA |
|---|---|---|---|---|
| slow_cold | 1 | 14.4 us | 7.8 mA | 6.4 us |
| slow_cold | 31 | 12.9 us | 7.8 mA | 6.8 us |
| tt | 1 | 11.1 us | 10.7 mA | 4.9 us |
| tt | 31 | 10.4 us | 10.5 mA | 5.1 us |

On the way back the outputs pass through the high-current phase described above and leave it within 7 us. A
shallower dip to 1.6 V at slow_cold, where the reference keeps running, returns in 6.9 us (code 1) and 6.4 us
(code 31) with outputs of at most 2.2 mA on the way. The runs are made with `signoff sim signoff/onevra.toml
macro_startup --corner slow_cold --at dip=1 --at code=1,31 --at ramp=1u --at vddd_first=1`, adding
`--at dip_level=1.6` for the shallow dip. The state found by the .op is therefore taken to be a solution that the
circuit leaves on its own in every transient run so far (the high-current phase above, held still only by the
solver), but no .op of it has been analysed, so this is not proven.

## Bias DAC edge kicked by the comparator's well

In the first cut of the slew-limited DAC, each code edge put a step of 10 to 12% on the output current before
the slewing began (+10% on 6 to 28, -12% on 28 to 6, dac_settle bench, tt, schematic, trim code 2), although the
slew node had not moved. The base line vb had jumped by up to 7 mV. The first gain stage's pmos pair had its
bulk on its common source, so the step of the target Vbe went through the gate-bulk capacitance of one device
(large in weak inversion) into the shared source and out through the other device onto vb. With the pair's bulk
on vdda the step fell to 5%, a 5 pF pmos capacitor on the target node cut the switch charge that reached it, and
a smaller pair (20u/2u) with twice the follower current brought it under 1.5%.

## Target array a few percent high

With 1 uA target branches of 3u/1.5u mirrored from the 4 uA stack of 12u/1.5u, the output stood 4.7% above
7 uA per code (dac_settle bench, tt). The stack mirror runs at 0.17 V Vsd, close to triode, so the stack's
single 1u switch replica at four times the branch current left the branch mirrors a few tens of mV more Vsd, and
the narrow branch devices differ from the wide one by their edges. The stack is now four branch units in
parallel (mirror, switch and cascode), and the level is 1.3% high, which is the reference's own unit (4.05 uA).

## Slow term mirrors inside the leapfrog loops

With I_tune at 3.75 uA the step disturbance read 29.5% (step bench, tt, schematic), 29.2% with the tone cut to
11.4 uA to stand in for the headroom of a lift, and the output peaked at 44.6 uA at 600 kHz where the ladder gives
39 uA. The pmos mirrors of 30u/6u that push the feedback terms into cap nodes 1 and 2 carry as little as 1.9 uA at
code 6 under the tone. A block run of one mirror with its cascode and the 16-unit term collector at 1.5 uA gave a
-3 dB frequency of 2.9 MHz and 12 degrees of lag at 600 kHz (tt), so the mirrors sat inside both leapfrog loops
as a real pole. The mirrors are now 10u/0.65u with a 10u/1u cascode, whose path reaches 73 MHz at 1.9 uA
(sizing/core.py, every corner), and the step reads 3.0% (step bench, tt, schematic, with the faster follower
loops below).

A plain mirror can't reach 150 MHz at 1.9 uA and also keep its pair sigma near 2%, because the gate area that
matching needs loads its gm, and the cascode node carries the collector capacitance of 16 units. A standing
current of 6 uA through each mirror, taken off the cap node again by a matched vbn sink, put the path at 169 MHz
and the step at 2.5%, but the mirror's pair mismatch then acts on the standing current as well, and shifts the
loss of sections 1 and 2 by about 4% sigma. The cmrr bench read 29.5, 26.5 and 23.2 dB on samples 4, 8 and 9
(tt, schematic), and 40.2, 36.8 and 34.1 dB on the same samples with the standing current cut to about 0.1 uA.
With 2 uA, sample 9 still read 28.7 dB. The standing current was dropped.

## dcgain start-up failing with the scaled reference

With the reference scaled to 3.75 uA (cell resistor 229.1u, DAC unit sink m = 11) and the core of this revision
(short term mirrors, faster follower loops), the dcgain bench stopped near 12 us with a timestep too small in the
reference's unit diode (dcgain bench, tt, schematic). Its transient starts from zero at code 1 with a 50 ns step
limit. A copy of that start-up shows the macro passing through the stuck state described above (2.4 to 3.5 mA
from vdda, V_BB near 0.85 V, the term collector k1 near 0 V) while the start-up clamp lifts cap node 2, and the
failure falls where the macro leaves that state. The first core with the 30u/6u mirrors passes through the same
state, leaves it near 12.5 us and runs the bench to the end (0.032 dB), and so does the new core with the unscaled
reference (0.041 dB, with a standing current in the mirrors). The benches with a 10 ns step limit (loops, noise,
step) start normally. This is open: the stuck state itself is the cause to remove.

## Slow start of the shaped bias

With the slew-limited DAC in place, the macro at slow_cold was still starting up when the step bench stepped the
code at 20 us, and the step read 69% with a least state of 2e-9 (step bench, slow_cold, schematic). The DAC's
slew node starts at 0 V and climbs on I_up alone, about 55 mV/us, so it needs over 20 us to reach the code 1
level near 1.35 V (DAC block from zero, code 6: 16.4 us at tt and 21.1 us at slow_cold to within 2%). A weak
follower from vcol (10u/1u) now charges the node to just under the code 1 level while the reference starts, and
the DAC settles 6.2 to 7.7 us after the start of a 2 us supply ramp at codes 1, 6 and 31 at the three corners,
with under 1.3 nA through the clamp in operation. A 20u/2u or 40u/1u clamp made the slow_cold transient stop on a
time step too small in the reference just after the ramp, so the narrow one was kept. The step bench at slow_cold
then reads 3.0% with a least state of 0.29.

## Operating points of the cmrr bench at new codes

The cmrr bench searched bal with an .op at codes 6 and 28 in one ngspice run, from hints taken at code 16. With
the revised circuit every .op at another code failed gmin and source stepping (cmrr bench, tt, two samples), and
so did each throwaway copy that kept the first circuit's DAC, reference or core in place of the new one, so no
single block was the cause. A shunt of 100 GOhm on every node let a one-code step converge but not a step from 16
to 6. The bench now takes its hints at every code it uses (16, 6, 28, 1 and 31) from one transient that walks
through them, and runs the bal search from Python with one .op a code and trial, each from the hints of its own
code. A sample takes about 145 s with two running at once.

## The 31 to 1 fall at a low trim

With the falls at about 1.3 e-folds per us, the edge from code 31 to 1 took 3.18 us at the trim for 0.88 MHz (trim
5, fall bench, tt, schematic), because the edge rates follow I_tune. The steering tail was widened from 0.387 to
0.412 of a unit, which puts the fall at 1.46 e-folds per us at tt (dac_settle bench, trim 8), and the edge at
2.42 us at tt and 2.57 us at slow_cold.

## Start-up transients stopping on a time step too small

Several whole-macro transients stopped on a time step too small in an npn13G2 of the reference (xq1, xq2 or xqa)
0.5 to 1.3 us after the end of the 2 us supply ramp, while the start-up injector lets go and every unit source
turns on at once (function at slow_cold, vce at tt, thd at fast_hot and at tt, code 31, fullscale at slow_cold,
each in one run or another; schematic). Which run stops moves with small changes anywhere in the macro. Tried
on the stopped decks, cut to their first 8 us: gmin of 1e-11 instead of 1e-12 passed some and not others and is
kept in the configuration; itl4 of 50 or 100 changed nothing; a 1 pF capacitor on the cell's diode node b or a
0.5 pF MOS capacitor on the start-up node s each passed the three decks tried; a pmos capacitor on the cell gate
g or a longer injector did not. The 1 pF capacitor on b is in the reference. The CI run after it still stopped
in one run (thd, tt, code 31, at 2.7 us), which stands in the pending list, and in the two slow_cold runs of
macro_startup with vddd rising after a 100 us ramp. A weaker DAC start-up clamp (2u/4u) passed the thd run but
stopped two others. A 10u/10u MOS capacitor on the start-up node s as well passed twelve stopped or nearby decks cut to
8 us, but the whole run with it stopped in five other runs (ftrim and loops at slow_cold, three macro_startup
runs) and slowed the reference start-up to 18.1 us at slow_cold, so it was taken out again. The cause is not
found; the next step is to make the release of the start-up injector and the fall of vtp gradual by design, so
that the unit sources do not all turn on within a few ns.

The crossings run outside CI stopped the same way in the vce bench at code 31 (fast_hot_wcs and slow_cold_bcs,
2.5 and 3.2 us, in xq1). On a copy of the fast_hot_wcs deck cut to 2.6 us the node voltages near the stop are
smooth (b at 0.64 V, vtp falling at about 1.9 V/us while the unit sources turn on), and every small change of the
step control let it pass: a maximum step of 1 ns instead of 20 ns, trtol 20, abstol 1e-13, vntol 1e-5 or chgtol
1e-16, while itl4 of 40 did not. So the stop comes from the step control and not from the circuit. The default
charge tolerance (chgtol, 1e-14 C) is several times the junction charge of a unit npn13G2 (1 to 2 fC), so the
truncation error of the reference's small devices likely never limits the step, which grows to 10 to 20 ns while
the sources turn on. With chgtol at 1e-16 C in the configuration, every run that had stopped ran through on
the same netlist: thd at tt, code 31 (0.0014%), the eight macro_startup runs at slow_cold (11.5 us worst) and
vce at the two crossings (0.99 and 1.20 V), each run with `signoff sim` on a copy.

## Drawn core: floating dummy plates made the extracted runs ten times slower

The first clean drawing of core_pair left the Metal5 and TopMetal1 dummy plates of the capacitor ring floating.
Magic gave each piece a net of its own, tied to ground through 1e15 Ohm, and 674 of the 1361 extracted
capacitors touched such a net. The step bench at tt with the extracted core had not finished after 15 minutes,
where the schematic took 71 s (`signoff sim`, tt). Runs by hand on copies of its deck: without the extracted
capacitors it took 2 min 11 s, with the self-heating of the extracted npn13G2 (the extraction carries no
selft=0) 2 min 37 s, and with the floating capacitors and selft=0 it had not finished after 8 minutes, so the
floating nets and not the self-heating held it back. Fix: every dummy strip is tied to vss, its TopMetal1 to its
Metal5 by TopVia1s and its Metal5 to the bottom plates by bridges; the extraction then has no floating net.

## Drawn core: step disturbance up from 2.8 to 4.1% with the first wiring

With the first wiring (every trunk at the block's side, 0.6 um apart, channel tracks 0.6 um apart) the step
bench at tt read 4.14% for the step from 6 to 28 and 2.75% back, against 2.75% and 1.28% on the schematic
(step bench, tt, extracted and schematic, runs by hand at chgtol 1e-14, which moved the schematic figures by less
than 0.001 points). The extraction had put 200 to 300 fF on each follower collector, 150 to 200 fF on each
mirror gate and about 100 fF on each mirrored term's collector, much of it coupling between neighbouring trunks
(107 fF from the mirror gate of section 1 to that of section 2). Removing one group's extracted capacitance at a
time on a copy of the deck gave, for the step up: follower collectors 3.31%, mirror gates 3.48%, mirrored term
collectors 3.67%, states 3.77%, follower sink bases 3.89% and emitters 4.12%. So the loads of the high-impedance
nodes of the term mirrors and followers, not the states, made most of it. Fix: each trunk is placed near the
middle of its net's stubs and 2 um from any trunk it runs beside, channel tracks are 1.2 um apart, and the rows
are ordered so that the mirror's nmos row sits beside its pmos row and the follower rows beside their MOS rows.
The follower collectors then carry 70 to 110 fF, the mirror gates 18 fF and the mirrored terms 39 fF, and the step
bench at tt reads 2.80% and 1.70% (`signoff sim`, tt, extracted); in CI, after the changes below, 2.44% and 1.88%.

## Drawn core: first DRC runs

The first drawing passed LVS (378 devices) and failed six rules of the kit's deck, each mended in the script:
the well of a pmos row enclosed its ties by less than 0.62 um inside the thick oxide (NW.e1) and the thick oxide
extended less than 0.27 um past the ties (TGO.a), so both now reach 1 um past each row; pmos devices 40 to 53
um wide had p+ active more than 20 um from a well tie (LU.a), so each pmos row carries a well tie along the top
of each half; the dummy plates and a single Metal5 sheet under the array were wider than 30 um without slits
(Slt.c), so the dummies are three strips and the bottom plates are joined by 10 um bridges; and the two halves'
first ties at the centre of a pmos row kept their buried layer less than 1.5 um apart (NBL.b), so the halves are
3 um apart there. Later, TopVia1s and track ends off the 5 nm grid, a short track under 0.144 um2 (M3.d) and the
notch between a 0.29 um via pad and a 0.26 um track (M3.b) made every shape snap to the grid, tracks at least
0.6 um long and wires as wide as the pads.

## Drawn core: n+ active more than 20 um from a substrate tie

The trim source of code 32 in follower 2's trim sink (w=12.8u, l=32u, two fingers of 32 um) is 65.6 um of n+
active in one PCell, and its nmos row tied the substrate only beside each device, so the middle 28 um of it lay
more than 20 um from a tie (LU.b, read on each part of the active: one part in each half, centred at x = -36.56
and 36.56 um, y = 364.19 um). The kit's deck flags an active only when all of it is that far, so the drawn core
passed the drc check. Fix: every MOS row carries a tie strip along the top of each half, 0.6 um above its
highest device, as the pmos rows already did for LU.a: ptap1 to vss in an nmos row. Measured on the drawn GDS of
commit bdc1fc8 with KLayout's region operations (each part of the n+ active outside a well, less the substrate
ties grown by 20 um), no part is left, and the same measure of the p+ active in a well against the well ties
leaves none; the kit's deck stays clean in the drc check.

## Drawn core: operating points failed on the extracted core

With the extracted core every command bench whose operating point starts from the hints of a settling
transient (loops, noise, ftrim, cmrr) fell back from Newton to gmin stepping, where the same deck on the schematic
converged at once. Two causes, each found on a copy of the loops deck at fast_hot, code 1. First, the extracted
npn13G2 carry no selft=0, so the kit's self-heating network was on, its temperature limiter received NaN, and
each .op ended in source stepping after about two minutes; the loops bench at fast_hot had not finished its code
1 after 15 minutes. Second, with selft=0 added the .op still failed and ended on a singular matrix; without the
18 row-end dummy npn13G2, whose four terminals are all on vss, it converged at once, and with their collectors
on vdda it still failed. Fix: `make layout` writes the simulated netlist from Magic's extraction with selft=0 on
every npn13G2 and the shorted dummies left out, as LVS leaves them out (layout/extracted.py); both configurations
take it through their `extracted` key, and signoff checks that it matches the schematic and holds Magic's
capacitance. The loops bench at fast_hot then took 2 min 30 s (`signoff sim`).

## Drawn core: code fall disturbance up from 2.2 to 4.7% with unequal state wiring

With the trunks beside their stubs the fall bench (code 31 to 1 under a 1 uA tone per half) read 4.41% at tt and
4.74% at fast_hot on the extracted core, against 1.63% and 1.10% on the schematic (`signoff sim`). Removing one
group's extracted capacitance at a time on copies of the fast_hot deck: the six capacitors from the states to
vss 1.51%, the states' couplings 3.68%, every other group 4.44 to 4.84%. Setting the states of half n to the
capacitance of their twins in half p, and changing nothing else, gave 1.52%. So the cause was the difference
between the halves: C1, C2 and C3 of half p carried 27, 38 and -4 fF more to vss than those of half n (0.1% of
the section capacitors), and the 30-fold common-mode bias fall turned it into a differential step. The TopMetal2
strips to the cap units ran only as high as each net's top unit, and C2 of half p had a strip in five columns
where half n had four. Fix: every strip runs the whole array, each state gets as many strips as its twin (a plain
strip in a free column), and the buses under the array alternate p and n. The fall bench then read 2.21% at tt
and 1.74% at fast_hot (`signoff sim`, extracted), and in CI, with the MOS in fingers of 10 um, 2.32, 3.15 and
1.75% at tt, slow_cold and fast_hot. The states still differ by 12 to 20 fF to vss; strips over
different plates see different neighbours, which the common-centroid map does not mirror.

## Drawn core: the output stage's start-up stopped again at slow_cold

With the extracted core, the thd run at slow_cold, code 5, and the fullscale run at slow_cold stopped on a time
step too small in log_output's feedback sink q_fb (xoutp.xqfb, Nx = 8) at 7.86 and 7.91 us, during start-up. On a
copy of the thd deck a maximum step of 10 ns instead of 25 ns, abstol of 1e-13 and trtol of 5 each stopped at the
same place; a charge tolerance of 1e-15 C instead of the configuration's 1e-16 C ran through (0.0074%). The thd
and fullscale decks set 1e-15 for themselves, and every thd run completed (`signoff sim`, three corners). The
cause is the one recorded above for the reference's start-up: the unit sources all turn on within a few ns, and
which run stops depends on the step control; the start-up is still to be made gradual by design.

## Drawn core: the shape search's operating point failed

In the first whole run on the extracted core, 17 of the 20 cmrr samples stopped in the shape search: the .op of
the first trial (shape 31, every leg switched the other way from the untrimmed 32 of the hints) failed through gmin
and source stepping, while every bal .op converged. On a copy of sample 1's deck the .op converged at once at
shape 32 and failed at shape 31 with the same hints; with the hints of the six leg drains of the shape trim left
out it converged at once at shape 31. So the hints held those drains where a trial code does not put them. Fix:
the shape search and the final responses leave the leg drains' hints out (cmrr.without_shape_legs); all 20
samples then ran in CI.

## Model: state capacitance read where the input loop still moves

The first model bench read each state node's capacitance from its admittance between 5 and 20 MHz, where the
ladder's own feedback falls as 1/w and a fit removes it. C1 then read 23.0 pF at code 1 and 23.9 pF at code 31,
and the model's f3db lay 3.5% below the transistors' at tt. At those frequencies the input loop (30 MHz at code 1,
160 MHz at code 31) no longer holds the emitter of the input term, and its phase enters Im Y at node 1. The X
node's admittance read the same way gave a negative capacitance. Fix: each state node is read from 0.5 to 2 MHz
with the other two states of its half held at AC ground through 1 F, so that no loop of the ladder closes through
it, and C_x is taken from the input loop's bandwidth instead. With the term mirrors' gains (1.015 at tt) as
parameters too, the model's f3db lies 2.0 to 2.3% below the transistors' at every corner (model bench, `signoff
sim`, extracted core).

## Model: per-device noise that ngspice did not keep

The noise densities come from the integrated noise of each device in ngspice's noise2 plot. In the macro's noise
run that plot held only the totals: ngspice keeps the devices' own figures only when the noise command is given a
number of points per summary. Two further traps sat in the list that it then printed: the kit's OSDI devices print
a total of their own beside their generators that does not add up (in a test circuit of one npn and one nmos,
the nmos's own total read 1.0e-5 V where the whole run's total was 3.7e-6 V), and the r3_cmc resistors name their generators with spaces ("body thermal noise"). Fix: the
noise commands end in 1, the devices' totals are left out and every generator is read, names with spaces too. The
generators then add up to the run's total in each of the five runs (tt, code 1).

## Sequencer: the testmode deck stopped in the reference's start-up

The first testmode run, the macro with the sequencer in d_cosim, stopped at 2.3 us with a time step too small in
the reference's npn xq2, where the same fixture starts in every other bench. ngspice's log gave the cause: with any
XSPICE device in the circuit it lowers trtol from 7 to 1 for the whole circuit, so the macro ran under a much
tighter step control than the benches it was tested with. Fix: the deck sets xtrtol to 7, which keeps the
default for the analog devices. The run then reached the end (tt, 30 us, extracted core).

The first clock was a pulse source. Each of its corners is a breakpoint, after which ngspice restarts from a step
of a fraction of a nanosecond, so the 30 us trial took 7,786 steps and 123 CPU-s (tt, `signoff sim`). The clock
feeds only the sequencer, so its edges are drawn by a behavioural source that sets no breakpoints, and a step of
at most 40 ns keeps at least one analog point inside each 62.5 ns half period, which the bridge needs to see every
edge. The same trial then took 3,693 steps. Most of the rest sit within 50 ns of each code edge, where the level
shifters switch (about 230 steps an edge), and neither a 5 ns bridge edge nor a 20 ns bridge delay changed them.
The whole walk at tt took 233 CPU-s.

## Sequencer: the flow failed under make -j

The flow bench passed when signoff ran by hand and failed in the first clean-clone CI run, where `make test`
starts both configurations with `make -j2`. The flow's make then joined the caller's job server through
MAKEFLAGS, built its steps in parallel and stopped on a missing 2_1_floorplan.sdc. The same bench with
MAKEFLAGS="-j2 --output-sync=target" set by hand failed the same way. Fix: flow/run.py clears the make variables
of its caller before it starts the flow, so the flow runs its steps in order; with the same MAKEFLAGS the bench
then met its three rows (`signoff sim`).

## Full-scale headroom: state 1 collapsing at its trough

With a lift of 0.75 times the bias, a full-scale 1 MHz tone (single-ended peak equal to the bias) took the least
state to 0.017, 0.006 and 0.24 of its mean at tt, slow_cold and fast_hot (fullscale bench, extracted core, CI),
against at least 0.1. That lift was the first attempt, sized on the step tone. In the records of the second
attempt the least state is always that of section 1, in both halves alike and half a period apart, and always at
code 1 (code 31 reads 0.11, 0.082 and 0.30). Sections 2 and 3 stay above 0.42. State 1 rises to 1.89 of its mean,
as the ladder gives, but falls to 0.006 instead of the 0.10 that the ladder gives. The ladder's state 1 peaks at
1.58 times its DC level at the corner, so its least value is 1 - 1.58 / (1 + lambda), which is 0.097 for a lift
of 0.75 on an ideal circuit.

At the trough, cap node 1 rises 0.10 V and the mirrored term of section 1 (t1b, base on cap node 1) takes about
60 times its quiescent current. Its mirror's nmos cascode then pulls the term's collector from 1.06 V down to
0.71 V, so the term saturates (Vce 0.014 V, Vbc 0.78 V, slow_cold, code 1) and no longer pushes its share back
into C1, and the state falls further. slow_cold is worst because the cap nodes sit highest there (1.39 V at code 1
against 1.14 V at fast_hot) while the collector follows the cascode's gate-source voltage, which is largest at the
slow, cold corner. The quiescent Vbc of that term is 0.34 V at slow_cold and 0.27 V at fast_hot. Code 1 is worse
than code 31 because the cap nodes sit Vt ln 31 (about 0.09 V) higher at code 1.

Second attempt, the lift raised to the bias (lambda = 1.0, the lift mirrors 208u/2u like the bias mirrors): the
ladder gives 0.21, and the fullscale bench reads 0.198, 0.158 and 0.337 at tt, slow_cold and fast_hot, with the
mirrored terms' least Vce 0.32, 0.34 and 0.22 V (`signoff sim`, extracted core). A lift of 1.25 read 0.264 at
slow_cold and was not taken, because each step of lift adds DAC shot noise at code 1.

## Start-up transients at ngspice's default charge tolerance

To bring chgtol back to its default, the gates of the reference's trim and cascode arrays were put behind 280
kOhm (about 4 pF of gates), so that vtp and vtpc follow vn over a microsecond or two and the unit sources turn on
gradually instead of within a few ns. With that, every bench ran through at tt, slow_cold and fast_hot on the
earlier lift of 0.75 (`signoff sim`, one bench and corner a run). On the lift of 1.0 the whole run did not: the
model bench's reference block stopped at slow_cold at 2.46 us on node b (it had no step limit of its own; 20 ns
still stopped, 10 ns ran through), and four macro_startup runs at slow_cold and tt with the 100 us ramp stopped
in q_1 or in the DAC's q_f between 70 and 89 us. With a step limit of 20 ns instead of 50 ns, three of the four
slow_cold runs with that ramp stopped at 92.9 us. A probe of the slow_cold
run shows the reference up and settled from about 80 us (vn 0.80 V, b 0.704 V) while the macro's supply current
moves between 165 and 890 uA on the rising vdda, and jumps from 165 to 425 uA in the last 0.2 us before the stop,
so the abrupt step is elsewhere in the macro, not in the reference's own start-up. With step limits of 50 and 100
ns in the settling transients and macro_startup (to save CPU time) as well, 19 cmrr samples, ftrim, loops and
model stopped near 5.0 us. A rerun of the ftrim settling deck at code 31, tt, with every node saved puts that event
in the core at 5.12 us, where the gate of the section 2 term mirror falls from 2.26 to 1.03 V at 260 V/us as the
lossless section starts. The array gate resistor was taken out again, since it did not make the runs complete,
and chgtol is held at 1e-16 C as before. What moves so fast during the slow ramp was not found. The next step is
to slow the core's own start-up (the clamps and the first turn-on of the term mirrors), not only the reference's.

The model bench's reference block now has a step limit of 10 ns, and the settling transients of the cmrr walk and
of the small-signal benches one of 50 ns instead of 10 ns, and macro_startup one of 100 ns instead of 20 and 50
ns. With chgtol at 1e-16 C these moved the cmrr walk's node voltages by less than 0.12 mV and two slow_cold
macro_startup settle times by at most 0.03 us, at 28% and 30% less CPU time (cmrr walk at tt and those two runs,
ngspice by hand on copies of their decks).

## Trimmed gain beyond 1 dB on another mismatch draw

The reference with the array gate resistor above has one device more, and every mismatch sample of the cmrr bench
then drew other values. On those 20 draws sample 16 read a trimmed gain of -1.063 dB at code 1 (-0.977 and -0.885
dB at codes 16 and 31, bal 36, shape 28) against -1 to 1 dB, and the other 19 read -0.58 to +0.75 dB (`signoff
run`, tt, extracted core, lift 1.0). On the netlist without the resistor the same configuration draws the samples
of the earlier runs, whose worst was -0.84 dB. So the row holds on its fixed seed with about 0.16 dB to spare, and
about one draw in 20 misses it. The gain falls by about the same amount at every code, so it is a gain error of the
sample that bal and shape leave in, not a code-dependent one; which devices set it was not traced. The resistor
was taken out for the reasons above, not for this row.

## Full-scale headroom at the part's trim

With the benches at each corner's trim code, the full-scale 1 MHz tone took the least state to 0.082 at slow_cold
(code 1, trim 14), against 0.156 at the untrimmed code 8 and at least 0.1 (fullscale bench, extracted core, `signoff
sim` with the trim set). At trim 8 the corner of slow_cold sits near 0.82 MHz, so the 1 MHz tone lay above the peak
of state 1; at trim 14 the corner is 1.01 MHz and the tone sits on that peak, where state 1 rises to 1.86 of its
mean. Code 31 read 0.132, and fast_hot at trim 3 read 0.287. The least state is again state 1 at code 1, in both
halves.

The mirror of the section 1 term was the suspect of the earlier note, so it was taken apart on throwaway copies of
the slow_cold run at trim 14, code 1, one change at a time:

| Change | Least state |
|---|---|
| none | 0.082 |
| the term collectors of section 1 tied to the mirror diode, cascodes shorted | 0.084 |
| cascodes of both term mirrors 30u/1u instead of 10u/1u | 0.075 |
| term mirror of section 1 replaced by a fixed collector level and an ideal current copy | did not finish in 15 CPU-minutes |
| lift raised from 1.0 to 1.25 of the bias | 0.211 |

So the cascode's headroom is not the cause here, and a wider cascode is slightly worse, since it loads the mirror
node. Code 1 is worse than code 31 at the same tone, which points at an error that is fixed in current while the
states scale with the code, such as the base current of the terms and followers drawn from the cap nodes; that was
not isolated. The lift is the knob the design already has for this row: its third value, 1.25 of the bias (the lift
mirrors 260u/2u), gives 0.211 and 0.222 at slow_cold (codes 1 and 31) and 0.370 and 0.397 at fast_hot (trim 3). It
costs 2 uA more supply current at code 1 and 11.5% more output noise at code 1 (noise bench at tt, 14.19 nA in
the CI run of 500966d against 12.72 nA in that of 1d4288c), more than the DAC's own share, since the core and the
output stage grow with the X current.

## Bias edges at the part's trim

The edge rates follow I_tune, and the trim at fast_hot (code 3) lowers I_tune by 19%. At that trim the rise from
code 6 to 28 settled in 0.997 us against 1 us, the fall from 28 to 6 in 1.37 us against 1.5 us and the fall from
31 to 1 in 2.90 us against 3 us (step and fall benches, fast_hot, extracted core, lift 1.0), where trim 8 gave
0.75, 1.06 and 2.32 us. The slew node's four MOS capacitors were cut from 31.6u to 30u square (4.2 to 3.8 pF
each), so the rates rise by 11%: with the lift of 1.25, fast_hot at trim 3 reads 0.893, 1.24 and 2.64 us, slow_cold
at trim 14 reads 0.711, 0.864 and 1.91 us, and tt reads 0.730, 1.01 and 2.22 us. The step disturbance moves by at
most 0.2 points (2.49% at fast_hot, 2.11% at slow_cold, 2.50% at tt), and the fall disturbance reads 2.37 to 2.55%.

## Collectors at the supply during power-up

After a 1 us vdda ramp the collectors of the three core followers, of Q_ef1 and of the mirrored terms t1b and t2b
rose to vdda for several microseconds: the largest npn13G2 Vce read 2.68 V at fast_hot (macro_startup, extracted
core, `signoff sim`, vdda within 2.3 to 2.7 V), against 1.4 V. The unit sources turn on while the states are still
near 0.4 V. The followers and Q_ef1 are then off, their feedback sinks hold their emitters at ground, and the I_g
sources pull their collectors up to vdda; the term mirrors' cascodes pull k1 and k2 up to vcol less a threshold,
2.43 V while vcol overshoots. The reference's q_2 reached 1.58 V at slow_cold in the same way, off while V_BB
overshot to 1.6 V. 100 us ramps read 0.92 to 0.95 V at fast_hot, and 1.12 to 1.20 V at tt and 1.20 to 1.33 V at
slow_cold in the clean-clone CI run of 48c9e1d.

Each attempt holds those collectors a drop above the device's own base, so that I_g flows into the state while
the state is low, and the state comes up on it. Five attempts, on the schematic core with single start-up
cases (1 us ramps, codes 1 and 31, either supply first) and on the trim search's operating point:

| Clamps | Largest Vce at power-up | Operating point |
|---|---|---|
| npn13G2 diodes, 4 units on the followers and Q_ef1, 1 unit on k1, k2 and q_2 | 1.399 V (slow_cold) | not run |
| as above, 16 units on the followers and Q_ef1 | 1.38 V (slow_cold), 1.30 V (tt), 1.25 V (fast_hot) | fails at all three corners |
| npn13G2 diodes on the followers and Q_ef1, sg13_hv_nmos 4u/1u on k1 and k2 | as above | fails at fast_hot |
| sg13_hv_nmos 20u/1u on the followers and Q_ef1 | 1.645 V (slow_cold), 1.50 V (tt) | converges |
| sg13_lv_pmos 2u/1u (Q_ef1 4u/1u) in a well on the collector, sg13_hv_nmos on k1 and k2, npn13G2 on q_2 | 1.385 V (slow_cold), 1.35 V (tt), 1.245 V (fast_hot) | converges |

"Fails" means that the trim search's operating point, from the hints of its settling run, failed gmin and source
stepping and fell back on a transient operating point, which voids every AC bench. Any npn13G2 junction between a
follower's or Q_ef1's collector and its base did this, even one unit alone on Q_ef1 (at fast_hot), while a 100 MOhm
resistor in its place did not; the cause inside ngspice was not found. A four-unit diode on q_2 stopped two tt
start-ups on a time step too small in the reference, so q_2 keeps one unit. With a clamp the peak is the clamp's
drop plus the follower's Vbe as the follower takes I_g back, so it does not fall with a faster state; slow_cold's
larger drops set it, and the hv nmos adds its threshold. The thin-oxide pmos sees at most its own drop between
its terminals and its well.

The last row met the row on the extracted core (macro_startup, `signoff sim`): 1.383 V at slow_cold (q_2, as V_BB
overshoots), 1.326 V at tt and 1.241 V at fast_hot, with start-up in 10.5, 9.3 and 7.2 us, and the least loop
margin at slow_cold read 47.45 degrees. But the drawn core's passband gain at code 16 then read -5.27 dB at
fast_hot, and a second corner also fell outside -1 to 1 dB (function bench of core_pair, `signoff run`), and the
trim search's -3 dB frequency at code 8 fell by 2.3% (fast_hot, 1.224 to 1.196 MHz). The thin-oxide pmos sits
0.15 to 0.22 V below its threshold in operation, and at fast_hot its leakage into the states is no longer small
against I_tune; a narrower one would not carry I_g at slow_cold below the drop that the row allows. The gain loss
was not taken apart further.

No attempt met the row and kept every other row, so the circuit stays as it was and vce_startup stands in the
pending list with the figure of the circuit as built. The next step is a start-up that holds the I_g sources off
until the states are up, or a clamp whose drop tracks the follower's operating point, so that nothing sits between
a collector and its base in operation.
