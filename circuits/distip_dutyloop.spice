.subckt distip_dutyloop out gaten_sp gaten_sn ibc vdd vss

* BIAS
* One finger of 1 um carries about 1 uA in every PMOS source below.
xmbn vbp ibc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the comparator bias diode, 5 uA
xmbp vbp vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; five fingers at 5 uA
xcvbp vbp vdd cap_cmim w=4u l=4u

* DUTY SENSE
* out is low-passed in two sections and divided to 0.4 vdd at 50 %, and the
* reference divides vdd to 0.4 vdd with the same resistor type, so the set
* point is a ratio of equal units in each divider. The reference units are 10
* kohm, because the pair kicks ref when out starts and a 3.5 ns node held the
* error for longer than the loop could wait.
xrs1 out avg1 vss rhigh w=0.5u l=12u
xrs2 avg1 avg2 vss rhigh w=0.5u l=12u
xrs3 avg2 sense3 vss rhigh w=0.5u l=12u
xrs4 sense3 sense4 vss rhigh w=0.5u l=12u
xrs5 sense4 sense5 vss rhigh w=0.5u l=12u
xrs6 sense5 sense6 vss rhigh w=0.5u l=12u
xrs7 sense6 sense7 vss rhigh w=0.5u l=12u
xrs8 sense7 sense8 vss rhigh w=0.5u l=12u
xrs9 sense8 sense9 vss rhigh w=0.5u l=12u
xrs10 sense9 vss vss rhigh w=0.5u l=12u
xcs1 avg1 vss cap_cmim w=2.6u l=2.6u ; 10 fF, the pair gate is the second section's capacitor
xrr1 vdd ref1 vss rhigh w=1u l=6u
xrr2 ref1 ref2 vss rhigh w=1u l=6u
xrr3 ref2 ref3 vss rhigh w=1u l=6u
xrr4 ref3 ref4 vss rhigh w=1u l=6u
xrr5 ref4 ref5 vss rhigh w=1u l=6u
xrr6 ref5 ref vss rhigh w=1u l=6u
xrr7 ref ref7 vss rhigh w=1u l=6u
xrr8 ref7 ref8 vss rhigh w=1u l=6u
xrr9 ref8 ref9 vss rhigh w=1u l=6u
xrr10 ref9 vss vss rhigh w=1u l=6u
xcref ref vss cap_cmim w=5u l=5u

* INTEGRATING AMPLIFIER
xmta tail1 vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u ; 6 uA
xmpa diode avg2 tail1 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2 for about 2 mV of offset
xmpb up ref tail1 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna diode diode vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb down diode vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The mirror would start from zero when the tail turns on and let the up side
* kick the integrator. Equal keep-alive currents hold both sides biased.
xmkeepa diode vbp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.5 uA
xmkeepb up vbp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWING LIMIT
* Every bench starts with out at a rail, where the amplifier drives the
* integrator as far as it can. Two cascodes stop it just outside the range
* of the correction pair, so the loop leaves that state within a few ns.
* xmup stops pulling up near vhigh and xmdown stops pulling down near vlow.
xmup upin vgup integ vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u ; 6 x xmrup
xmdown integ vgdown downin vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.02p ad=1.36p ps=8.04u pd=10.72u ; 6 x xmrdown

* IDLE SWITCHES
* The amplifier runs all the time, because a pair that turns on injects its
* channel charge into avg2 (20 mV when the tail was switched). While idle its
* output is cut behind the cascodes, whose ends at integ then float within the
* window, and integ is held at the set point.
xmswup upin idle up vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmswdown downin run down vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcint integ vss cap_cmim w=13u l=13u
xmpark integ idle vcentre vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the set point while idle

* LEVELS
* vcentre is the set point of the correction pair, with vhigh and vlow about
* 80 mV either side. Each replica diode sits a gate-source voltage above its
* level at 1 uA, so the cascodes at 6 uA stop at the same levels.
xmsup vgup vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrup vgup vgup vhigh vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhigh vhigh vcentre vss rhigh w=0.5u l=24u ; 80 kohm
xrlow vcentre vlow vss rhigh w=0.5u l=24u
xmsdown vgdown vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrdown vgdown vgdown vlow vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbottom vlow vss vss rhigh w=0.5u l=48u ; 160 kohm at 2 uA
xccentre vcentre vss cap_cmim w=5u l=5u

* CORRECTION PAIR
* 1 uA steered between the two first-stage gates, less 0.5 uA taken from
* each, gives at most 0.5 uA either way, about 9 % of duty at ss and 3 % at ff.
xmtv tail2 vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmvp gaten_sp integ tail2 vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvn gaten_sn vcentre tail2 vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsk vsink vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsd vsink vsink vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xmkp gaten_sp vsink vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA, half the pair tail
xmkn gaten_sn vsink vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ACTIVITY DETECTOR
* With the LO static the comparator rests at its trip point, where the loop
* would close through its DC gain and oscillate, and no operating point
* converges. The amplifier is therefore switched on only while out toggles.
* Each falling edge of out pulls pump below ground through xcpump, and xmpump
* refills it from the diode pumpd, about 4 uA at 1 GHz and 1.08 V. The mirrored
* pulses charge active through 200 kohm in about 4 ns.
xcpump out pump cap_cmim w=1.8u l=1.8u ; 5 fF
xmclamp pump pump vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; takes the rising-edge charge
xmpump pumpd ibc pump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd pumpd pumpd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpm active pumpd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xract active vss vss rhigh w=0.5u l=60u ; 200 kohm
xcact active vss cap_cmim w=5u l=5u
xmidle idle active vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmidlep idle vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA pull-up
xmrunn run idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrunp run idle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ROUTES
xwinteg integ vss cparasitic c=2f
xwavg avg2 vss cparasitic c=2f
.ends distip_dutyloop
