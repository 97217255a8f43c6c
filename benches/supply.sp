DISTIP supply current at code 43, 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=20n
.csparam per={per}
.csparam hold={hold}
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
save i(vdd)
let stop = hold + 20*per
tran 10p $&stop
meas tran idd avg i(vdd) from=$&hold to=$&stop
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"
.endc
.end
