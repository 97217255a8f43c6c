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

* BAND LEGS, 48 + 12 + 16 + 20 UNITS
* Legs that are not selected are cut at the cascode drain, so their mirror
* devices sit in triode at zero current.
xmp12 psrc12 pdiode vdd vdd sg13_lv_pmos w=48u l=1u ng=48 as=8.5p ad=8.16p ps=66.98u pd=64.32u
xmpc12 vbn pref psrc12 vdd sg13_lv_pmos w=24u l=0.5u ng=48 as=4.16p ad=4.08p ps=41.18u pd=40.32u
xmp3 psrc3 pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=12 as=2.38p ad=2.04p ps=18.76u pd=16.08u
xmpc3 pleg3 pref psrc3 vdd sg13_lv_pmos w=6u l=0.5u ng=12 as=1.19p ad=1.02p ps=12.76u pd=10.92u
xms3 vbn enb1 pleg3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; band switch, under 5 mV
xmp4 psrc4 pdiode vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xmpc4 pleg4 pref psrc4 vdd sg13_lv_pmos w=8u l=0.5u ng=16 as=1.53p ad=1.36p ps=16.12u pd=14.56u
xms4 vbn enb2 pleg4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 psrc5 pdiode vdd vdd sg13_lv_pmos w=20u l=1u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u
xmpc5 pleg5 pref psrc5 vdd sg13_lv_pmos w=10u l=0.5u ng=20 as=1.87p ad=1.7p ps=20.08u pd=18.2u
xms5 vbn enb3 pleg5 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPARATOR BIAS, 5 UNITS
xmpb psrcb pdiode vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u
xmpcb ibc pref psrcb vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 as=0.51p ad=0.51p ps=5.04u pd=5.04u

* DAC REFERENCE DIODE
* Sixteen DAC unit sources in parallel, so vbn gives 48, 60, 76 or 96 uA over
* sixteen, that is 3, 3.75, 4.75 or 6 uA a unit, in bands 0 to 3. The diode
* carries four times what one unit would need because vbn holds about 7 pF
* of unit gates, which a smaller current charges too slowly at power-up.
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
