DISTIP duty cycle at codes 0 and 43 held, 2.0 GHz, band 3
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=2.0e9 per={1/freq}
.param bandbit0=1 bandbit1=1
.param rampfrom=1
.param hold=32n
* Each code starts from its own operating point, because after a step from
* code 0 to 43 a mismatch sample can lose its output pulses for several ns.
* Seeds 1 and 2 at ss, held 60 ns (schematic blocks of commit 6f60e31, array
* extracted), were within 0.07 % of their settled duty after 31 ns, when the
* phase of each code was still 0.25 to 0.5 degree late, alike for both codes.
.param high43=0
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice

* SOLVER
* At ss and band 3 KLU found this operating point only by a transient start.
.option sparse

* CODE 0 OR 43
vc cb 0 {vdd*(1-high43)}
xi0 code0 cb vdrv 0 sg13g2_inv_8
xi1 code1 cb vdrv 0 sg13g2_inv_8
xi2 code2 vdrv vdrv 0 sg13g2_inv_8
xi3 code3 cb vdrv 0 sg13g2_inv_8
xi4 code4 vdrv vdrv 0 sg13g2_inv_8
xi5 code5 cb vdrv 0 sg13g2_inv_8
xq0 quad0 vdrv vdrv 0 sg13g2_inv_1
xq1 quad1 vdrv vdrv 0 sg13g2_inv_1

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
