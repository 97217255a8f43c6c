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

* BIAS MIRRORS AND CASCODES
* A band leg that is not selected carries no current and sits in triode by
* design, so it is left out.
let bias = vector(16)
let bias[0] = abs(@n.xdut.xbias.xmn0.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn0.nsg13_lv_nmos[vdss])
let bias[1] = abs(@n.xdut.xbias.xmnc0.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmnc0.nsg13_lv_nmos[vdss])
let bias[2] = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss])
let bias[3] = abs(@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmnc1.nsg13_lv_nmos[vdss])
let bias[4] = abs(@n.xdut.xbias.xmp0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp0.nsg13_lv_pmos[vdss])
let bias[5] = abs(@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc0.nsg13_lv_pmos[vdss])
let bias[6] = abs(@n.xdut.xbias.xmp12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp12.nsg13_lv_pmos[vdss])
let bias[7] = abs(@n.xdut.xbias.xmpc12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc12.nsg13_lv_pmos[vdss])
let bias[8] = abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss])
let bias[9] = abs(@n.xdut.xbias.xmpcb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpcb.nsg13_lv_pmos[vdss])
let bias[10] = 1
let bias[11] = 1
let bias[12] = 1
let bias[13] = 1
let bias[14] = 1
let bias[15] = 1
let leg3 = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[ids])
let leg4 = abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[ids])
let leg5 = abs(@n.xdut.xbias.xmp5.nsg13_lv_pmos[ids])
if leg3 > 1e-6
  let bias[10] = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vdss])
  let bias[11] = abs(@n.xdut.xbias.xmpc3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc3.nsg13_lv_pmos[vdss])
end
if leg4 > 1e-6
  let bias[12] = abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss])
  let bias[13] = abs(@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc4.nsg13_lv_pmos[vdss])
end
if leg5 > 1e-6
  let bias[14] = abs(@n.xdut.xbias.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp5.nsg13_lv_pmos[vdss])
  let bias[15] = abs(@n.xdut.xbias.xmpc5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc5.nsg13_lv_pmos[vdss])
end

let pair_mv = 1000*vecmin(pair)
let load_mv = 1000*vecmin(load)
let unit_mv = 1000*vecmin(unit)
echo "pair_margin_mv = $&pair_mv"
echo "load_margin_mv = $&load_mv"
echo "unit_margin_mv = $&unit_mv"
let bias_mv = 1000*vecmin(bias)
echo "bias_margin_mv = $&bias_mv"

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

* BIAS POINT
* The iref pin voltage is the compliance that the reference source must give.
let iref_mv = 1000*v(iref)
let input_mirror_mv = 1000*vecmin(bias[0,3])
let pmos_mirror_mv = 1000*vecmin(bias[4,15])
let unit_ua = 1e6*abs(@n.xdut.xbias.xmnd.nsg13_lv_nmos[ids])/16
let comparator_bias_ua = 1e6*abs(@n.xdut.xbias.xmpcb.nsg13_lv_pmos[ids])
let cmfb_tail_margin_mv = 1000*(abs(@n.xdut.xsummer.xmct.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsummer.xmct.nsg13_lv_nmos[vdss]))
let load_bias_margin_mv = 1000*(abs(@n.xdut.xsummer.xmbn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsummer.xmbn.nsg13_lv_nmos[vdss]))
let replica_margin_mv = 1000*(abs(@n.xdut.xsummer.xmrs.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsummer.xmrs.nsg13_lv_nmos[vdss]))
echo "iref_mv = $&iref_mv"
echo "bias_input_margin_mv = $&input_mirror_mv"
echo "bias_pmos_margin_mv = $&pmos_mirror_mv"
echo "unit_ua = $&unit_ua"
echo "comparator_bias_ua = $&comparator_bias_ua"
echo "cmfb_tail_margin_mv = $&cmfb_tail_margin_mv"
echo "load_bias_margin_mv = $&load_bias_margin_mv"
echo "replica_margin_mv = $&replica_margin_mv"
.endc
.end
