.subckt ptat_ref vdda vddd vss trim0 trim1 trim2 trim3 vbb vcol vtp vtpc vbn idac

* delta-vbe cell
xq1 b b vss vss npn13G2 Nx=1 selft=0 $ unit, 0.94 uA
xq8a c8 b e8 vss npn13G2 Nx=1 selft=0 $ eight separate units for the 1:8 ratio
xq8b c8 b e8 vss npn13G2 Nx=1 selft=0
xq8c c8 b e8 vss npn13G2 Nx=1 selft=0
xq8d c8 b e8 vss npn13G2 Nx=1 selft=0
xq8e c8 b e8 vss npn13G2 Nx=1 selft=0
xq8f c8 b e8 vss npn13G2 Nx=1 selft=0
xq8g c8 b e8 vss npn13G2 Nx=1 selft=0
xq8h c8 b e8 vss npn13G2 Nx=1 selft=0
xr1 e8 vss vss rppd w=1u l=230.2u b=0 $ vt ln8 over 0.94 uA, tuned for 3.75 uA at code 8
xnc8 g tt c8 vss sg13_hv_nmos w=4u l=1u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ keeps vce of the eight near 0.4 v
xp1 b g vdda vdda sg13_hv_pmos w=2u l=10u m=5 as=0.62p ad=0.62p ps=4.62u pd=4.62u $ 0.19 uA units, long for low lambda
xp2 g g vdda vdda sg13_hv_pmos w=2u l=10u m=5 as=0.62p ad=0.62p ps=4.62u pd=4.62u

* about 1 pf on the diode node, so the cell's current does not jump when the injector
* lets go; without it the start-up transients stopped on a time step too small in xq1
xcb b vss cap_cmim w=26u l=26u $ 1 pf

* start-up
* the pull-up leaks about 0.2 uA for good, while the injector is off once vn is up.
xpst s vss vdda vdda sg13_hv_pmos w=0.5u l=100u as=0.155p ad=0.155p ps=1.62u pd=1.62u $ weak pull-up
xnst2 s vn vss vss sg13_hv_nmos w=4u l=1u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ 40 sink units of drive
xnst g s b vss sg13_hv_nmos w=1u l=1u as=0.31p ad=0.31p ps=2.62u pd=2.62u $ injects into the q1 diode

* unit sink diode
xp3 vn g vdda vdda sg13_hv_pmos w=2u l=10u m=10 as=0.62p ad=0.62p ps=4.62u pd=4.62u $ 1.88 uA
xnd vn vn sd vss sg13_hv_nmos w=1u l=10u m=13 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ 13 units of i8/26
* the replica switch is driven from vdda, because with its gate on vddd the diode
* opened whenever vddd was down and vn ran up to vdda, drawing milliamperes
xsd sd vdda vss vss sg13_hv_nmos w=1u l=1.6u m=13 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ replica of the trim switch drop, long so its drop stays within 0.35 mv of a bit's

* trim array
xnf vtp vn sf vss sg13_hv_nmos w=1u l=10u m=18 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ fixed 18 units
xn3 vtp vn s3 vss sg13_hv_nmos w=1u l=10u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xn2 vtp vn s2 vss sg13_hv_nmos w=1u l=10u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xn1 vtp vn s1 vss sg13_hv_nmos w=1u l=10u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xn0 vtp vn s0 vss sg13_hv_nmos w=1u l=10u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xsf sf vdda vss vss sg13_hv_nmos w=1u l=1.6u m=18 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ always on from vdda, so the fixed units run before vddd, long for the drop of a bit
xs3 s3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ one finger per unit
xs2 s2 trim2 vss vss sg13_hv_nmos w=1u l=0.5u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xs1 s1 trim1 vss vss sg13_hv_nmos w=1u l=0.5u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xs0 s0 trim0 vss vss sg13_hv_nmos w=1u l=0.5u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u

* tune reference stack, diode connected through its cascode
xpr ar vtp vdda vdda sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ unit geometry
xprc vtp vtpc ar vdda sg13_hv_pmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ cascode geometry

* cascode bias
* vtpc sits a fixed drop plus a trimmed drop below vdda, so the unit vds stays near
* 0.23 v at slow_cold code 0 and near 0.3 v at fast_hot code 8.
xrf vdda nr vss rppd w=0.5u l=224u b=0 $ 114 kohm
xnr nr vn vss vss sg13_hv_nmos w=1u l=10u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ ptat share of the fixed drop
xmv2 nr cv bv vss sg13_hv_nmos w=1.35u l=2u as=0.419p ad=0.419p ps=3.32u pd=3.32u $ vbe share of the fixed drop
xpcc vtpc vtpc nr vdda sg13_hv_pmos w=7.5u l=1u as=2.55p ad=2.55p ps=15.68u pd=15.68u $ cascode density at i8/4
xcf vtpc vn sf vss sg13_hv_nmos w=1u l=40u m=18 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ quarter units on the trim switches
xc3 vtpc vn s3 vss sg13_hv_nmos w=1u l=40u m=8 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xc2 vtpc vn s2 vss sg13_hv_nmos w=1u l=40u m=4 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xc1 vtpc vn s1 vss sg13_hv_nmos w=1u l=40u m=2 as=0.31p ad=0.31p ps=2.62u pd=2.62u
xc0 vtpc vn s0 vss sg13_hv_nmos w=1u l=40u m=1 as=0.31p ad=0.31p ps=2.62u pd=2.62u

* loop bias
xpb ab vtp vdda vdda sg13_hv_pmos w=12u l=6u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 0.4 of a unit stack
xpbc vbn vtpc ab vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnb vbn vbn vss vss sg13_hv_nmos w=4u l=8u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ load geometry

* two vbe reference
xp4 tt g vdda vdda sg13_hv_pmos w=2u l=10u m=14 as=0.62p ad=0.62p ps=4.62u pd=4.62u $ 0.6 uA string, 1 uA replica, 1 uA to the vcol drop
xqa qa qa vss vss npn13G2 Nx=1 selft=0 $ 0.5 uA gives 1.30 v for two
xqb tt tt qa vss npn13G2 Nx=1 selft=0
xm1r g1 g1 tt tt sg13_hv_pmos w=10u l=1u as=3.1p ad=3.1p ps=20.62u pd=20.62u $ quarter of m1 at its density
xcg1 g1 vss cap_cmim w=26u l=26u $ 1 pf holds the m1 gate still, mim since g1 sits near 0.6 v
xng1 g1 vn vss vss sg13_hv_nmos w=1u l=10u m=7 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ 1 uA

* vbb buffer
xptop vbb g vdda vdda sg13_hv_pmos w=4u l=5u m=16 as=1.24p ad=1.24p ps=8.62u pd=8.62u $ 12 uA, 4 uA of load range, short to keep the cell gate light
xm1 x g1 vbb vbb sg13_hv_pmos w=10u l=1u m=4 as=3.1p ad=3.1p ps=20.62u pd=20.62u $ weak inversion for gm
xnx x vn vss vss sg13_hv_nmos w=1u l=10u m=28 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ 4 uA
xq2 c2 x vss vss npn13G2 Nx=1 selft=0 $ shunt, gm of a bipolar
xrc vbb c2 vss rppd w=0.5u l=48u b=0 $ 25 kohm, keeps vce of q2 off vbb
xrz x xz vss rppd w=0.5u l=120u b=0 $ 62 kohm damping
xcx xz vss cap_cmim w=5u l=5u $ sets 70 ohm at 1 mhz, mim for a bias-free value
xrs vbb bs vss rppd w=1u l=6u b=0 $ 1.6 kohm snubber
xcs vss bs vss vss sg13_hv_nmos w=10u l=10u m=36 as=3.1p ad=3.1p ps=20.62u pd=20.62u $ 15 pf, inverted at v_bb, damps the 2 pf load

* collector cascode rail
* a follower can't reach vcol, a cascode vgs above v_bb, so the rail is a replica cascode
* diode stood on the 2 vbe string less a ptat drop. it hangs on the string and not on the
* buffered v_bb because the core's start-up clamps need it while q_o overloads v_bb.
xpp vcol g vdda vdda sg13_hv_pmos w=2u l=10u m=10 as=0.62p ad=0.62p ps=4.62u pd=4.62u $ 1.88 uA
xmr vcol vcol k vss sg13_hv_nmos w=4u l=1u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ density of a 20u cascode at 9.4 uA
xrk tt k vss rppd w=0.5u l=400u b=0 $ 208 kohm, 0.2 v drop
xnk k vn vss vss sg13_hv_nmos w=1u l=10u m=20 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ 2.9 uA, 1 uA through xrk
xccol vss vcol vss vss sg13_hv_nmos w=15u l=15u as=4.65p ad=4.65p ps=30.62u pd=30.62u $ 0.9 pf, inverted, vcol sits near 2 v

* flat dac unit
xp5 cv g vdda vdda sg13_hv_pmos w=2u l=10u m=5 as=0.62p ad=0.62p ps=4.62u pd=4.62u $ 0.94 uA into qv
xncv cv tt qv vss sg13_hv_nmos w=4u l=1u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ keeps vce of qv near 0.45 v
xqv qv bv vss vss npn13G2 Nx=1 selft=0 $ unit at 1 uA
xmv idac cv bv vss sg13_hv_nmos w=4u l=2u as=1.24p ad=1.24p ps=8.62u pd=8.62u $ carries vbe over r to the pin
xrv bv vss vss rppd w=0.5u l=384u b=0 $ 200 kohm
xccv vss cv vss vss sg13_hv_nmos w=10u l=12u as=3.1p ad=3.1p ps=20.62u pd=20.62u $ 0.5 pf loop pole, inverted, cv sits near 1.7 v
xni idac vn vss vss sg13_hv_nmos w=1u l=10u m=11 as=0.31p ad=0.31p ps=2.62u pd=2.62u $ ptat share, cancels the vbe slope
.ends
