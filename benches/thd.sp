thd: 100 khz tone of half the bias, five settling and four measured periods
.include spice/onevra.spice
.include benches/macro.inc
.param code=31
.include benches/code.inc

* single-ended peak of half the bias, 2 ua per code step
iinp 0 inp sin(0 {2u*code} 100k)
iinn inn 0 sin(0 {2u*code} 100k)

.include benches/thd.inc
.end
