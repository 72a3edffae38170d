function: whole macro at code 16, tones at 100 khz and 3 mhz
.include spice/onevra.spice
.include benches/function.inc
.end
