DISTIP common-mode feedback loop gain, broken at the amplifier output
.include circuits/distip_bias.spice
.include circuits/distip_decoder.spice
.include circuits/distip_dac.spice
.include circuits/distip_integrator.spice
.include circuits/distip_summer.spice
.include circuits/distip_comparator.spice

* CORE AT CODE 32 WITH I HIGH AND Q LOW
* Both summing nodes then sink 42 units, as at the mid-point of an LO cycle.
* With every pair on one side (code 0, LO frozen) one node would collapse
* and the loop gain read here would be meaningless.
vdd vdd 0 {vdd}
vgnd vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
vloip lo_ip 0 {vdd}
vloin lo_in 0 0
vloqp lo_qp 0 0
vloqn lo_qn 0 {vdd}
vband0 band0 0 {vdd}
vband1 band1 0 0
vcode code5 0 {vdd}
vcodelow codelow 0 0
xbias iref band0 band1 vbn ibc vdd vss distip_bias
xdecoder vdd vss vdd codelow codelow codelow codelow codelow code5
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47
+ sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sa63
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47
+ sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59 sb60 sb61 sb62 sb63
+ distip_decoder
xdac vbn vss busa busb tailna tailnb
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23 sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39 sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47
+ sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55 sa56 sa57 sa58 sa59 sa60 sa61 sa62 sa63
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39 sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47
+ sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55 sb56 sb57 sb58 sb59 sb60 sb61 sb62 sb63
+ distip_dac
xintb lo_ip lo_qp lo_in lo_qn vss vss busb tailnb sp sn vdd vss distip_integrator
xinta lo_qp lo_in lo_qn lo_ip vss vss busa tailna sp sn vdd vss distip_integrator
xcomparator sp sn ibc cmp gaten_sp gaten_sn vdd vss distip_comparator

* LOOP BREAK
* The amplifier's diode node (about 3 kohm) drives the load gates (about
* 0.9 pF), whose impedance is comparable near the crossover, so neither
* injection alone gives the loop gain. vprobe and iprobe inject in turn and
* Tian's formula combines the two runs.
xsummer sp sn vbn cmfb_out cmfb_in vdd vss distip_summer
vprobe cmfb_in cmfb_out dc 0 ac 1
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
op
let cm = (v(sp) + v(sn))/2
let cm_error_mv = 1000*abs(cm - v(xsummer.vcmref))
let offset_mv = 1000*abs(v(sp) - v(sn))
echo "cm_error_mv = $&cm_error_mv"
echo "offset_mv = $&offset_mv"

* VOLTAGE, THEN CURRENT INJECTION
ac dec 40 1meg 20g
let v_voltage = v(cmfb_in)
let i_voltage = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1meg 20g
let v_current = v(cmfb_in)
let i_current = i(vprobe)

* RETURN RATIO
let loop = -1/(1 - 1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) + ac1.v_voltage + i_current))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"

* EVERY UNITY CROSSING
* The margin at a crossing is the distance of the loop phase from 180 degrees
* either way. The loop rises above unity again near 1 GHz, so every crossing
* is read and the worst one is the phase margin.
let points = length(frequency)
let crossings = 0
let phase_margin_deg = 360
let crossover_hz = 0
let worst_hz = 0
let k = 1
while k < points
  let below = loop_db[k-1]
  let above = loop_db[k]
  if below*above <= 0
    if below ne above
      let share = below/(below - above)
    else
      let share = 0
    end
    let crossing_hz = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^share
    let crossing_deg = loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
    let margin = 180 - abs(crossing_deg)
    let crossings = crossings + 1
    if crossings = 1
      let crossover_hz = crossing_hz
    end
    if margin < phase_margin_deg
      let phase_margin_deg = margin
      let worst_hz = crossing_hz
    end
    echo "unity crossing at $&crossing_hz Hz, loop phase $&crossing_deg deg"
  end
  let k = k + 1
end

* A loop with no crossing has no phase margin, so none is printed.
if crossings > 0
  echo "crossings = $&crossings"
  echo "crossover_hz = $&crossover_hz"
  echo "worst_crossing_hz = $&worst_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no unity crossing: the loop gain at 1 MHz is $&dc_gain_db dB"
end
.endc
.end
