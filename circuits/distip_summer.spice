.subckt distip_summer sp sn vbn cmfb_out cmfb_in vdd vss

* SUMMING CAPACITORS
* 80 fF of MIM a node. The wide loads bring most of the rest, about 340 fF
* a node at the operating point with the comparator coupling.
xcsp sp vss cap_cmim w=7.2u l=7.2u
xcsn sn vss cap_cmim w=7.2u l=7.2u
xwsp sp vss cparasitic c=15f
xwsn sn vss cparasitic c=15f

* FIXED LOADS, 32 UNITS A NODE
* The load unit is an 8u x 0.3u PMOS at the DAC unit current, deep in weak
* inversion, so Vdsat stays near 0.15 V at ff and 85 C. Short, so the CMFB
* gate node stays fast.
xmlfp sp vbp vdd vdd sg13_lv_pmos w=256u l=0.3u ng=32 as=46.24p ad=43.52p ps=283.56u pd=266.88u
xmlfn sn vbp vdd vdd sg13_lv_pmos w=256u l=0.3u ng=32 as=46.24p ad=43.52p ps=283.56u pd=266.88u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u        ; 8 units, holds vbp against the load Cgd
xmbn vbp vbn vss vss sg13_lv_nmos w=16u l=2.5u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u        ; 8 DAC units

* CMFB LOADS, 12 UNITS A NODE NOMINAL
* Their gates (cmfb_in) are joined to the amplifier (cmfb_out) one level up,
* where the stability bench breaks the loop.
xmlcp sp cmfb_in vdd vdd sg13_lv_pmos w=96u l=0.3u ng=12 as=19.04p ad=16.32p ps=116.76u pd=100.08u
xmlcn sn cmfb_in vdd vdd sg13_lv_pmos w=96u l=0.3u ng=12 as=19.04p ad=16.32p ps=116.76u pd=100.08u

* COMMON-MODE SENSE
* 2 x 40 kohm also sets the differential leak, R.Cs about 7 ns with the loads.
xrcp sp cm vss rhigh w=0.5u l=14.7u
xrcn sn cm vss rhigh w=0.5u l=14.7u
xccp sp cm cap_cmim w=3u l=3u                                ; 13 fF, cancels the sense pole
xccn sn cm cap_cmim w=3u l=3u

* CMFB AMPLIFIER
* cm above vcmref steers tail current away from the diode, so the CMFB
* loads give less current. The diode node is the only other pole.
xmcm vdd cm ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmcr cmfb_out vcmref ctail vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmct ctail vbn vss vss sg13_lv_nmos w=16u l=2.5u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u     ; 8 DAC units
xmcd cmfb_out cmfb_out vdd vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u    ; 4 units at balance

* REPLICA REFERENCE
* A switching device on at vdd gives its source voltage, and vcmref sits
* 0.54 of the way from vdd down to it. That centres the common mode between
* the crossed device at the keep-alive current and the loads at ff.
xmrep vdd vdd vrs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; one 1u finger, as in the pairs
xmrs vrs vbn vss vss sg13_lv_nmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 1 DAC unit
xrr1 vdd vcmref vss rhigh w=0.5u l=79.3u                      ; 216 kohm, about 1 uA
xrr2 vcmref vrs vss rhigh w=0.5u l=67.5u                      ; 184 kohm
.ends distip_summer
