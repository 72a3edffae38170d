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
| bal[5:0] | in | vddd | DC gain trim of half p, about 1% of its gain a code |
| shape[5:0] | in | vddd | I_g trim of the section 2 follower of half p, about 1% a code |
| zero | in | vddd | high: pins off and tied to vss |

The test-mode sequencer ports (test_mode, tclk, rst_n) are not part of this release.

## Performance

@PERFORMANCE@

## Blocks

| Block | Contents | Supply current at code 1, tt |
|---|---|---|
| ptat_ref | delta-Vbe cell on rppd with start-up, 4-bit current-mode trim, V_BB buffer, vcol, vbn, 4 uA DAC unit | @PTAT_CURRENT@ |
| bias_dac | two outputs of 1, 2, 4, 8, 16 units in cascoded pmos mirrors with series switches | 4 uA plus the outputs |
| level_shifter | vddd to vdda latch for the DAC and zero switches | leakage only |
| log_input | Q_i (16 units), feedback source M_f and Q_f, zero switches | |
| core_pair | both halves' three sections, 16-unit terms and followers, 30, 60 and 30 pF | |
| log_output | Q_ef1 (16 units) with its feedback sink and bal trim, Q_o (32 units) | |
