.subckt distip_bias iref band0 band1 vbn ibc vdd vss

* IREF INPUT MIRROR
* Low-voltage cascode. The mirror and its cascode share the diode's Vgs, which
* is only about 0.5 V at ff and 85 C, so the mirror is a narrow, strongly
* inverted device and the cascode a wide one in weak inversion. rppd keeps the
* small offset between their gates nearly flat over corners.
xrref iref ndiode vss rppd w=0.5u l=2.65u                     ; 1.5 kohm, about 30 mV at 20 uA
xmnc0 ndiode iref nsrc0 vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u     ; weak inversion, Vdsat 0.135 V at ff, near its floor
xmn0 nsrc0 ndiode vss vss sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; Vgs - Vdsat of 0.19 V at ff, room for the cascode
xmn1 nsrc1 ndiode vss vss sg13_lv_nmos w=2u l=1.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 1:1 copy into the PMOS reference
xmnc1 pref iref nsrc1 vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
xwref iref vss cparasitic c=10f

* PMOS REFERENCE, 20 UNITS OF 1 UA
* The copy current flows through rpref, so its drop is taken from the NMOS
* copy's headroom at 1.08 V. Wide cascodes keep the drop small, and short
* ones keep the gate load on pref small, which sets the start-up time.
xrpref pref pdiode vss rppd w=0.5u l=12.38u                   ; 6.5 kohm, cascode gate about 0.125 V below the diode
xmpc0 pdiode pref psrc0 vdd sg13_lv_pmos w=60u l=0.2u ng=60 as=10.54p ad=10.2p ps=83.08u pd=80.4u    ; 3 fingers a unit, short to keep pref fast
xmp0 psrc0 pdiode vdd vdd sg13_lv_pmos w=20u l=1u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u          ; 1 um wide a unit
xwpref pref vss cparasitic c=20f

* BAND LEGS, 48 + 12 + 16 + 20 UNITS
* Legs that are not selected are cut at the cascode drain, so their mirror
* devices sit in triode at zero current.
xmp12 psrc12 pdiode vdd vdd sg13_lv_pmos w=48u l=1u ng=48 as=8.5p ad=8.16p ps=66.98u pd=64.32u
xmpc12 vbn pref psrc12 vdd sg13_lv_pmos w=144u l=0.2u ng=144 as=24.82p ad=24.48p ps=195.64u pd=192.96u
xmp3 psrc3 pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=12 as=2.38p ad=2.04p ps=18.76u pd=16.08u
xmpc3 pleg3 pref psrc3 vdd sg13_lv_pmos w=36u l=0.2u ng=36 as=6.46p ad=6.12p ps=50.92u pd=48.24u
xms3 vbn enb1 pleg3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u     ; band switch, 0.10 to 0.18 V across it, which the leg cascode has room for
xmp4 psrc4 pdiode vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xmpc4 pleg4 pref psrc4 vdd sg13_lv_pmos w=48u l=0.2u ng=48 as=8.5p ad=8.16p ps=67u pd=64.32u
xms4 vbn enb2 pleg4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmp5 psrc5 pdiode vdd vdd sg13_lv_pmos w=20u l=1u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
xmpc5 pleg5 pref psrc5 vdd sg13_lv_pmos w=60u l=0.2u ng=60 as=10.54p ad=10.2p ps=83.08u pd=80.4u
xms5 vbn enb3 pleg5 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* COMPARATOR BIAS, 5 UNITS
xmpb psrcb pdiode vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xmpcb ibc pref psrcb vdd sg13_lv_pmos w=15u l=0.2u ng=15 as=2.72p ad=2.72p ps=21.44u pd=21.44u

* DAC REFERENCE DIODE
* Sixteen DAC unit sources in parallel, so vbn gives 48, 60, 76 or 96 uA over
* sixteen, that is 3, 3.75, 4.75 or 6 uA a unit, in bands 0 to 3. The benches
* read about 3 % less, because their 1 Mohm shunt takes 0.5 to 0.6 uA of iref.
* The diode carries four times what one unit would need because vbn holds
* about 7 pF of unit gates, which a smaller current charges too slowly at
* power-up.
xmnd vbn vbn vss vss sg13_lv_nmos w=32u l=2.5u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u
xwbn vbn vss cparasitic c=40f

* BAND DECODE
* enb1 = nor(band0, band1), enb2 = not band1, enb3 = nand(band0, band1)
xmd1a enb1 band0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u        ; static, minimum
xmd1b enb1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd1c nor1 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmd1d enb1 band1 nor1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmd2a enb2 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd2b enb2 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmd3a enb3 band0 nand1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd3b nand1 band1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd3c enb3 band0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmd3d enb3 band1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends distip_bias
