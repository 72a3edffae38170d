fall: code 31 to 1 at 20 us under a 600 khz tone of 1 ua per half
.include spice/onevra.spice
.include benches/macro.inc
.param first=31 second=1 edge=20u

* code pins through 100 ohm, 1 ns edges
xdc0 code0 code_pin start={bit(first, 0)} stepped={bit(second, 0)}
xdc1 code1 code_pin start={bit(first, 1)} stepped={bit(second, 1)}
xdc2 code2 code_pin start={bit(first, 2)} stepped={bit(second, 2)}
xdc3 code3 code_pin start={bit(first, 3)} stepped={bit(second, 3)}
xdc4 code4 code_pin start={bit(first, 4)} stepped={bit(second, 4)}
xdz zero logic_pin level=0

.subckt code_pin pin start=0 stepped=0
vlevel drive 0 pwl(0 0 2u {vddd*start} {edge} {vddd*start} {edge+1n} {vddd*stepped})
rseries drive pin 100
.ends

iinp 0 inp sin(0 1u 600k)
iinn inn 0 sin(0 1u 600k)

btemperature temperature 0 v=temper

.option method=gear reltol=1e-4
.control
save i(voutp) i(voutn) @iinp[current] v(temperature)
* the core is simulated as drawn and extracted: its inner nets are flat, xp_n1 for xp.n1
save v(xdut.xcore.xp_n1) v(xdut.xcore.xp_n2) v(xdut.v3p) v(xdut.xcore.xn_n1) v(xdut.xcore.xn_n2) v(xdut.v3n)

* q_i of both halves and the output follower of half p, unit by unit, found by their nets
.include unit_saves.inc
tran 10n 32u 15u 10n uic
.include unit_sums.inc

wrdata fall.dat i(voutp) i(voutn) @iinp[current] qi_p qi_n v(temperature)
wrdata fall_state.dat v(xdut.xcore.xp_n1) v(xdut.xcore.xp_n2) v(xdut.v3p) v(xdut.xcore.xn_n1) v(xdut.xcore.xn_n2) v(xdut.v3n)
wrdata fall_follower.dat ef_out
.endc
.end
