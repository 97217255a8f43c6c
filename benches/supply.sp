DISTIP supply current at code 43, 1.2 GHz, band 1
.include circuits/distip.spice
.include benches/lo_driver.spice

* The datasheet runs the other bands at their centres with --at band=N.
.param band=1
.param freq={band == 1 ? 1.2e9 : band == 0 ? 1.0e9 : band == 2 ? 1.58e9 : 2.0e9} per={1/freq}
.param bandbit0={band-2*floor(band/2)} bandbit1={floor(band/2)}
.param rampfrom=1
.param hold=20n
.csparam per={per}
.csparam hold={hold}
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
save i(vdd) i(vlo_ip) i(vlo_qp)
let stop = hold + 20*per
tran 10p $&stop
meas tran idd avg i(vdd) from=$&hold to=$&stop
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"

* LO PIN LOAD
* Charge that the LO source gives a pin from its rising edge to its falling edge.
let rise = ceil(hold/per)*per
let fall = rise + per/2
meas tran charge_ip integ i(vlo_ip) from=$&rise to=$&fall
let rise = rise + per/4
let fall = fall + per/4
meas tran charge_qp integ i(vlo_qp) from=$&rise to=$&fall
let lo_charge_ip_fc = -1e15*charge_ip
let lo_charge_qp_fc = -1e15*charge_qp
let lo_pin_ff = lo_charge_ip_fc/supply
echo "lo_charge_ip_fc = $&lo_charge_ip_fc"
echo "lo_charge_qp_fc = $&lo_charge_qp_fc"
echo "lo_pin_ff = $&lo_pin_ff"
.endc
.end
