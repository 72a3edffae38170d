* the thd bench's record: five settling and four measured periods of 100 khz

.option method=gear reltol=1e-4
.save i(voutp) i(voutn)
.control
tran 25n 110u 65u 25n uic
wrdata thd.dat i(voutp) i(voutn)
.endc
