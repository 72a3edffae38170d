* both halves of the leapfrog log-domain core

.subckt core_pair vdda vddd vss vep ven v3p v3n vtp vtpc vbn vcol shape0 shape1 shape2 shape3 shape4 shape5
xp vdda vss vep v3p vtp vtpc vbn vcol shape0 shape1 shape2 shape3 shape4 shape5 ld_core
* half n carries the same trim, held at its untrimmed code 32
xn vdda vss ven v3n vtp vtpc vbn vcol vss vss vss vss vss vddd ld_core
.ends

.subckt ld_core vdda vss ve n3 vtp vtpc vbn vcol s0 s1 s2 s3 s4 s5

* section 1: lossy, input term in, section 2 fed back
xc1a n1 vss cap_cmim w=70.8u l=70.8u ; 7.5 pf units, c1 = 22.5 pf for 1 mhz at i_tune 3.75 ua
xc1b n1 vss cap_cmim w=70.8u l=70.8u
xc1c n1 vss cap_cmim w=70.8u l=70.8u
xt1a n1 n1 ve vss npn16 ; input term, draws 2 i_g from c1
xt1b k1 n1 e2 vss npn16 ; feedback from section 2, pushed back in by the mirror
xm1 vdda vss k1 n1 vcol term_mirror ; pushes the term back into c1
xtune1 vdda n1 vtp vtpc unit_source ; the loss of section 1
xf1 vdda vss n1 e1 vtp vtpc vbn follower

* section 2: lossless
xc2a n2 vss cap_cmim w=70.8u l=70.8u ; c2 = 2 c1
xc2b n2 vss cap_cmim w=70.8u l=70.8u
xc2c n2 vss cap_cmim w=70.8u l=70.8u
xc2d n2 vss cap_cmim w=70.8u l=70.8u
xc2e n2 vss cap_cmim w=70.8u l=70.8u
xc2f n2 vss cap_cmim w=70.8u l=70.8u
xt2a n2 n2 e1 vss npn16 ; from section 1
xt2b k2 n2 e3 vss npn16 ; from section 3 through q_ef2
xm2 vdda vss k2 n2 vcol term_mirror
* shape trim scales i_g of this follower
xf2 vdda vss n2 e2 vtp vtpc vbn s0 s1 s2 s3 s4 s5 follower_trim

* section 3: lossy, drives q_ef2 for the feedback to section 2
xc3a n3 vss cap_cmim w=70.8u l=70.8u ; c3 = c1
xc3b n3 vss cap_cmim w=70.8u l=70.8u
xc3c n3 vss cap_cmim w=70.8u l=70.8u
xt3a n3 n3 e2 vss npn16 ; from section 2
xtune3 vdda n3 vtp vtpc unit_source ; the loss of section 3
xf3 vdda vss n3 e3 vtp vtpc vbn follower

* start-up clamps: a state left at 0 V never recovers, so each cap node is held
* up near v_bb at power-up; in operation they sit 0.1 v or more below conduction
xsu1 vdda vcol n1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, about 2.5 na of leakage in operation
xsu2 vdda vcol n2 vss sg13_hv_nmos w=2u l=4u as=0.62p ad=0.62p ps=4.62u pd=4.62u ; four times the others, so the lossless node leads the start-up
xsu3 vdda vcol n3 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends

* emitter follower forced to i_g by a feedback sink on its emitter
.subckt follower vdda vss b e vtp vtpc vbn
xq c b e vss npn16 ; same units as the terms it drives
xsrc vdda c vtp vtpc unit_source ; i_g into the collector node
xmf vdda c nf vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, c sits near 1.5 v
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 ua, 0.4 of i_tune
xqfb1 e nf vss vss npn13G2 Nx=1 selft=0 ; i_g plus up to 50 ua of term current, two units
xqfb2 e nf vss vss npn13G2 Nx=1 selft=0
xcc c nf nf vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 0.5 pf, loop compensation
xcd vss c vss vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; about 0.3 pf, dominant pole of the loop
.ends

.subckt follower_trim vdda vss b e vtp vtpc vbn s0 s1 s2 s3 s4 s5
xq c b e vss npn16
xmg g vtp vdda vdda sg13_hv_pmos w=39.6u l=6u as=13.5p ad=13.5p ps=79.88u pd=79.88u ; 1.32 units, shape takes 0 to 0.63 units off
xmgc c vtpc g vdda sg13_hv_pmos w=39.6u l=1u as=13.5p ad=13.5p ps=79.88u pd=79.88u ; cascode
xtrim c vbn vss s0 s1 s2 s3 s4 s5 trim_sink
xmf vdda c nf vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, c sits near 1.5 v
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 ua, 0.4 of i_tune
xqfb1 e nf vss vss npn13G2 Nx=1 selft=0 ; i_g plus up to 50 ua of term current, two units
xqfb2 e nf vss vss npn13G2 Nx=1 selft=0
xcc c nf nf vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 0.5 pf, loop compensation
xcd vss c vss vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; about 0.3 pf, dominant pole of the loop
.ends
