noise: integrated differential output noise at code 1, 1 khz to 3 mhz
.include spice/onevra.spice
.include benches/macro.inc
.param code=1
.include benches/code.inc

* noiseless sense of the differential output current, 1 v per a
bsense sense 0 v=i(voutn)-i(voutp)
iinp 0 inp dc 0 ac 1

.control
optran 0 0 0 10n 20u 2u
op
let iq_p = -i(voutp)
print iq_p
noise v(sense) iinp dec 20 1k 3meg
setplot noise2
let out_noise_na = 1e9*onoise_total
echo "out_noise_na = $&out_noise_na"
.endc
.end
