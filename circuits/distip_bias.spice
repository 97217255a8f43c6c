.subckt distip_bias iref band0 band1 vbn ibc vdd vss

* IREF INPUT MIRROR
* Low-voltage cascode: 20 uA through rref lifts the cascode gates 0.2 V
* above the mirror diode, so every NMOS output works down to about 0.3 V.
xrref iref ndiode vss rhigh w=0.5u l=3.7u                     ; 10 kohm, 0.2 V at 20 uA
xmnc0 ndiode iref nsrc0 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; cascode, short for headroom
xmn0 nsrc0 ndiode vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; long for matching, Vov about 0.12 V
xmn1 nsrc1 ndiode vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; 1:1 copy into the PMOS reference
xmnc1 pref iref nsrc1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwref iref vss cparasitic c=10f

* PMOS REFERENCE, 20 UNITS OF 1 UA
xrpref pref pdiode vss rhigh w=0.5u l=3.7u                    ; 10 kohm, cascode gate 0.2 V below the diode
xmpc0 pdiode pref psrc0 vdd sg13_lv_pmos w=10u l=0.5u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u
xmp0 psrc0 pdiode vdd vdd sg13_lv_pmos w=20u l=1u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u          ; 1 um wide a unit

* BAND LEGS, 12 + 3 + 4 + 5 UNITS
* Legs that are not selected are cut at the cascode drain, so their mirror
* devices sit in triode at zero current.
xmp12 psrc12 pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=12 as=2.38p ad=2.04p ps=18.76u pd=16.08u
xmpc12 vbn pref psrc12 vdd sg13_lv_pmos w=6u l=0.5u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u
xmp3 psrc3 pdiode vdd vdd sg13_lv_pmos w=3u l=1u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmpc3 pleg3 pref psrc3 vdd sg13_lv_pmos w=1.5u l=0.5u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xms3 vbn enb1 pleg3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; band switch, 3 mV drop
xmp4 psrc4 pdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
xmpc4 pleg4 pref psrc4 vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u
xms4 vbn enb2 pleg4 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp5 psrc5 pdiode vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xmpc5 pleg5 pref psrc5 vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 as=0.51p ad=0.51p ps=5.04u pd=5.04u
xms5 vbn enb3 pleg5 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPARATOR BIAS, 5 UNITS
xmpb psrcb pdiode vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xmpcb ibc pref psrcb vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 as=0.51p ad=0.51p ps=5.04u pd=5.04u

* DAC REFERENCE DIODE
* Four DAC unit sources in parallel, so vbn gives 12, 15, 19 or 24 uA over
* four, that is 3, 3.75, 4.75 or 6 uA a unit, in bands 0 to 3.
xmnd vbn vbn vss vss sg13_lv_nmos w=8u l=2.5u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xcbn vbn vss cap_cmim w=12u l=12u                             ; 216 fF, holds vbn against switch kickback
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
