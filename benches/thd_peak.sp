thd_peak: 100 khz tone at code 31 with the single-ended peak where the model reads 1% thd
.include spice/onevra.spice
.include benches/macro.inc
.param code=31 peak=200u
.include benches/code.inc

iinp 0 inp sin(0 {peak} 100k)
iinn inn 0 sin(0 {peak} 100k)

.include benches/thd.inc
.end
