step: code 6 to 28 at 20 us and back at 30 us under a 600 khz tone
.include spice/onevra.spice
.include benches/macro.inc
.param first=6 second=28 rise=20u fall=30u

* code pins through 100 ohm, 1 ns edges
xdc0 code0 code_pin start={bit(first, 0)} stepped={bit(second, 0)}
xdc1 code1 code_pin start={bit(first, 1)} stepped={bit(second, 1)}
xdc2 code2 code_pin start={bit(first, 2)} stepped={bit(second, 2)}
xdc3 code3 code_pin start={bit(first, 3)} stepped={bit(second, 3)}
xdc4 code4 code_pin start={bit(first, 4)} stepped={bit(second, 4)}
xdz zero logic_pin level=0

.subckt code_pin pin start=0 stepped=0
vlevel drive 0 pwl(0 0 2u {vddd*start} {rise} {vddd*start} {rise+1n} {vddd*stepped}
+ {fall} {vddd*stepped} {fall+1n} {vddd*start})
rseries drive pin 100
.ends

* 20 ua single-ended peak per half, both edges at a rising zero crossing
iinp 0 inp sin(0 20u 600k)
iinn inn 0 sin(0 20u 600k)

* simulator temperature, for the thermal voltage of the states
btemperature temperature 0 v=temper

.option method=gear reltol=1e-4
.control
save i(voutp) i(voutn) @iinp[current] v(temperature)
* the core is simulated as drawn and extracted: its inner nets are flat, xp_n1 for xp.n1
save v(xdut.xcore.xp_n1) v(xdut.xcore.xp_n2) v(xdut.v3p) v(xdut.xcore.xn_n1) v(xdut.xcore.xn_n2) v(xdut.v3n)

* q_i of both halves and the output follower of half p, unit by unit, found by their nets
.include unit_saves.inc
tran 10n 40u 15u 10n uic
.include unit_sums.inc

wrdata step.dat i(voutp) i(voutn) @iinp[current] qi_p qi_n v(temperature)
wrdata step_follower.dat ef_out
wrdata step_state.dat v(xdut.xcore.xp_n1) v(xdut.xcore.xp_n2) v(xdut.v3p) v(xdut.xcore.xn_n1) v(xdut.xcore.xn_n2) v(xdut.v3n)
.endc
.end
