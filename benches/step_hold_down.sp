DISTIP phase two cycles after a code step from 63 to 0 against the settled phase, 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=40n
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice

* CODE 63, THEN 0
vc cb 0 pulse(0 {vdd} {hold-lead} 40p 40p 1 2)
xi0 code0 cb vdrv 0 sg13g2_inv_8
xi1 code1 cb vdrv 0 sg13g2_inv_8
xi2 code2 cb vdrv 0 sg13g2_inv_8
xi3 code3 cb vdrv 0 sg13g2_inv_8
xi4 code4 cb vdrv 0 sg13g2_inv_8
xi5 code5 cb vdrv 0 sg13g2_inv_8
xq0 quad0 vdrv vdrv 0 sg13g2_inv_1
xq1 quad1 vdrv vdrv 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out) v(xdut.sp) v(xdut.sn)
let stop = 2*hold + per
tran 10p $&stop
wrdata waves.txt v(lo_ip) v(out)
let difference = v(xdut.sp) - v(xdut.sn)

* SECOND CYCLE AFTER THE STEP, THEN SETTLED
* Each window starts a quarter period after the first summing crossing past
* the middle of its cycle, as in the sweeps, so the pulse read comes from
* crossings of one code whatever the output delay.
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let label = 1
while label < 3
  if label = 1
    let after = hold + per/2
  else
    let after = 2*hold - 3*per/2
  end
  let crossing = 0
  meas tran crossing when difference=0 cross=1 td=$&after
  if crossing > after
    let start = crossing + per/4
    let finish = start + per
    echo "window $&label $&start $&finish" >> schedule.txt
  else
    echo "window $&label" >> schedule.txt
  end
  let label = label + 1
end
.endc
.end
