DISTIP core without the decoder, duty cycle at codes 0 and 43 held, 2.0 GHz, band 3
.include benches/lo_driver.spice

.param freq=2.0e9 per={1/freq}
.param bandbit0=1 bandbit1=1
.param hold=32n
.param high43=0
* The decoder is left out, because at a static code its outputs sit at the
* rails and its 574 devices would more than double the CPU time of the
* mismatch samples. Holds and windows are those of duty_2g0.
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include model/core.spice

* STEERING, UNITS 0 TO 42 SWITCHED WITH THE CODE
vsaon sgaon 0 {vdd*high43}
vsbon sgbon 0 {vdd*(1-high43)}
vsaoff sgaoff 0 0
vsboff sgboff 0 {vdd}
.include benches/static_steering.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out)
tran 10p $&hold
wrdata waves.txt v(lo_ip) v(out)

* The second hold is written after the first on one time axis, a tenth of a
* picosecond later, so that the measurement reads one record.
alterparam high43=1
reset
save v(lo_ip) v(out)
tran 10p $&hold
let later = time + hold + 0.1p
setscale later
set appendwrite
unset wr_vecnames
wrdata waves.txt v(lo_ip) v(out)

* LAST CYCLE OF EACH HOLD
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let start = hold - 2*per
let finish = start + per
echo "window 0 $&start $&finish" >> schedule.txt
let start = 2*hold - 2*per
let finish = start + per
echo "window 43 $&start $&finish" >> schedule.txt
.endc
.end
