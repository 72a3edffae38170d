im3: two tones at 0.98 and 1.02 mhz, code 31, combined peak of half the bias
.include spice/onevra.spice
.include benches/macro.inc
.param code=31
.include benches/code.inc

* 31 ua single-ended peak per tone
iinp_low 0 inp sin(0 31u 0.98meg)
iinp_high 0 inp sin(0 31u 1.02meg)
iinn_low inn 0 sin(0 31u 0.98meg)
iinn_high inn 0 sin(0 31u 1.02meg)

.option method=gear reltol=1e-4
.save i(voutp) i(voutn)
.control
tran 10n 60u 20u 10n uic
wrdata im3.dat i(voutp) i(voutn)
.endc
.end
