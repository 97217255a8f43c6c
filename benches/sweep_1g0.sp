DISTIP code sweep of quadrant 0 at 1.0 GHz, band 0
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.0e9 per={1/freq}
.param bandbit0=0 bandbit1=0
.param rampfrom=1
.param hold=30n
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice
.include benches/sweep_body.spice
.end
