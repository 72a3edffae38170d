.subckt bias_dac vdda vss idac en0b en1b en2b en3b en4b outp outn

* reference stack
* idac is also the cascode gate line, the resistor above it sets the mirror vsd
xmr xr vg vdda vdda sg13_hv_pmos w=12u l=1.5u as=3.72p ad=3.72p ps=24.62u pd=24.62u ; gm/id 9.4 at 4 ua, 1.0 % unit sigma
xsr yr vss xr vdda sg13_hv_pmos w=1u l=0.45u as=0.31p ad=0.31p ps=2.62u pd=2.62u ; always on, copies the branch switch drop
xcr vg idac yr vdda sg13_hv_pmos w=12u l=0.5u as=3.72p ad=3.72p ps=24.62u pd=24.62u ; same density as the branch cascodes
xrb vg idac vss rppd w=1u l=149u b=0 ; 38 kohm, mirror vsd 0.17 v at tt

* half p branches
xmp0 xp0 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=1 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 1, own instance per half
xsp0 yp0 g0 xp0 vdda sg13_hv_pmos w=1u l=0.45u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 1, narrow for a wide turn-off swing
xcp0 outp idac yp0 vdda sg13_hv_pmos w=12u l=0.5u m=1 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 1, vsg 44 mv under the mirror
xmp1 xp1 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=2 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 2, own instance per half
xsp1 yp1 g1 xp1 vdda sg13_hv_pmos w=1u l=0.45u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 2, narrow for a wide turn-off swing
xcp1 outp idac yp1 vdda sg13_hv_pmos w=12u l=0.5u m=2 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 2, vsg 44 mv under the mirror
xmp2 xp2 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=4 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 4, own instance per half
xsp2 yp2 g2 xp2 vdda sg13_hv_pmos w=1u l=0.45u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 4, narrow for a wide turn-off swing
xcp2 outp idac yp2 vdda sg13_hv_pmos w=12u l=0.5u m=4 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 4, vsg 44 mv under the mirror
xmp3 xp3 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=8 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 8, own instance per half
xsp3 yp3 g3 xp3 vdda sg13_hv_pmos w=1u l=0.45u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 8, narrow for a wide turn-off swing
xcp3 outp idac yp3 vdda sg13_hv_pmos w=12u l=0.5u m=8 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 8, vsg 44 mv under the mirror
xmp4 xp4 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=16 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 16, own instance per half
xsp4 yp4 g4 xp4 vdda sg13_hv_pmos w=1u l=0.45u m=16 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 16, narrow for a wide turn-off swing
xcp4 outp idac yp4 vdda sg13_hv_pmos w=12u l=0.5u m=16 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 16, vsg 44 mv under the mirror

* half n branches
xmn0 xn0 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=1 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 1, own instance per half
xsn0 yn0 g0 xn0 vdda sg13_hv_pmos w=1u l=0.45u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 1, narrow for a wide turn-off swing
xcn0 outn idac yn0 vdda sg13_hv_pmos w=12u l=0.5u m=1 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 1, vsg 44 mv under the mirror
xmn1 xn1 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=2 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 2, own instance per half
xsn1 yn1 g1 xn1 vdda sg13_hv_pmos w=1u l=0.45u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 2, narrow for a wide turn-off swing
xcn1 outn idac yn1 vdda sg13_hv_pmos w=12u l=0.5u m=2 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 2, vsg 44 mv under the mirror
xmn2 xn2 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=4 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 4, own instance per half
xsn2 yn2 g2 xn2 vdda sg13_hv_pmos w=1u l=0.45u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 4, narrow for a wide turn-off swing
xcn2 outn idac yn2 vdda sg13_hv_pmos w=12u l=0.5u m=4 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 4, vsg 44 mv under the mirror
xmn3 xn3 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=8 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 8, own instance per half
xsn3 yn3 g3 xn3 vdda sg13_hv_pmos w=1u l=0.45u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 8, narrow for a wide turn-off swing
xcn3 outn idac yn3 vdda sg13_hv_pmos w=12u l=0.5u m=8 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 8, vsg 44 mv under the mirror
xmn4 xn4 vg vdda vdda sg13_hv_pmos w=12u l=1.5u m=16 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 16, own instance per half
xsn4 yn4 g4 xn4 vdda sg13_hv_pmos w=1u l=0.45u m=16 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; weight 16, narrow for a wide turn-off swing
xcn4 outn idac yn4 vdda sg13_hv_pmos w=12u l=0.5u m=16 as=3.72p ad=3.72p ps=24.62u pd=24.62u ; weight 16, vsg 44 mv under the mirror

* switch gate rc
* the 300 ns rc slows the fall of the bias so the filter states are not cut off,
* and keeps the common gate lines from being kicked hard by the switched channels
xrg0 en0b g0 vss rppd w=0.5u l=982u b=0 ; 500 kohm
xcg0 g0 vdda cap_cmim w=19.92u l=19.92u ; 0.6 pf with its 2 switch gates
xrg1 en1b g1 vss rppd w=0.5u l=982u b=0 ; 500 kohm
xcg1 g1 vdda cap_cmim w=19.85u l=19.85u ; 0.6 pf with its 4 switch gates
xrg2 en2b g2 vss rppd w=0.5u l=982u b=0 ; 500 kohm
xcg2 g2 vdda cap_cmim w=19.69u l=19.69u ; 0.6 pf with its 8 switch gates
xrg3 en3b g3 vss rppd w=0.5u l=982u b=0 ; 500 kohm
xcg3 g3 vdda cap_cmim w=19.38u l=19.38u ; 0.6 pf with its 16 switch gates
xrg4 en4b g4 vss rppd w=0.5u l=982u b=0 ; 500 kohm
xcg4 g4 vdda cap_cmim w=18.75u l=18.75u ; 0.6 pf with its 32 switch gates
.ends
