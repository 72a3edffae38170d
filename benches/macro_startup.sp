macro_startup: whole macro from a vdda ramp, vddd rising before or after it
.include spice/onevra.spice
.include benches/macro.inc
.param code=1 ramp=1u vddd_first=1
.include benches/code.inc

* vdda starts at 2 us, vddd takes 1 us and either ends 0.5 us before that or starts
* as vdda arrives; the logic pins follow vddd
.param start=2u edge=1u
.param ramp_length={ramp}
.param arrive={start + ramp_length}
.param logic_start={vddd_first > 0.5 ? 0.5u : arrive}

* with dip=1 the settled macro sees vdda fall to dip_level and come back, and is
* judged against its values before the dip
.param dip=0 dip_level=1.0 dip_hold=5u
.param dip_start={arrive + 40u}
.param recover={dip_start + 2*edge + dip_hold}
.param stop={(dip > 0.5 ? recover : arrive) + 50u}
.csparam code={code} trim={trim} bal={bal} shape={shape} zero={zero}
.csparam vdd={vdd} vddd={vddd} start={start} arrive={arrive} edge={edge}
.csparam logic_start={logic_start} stop={stop} vddd_first={vddd_first}
.csparam dip={dip} dip_level={dip_level} dip_start={dip_start} recover={recover}

* keep the coupling capacitors of the pin sources at the pin level for the whole
* run, so that no bias leaks out of the pins while a slow ramp is still under way
bholdp 0 nsp i=(v(inp)-v(nsp))
bholdn 0 nsn i=(v(inn)-v(nsn))

.option method=gear reltol=1e-4
.control
save i(vdda) i(voutp) i(voutn)
* vdda and the collector and emitter of every npn13G2, found by model in the netlist
.include npn_saves.inc
set filetype=ascii
let logic_end = logic_start + edge
let low_start = dip_start + edge
let low_end = recover - edge
let settle_from = arrive
if dip > 0.5
 alter @vdda[pwl] = [ 0 0 $&start 0 $&arrive $&vdd $&dip_start $&vdd $&low_start $&dip_level $&low_end $&dip_level $&recover $&vdd ]
 let settle_from = recover
else
 alter @vdda[pwl] = [ 0 0 $&start 0 $&arrive $&vdd ]
end
alter @vddd[pwl] = [ 0 0 $&logic_start 0 $&logic_end $&vddd ]

* every logic pin rises with vddd to its own level
define digit(word, k) floor(word/2^k) - 2*floor(word/2^(k+1))
compose levels values digit(code,0) digit(code,1) digit(code,2) digit(code,3) digit(code,4) digit(trim,0) digit(trim,1) digit(trim,2) digit(trim,3) digit(bal,0) digit(bal,1) digit(bal,2) digit(bal,3) digit(bal,4) digit(bal,5) digit(shape,0) digit(shape,1) digit(shape,2) digit(shape,3) digit(shape,4) digit(shape,5) zero
let k = 0
foreach pin v.xdc0.vlevel v.xdc1.vlevel v.xdc2.vlevel v.xdc3.vlevel v.xdc4.vlevel v.xdt0.vlevel v.xdt1.vlevel v.xdt2.vlevel v.xdt3.vlevel v.xdb0.vlevel v.xdb1.vlevel v.xdb2.vlevel v.xdb3.vlevel v.xdb4.vlevel v.xdb5.vlevel v.xds0.vlevel v.xds1.vlevel v.xds2.vlevel v.xds3.vlevel v.xds4.vlevel v.xds5.vlevel v.xdz.vlevel
 let level = vddd*levels[k]
 alter $pin pwl = [ 0 0 $&logic_start 0 $&logic_end $&level ]
 let k = k + 1
end

* a coarse step limit for the time budget; at 20 and 50 ns the settle times of two
* slow_cold runs (codes 1 and 31) moved by at most 0.03 us
tran 100n $&stop 0 100n uic
write macro_startup.raw

* settled values from the last 5 us, or from the 5 us before a dip, and the
* settle time from the end of the vdda ramp that ends last
let from = stop - 5u
let to = stop
if dip > 0.5
 let from = dip_start - 5u
 let to = dip_start
end
let supply = -i(vdda)
let load_p = -i(voutp)
let load_n = -i(voutn)
meas tran supply_final avg supply from=$&from to=$&to
meas tran outp_final avg load_p from=$&from to=$&to
meas tran outn_final avg load_n from=$&from to=$&to
let supply_error = abs(supply/supply_final - 1)
let outp_error = abs(load_p/outp_final - 1)
let outn_error = abs(load_n/outn_final - 1)
meas tran supply_last when supply_error=0.02 cross=last
meas tran outp_last when outp_error=0.02 cross=last
meas tran outn_last when outn_error=0.02 cross=last
let supply_settle = 1e6*(supply_last - settle_from)
let outp_settle = 1e6*(outp_last - settle_from)
let outn_settle = 1e6*(outn_last - settle_from)
let settle = supply_settle
if outp_settle > settle
 let settle = outp_settle
end
if outn_settle > settle
 let settle = outn_settle
end
if settle < 0
 let settle = 0
end

* a macro stuck away from its working state must fail even when it sits still,
* so the end values are held to a working bias of 2 to 12 uA per code and to
* the values before a dip
let window = 1e6*(stop - settle_from)
let tail = stop - 5u
meas tran supply_end avg supply from=$&tail to=$&stop
meas tran outp_end avg load_p from=$&tail to=$&stop
meas tran outn_end avg load_n from=$&tail to=$&stop
let outp_per_code = 1e6*outp_end/code
let outn_per_code = 1e6*outn_end/code
let end_error = abs(supply_end/supply_final - 1)
if abs(outp_end/outp_final - 1) > end_error
 let end_error = abs(outp_end/outp_final - 1)
end
if abs(outn_end/outn_final - 1) > end_error
 let end_error = abs(outn_end/outn_final - 1)
end
let stuck = 0
if end_error > 0.02
 let stuck = 1
end
if outp_per_code < 2 | outp_per_code > 12 | outn_per_code < 2 | outn_per_code > 12
 let stuck = 1
end
if stuck > 0.5
 let settle = window
end
let ramp_us = 1e6*(arrive - start)
let supply_ua = 1e6*supply_end
let outp_ua = 1e6*outp_end
let outn_ua = 1e6*outn_end
let supply_reference_ua = 1e6*supply_final
let outp_reference_ua = 1e6*outp_final
let outn_reference_ua = 1e6*outn_final
let end_error_pct = 100*end_error
echo "case: code $&code, vdda ramp $&ramp_us us, vddd first $&vddd_first, dip $&dip"
echo "supply_settle_us = $&supply_settle"
echo "outp_settle_us = $&outp_settle"
echo "outn_settle_us = $&outn_settle"
echo "supply_reference_ua = $&supply_reference_ua"
echo "outp_reference_ua = $&outp_reference_ua"
echo "outn_reference_ua = $&outn_reference_ua"
echo "supply_end_ua = $&supply_ua"
echo "outp_end_ua = $&outp_ua"
echo "outn_end_ua = $&outn_ua"
echo "end_error_pct = $&end_error_pct"
echo "stuck = $&stuck"
echo "settle_us = $&settle"
wrdata macro_startup.dat supply load_p load_n
.endc
.end
