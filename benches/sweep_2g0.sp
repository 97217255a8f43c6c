DISTIP code sweep of quadrant 0 at 2.0 GHz, band 3
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=2.0e9 per={1/freq}
.param bandbit0=1 bandbit1=1
.param rampfrom=1
.param hold=30n
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice
.include benches/sweep_body.spice
.end
