fullscale: least state and mirrored-term levels under a full-scale 1 mhz tone at codes 31 and 1
.include spice/onevra.spice
.include benches/macro.inc
.param code=31
.include benches/code.inc

* single-ended peak of i_bias near the corner, where the states peak most
iinp 0 inp sin(0 {4u*code} 1meg)
iinn inn 0 sin(0 {4u*code} 1meg)
btemperature temperature 0 v=temper

* with the extracted core the start-up of the output stage at slow_cold stopped on a time step too
* small at the configuration's charge tolerance of 1e-16 C (log_output's q_fb near 7.9 us); 1e-15 runs through
.option method=gear reltol=1e-4 chgtol=1e-15
.control
set filetype=ascii
tran 20n 30u 20u 20n uic
write fullscale31.raw
alterparam code = 1
reset
tran 20n 30u 20u 20n uic
write fullscale1.raw
.endc
.end
