DISTIP code sweep of quadrant 0 at 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=30n
* The first code is held 30 ns from the operating point with every LO phase
* high, within 0.03 degree of its settled phase at ss.
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice
.include benches/sweep_body.spice
.end
