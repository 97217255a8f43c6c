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
xcomparator sp sn ibc cmp vdd vss distip_comparator
xbuffer cmp out vdd vss distip_buffer
xwcmp cmp vss cparasitic c=5f

* SUPPLIES, REFERENCE, STATIC PINS
vdd vdd 0 {vdd}
vgnd vss 0 0
iiref 0 iref 20u
riref iref 0 1meg
vband0 band0 0 {vdd*bandbit0}
vband1 band1 0 {vdd*bandbit1}
vquad quadb 0 {vdd}
xq0 quad0 quadb vdd vss sg13g2_inv_1
xq1 quad1 quadb vdd vss sg13g2_inv_1

* LO PHASES THROUGH 50 OHM, 40 PS EDGES
vlo_ip lo_ip_s 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vlo_qp lo_qp_s 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
vlo_in lo_in_s 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
vlo_qn lo_qn_s 0 pulse(0 {vdd} {3*per/4} 40p 40p {per/2-40p} {per})
* Every LO phase starts high and falls to its wave in the first 40 ps, so
* the switching pairs share their currents at the operating point (note on the
* operating point of the benches).
vhi_ip lo_ip_h lo_ip_s pwl(0 {vdd} 40p 0)
vhi_qp lo_qp_h lo_qp_s pwl(0 {vdd} 40p 0)
vhi_in lo_in_h lo_in_s pwl(0 {vdd} 40p 0)
vhi_qn lo_qn_h lo_qn_s pwl(0 {vdd} 40p 0)
rlo_ip lo_ip_h lo_ip 50
rlo_qp lo_qp_h lo_qp 50
rlo_in lo_in_h lo_in 50
rlo_qn lo_qn_h lo_qn 50

* SOLVER
* From this start KLU finds no operating point for most mismatch samples at
* ss, and Sparse finds every one, at about a quarter more time an iteration.
.option sparse

* LOAD
xload out lo_out vdd_load vss lo_driver
vload vdd_load 0 {vdd_load}
