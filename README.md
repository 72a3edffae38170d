# Onevra

Onevra is a hard macro for a low-power narrowband receiver on IHP SG13G2: a pseudodifferential third-order
Butterworth log-domain low-pass filter with a 1 MHz corner. It is built from npn13G2 translinear loops and sg13_hv
MOS current sources. Both halves share one bias current, 4 uA times a 5-bit code from the receiver's gain control,
and take opposite input currents, so the bias cancels in the differential output and can follow the signal
envelope without disturbing it. The technique is that of "Noise and Power Reduction in Filters Through the Use of
Adjustable Biasing" (N. Krishnapura and Y. P. Tsividis, IEEE Journal of Solid-State Circuits, 2001), Sections II.A
and II.B.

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

Figures from the schematic netlists with estimated wire loads, simulated by the project's benches through
`signoff`. Each names its bench and corners; "all" means tt, slow_cold and fast_hot.

@RESULTS@

Rows not met and parts not built yet stand in `signoff/pending`, with their figures and reasons.

## Use

`signoff` is the project's sign-off command and a tool the project needs, along with ngspice and the IHP SG13G2
kit under `PDK_ROOT`. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Run the main bench (function) at the typical corner and print the results table:

    make sim

Build everything from source, run the unit tests and the whole sign-off, as CI does:

    make test

`make sizing` regenerates the device tables and prints every size with its reason. The sizes are carried by the
subcircuits in `spice/`, one block a file.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a file, shared unit cells in units.spice, the top level onevra.spice |
| sizing/ | the device tables (Ic-Vbe of npn13G2, gm/ID of sg13_hv MOS) and the sizing scripts |
| benches/ | ngspice decks and the fixture they share |
| onevra/ | measurement code and the command benches (noise, dcgain, loops, cmrr, ftrim) |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurement code |
| doc/ | datasheet, design review, design failures |
