DISTIP static phase law at held codes, 1.2 GHz, band 1
.include circuits/distip_bias.spice
.include circuits/distip_dac.spice
.include circuits/distip_integrator.spice
.include circuits/distip_summer.spice
.include circuits/distip_comparator.spice
.include circuits/distip_buffer.spice
.include benches/lo_driver.spice

.param freq=1.2e9 per={1/freq}
.param bandbit0=1 bandbit1=0
.param code=0 quadrant=0
.param hold=40n
.csparam per={per}
.csparam hold={hold}
.csparam supply={vdd}

* CORE WITHOUT THE DECODER
xbias iref band0 band1 vbn ibc vdd vss distip_bias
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
xintb lo_ip lo_qp lo_in lo_qn quad0 quad1 busb tailnb sp sn vdd vss distip_integrator
xinta lo_qp lo_in lo_qn lo_ip quad0 quad1 busa tailna sp sn vdd vss distip_integrator
xwloip lo_ip vss cparasitic c=20f
xwloin lo_in vss cparasitic c=20f
xwloqp lo_qp vss cparasitic c=20f
xwloqn lo_qn vss cparasitic c=20f
xsummer sp sn vbn cmfb cmfb vdd vss distip_summer
xcomparator sp sn ibc cmp gaten_sp gaten_sn vdd vss distip_comparator
xbuffer cmp out vdd vss distip_buffer
xwcmp cmp vss cparasitic c=5f

* STEERING LEVELS
* Two kit inverters stand in for the output stage of the decoder. Each unit
* gate is tied to the on or the off level through the code parameter, so one
* run holds every code of the list, each from its own operating point.
xon on vss vdd vss sg13g2_inv_1
xoff off vdd vdd vss sg13g2_inv_1
rsa0 sa0 on r={code > 0 ? 1 : 1e12}
rsaoff0 sa0 off r={code > 0 ? 1e12 : 1}
rsa1 sa1 on r={code > 1 ? 1 : 1e12}
rsaoff1 sa1 off r={code > 1 ? 1e12 : 1}
rsa2 sa2 on r={code > 2 ? 1 : 1e12}
rsaoff2 sa2 off r={code > 2 ? 1e12 : 1}
rsa3 sa3 on r={code > 3 ? 1 : 1e12}
rsaoff3 sa3 off r={code > 3 ? 1e12 : 1}
rsa4 sa4 on r={code > 4 ? 1 : 1e12}
rsaoff4 sa4 off r={code > 4 ? 1e12 : 1}
rsa5 sa5 on r={code > 5 ? 1 : 1e12}
rsaoff5 sa5 off r={code > 5 ? 1e12 : 1}
rsa6 sa6 on r={code > 6 ? 1 : 1e12}
rsaoff6 sa6 off r={code > 6 ? 1e12 : 1}
rsa7 sa7 on r={code > 7 ? 1 : 1e12}
rsaoff7 sa7 off r={code > 7 ? 1e12 : 1}
rsa8 sa8 on r={code > 8 ? 1 : 1e12}
rsaoff8 sa8 off r={code > 8 ? 1e12 : 1}
rsa9 sa9 on r={code > 9 ? 1 : 1e12}
rsaoff9 sa9 off r={code > 9 ? 1e12 : 1}
rsa10 sa10 on r={code > 10 ? 1 : 1e12}
rsaoff10 sa10 off r={code > 10 ? 1e12 : 1}
rsa11 sa11 on r={code > 11 ? 1 : 1e12}
rsaoff11 sa11 off r={code > 11 ? 1e12 : 1}
rsa12 sa12 on r={code > 12 ? 1 : 1e12}
rsaoff12 sa12 off r={code > 12 ? 1e12 : 1}
rsa13 sa13 on r={code > 13 ? 1 : 1e12}
rsaoff13 sa13 off r={code > 13 ? 1e12 : 1}
rsa14 sa14 on r={code > 14 ? 1 : 1e12}
rsaoff14 sa14 off r={code > 14 ? 1e12 : 1}
rsa15 sa15 on r={code > 15 ? 1 : 1e12}
rsaoff15 sa15 off r={code > 15 ? 1e12 : 1}
rsa16 sa16 on r={code > 16 ? 1 : 1e12}
rsaoff16 sa16 off r={code > 16 ? 1e12 : 1}
rsa17 sa17 on r={code > 17 ? 1 : 1e12}
rsaoff17 sa17 off r={code > 17 ? 1e12 : 1}
rsa18 sa18 on r={code > 18 ? 1 : 1e12}
rsaoff18 sa18 off r={code > 18 ? 1e12 : 1}
rsa19 sa19 on r={code > 19 ? 1 : 1e12}
rsaoff19 sa19 off r={code > 19 ? 1e12 : 1}
rsa20 sa20 on r={code > 20 ? 1 : 1e12}
rsaoff20 sa20 off r={code > 20 ? 1e12 : 1}
rsa21 sa21 on r={code > 21 ? 1 : 1e12}
rsaoff21 sa21 off r={code > 21 ? 1e12 : 1}
rsa22 sa22 on r={code > 22 ? 1 : 1e12}
rsaoff22 sa22 off r={code > 22 ? 1e12 : 1}
rsa23 sa23 on r={code > 23 ? 1 : 1e12}
rsaoff23 sa23 off r={code > 23 ? 1e12 : 1}
rsa24 sa24 on r={code > 24 ? 1 : 1e12}
rsaoff24 sa24 off r={code > 24 ? 1e12 : 1}
rsa25 sa25 on r={code > 25 ? 1 : 1e12}
rsaoff25 sa25 off r={code > 25 ? 1e12 : 1}
rsa26 sa26 on r={code > 26 ? 1 : 1e12}
rsaoff26 sa26 off r={code > 26 ? 1e12 : 1}
rsa27 sa27 on r={code > 27 ? 1 : 1e12}
rsaoff27 sa27 off r={code > 27 ? 1e12 : 1}
rsa28 sa28 on r={code > 28 ? 1 : 1e12}
rsaoff28 sa28 off r={code > 28 ? 1e12 : 1}
rsa29 sa29 on r={code > 29 ? 1 : 1e12}
rsaoff29 sa29 off r={code > 29 ? 1e12 : 1}
rsa30 sa30 on r={code > 30 ? 1 : 1e12}
rsaoff30 sa30 off r={code > 30 ? 1e12 : 1}
rsa31 sa31 on r={code > 31 ? 1 : 1e12}
rsaoff31 sa31 off r={code > 31 ? 1e12 : 1}
rsa32 sa32 on r={code > 32 ? 1 : 1e12}
rsaoff32 sa32 off r={code > 32 ? 1e12 : 1}
rsa33 sa33 on r={code > 33 ? 1 : 1e12}
rsaoff33 sa33 off r={code > 33 ? 1e12 : 1}
rsa34 sa34 on r={code > 34 ? 1 : 1e12}
rsaoff34 sa34 off r={code > 34 ? 1e12 : 1}
rsa35 sa35 on r={code > 35 ? 1 : 1e12}
rsaoff35 sa35 off r={code > 35 ? 1e12 : 1}
rsa36 sa36 on r={code > 36 ? 1 : 1e12}
rsaoff36 sa36 off r={code > 36 ? 1e12 : 1}
rsa37 sa37 on r={code > 37 ? 1 : 1e12}
rsaoff37 sa37 off r={code > 37 ? 1e12 : 1}
rsa38 sa38 on r={code > 38 ? 1 : 1e12}
rsaoff38 sa38 off r={code > 38 ? 1e12 : 1}
rsa39 sa39 on r={code > 39 ? 1 : 1e12}
rsaoff39 sa39 off r={code > 39 ? 1e12 : 1}
rsa40 sa40 on r={code > 40 ? 1 : 1e12}
rsaoff40 sa40 off r={code > 40 ? 1e12 : 1}
rsa41 sa41 on r={code > 41 ? 1 : 1e12}
rsaoff41 sa41 off r={code > 41 ? 1e12 : 1}
rsa42 sa42 on r={code > 42 ? 1 : 1e12}
rsaoff42 sa42 off r={code > 42 ? 1e12 : 1}
rsa43 sa43 on r={code > 43 ? 1 : 1e12}
rsaoff43 sa43 off r={code > 43 ? 1e12 : 1}
rsa44 sa44 on r={code > 44 ? 1 : 1e12}
rsaoff44 sa44 off r={code > 44 ? 1e12 : 1}
rsa45 sa45 on r={code > 45 ? 1 : 1e12}
rsaoff45 sa45 off r={code > 45 ? 1e12 : 1}
rsa46 sa46 on r={code > 46 ? 1 : 1e12}
rsaoff46 sa46 off r={code > 46 ? 1e12 : 1}
rsa47 sa47 on r={code > 47 ? 1 : 1e12}
rsaoff47 sa47 off r={code > 47 ? 1e12 : 1}
rsa48 sa48 on r={code > 48 ? 1 : 1e12}
rsaoff48 sa48 off r={code > 48 ? 1e12 : 1}
rsa49 sa49 on r={code > 49 ? 1 : 1e12}
rsaoff49 sa49 off r={code > 49 ? 1e12 : 1}
rsa50 sa50 on r={code > 50 ? 1 : 1e12}
rsaoff50 sa50 off r={code > 50 ? 1e12 : 1}
rsa51 sa51 on r={code > 51 ? 1 : 1e12}
rsaoff51 sa51 off r={code > 51 ? 1e12 : 1}
rsa52 sa52 on r={code > 52 ? 1 : 1e12}
rsaoff52 sa52 off r={code > 52 ? 1e12 : 1}
rsa53 sa53 on r={code > 53 ? 1 : 1e12}
rsaoff53 sa53 off r={code > 53 ? 1e12 : 1}
rsa54 sa54 on r={code > 54 ? 1 : 1e12}
rsaoff54 sa54 off r={code > 54 ? 1e12 : 1}
rsa55 sa55 on r={code > 55 ? 1 : 1e12}
rsaoff55 sa55 off r={code > 55 ? 1e12 : 1}
rsa56 sa56 on r={code > 56 ? 1 : 1e12}
rsaoff56 sa56 off r={code > 56 ? 1e12 : 1}
rsa57 sa57 on r={code > 57 ? 1 : 1e12}
rsaoff57 sa57 off r={code > 57 ? 1e12 : 1}
rsa58 sa58 on r={code > 58 ? 1 : 1e12}
rsaoff58 sa58 off r={code > 58 ? 1e12 : 1}
rsa59 sa59 on r={code > 59 ? 1 : 1e12}
rsaoff59 sa59 off r={code > 59 ? 1e12 : 1}
rsa60 sa60 on r={code > 60 ? 1 : 1e12}
rsaoff60 sa60 off r={code > 60 ? 1e12 : 1}
rsa61 sa61 on r={code > 61 ? 1 : 1e12}
rsaoff61 sa61 off r={code > 61 ? 1e12 : 1}
rsa62 sa62 on r={code > 62 ? 1 : 1e12}
rsaoff62 sa62 off r={code > 62 ? 1e12 : 1}
rsa63 sa63 on r={code > 63 ? 1 : 1e12}
rsaoff63 sa63 off r={code > 63 ? 1e12 : 1}
rsb0 sb0 off r={code > 0 ? 1 : 1e12}
rsbon0 sb0 on r={code > 0 ? 1e12 : 1}
rsb1 sb1 off r={code > 1 ? 1 : 1e12}
rsbon1 sb1 on r={code > 1 ? 1e12 : 1}
rsb2 sb2 off r={code > 2 ? 1 : 1e12}
rsbon2 sb2 on r={code > 2 ? 1e12 : 1}
rsb3 sb3 off r={code > 3 ? 1 : 1e12}
rsbon3 sb3 on r={code > 3 ? 1e12 : 1}
rsb4 sb4 off r={code > 4 ? 1 : 1e12}
rsbon4 sb4 on r={code > 4 ? 1e12 : 1}
rsb5 sb5 off r={code > 5 ? 1 : 1e12}
rsbon5 sb5 on r={code > 5 ? 1e12 : 1}
rsb6 sb6 off r={code > 6 ? 1 : 1e12}
rsbon6 sb6 on r={code > 6 ? 1e12 : 1}
rsb7 sb7 off r={code > 7 ? 1 : 1e12}
rsbon7 sb7 on r={code > 7 ? 1e12 : 1}
rsb8 sb8 off r={code > 8 ? 1 : 1e12}
rsbon8 sb8 on r={code > 8 ? 1e12 : 1}
rsb9 sb9 off r={code > 9 ? 1 : 1e12}
rsbon9 sb9 on r={code > 9 ? 1e12 : 1}
rsb10 sb10 off r={code > 10 ? 1 : 1e12}
rsbon10 sb10 on r={code > 10 ? 1e12 : 1}
rsb11 sb11 off r={code > 11 ? 1 : 1e12}
rsbon11 sb11 on r={code > 11 ? 1e12 : 1}
rsb12 sb12 off r={code > 12 ? 1 : 1e12}
rsbon12 sb12 on r={code > 12 ? 1e12 : 1}
rsb13 sb13 off r={code > 13 ? 1 : 1e12}
rsbon13 sb13 on r={code > 13 ? 1e12 : 1}
rsb14 sb14 off r={code > 14 ? 1 : 1e12}
rsbon14 sb14 on r={code > 14 ? 1e12 : 1}
rsb15 sb15 off r={code > 15 ? 1 : 1e12}
rsbon15 sb15 on r={code > 15 ? 1e12 : 1}
rsb16 sb16 off r={code > 16 ? 1 : 1e12}
rsbon16 sb16 on r={code > 16 ? 1e12 : 1}
rsb17 sb17 off r={code > 17 ? 1 : 1e12}
rsbon17 sb17 on r={code > 17 ? 1e12 : 1}
rsb18 sb18 off r={code > 18 ? 1 : 1e12}
rsbon18 sb18 on r={code > 18 ? 1e12 : 1}
rsb19 sb19 off r={code > 19 ? 1 : 1e12}
rsbon19 sb19 on r={code > 19 ? 1e12 : 1}
rsb20 sb20 off r={code > 20 ? 1 : 1e12}
rsbon20 sb20 on r={code > 20 ? 1e12 : 1}
rsb21 sb21 off r={code > 21 ? 1 : 1e12}
rsbon21 sb21 on r={code > 21 ? 1e12 : 1}
rsb22 sb22 off r={code > 22 ? 1 : 1e12}
rsbon22 sb22 on r={code > 22 ? 1e12 : 1}
rsb23 sb23 off r={code > 23 ? 1 : 1e12}
rsbon23 sb23 on r={code > 23 ? 1e12 : 1}
rsb24 sb24 off r={code > 24 ? 1 : 1e12}
rsbon24 sb24 on r={code > 24 ? 1e12 : 1}
rsb25 sb25 off r={code > 25 ? 1 : 1e12}
rsbon25 sb25 on r={code > 25 ? 1e12 : 1}
rsb26 sb26 off r={code > 26 ? 1 : 1e12}
rsbon26 sb26 on r={code > 26 ? 1e12 : 1}
rsb27 sb27 off r={code > 27 ? 1 : 1e12}
rsbon27 sb27 on r={code > 27 ? 1e12 : 1}
rsb28 sb28 off r={code > 28 ? 1 : 1e12}
rsbon28 sb28 on r={code > 28 ? 1e12 : 1}
rsb29 sb29 off r={code > 29 ? 1 : 1e12}
rsbon29 sb29 on r={code > 29 ? 1e12 : 1}
rsb30 sb30 off r={code > 30 ? 1 : 1e12}
rsbon30 sb30 on r={code > 30 ? 1e12 : 1}
rsb31 sb31 off r={code > 31 ? 1 : 1e12}
rsbon31 sb31 on r={code > 31 ? 1e12 : 1}
rsb32 sb32 off r={code > 32 ? 1 : 1e12}
rsbon32 sb32 on r={code > 32 ? 1e12 : 1}
rsb33 sb33 off r={code > 33 ? 1 : 1e12}
rsbon33 sb33 on r={code > 33 ? 1e12 : 1}
rsb34 sb34 off r={code > 34 ? 1 : 1e12}
rsbon34 sb34 on r={code > 34 ? 1e12 : 1}
rsb35 sb35 off r={code > 35 ? 1 : 1e12}
rsbon35 sb35 on r={code > 35 ? 1e12 : 1}
rsb36 sb36 off r={code > 36 ? 1 : 1e12}
rsbon36 sb36 on r={code > 36 ? 1e12 : 1}
rsb37 sb37 off r={code > 37 ? 1 : 1e12}
rsbon37 sb37 on r={code > 37 ? 1e12 : 1}
rsb38 sb38 off r={code > 38 ? 1 : 1e12}
rsbon38 sb38 on r={code > 38 ? 1e12 : 1}
rsb39 sb39 off r={code > 39 ? 1 : 1e12}
rsbon39 sb39 on r={code > 39 ? 1e12 : 1}
rsb40 sb40 off r={code > 40 ? 1 : 1e12}
rsbon40 sb40 on r={code > 40 ? 1e12 : 1}
rsb41 sb41 off r={code > 41 ? 1 : 1e12}
rsbon41 sb41 on r={code > 41 ? 1e12 : 1}
rsb42 sb42 off r={code > 42 ? 1 : 1e12}
rsbon42 sb42 on r={code > 42 ? 1e12 : 1}
rsb43 sb43 off r={code > 43 ? 1 : 1e12}
rsbon43 sb43 on r={code > 43 ? 1e12 : 1}
rsb44 sb44 off r={code > 44 ? 1 : 1e12}
rsbon44 sb44 on r={code > 44 ? 1e12 : 1}
rsb45 sb45 off r={code > 45 ? 1 : 1e12}
rsbon45 sb45 on r={code > 45 ? 1e12 : 1}
rsb46 sb46 off r={code > 46 ? 1 : 1e12}
rsbon46 sb46 on r={code > 46 ? 1e12 : 1}
rsb47 sb47 off r={code > 47 ? 1 : 1e12}
rsbon47 sb47 on r={code > 47 ? 1e12 : 1}
rsb48 sb48 off r={code > 48 ? 1 : 1e12}
rsbon48 sb48 on r={code > 48 ? 1e12 : 1}
rsb49 sb49 off r={code > 49 ? 1 : 1e12}
rsbon49 sb49 on r={code > 49 ? 1e12 : 1}
rsb50 sb50 off r={code > 50 ? 1 : 1e12}
rsbon50 sb50 on r={code > 50 ? 1e12 : 1}
rsb51 sb51 off r={code > 51 ? 1 : 1e12}
rsbon51 sb51 on r={code > 51 ? 1e12 : 1}
rsb52 sb52 off r={code > 52 ? 1 : 1e12}
rsbon52 sb52 on r={code > 52 ? 1e12 : 1}
rsb53 sb53 off r={code > 53 ? 1 : 1e12}
rsbon53 sb53 on r={code > 53 ? 1e12 : 1}
rsb54 sb54 off r={code > 54 ? 1 : 1e12}
rsbon54 sb54 on r={code > 54 ? 1e12 : 1}
rsb55 sb55 off r={code > 55 ? 1 : 1e12}
rsbon55 sb55 on r={code > 55 ? 1e12 : 1}
rsb56 sb56 off r={code > 56 ? 1 : 1e12}
rsbon56 sb56 on r={code > 56 ? 1e12 : 1}
rsb57 sb57 off r={code > 57 ? 1 : 1e12}
rsbon57 sb57 on r={code > 57 ? 1e12 : 1}
rsb58 sb58 off r={code > 58 ? 1 : 1e12}
rsbon58 sb58 on r={code > 58 ? 1e12 : 1}
rsb59 sb59 off r={code > 59 ? 1 : 1e12}
rsbon59 sb59 on r={code > 59 ? 1e12 : 1}
rsb60 sb60 off r={code > 60 ? 1 : 1e12}
rsbon60 sb60 on r={code > 60 ? 1e12 : 1}
rsb61 sb61 off r={code > 61 ? 1 : 1e12}
rsbon61 sb61 on r={code > 61 ? 1e12 : 1}
rsb62 sb62 off r={code > 62 ? 1 : 1e12}
rsbon62 sb62 on r={code > 62 ? 1e12 : 1}
rsb63 sb63 off r={code > 63 ? 1 : 1e12}
rsbon63 sb63 on r={code > 63 ? 1e12 : 1}

* SUPPLIES, REFERENCE, STATIC PINS
vdd vdd 0 {vdd}
vgnd vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
vband0 band0 0 {vdd*bandbit0}
vband1 band1 0 {vdd*bandbit1}
vquad qb 0 {vdd*(1-quadrant)}
xq0 quad0 qb vdd vss sg13g2_inv_1
xq1 quad1 vdd vdd vss sg13g2_inv_1

* LO PHASES THROUGH 50 OHM, 40 PS EDGES
vlo_ip lo_ip_s 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vlo_qp lo_qp_s 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
vlo_in lo_in_s 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
vlo_qn lo_qn_s 0 pulse(0 {vdd} {3*per/4} 40p 40p {per/2-40p} {per})
rlo_ip lo_ip_s lo_ip 50
rlo_qp lo_qp_s lo_qp 50
rlo_in lo_in_s lo_in 50
rlo_qn lo_qn_s lo_qn 50

* LOAD
xload out lo_out vdd_load vss lo_driver
vload vdd_load 0 {vdd_load}

* CODES
* Code 64 is code 0 of the next quadrant. Each code is held 40 ns from its
* operating point, about five R.C_s, and the last four cycles are kept.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let threshold = supply/2
let start = hold - 4*per
let first = hold - 1.5*per
let last = hold - 0.5*per
echo "period $&per" > schedule.txt
echo "threshold $&threshold" >> schedule.txt
echo "window 0 $&first $&last" >> schedule.txt
echo -n "" > codes.txt
foreach point 0 1 2 4 8 16 24 32 40 43 48 56 60 62 63 64
  if $point = 64
    alterparam code = 0
    alterparam quadrant = 1
  else
    alterparam code = $point
    alterparam quadrant = 0
  end
  reset
  save v(lo_ip) v(out)
  tran 10p $&hold $&start
  wrdata waves_$point v(lo_ip) v(out)
  echo "$point" >> codes.txt
  destroy
end
.endc
.end
