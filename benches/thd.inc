* the thd bench's record: five settling and four measured periods of 100 khz

* with the extracted core the start-up of the output stage at slow_cold stopped on a time step too
* small at the configuration's charge tolerance of 1e-16 C (log_output's q_fb near 7.9 us); 1e-15 runs through
.option method=gear reltol=1e-4 chgtol=1e-15
.save i(voutp) i(voutn)
.control
tran 25n 110u 65u 25n uic
wrdata thd.dat i(voutp) i(voutn)
.endc
