.param bandbit0=1 bandbit1=0
.param steer_high={vdd}
.param bus_level=0.4
.csparam steer_high={steer_high}

* BIAS FROM THE REFERENCE
xbias iref band0 band1 vbn ibc vdd vss distip_bias
vdd vdd 0 {vdd}
vgnd vss 0 0
vband0 band0 0 {vdd*bandbit0}
vband1 band1 0 {vdd*bandbit1}
iiref 0 iref 20u
riref iref 0 1meg
vibc ibc 0 {vdd/2}

* DAC WITH ITS BUSES HELD AT THE PAIR SOURCE LEVEL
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
vbusa busa 0 {bus_level}
vbusb busb 0 {bus_level}
vtailna tailna 0 {bus_level}
vtailnb tailnb 0 {bus_level}
.include benches/dac_steering.spice

vcode code 0 0

.control
set num_threads=1
dc vcode 0 64 1
let bus = -i(vbusa)
let unit = bus[1,64] - bus[0,63]

let k = 0
while k < 64
  let microamps = unit[k]*1e6
  echo "unit_ua_$&k = $&microamps"
  let k = k + 1
end
.endc
.end
