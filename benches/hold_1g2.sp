DISTIP phase and duty at one held code, 1.2 GHz, band 1, quadrant 0
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=80n
.param code=32
.csparam per={per}
.csparam hold={hold}
.csparam code={code}
.csparam supply={vdd}
.include benches/drive.spice

* CODE PINS, STATIC FROM THE OPERATING POINT
* Each source sits at the inverse of its code bit, and the kit inverter drives
* the pin, as in the sweeps.
vc0 c0b 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
vc1 c1b 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vc2 c2b 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vc3 c3b 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vc4 c4b 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
vc5 c5b 0 {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
xi0 code0 c0b vdrv 0 sg13g2_inv_8
xi1 code1 c1b vdrv 0 sg13g2_inv_8
xi2 code2 c2b vdrv 0 sg13g2_inv_8
xi3 code3 c3b vdrv 0 sg13g2_inv_8
xi4 code4 c4b vdrv 0 sg13g2_inv_8
xi5 code5 c5b vdrv 0 sg13g2_inv_8
xq0 quad0 vdrv vdrv 0 sg13g2_inv_1
xq1 quad1 vdrv vdrv 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out)
let start = hold - 4*per
tran 10p $&hold $&start
wrdata waves.txt v(lo_ip) v(out)

* LAST CYCLE
* The window is aligned on its own pulse, so a phase near 0 or 360 degrees
* stays whole. At ss the phase still moves by 0.13 degree between 40 and 50 ns
* from the operating point, so the code is held for 80 ns.
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
let start = hold - 2*per - per/8
let finish = start + per
echo "align $&start $&finish" >> schedule.txt
echo "window $&code $&start $&finish" >> schedule.txt
.endc
.end
