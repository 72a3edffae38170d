# Onevra

Onevra is a hard macro for a low-power narrowband receiver on IHP SG13G2: a pseudodifferential third-order
Butterworth log-domain low-pass filter with a 1 MHz corner. It is built from npn13G2 translinear loops and sg13_hv
MOS current sources. Both halves share one bias current, 4 uA times a 5-bit code from the receiver's gain control,
and take opposite input currents, so the bias cancels in the differential output and can follow the signal
envelope without disturbing it. The technique is that of "Noise and Power Reduction in Filters Through the Use of
Adjustable Biasing" (N. Krishnapura and Y. P. Tsividis, IEEE Journal of Solid-State Circuits, 2001), Sections II.A
and II.B.

The bias DAC adds a lift of 3 uA a code to the bias of each half, so every state keeps its distance from zero
under a large tone, and it moves its current at a fixed rate in the logarithm of the current when the code
changes (about 2.0 e-folds per us up and 1.5 down at tt), from one slew-limited node that both halves share.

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

Figures from the project's benches run through `signoff run`. Each names its bench and corners.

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

Rows not met and parts not built yet stand in `signoff/pending`, with their figures and reasons.

## Use

`signoff` is the project's sign-off command and a tool the project needs, along with ngspice and the IHP SG13G2
kit under `PDK_ROOT`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Run the main bench (function) at the typical corner and print the results table:

    make sim

Build everything from source, run the unit tests and the whole sign-off, as CI does:

    make test

`make sizing` regenerates the device tables, prints every size with its reason and adds up the macro's MIM area by
block. `make review` runs the design review's cases that no sign-off row holds (a 2.5 mV term offset in half p,
trims searched). `make datasheet` redraws the plots in doc/ from the records of the last `make signoff`. The sizes
are carried by the subcircuits in `spice/`, one block a file.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file, shared unit cells in units.spice, the top level onevra.spice |
| sizing/ | the device tables (Ic-Vbe of npn13G2, gm/ID of sg13_hv MOS) and the sizing scripts |
| benches/ | ngspice decks and the fixture they share |
| onevra/ | measurement code, the command benches (noise, dcgain, loops, cmrr, ftrim) and the review runs |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurement code |
| doc/ | datasheet, design review, design failures |
