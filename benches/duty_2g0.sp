DISTIP duty cycle at codes 0 and 43 held, 2.0 GHz, band 3
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=2.0e9 per={1/freq}
.param bandbit0=1 bandbit1=1
.param rampfrom=1
.param hold=28n settle=22n
* The holds are set by the duty at ss, which settles to within 0.05 % by 28 ns
* from the operating point and 22 ns after the step to code 43. The phase of
* code 0 still moves by about 1 degree after 28 ns, so this bench is for duty,
* and held phases come from hold_1g2.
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
let stop = hold + settle + per/2
tran 10p $&stop
wrdata waves.txt v(lo_ip) v(out)

* LAST CYCLE OF EACH HOLD
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let start = hold - 2*per
let finish = start + per
echo "window 0 $&start $&finish" >> schedule.txt
let start = hold + settle - per
let finish = start + per
echo "window 43 $&start $&finish" >> schedule.txt
.endc
.end
