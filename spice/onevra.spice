* onevra macro, top level

.subckt onevra vdda vddd vss inp inn outp outn code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3
+ bal0 bal1 bal2 bal3 bal4 bal5 shape0 shape1 shape2 shape3 shape4 shape5 zero

* reference and bias lines
xref vdda vddd vss trim0 trim1 trim2 trim3 vbb vcol vtp vtpc vbn idac ptat_ref

* code and zero to vdda level
xls0 vdda vddd vss code0 code0_h en0b level_shifter
xls1 vdda vddd vss code1 code1_h en1b level_shifter
xls2 vdda vddd vss code2 code2_h en2b level_shifter
xls3 vdda vddd vss code3 code3_h en3b level_shifter
xls4 vdda vddd vss code4 code4_h en4b level_shifter
xlsz vdda vddd vss zero zero_h zero_hb level_shifter

* bias of both halves
xdac vdda vss idac vtp vtpc vbn vcol en0b en1b en2b en3b en4b xp xn bias_dac

* half p
xinp vdda vss inp xp vep vbb vbn zero_h log_input
xoutp vdda vss v3p vbb outp vtp vtpc vbn bal0 bal1 bal2 bal3 bal4 bal5 log_output

* half n, its bal held at the untrimmed code 32
xinn vdda vss inn xn ven vbb vbn zero_h log_input
xoutn vdda vss v3n vbb outn vtp vtpc vbn vss vss vss vss vss vddd log_output

xcore vdda vddd vss vep ven v3p v3n vtp vtpc vbn vcol shape0 shape1 shape2 shape3 shape4 shape5 core_pair

* estimated loads of the straps between blocks
* bias lines run the length of the macro
cw_vbb vbb vss 0.5p
cw_vcol vcol vss 0.5p
cw_vtp vtp vss 0.5p
cw_vtpc vtpc vss 0.5p
cw_vbn vbn vss 0.5p
cw_idac idac vss 50f

* signal straps, equal in both halves, since a half-to-half difference on the states
* moves the differential output at every code step
cw_xp xp vss 40f
cw_xn xn vss 40f
cw_vep vep vss 40f
cw_ven ven vss 40f
cw_v3p v3p vss 40f
cw_v3n v3n vss 40f

* level shifter outputs
cw_en0b en0b vss 20f
cw_en1b en1b vss 20f
cw_en2b en2b vss 20f
cw_en3b en3b vss 20f
cw_en4b en4b vss 20f
cw_zero_h zero_h vss 50f
.ends
