DISTIP phase two cycles after a code step from 0 to 43 against the settled phase, 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=60n settle=40n
* The first code is held 60 ns from the operating point, because at ss the
* phase still moves by about 0.13 degree between 40 and 50 ns.
.csparam per={per}
.csparam hold={hold}
.csparam settle={settle}
.csparam supply={vdd}
.include benches/drive.spice

* CODE 0, THEN 43
vc cb 0 pulse({vdd} 0 {hold-lead} 40p 40p 1 2)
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
let stop = hold + settle + per
tran 10p $&stop
wrdata waves.txt v(lo_ip) v(out)

* SECOND CYCLE AFTER THE STEP, THEN SETTLED
* Windows are aligned on the settled first code, as in the sweeps.
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let start = hold - 2*per - per/8
let finish = start + per
echo "align $&start $&finish" >> schedule.txt
let start = hold + per - per/8
let finish = start + per
echo "window 1 $&start $&finish" >> schedule.txt
let start = hold + settle - per - per/8
let finish = start + per
echo "window 2 $&start $&finish" >> schedule.txt
.endc
.end
