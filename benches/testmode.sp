testmode: the sequencer in d_cosim walks the codes of the whole macro in test mode
.include spice/onevra.spice
.include benches/macro.inc

* tester: 8 mhz clock, reset released at 4 us, test mode from 10 us; code_in 16
.param period=125n edge=1n release=4u enter=10u code_in=16
.param stop=112u
.csparam stop={stop}

* tester's clock, vddd levels through 100 ohm, 1 ns edges
* the clock feeds only the sequencer, whose bridge samples it at every analog step, so its
* edges are drawn by a behavioural source that sets no breakpoints: a pulse source's corners
* cut the macro's step to a fraction of a nanosecond at each of the sequence's 1,568 edges
.param first_edge={enter - period/2}
.func clock_phase(t) {t/period - floor(t/period)}
btclk tclk_drive 0 v={vddd}*(time < first_edge ? 0 :
+ min(1, max(0, min(clock_phase(time - first_edge)*period/edge, 1 - (clock_phase(time - first_edge) - 0.5)*period/edge))))
rtclk tclk_drive tclk 100

* tester's other pins
vrst rst_drive 0 pwl(0 0 {release} 0 {release + edge} {vddd})
rrst rst_drive rst_n 100
vtest test_drive 0 pwl(0 0 {enter - period/4} 0 {enter - period/4 + edge} {vddd})
rtest test_drive test_mode 100
xci0 code_in0 logic_pin level={vddd*bit(code_in, 0)}
xci1 code_in1 logic_pin level={vddd*bit(code_in, 1)}
xci2 code_in2 logic_pin level={vddd*bit(code_in, 2)}
xci3 code_in3 logic_pin level={vddd*bit(code_in, 3)}
xci4 code_in4 logic_pin level={vddd*bit(code_in, 4)}

* sequencer: vectors are listed msb first, as in rtl/seq_cosim.v
ain [code_in4 code_in3 code_in2 code_in1 code_in0 test_mode rst_n tclk]
+ [din7 din6 din5 din4 din3 din2 din1 din0] pin_threshold
.model pin_threshold adc_bridge in_low={vddd/2} in_high={vddd/2}
aseq [din7 din6 din5 din4 din3 din2 din1 din0] [done zero_bit code_bit4 code_bit3 code_bit2 code_bit1 code_bit0]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/seq_cosim.so"
aout [zero_bit code_bit4 code_bit3 code_bit2 code_bit1 code_bit0] [zero_level code_level4 code_level3
+ code_level2 code_level1 code_level0] output_stage
.model output_stage dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* the sequencer's outputs swing from vss to vddd, through 100 ohm into the macro's pins
bzero zero_drive 0 v=v(vddd)*v(zero_level)
rzero zero_drive zero 100
bcode0 code_drive0 0 v=v(vddd)*v(code_level0)
rcode0 code_drive0 code0 100
bcode1 code_drive1 0 v=v(vddd)*v(code_level1)
rcode1 code_drive1 code1 100
bcode2 code_drive2 0 v=v(vddd)*v(code_level2)
rcode2 code_drive2 code2 100
bcode3 code_drive3 0 v=v(vddd)*v(code_level3)
rcode3 code_drive3 code3 100
bcode4 code_drive4 0 v=v(vddd)*v(code_level4)
rcode4 code_drive4 code4 100

.option method=gear reltol=1e-4
.save i(vdda) v(zero) v(code0) v(code4)
.control
* xspice devices cut trtol from 7 to 1 for the whole circuit, which makes every step of the
* analog macro shorter and stops the reference's start-up; keep the default of the other benches
set xtrtol=7
* the bridge reads the clock at analog steps only, so at most 40 ns keeps a step inside each
* half period of tclk
tran 10n $&stop 0 40n uic
wrdata testmode.dat i(vdda)
.endc
.end
