.subckt distip_dutyloop out gaten_sp gaten_sn ibc vdd vss

* BIAS
* One finger of 1 um carries about 1 uA in every PMOS source below.
xmbn vbp ibc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of the comparator bias diode, 5 uA
xmbp vbp vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; five fingers at 5 uA
xcvbp vbp vdd cap_cmim w=4u l=4u

* DUTY SENSE
* out is low-passed in two sections and divided to 0.4 vdd at 50 %, and the
* reference divides vdd to 0.4 vdd with the same resistor type, so the set
* point is a ratio of units in each divider. The kit's rhigh mismatch is 5 %
* of sheet resistance and 10 nm of width, so the units are wide. The units
* are 20 kohm or less, because the strings carry about 3 fF a unit to the
* substrate, and 40 kohm units made a 4 ns tail that the loop took as a duty
* error when it started. The sense bottom units are two top units long, which
* leaves the contacts about 0.1 % of duty off the ratio. Each rhigh brings a
* thermal node, and 42 of them left the operating point unconverged in some
* mismatch samples, so the strings use as few as the ratio allows.
xrs1 out avg1 vss rhigh w=1u l=6u ; 8 kohm
xrs2 avg1 avg2 vss rhigh w=1u l=6u
xrs3 avg2 sense3 vss rhigh w=1u l=12u ; bottom units of two, 64 kohm in all
xrs4 sense3 sense4 vss rhigh w=1u l=12u
xrs5 sense4 sense5 vss rhigh w=1u l=12u
xrs6 sense5 vss vss rhigh w=1u l=12u
xcs1 avg1 vss cap_cmim w=7u l=7u ; 75 fF, the pair gate is the second section's capacitor
xrr1 vdd ref1 vss rhigh w=2u l=30u ; 20 kohm
xrr2 ref1 ref2 vss rhigh w=2u l=30u
xrr3 ref2 ref vss rhigh w=2u l=30u
xrr4 ref ref4 vss rhigh w=2u l=30u
xrr5 ref4 vss vss rhigh w=2u l=30u
xcref ref vss cap_cmim w=5u l=5u

* INTEGRATING AMPLIFIER
xmta tail1 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u ; 2 uA, so the integrator slews at 6 mV/ns and a large start error does not overshoot far
xmpa diode avg2 tail1 vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=7.36u pd=4.68u ; weak inversion, high gm for the mirror's offset; the gate is avg2's second capacitor
xmpb up ref tail1 vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=7.36u pd=4.68u
xmna diode diode vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low gm over I, so its mismatch adds little offset at the input
xmnb down diode vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Equal keep-alive currents hold the mirror biased while the pair is fully
* steered at the operating point, so it answers at once when the loop starts.
xmkeepa diode vbp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.5 uA
xmkeepb up vbp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWING LIMIT
* Two cascodes stop the integrator just outside the range of the correction
* pair, so that an error beyond the range does not wind it up and the loop
* comes back from it quickly. xmup stops pulling up near vhigh and xmdown stops
* pulling down near vlow. At the set point both are in the triode region.
xmup upin vgup integ vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u ; 6 x xmrup
xmdown integ vgdown downin vss sg13_lv_nmos w=6u l=0.5u ng=6 as=1.02p ad=1.36p ps=8.04u pd=10.72u ; 6 x xmrdown

* IDLE SWITCHES
* The amplifier runs all the time, because a pair that turns on injects its
* channel charge into avg2 (20 mV when the tail was switched). While idle its
* output is cut behind the cascodes, whose ends at integ then float within the
* window, and integ is held at the set point.
xmswup upin step2 up vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmswdown downin step3 down vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* downin is held at the set point while idle, where xmdown passes nothing. Held
* at vlow, xmdown drew 6 uA from vcentre through the park switch, and vcentre
* kicked the duty up by 2 to 3 % as it recovered when the loop started.
xmkeepdown downin step4 vcentre vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* While idle, up and down are held near their running levels by dummy diodes.
* Left open, up rose to the tail, and xmpb's channel charge pulled ref by 30
* to 45 mV as it left the triode region when the loop started.
xmidleup up step3 upidle vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdummyup upidle upidle vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, so xmpb stays saturated with the whole tail current
xmidledown down step5 downidle vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdummydown downidle downidle vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcint store vss cap_cmim w=15u l=15u ; 330 fF
xrzero integ store vss rhigh w=1u l=10.5u ; 15 kohm, a zero near 30 MHz for damping
xmpark integ step4 vcentre vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the set point while idle

* LEVELS
* vcentre is the set point of the correction pair, and vhigh and vlow lie
* 0.11 vdd either side, beyond the 60 to 100 mV where the pair is fully
* steered. They are taps of a vdd divider, because levels made from a bias
* current times a resistor moved by 0.1 V with the mismatch of the bias copy.
* The taps need no matching, so the divider is four long resistors.
* Each replica diode sits a gate-source voltage above its tap at 1 uA, and
* the cascodes, six times wider, stop near the taps.
xrl1 vdd vhigh vss rhigh w=2u l=67.5u ; 45 kohm, so the replica currents move the taps by about 20 mV
xrl2 vhigh vcentre vss rhigh w=2u l=15u ; 10 kohm
xrl3 vcentre vlow vss rhigh w=2u l=15u
xrl4 vlow vss vss rhigh w=2u l=37.5u ; 25 kohm
xccentre vcentre vss cap_cmim w=5u l=5u
xmsup vgup vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrup vgup vgup vhigh vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsdown vgdown vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrdown vgdown vgdown vlow vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CORRECTION PAIR
* 1 uA steered between the two first-stage gates, less 0.5 uA taken from
* each, gives at most 0.5 uA either way, about 9 % of duty at ss and 3 % at ff.
xmtv tail2 vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xmvp corrp integ tail2 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvn corrn vcentre tail2 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsk vsink vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsd vsink vsink vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmkp corrp vsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.5 uA, half the pair tail; 8 um2, their mismatch uses up the range
xmkn corrn vsink vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CORRECTION SWITCHES
* While idle the correction currents go to ibc, which takes only their
* mismatch, and the gates see the comparator alone. Cut off instead, the
* sources started from the rails and kicked the gates at the start, so that
* the duty fell to 9 % for a few cycles in one sample.
xmrunp gaten_sp step2 corrp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrunn gaten_sn step2 corrn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrestp ibc step3 corrp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrestn ibc step3 corrn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ACTIVITY DETECTOR
* With the LO static the comparator rests at its trip point, where the loop
* would close through its DC gain, and the operating point did not converge.
* The integrator is therefore cut from the amplifier and held at the set point
* until out toggles. Each falling edge of out pulls pump below ground through
* xcpump, and xmpump refills it from the diode pumpd. The mirrored pulses lift
* active, and the small current that flows at rest holds it near 70 mV (tt
* and ff replays).
xcpump out pump cap_cmim w=2.6u l=2.6u ; 10 fF
xmclamp pump pump vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; takes the rising-edge charge
xmpumpbias pump vsink vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 0.1 uA, so pump has a DC level; at 0.5 uA active rested above the idle threshold at tt
xmpump pumpd pumpg pump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pump's gate is a filtered copy of ibc. On ibc itself each edge of out
* would kick the comparator bias through this gate, by about 25 mV by hand
* (1.5 fF of gate against the 55 fF on ibc).
xrpumpg ibc pumpg vss rhigh w=0.5u l=60u ; 200 kohm
xcpumpg pumpg vss cap_cmim w=5.8u l=5.8u ; 50 fF
xmpd pumpd pumpd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpm active pumpd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xract active vss vss rhigh w=0.5u l=60u ; 200 kohm
xcact active vss cap_cmim w=3.6u l=3.6u ; 20 fF

* START DELAY
* idle then falls at a net 1 uA to the inverter's threshold, 2 to 4 ns in the
* replays at 2.0 GHz, which gives the sense filter time to leave the rail
* before the integrator is connected. It has not quite settled by then.
xmidle idle active limit vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlimit limit vsink vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.04p ad=2.04p ps=12.04u pd=12.04u ; 2 uA, four fingers of the sink diode
xmidlep idle vbp vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA pull-up

* SWITCH DRIVE
* A chain of inverters orders the switches, so that each path connects before
* its dummy lets go. With one slow gate the two overlapped by a nanosecond,
* up rose to the tail and the loop started with a kick.
xmstep1n step1 idle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstep1p step1 idle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstep2n step2 step1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstep2p step2 step1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstep3n step3 step2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstep3p step3 step2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstep4n step4 step3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstep4p step4 step3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstep5n step5 step4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstep5p step5 step4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ROUTES
xwinteg integ vss cparasitic c=2f
xwavg avg2 vss cparasitic c=2f
.ends distip_dutyloop
