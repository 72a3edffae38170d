.subckt bias_dac vdda vss idac vtp vtpc vbn vcol en0b en1b en2b en3b en4b xp xn

* reference stack
* idac is also the cascode gate line, the resistor above it sets the mirror vsd
xmr xr vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=4 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; four branch units, gm/id 9.4 at 4 ua
xsr yr vss xr vdda sg13_hv_pmos w=1u l=0.45u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; always on, copies the branch switch drop
xcr vg idac yr vdda sg13_hv_pmos w=3u l=0.5u m=4 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; four branch cascodes
xrb vg idac vss rppd w=1u l=149u b=0 ; 38 kohm, mirror vsd 0.17 v at tt

* target branches into qt, a quarter unit per code
xm0 a0 vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=1 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; 1 ua, density of the stack
xs0 b0 en0b a0 vdda sg13_hv_pmos w=1u l=0.45u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; on drop under 10 mv
xc0 vt idac b0 vdda sg13_hv_pmos w=3u l=0.5u m=1 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; density of the stack cascode
xm1 a1 vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=2 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xm0
xs1 b1 en1b a1 vdda sg13_hv_pmos w=1u l=0.45u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; as xs0
xc1 vt idac b1 vdda sg13_hv_pmos w=3u l=0.5u m=2 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xc0
xm2 a2 vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=4 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xm0
xs2 b2 en2b a2 vdda sg13_hv_pmos w=1u l=0.45u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; as xs0
xc2 vt idac b2 vdda sg13_hv_pmos w=3u l=0.5u m=4 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xc0
xm3 a3 vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=8 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xm0
xs3 b3 en3b a3 vdda sg13_hv_pmos w=1u l=0.45u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; as xs0
xc3 vt idac b3 vdda sg13_hv_pmos w=3u l=0.5u m=8 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xc0
xm4 a4 vg vdda vdda sg13_hv_pmos w=3u l=1.5u m=16 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xm0
xs4 b4 en4b a4 vdda sg13_hv_pmos w=1u l=0.45u m=16 as=0.31p ad=0.31p ps=2.62u pd=2.62u ; as xs0
xc4 vt idac b4 vdda sg13_hv_pmos w=3u l=0.5u m=16 as=0.93p ad=0.93p ps=6.62u pd=6.62u ; as xc0

* target diode
xqt1 vt vt vss vss npn13G2 Nx=1 selft=0 ; two units at 0.5 ua per code each, the density of qs
xqt2 vt vt vss vss npn13G2 Nx=1 selft=0 ; as xqt1
xct vdda vt vdda vdda sg13_hv_pmos w=32u l=32u as=9.92p ad=9.92p ps=64.62u pd=64.62u ; about 5 pf, soaks up the switch kicks

* first gain stage, vt against the base line
xta ta vtp vdda vdda sg13_hv_pmos w=30u l=6u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; one i_tune unit
xtac sa vtpc ta vdda sg13_hv_pmos w=30u l=1u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; unit cascode
xpa1 da1 vt sa vdda sg13_hv_pmos w=20u l=2u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; weak inversion, bulk on vdda so vt does not kick vb through it
xpa2 da2 vb sa vdda sg13_hv_pmos w=20u l=2u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; matched to xpa1
xra1 da1 vss vss rppd w=0.5u l=336u b=0 ; 175 kohm, 0.33 v drop for a gain near 8
xra2 da2 vss vss rppd w=0.5u l=336u b=0 ; as xra1

* second gain stage
xtb tb vtp vdda vdda sg13_hv_pmos w=30u l=6u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; one i_tune unit
xtbc sb vtpc tb vdda sg13_hv_pmos w=30u l=1u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; unit cascode
xpb1 db1 da1 sb sb sg13_hv_pmos w=20u l=0.45u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; short, light load on the first stage
xpb2 db2 da2 sb sb sg13_hv_pmos w=20u l=0.45u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; matched to xpb1
xrb1 db1 vss vss rppd w=0.5u l=336u b=0 ; as the first stage
xrb2 db2 vss vss rppd w=0.5u l=336u b=0 ; as xrb1

* steering stage, its tail limits the slew current to i_up and i_dn
xtc tc vtp vdda vdda sg13_hv_pmos w=12.35u l=6u as=3.83p ad=3.83p ps=25.32u pd=25.32u ; i_up plus i_dn, 0.412 of a unit, the nmos mirror gains 4% more
xtcc sc vtpc tc vdda sg13_hv_pmos w=12.35u l=1u as=3.83p ad=3.83p ps=25.32u pd=25.32u ; cascode
xpc4 dc4 db1 sc sc sg13_hv_pmos w=19u l=0.45u as=5.89p ad=5.89p ps=38.62u pd=38.62u ; carries i_up at balance
xpc3 vss db2 sc sc sg13_hv_pmos w=13.5u l=0.45u as=4.19p ad=4.19p ps=27.62u pd=27.62u ; carries i_dn at balance, same density
xnd dc4 dc4 vss vss sg13_hv_nmos w=8u l=2u as=2.48p ad=2.48p ps=16.62u pd=16.62u ; weak inversion, low vgs for the pair's drain
xnm nf dc4 vss vss sg13_hv_nmos w=8u l=2u as=2.48p ad=2.48p ps=16.62u pd=16.62u ; matched to xnd, 1:1
xup uu vtp vdda vdda sg13_hv_pmos w=7.5u l=6u as=2.33p ad=2.33p ps=15.62u pd=15.62u ; i_up, a quarter unit, ptat like i_tune
xupc nf vtpc uu vdda sg13_hv_pmos w=7.5u l=1u as=2.33p ad=2.33p ps=15.62u pd=15.62u ; cascode at the same density

* slew node
xcs1 vss nf vss vss sg13_hv_nmos w=30u l=30u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; four of 3.8 pf, i_up over c for 2.3 e-folds per us, so the slowest trimmed part (fast_hot, trim 3) settles in 0.9 us
xcs2 vss nf vss vss sg13_hv_nmos w=30u l=30u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; as xcs1
xcs3 vss nf vss vss sg13_hv_nmos w=30u l=30u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; as xcs1
xcs4 vss nf vss vss sg13_hv_nmos w=30u l=30u as=9.3p ad=9.3p ps=60.62u pd=60.62u ; as xcs1

* start-up clamp
* nf would take over 20 us to climb from 0 v on i_up alone, so a weak follower from vcol
* charges it to just under the code 1 level; in operation it carries under 2 na
xfl vdda vcol nf vss sg13_hv_nmos w=10u l=1u as=3.1p ad=3.1p ps=20.62u pd=20.62u ; with 20u and 40u the start-up transient at slow_cold stopped on a timestep too small

* base line follower
xqf fc nf vb vss npn13G2 Nx=1 selft=0 ; shared by both halves
xfc vdda vcol fc vss sg13_hv_nmos w=20u l=1u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; wide for a low vgs, vbc of qf under 0.35 v
xfs vb vbn vss vss sg13_hv_nmos w=8u l=8u as=2.48p ad=2.48p ps=16.62u pd=16.62u ; two loop bias units, low follower impedance against the pair kick

* shared output npn
xqs1 qc vb vss vss npn13G2 Nx=1 selft=0 ; eight units at 0.5 ua per code each
xqs2 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs3 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs4 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs5 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs6 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs7 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqs8 qc vb vss vss npn13G2 Nx=1 selft=0 ; as xqs1
xqc dg vcol qc vss sg13_hv_nmos w=20u l=1u as=6.2p ad=6.2p ps=40.62u pd=40.62u ; keeps vce of qs under 1.2 v

* output mirror
xmd dg dg vdda vdda sg13_hv_pmos w=208u l=2u as=64.5p ad=64.5p ps=416.6u pd=416.6u ; 4 ua per code, shared, so its noise cancels
xbp xp dg vdda vdda sg13_hv_pmos w=208u l=2u as=64.5p ad=64.5p ps=416.6u pd=416.6u ; bias of half p, 4 ua per code, gm/id 7 at code 31 for 0.45 v compliance
xlp xp dg vdda vdda sg13_hv_pmos w=260u l=2u as=80.6p ad=80.6p ps=520.6u pd=520.6u ; lift of half p, 5 ua per code, keeps state 1 at 0.2 of its mean under a full-scale tone at the trimmed corner
xbn xn dg vdda vdda sg13_hv_pmos w=208u l=2u as=64.5p ad=64.5p ps=416.6u pd=416.6u ; bias of half n
xln xn dg vdda vdda sg13_hv_pmos w=260u l=2u as=80.6p ad=80.6p ps=520.6u pd=520.6u ; lift of half n
.ends
