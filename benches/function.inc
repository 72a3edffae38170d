* the function bench's drive and record, shared by function.sp and function_core.sp:
* whole macro at code 16, tones at 100 khz and 3 mhz
.include benches/macro.inc
.param code=16
.include benches/code.inc

* 10 ua single-ended peak per tone, opposite on the two pins
iinp_low 0 inp sin(0 10u 100k)
iinp_high 0 inp sin(0 10u 3meg)
iinn_low inn 0 sin(0 10u 100k)
iinn_high inn 0 sin(0 10u 3meg)

.option method=gear reltol=1e-4
.save i(voutp) i(voutn)
.control
tran 10n 40u 20u 10n uic
wrdata function.dat i(voutp) i(voutn)
.endc
