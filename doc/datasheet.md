# Onevra datasheet

Onevra is a pseudodifferential third-order Butterworth log-domain low-pass filter with a 1 MHz corner for a
low-power narrowband receiver on IHP SG13G2. Each half is a leapfrog of three log-domain integrators on cap_cmim,
fed by an input log compressor and read out by an exponentiator. Both halves take the same bias current, 4 uA
times a 5-bit code, and opposite signal currents, so the bias cancels in the differential output and may follow
the signal envelope. The design follows "Noise and Power Reduction in Filters Through the Use of Adjustable
Biasing" (N. Krishnapura and Y. P. Tsividis), Sections II.A and II.B.

## Operation

The signal enters as currents into inp and inn, which sit near 1.5 V. The outputs are the collector currents of
the output transistors, I_bias plus the filtered signal current in each half, and must be held between 1.0 and
1.6 V by the next stage. The differential current gain is 0 dB in the passband.

The corner follows I_tune and the core capacitors, not the bias. I_tune comes from a PTAT reference with a 4-bit
trim, code 8 untrimmed, which is set once per part at 27 C and 2.5 V. Two 6-bit trims of half p, bal (DC gain)
and shape (band edge), remove the mismatch between the halves; code 32 is untrimmed for both, and a higher code
lowers the trimmed current. The zero input disconnects both pins and ties them to vss.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 2.3 to 2.7 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply of the code and trim inputs |
| vss | ground | 0 V | ground and substrate |
| inp, inn | in | about 1.5 V | signal currents, single-ended peak at most I_bias |
| outp, outn | out | 1.0 to 1.6 V | output currents, I_bias plus signal |
| code[4:0] | in | vddd | bias code 1 to 31, I_bias = 4 uA x code per half |
| trim[3:0] | in | vddd | corner trim, I_tune = I_8 (18 + code) / 26 |
| bal[5:0] | in | vddd | DC gain trim of half p, 1% of its gain a code |
| shape[5:0] | in | vddd | I_g trim of the section 2 follower of half p, 1% of I_g a code |
| zero | in | vddd | high: pins off and tied to vss |

The test-mode sequencer ports (test_mode, tclk, rst_n) are not part of this release.

## Performance

| Figure | Limit | Result | Bench, corners |
|---|---|---|---|
| Passband gain at 100 kHz, code 16 | -1 to 1 dB | 0.08 dB at tt, 0.04 to 0.18 dB over all | function, all |
| Gain at 100 kHz over gain at 3 MHz | at least 20 dB | 39.1 dB at tt, 32.1 dB worst (fast_hot) | function, all |
| -3 dB frequency after trim, codes 1 and 31 | 0.9 to 1.1 MHz | 1.001 to 1.038 MHz, trim codes 9, 14, 4 | ftrim, all |
| Output noise, 1 kHz to 3 MHz, code 1 | at most 20 nA | 6.2 nA at tt, 6.5 nA worst | noise, all |
| DC gain change over codes 1 to 31 | at most 1 dB | 0.09 dB at tt, 0.11 dB worst | dcgain, all |
| THD at 100 kHz, codes 5 and 31 | at most 1% | 0.03% at tt, 0.045% worst | thd, all |
| Quiescent power, code 1 | at most 600 uW | 431 uW | power, tt |
| Largest npn13G2 Vce at 2.7 V | at most 1.4 V | 1.11 V at tt, 1.36 V worst (slow_cold) | vce, all |
| Bias settling, code 6 to 28 | at most 1 us | 0.42 us at tt, 0.44 us worst | step, all |
| Step disturbance, code 6 to 28 | at most 5% | 23.4% at tt, 19.5 to 23.4% (unmet) | step, all |
| CM to DM rejection, 20 mismatch samples | at least 30 dB | 32.3 dB worst, 32.3 to 48.3 dB | cmrr, tt |
| Trim range, code 0 and 15 over code 8 | -25% and +25% | -30.7% and +26.9% | trim, all |
| Largest trim step | at most 4% | 3.84% | trim, all |
| Phase margin of every loop, codes 1 and 31 | at least 45 deg | 74 deg at tt, 69 deg worst | loops, all |
| Reference start-up | at most 20 us | 14.5 us at tt, 15.6 us worst | startup, all |
| S/IM3 at 1 MHz +- 20 kHz, code 31 (stretch) | at least 40 dB | 37.1 dB at tt, 35.5 to 42.4 dB | im3, all |

"All" is tt, slow_cold and fast_hot; every figure is from the schematic netlists with estimated wire loads.
The model, the test-mode sequencer, its logic flow and the drawn core are not built yet, so their rows are not
measured.

## Blocks

| Block | Contents | Supply current at code 1, tt |
|---|---|---|
| ptat_ref | delta-Vbe cell on rppd with start-up, 4-bit current-mode trim, V_BB buffer, vcol, vbn, 4 uA DAC unit | 33 uA (ptat_levels bench, tt, schematic, run by hand) |
| bias_dac | switched binary target into a diode npn, a slew-limited loop (two gain stages, a steering pair, 17 pF MOS capacitor) on one shared base line, one shared npn and pmos mirror with bias (4 uA) and lift (3 uA) outputs per code and half | about 26 uA plus the outputs with the 5 uA reference, about 22 uA with 3.75 uA |
| level_shifter | vddd to vdda latch for the DAC and zero switches | leakage only |
| log_input | Q_i (16 units), feedback source M_f and Q_f, zero switches | |
| core_pair | both halves' three sections, 16-unit terms and followers, 30, 60 and 30 pF | |
| log_output | Q_ef1 (16 units) with its feedback sink and bal trim, Q_o (32 units) | |

## Plots

Both plots are drawn by doc/plots.py from the records of a signoff run.

![Differential and common-mode-to-differential response](response.png)

The differential response and the common-mode leak of one mismatch sample after its trims were searched (cmrr
bench, tt, sample 9, schematic). After its bal trim (code 48, 16% off half p's gain) the differential gain of
this sample is 1.5 dB below nominal.

![Step test](step.png)

The step test at tt (step bench, schematic): the bias steps from code 6 to 28 at 20 us under the 600 kHz tone.
