DISTIP start-up from a 10 ns supply ramp with the LO running, 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=0
.csparam per={per}
.csparam supply={vdd}
.include benches/drive.spice

* CODE 43, QUADRANT 0
xi0 code0 0 vdrv 0 sg13g2_inv_1
xi1 code1 0 vdrv 0 sg13g2_inv_1
xi2 code2 vdrv vdrv 0 sg13g2_inv_1
xi3 code3 0 vdrv 0 sg13g2_inv_1
xi4 code4 vdrv vdrv 0 sg13g2_inv_1
xi5 code5 0 vdrv 0 sg13g2_inv_1
xq0 quad0 vdrv vdrv 0 sg13g2_inv_1
xq1 quad1 vdrv vdrv 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_ip) v(out) v(vdd)
tran 10p 120n
wrdata waves.txt v(lo_ip) v(out) v(vdd)
echo "period $&per" > schedule.txt
let threshold = supply/2
echo "threshold $&threshold" >> schedule.txt
echo "supply v(vdd) $&supply" >> schedule.txt
.endc
.end
