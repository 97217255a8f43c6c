DISTIP headroom of the stacked devices, DC at code 32 with I high and Q low
.include circuits/distip.spice

.param band=3
.param bandbit0={band-2*floor(band/2)} bandbit1={floor(band/2)}

* CORE FROZEN MID-CYCLE
* I high and Q low, so both summing nodes sink about half of the current, as
* at the middle of an LO cycle. Code 32 puts half the units on each bus.
xdut lo_ip lo_in lo_qp lo_qn code0 code1 code2 code3 code4 code5 quad0 quad1
+ band0 band1 iref out vdd vss distip
vdd vdd 0 {vdd}
vgnd vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
vloip lo_ip 0 {vdd}
vloin lo_in 0 0
vloqp lo_qp 0 0
vloqn lo_qn 0 {vdd}
vband0 band0 0 {vdd*bandbit0}
vband1 band1 0 {vdd*bandbit1}
vcode5 code5 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vquad0 quad0 0 0
vquad1 quad1 0 0

* REPLICAS OF THE DAC UNIT
* The drawn array has renumbered devices, so a copy of the unit source at the
* same gate and drain voltages stands in for unit 0 (bus A) and unit 63 (bus B).
erepa drainA 0 xdut.xdac.unit0 0 1
erepb drainB 0 xdut.xdac.unit63 0 1
xrepa drainA xdut.vbn 0 0 sg13_lv_nmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrepb drainB xdut.vbn 0 0 sg13_lv_nmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op

* SATURATION MARGIN, VDS - VDSAT
let pair = vector(4)
let pair[0] = @n.xdut.xintb.xmpp.nsg13_lv_nmos[vds] - @n.xdut.xintb.xmpp.nsg13_lv_nmos[vdss]
let pair[1] = @n.xdut.xintb.xmxp.nsg13_lv_nmos[vds] - @n.xdut.xintb.xmxp.nsg13_lv_nmos[vdss]
let pair[2] = @n.xdut.xinta.xmpn.nsg13_lv_nmos[vds] - @n.xdut.xinta.xmpn.nsg13_lv_nmos[vdss]
let pair[3] = @n.xdut.xinta.xmxn.nsg13_lv_nmos[vds] - @n.xdut.xinta.xmxn.nsg13_lv_nmos[vdss]
let load = vector(4)
let load[0] = @n.xdut.xsummer.xmlfp.nsg13_lv_pmos[vds] - @n.xdut.xsummer.xmlfp.nsg13_lv_pmos[vdss]
let load[1] = @n.xdut.xsummer.xmlfn.nsg13_lv_pmos[vds] - @n.xdut.xsummer.xmlfn.nsg13_lv_pmos[vdss]
let load[2] = @n.xdut.xsummer.xmlcp.nsg13_lv_pmos[vds] - @n.xdut.xsummer.xmlcp.nsg13_lv_pmos[vdss]
let load[3] = @n.xdut.xsummer.xmlcn.nsg13_lv_pmos[vds] - @n.xdut.xsummer.xmlcn.nsg13_lv_pmos[vdss]
let unit = vector(2)
let unit[0] = @n.xrepa.nsg13_lv_nmos[vds] - @n.xrepa.nsg13_lv_nmos[vdss]
let unit[1] = @n.xrepb.nsg13_lv_nmos[vds] - @n.xrepb.nsg13_lv_nmos[vdss]

let pair_mv = 1000*vecmin(pair)
let load_mv = 1000*vecmin(load)
let unit_mv = 1000*vecmin(unit)
echo "pair_margin_mv = $&pair_mv"
echo "load_margin_mv = $&load_mv"
echo "unit_margin_mv = $&unit_mv"

* WINDOW
* The crossed device carries only the keep-alive current, so it is the pair
* device with the least margin.
let main_mv = 1000*pair[0]
let crossed_mv = 1000*pair[1]
let fixed_mv = 1000*load[0]
let cmfb_load_mv = 1000*load[2]
let cm_mv = 1000*(v(xdut.sp) + v(xdut.sn))/2
let vcmref_mv = 1000*v(xdut.xsummer.vcmref)
let tail_mv = 1000*v(xdut.tailnb)
let bus_mv = 1000*v(xdut.busb)
echo "pair_main_margin_mv = $&main_mv"
echo "pair_crossed_margin_mv = $&crossed_mv"
echo "load_fixed_margin_mv = $&fixed_mv"
echo "load_cmfb_margin_mv = $&cmfb_load_mv"
echo "common_mode_mv = $&cm_mv"
echo "vcmref_mv = $&vcmref_mv"
echo "keep_alive_tail_mv = $&tail_mv"
echo "bus_mv = $&bus_mv"
.endc
.end
