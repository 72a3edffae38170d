* output exponentiator of one half

.subckt log_output vdda vss v3 vbb out vtp vtpc vbn bal0 bal1 bal2 bal3 bal4 bal5

* q_ef1 drives the output alone, so the output current stays out of the leapfrog loop
xqef1 cf v3 eo vss npn16 ; same units as the core followers

* i_g of q_ef1, trimmed down by bal
xmg cg vtp vdda vdda sg13_hv_pmos w=39.6u l=6u as=13.5p ad=13.5p ps=79.88u pd=79.88u ; 1.32 units, bal takes 0 to 0.63 units off
xmgc cf vtpc cg vdda sg13_hv_pmos w=39.6u l=1u as=13.5p ad=13.5p ps=79.88u pd=79.88u ; cascode, same density as the unit
xtrim cf vbn vss bal0 bal1 bal2 bal3 bal4 bal5 trim_sink

* feedback sink on eo, carries i_g and the output current
xmf vdda cf nf vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion follower
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 ua bias of the follower
xqfb eo nf vss vss npn13G2 Nx=8 selft=0 ; up to 372 ua at code 31 peak with the lift
xcc cf nf nf vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; loop compensation across m_f
xcd vss cf vss vss sg13_hv_nmos w=12u l=10u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; about 0.57 pf, eo carries q_o, so the pole is set lower

* q_o
xqo1 out vbb eo vss npn16 ; two groups of 16, twice q_ef1, since the leapfrog's dc gain is 1/2
xqo2 out vbb eo vss npn16

cw_cf cf vss 30f
cw_eo eo vss 100f
.ends
