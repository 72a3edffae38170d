* input log compressor of one half

.subckt log_input vdda vss pin x ve vbb vbn zero

* pin switches, zero takes the pin off x and ties it to vss
xsw_pass pin zero x vdda sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; stays in triode at 250 ua out of the pin, 0.2 v drop
xsw_tie pin zero vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only sinks the source current

* q_i
xqi x vbb ve vss npn16 ; 16 units like every core term, sets the gain with q_o

* feedback source forcing i_bias + i_in into q_i
xmf vdda x nf vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, low vgs keeps x down
xmfb nf vbn vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.5 ua, over twice the base current of q_f at 372 ua
xqf ve nf vss vss npn13G2 Nx=4 selft=0 ; up to 372 ua at code 31 peak with the lift, 93 ua an emitter, outside the matched set
xcc x nf nf vss sg13_hv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 0.25 pf across m_f, 0.5 pf cost 5 degrees at code 1

cw_x x vss 100f
cw_ve ve vss 100f
cw_nf nf vss 30f
.ends
