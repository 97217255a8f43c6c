DISTIP code sweep of quadrant 0 at 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param rampfrom=1
.param hold=60n
* The first code is held 60 ns from the operating point, because at ss the
* phase still moves by about 0.13 degree between 40 and 50 ns.
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}
.include benches/drive.spice
.include benches/sweep_body.spice
.end
