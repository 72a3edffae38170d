Function with the drawn core: whole macro at code 16, tones at 100 khz and 3 mhz
* the drawn core's configuration lists core_pair alone, so the deck brings the other blocks' schematics
.include spice/units.spice
.include spice/ptat_ref.spice
.include spice/bias_dac.spice
.include spice/level_shifter.spice
.include spice/log_input.spice
.include spice/log_output.spice
.include spice/onevra.spice
.include benches/function.inc
.end
