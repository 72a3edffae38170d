* macro under test, supplies, source impedances and output loads

.param trim=8 bal=32 shape=32 zero=0
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k+1))}

* supplies ramp up so that every transient starts from zero, and sit at their
* dc values for an operating point
vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 2u {vddd})

xdut vdda vddd 0 inp inn outp outn code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3
+ bal0 bal1 bal2 bal3 bal4 bal5 shape0 shape1 shape2 shape3 shape4 shape5 zero onevra

* norton sources: no dc path, so no bias leaks out of the pins
rsp inp nsp 1meg
csp nsp 0 1u
cpp inp 0 1p
rsn inn nsn 1meg
csn nsn 0 1u
cpn inn 0 1p

* a transient starts with the coupling capacitors empty, which would pull bias out
* of the pins for seconds, so they are charged to the pin level during start-up
bprep 0 nsp i=(v(inp)-v(nsp))*(time > 0 && time < 12u ? 1 : 0)
bpren 0 nsn i=(v(inn)-v(nsn))*(time > 0 && time < 12u ? 1 : 0)

* next stage holds the outputs at 1.2 v
voutp loadp 0 1.2
rloadp outp loadp 50
cloadp outp 0 2p
voutn loadn 0 1.2
rloadn outn loadn 50
cloadn outn 0 2p

* static logic inputs through 100 ohm
xdt0 trim0 logic_pin level={vddd*bit(trim, 0)}
xdt1 trim1 logic_pin level={vddd*bit(trim, 1)}
xdt2 trim2 logic_pin level={vddd*bit(trim, 2)}
xdt3 trim3 logic_pin level={vddd*bit(trim, 3)}
xdb0 bal0 logic_pin level={vddd*bit(bal, 0)}
xdb1 bal1 logic_pin level={vddd*bit(bal, 1)}
xdb2 bal2 logic_pin level={vddd*bit(bal, 2)}
xdb3 bal3 logic_pin level={vddd*bit(bal, 3)}
xdb4 bal4 logic_pin level={vddd*bit(bal, 4)}
xdb5 bal5 logic_pin level={vddd*bit(bal, 5)}
xds0 shape0 logic_pin level={vddd*bit(shape, 0)}
xds1 shape1 logic_pin level={vddd*bit(shape, 1)}
xds2 shape2 logic_pin level={vddd*bit(shape, 2)}
xds3 shape3 logic_pin level={vddd*bit(shape, 3)}
xds4 shape4 logic_pin level={vddd*bit(shape, 4)}
xds5 shape5 logic_pin level={vddd*bit(shape, 5)}

.subckt logic_pin pin level=0
vlevel drive 0 dc {level} pwl(0 0 2u {level})
rseries drive pin 100
.ends
