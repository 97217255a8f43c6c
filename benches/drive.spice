* DEVICE UNDER TEST
xdut lo_ip lo_in lo_qp lo_qn code0 code1 code2 code3 code4 code5 quad0 quad1
+ band0 band1 iref out vdd vss distip
vband0 band0 0 {vdd*bandbit0}
vband1 band1 0 {vdd*bandbit1}
vdd vdd 0 pwl(0 {vdd*rampfrom} 10n {vdd})
vdrv vdrv 0 {vdd}
vgnd vss 0 0
iiref 0 iref 20u
riref iref 0 1meg

* LO PHASES THROUGH 50 OHM, 40 PS EDGES
vlo_ip lo_ip_s 0 pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
vlo_qp lo_qp_s 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
vlo_in lo_in_s 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
vlo_qn lo_qn_s 0 pulse(0 {vdd} {3*per/4} 40p 40p {per/2-40p} {per})
* From a running supply every LO phase starts high and falls to its wave in
* the first 40 ps. Both devices of each switching pair then share the current
* at the operating point, so the summing nodes start near their running common
* mode and the core settles in about half the time of a start with every phase
* low (note on the operating point of the benches). With mismatch at ss, KLU
* finds no operating point from this start, so a run with mismatch samples
* needs `.option sparse` in its deck.
vhi_ip lo_ip_h lo_ip_s pwl(0 {vdd*rampfrom} 40p 0)
vhi_qp lo_qp_h lo_qp_s pwl(0 {vdd*rampfrom} 40p 0)
vhi_in lo_in_h lo_in_s pwl(0 {vdd*rampfrom} 40p 0)
vhi_qn lo_qn_h lo_qn_s pwl(0 {vdd*rampfrom} 40p 0)
rlo_ip lo_ip_h lo_ip 50
rlo_qp lo_qp_h lo_qp 50
rlo_in lo_in_h lo_in 50
rlo_qn lo_qn_h lo_qn 50

* LOAD
xload out lo_out vdd_load 0 lo_driver
vload vdd_load 0 {vdd_load}

* CODE TIMING
* A code change starts lead before a lo_ip edge and reaches the steering
* switches through a kit inverter and the decoder. The units then move near the
* instant where the summing waves of the old and the new code cross, 30 ps off
* it on average at tt, ss and ff. A unit moved elsewhere leaves an offset on the
* summing nodes, and two cycles later the comparator still turns it into about
* 0.005 degrees per unit and ps.
.param lead=132p
