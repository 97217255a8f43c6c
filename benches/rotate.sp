DISTIP rotation through the four quadrants at 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=20n
.param lead=440p
.param target={3*per/8+130p}
.csparam target={target}
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice

* CODE AND QUADRANT STEPS
* Point n = 0..7 is quadrant n/2 at code 0 (n even) or 32 (n odd), eight
* cycles each, so the offset left by a quadrant change decays for about
* three R.C_s before the last cycle is measured.
vc5 c5b 0 pulse({vdd} 0 {hold+target-lead+8*per} 40p 40p {8*per-40p} {16*per})
vq0 q0b 0 pulse({vdd} 0 {hold+target-lead+16*per} 40p 40p {16*per-40p} {32*per})
vq1 q1b 0 pulse({vdd} 0 {hold+target-lead+32*per} 40p 40p {32*per-40p} {64*per})
xi0 code0 vdrv vdrv 0 sg13g2_inv_1
xi1 code1 vdrv vdrv 0 sg13g2_inv_1
xi2 code2 vdrv vdrv 0 sg13g2_inv_1
xi3 code3 vdrv vdrv 0 sg13g2_inv_1
xi4 code4 vdrv vdrv 0 sg13g2_inv_1
xi5 code5 c5b vdrv 0 sg13g2_inv_1
xq0 quad0 q0b vdrv 0 sg13g2_inv_1
xq1 quad1 q1b vdrv 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out)
let stop = hold + 65*per + per/4
tran 10p $&stop
wrdata waves.txt v(lo_ip) v(out)

* LAST CYCLE OF EACH POINT
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let n = 0
while n < 8
  let start = hold + (8*n+7)*per
  let finish = start + per
  echo "window $&n $&start $&finish" >> schedule.txt
  let n = n + 1
end
.endc
.end
