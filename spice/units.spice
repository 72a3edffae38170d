* pmos mirror of a feedback term inside a leapfrog loop
.subckt term_mirror vdda vss in out vcol
xk m vcol in vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; weak inversion, holds the term collector near 1.1 v
xd m m vdda vdda sg13_hv_pmos w=10u l=0.65u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; short, 73 mhz path at 1.9 ua, 6.5 um2 for 3.2% pair sigma
xo out m vdda vdda sg13_hv_pmos w=10u l=0.65u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xd
.ends

* i_tune or i_g, one unit of the reference's mirror
.subckt unit_source vdda out vtp vtpc
xm g vtp vdda vdda sg13_hv_pmos w=30u l=6u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; vsg 0.86 v at 3.75 ua, 180 um2 for 0.28% sigma
xmc out vtpc g vdda sg13_hv_pmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u ; cascode, keeps xm near 0.27 v vds
.ends

* 6-bit sink trim, about 1% of i_g a code on average, code 32 untrimmed
.subckt trim_sink node vbn vss b0 b1 b2 b3 b4 b5
xs0 node vbn d0 vss sg13_hv_nmos w=0.4u l=32u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; 37 na from the 1.5 ua vbn unit
xs1 node vbn d1 vss sg13_hv_nmos w=0.8u l=32u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xs2 node vbn d2 vss sg13_hv_nmos w=1.6u l=32u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xs3 node vbn d3 vss sg13_hv_nmos w=3.2u l=32u as=1.09p ad=1.09p ps=7.08u pd=7.08u
xs4 node vbn d4 vss sg13_hv_nmos w=6.4u l=32u as=2.18p ad=2.18p ps=13.48u pd=13.48u
xs5 node vbn d5 vss sg13_hv_nmos w=12.8u l=32u as=4.35p ad=4.35p ps=26.28u pd=26.28u ; 32 lsb, the untrimmed code
xw0 d0 b0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch near vss, driven from vddd
xw1 d1 b1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2 d2 b2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3 d3 b3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw4 d4 b4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw5 d5 b5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* sixteen matched units, never one device with m
.subckt npn16 c b e vss
xq1 c b e vss npn13G2 Nx=1 selft=0
xq2 c b e vss npn13G2 Nx=1 selft=0
xq3 c b e vss npn13G2 Nx=1 selft=0
xq4 c b e vss npn13G2 Nx=1 selft=0
xq5 c b e vss npn13G2 Nx=1 selft=0
xq6 c b e vss npn13G2 Nx=1 selft=0
xq7 c b e vss npn13G2 Nx=1 selft=0
xq8 c b e vss npn13G2 Nx=1 selft=0
xq9 c b e vss npn13G2 Nx=1 selft=0
xq10 c b e vss npn13G2 Nx=1 selft=0
xq11 c b e vss npn13G2 Nx=1 selft=0
xq12 c b e vss npn13G2 Nx=1 selft=0
xq13 c b e vss npn13G2 Nx=1 selft=0
xq14 c b e vss npn13G2 Nx=1 selft=0
xq15 c b e vss npn13G2 Nx=1 selft=0
xq16 c b e vss npn13G2 Nx=1 selft=0
.ends
