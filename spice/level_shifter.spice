.subckt level_shifter vdda vddd vss in out outb

* input inverter on vddd
xpi inb in vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.62p ad=0.62p ps=4.62u pd=4.62u ; hv for low leakage when hot
xni inb in vss vss sg13_hv_nmos w=1u l=0.45u as=0.31p ad=0.31p ps=2.62u pd=2.62u ; drives one input gate

* latch
xn1 a in vss vss sg13_hv_nmos w=4u l=0.45u as=1.24p ad=1.24p ps=8.62u pd=8.62u ; overpowers the pmos at 1.08 v gate drive
xn2 b inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.24p ad=1.24p ps=8.62u pd=8.62u ; overpowers the pmos at 1.08 v gate drive
xp1 a b vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.155p ad=0.155p ps=1.62u pd=1.62u ; weak, long
xp2 b a vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.155p ad=0.155p ps=1.62u pd=1.62u ; weak, long

* output buffers
xpo out a vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.62p ad=0.62p ps=4.62u pd=4.62u ; 50 ff in a few ns
xno out a vss vss sg13_hv_nmos w=1u l=0.45u as=0.31p ad=0.31p ps=2.62u pd=2.62u ; 50 ff in a few ns
xpb outb b vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.62p ad=0.62p ps=4.62u pd=4.62u ; 50 ff in a few ns
xnb outb b vss vss sg13_hv_nmos w=1u l=0.45u as=0.31p ad=0.31p ps=2.62u pd=2.62u ; 50 ff in a few ns
.ends
