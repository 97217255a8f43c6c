.subckt distip_comparator sp sn ibc cmp gaten_sp gaten_sn vdd vss
* BIAS
xmbias ibc ibc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA gives about 0.1 V overdrive at ss
xcbias ibc vss cap_cmim w=6u l=6u ; holds ibc against kick from the first-stage gates

* FIRST STAGE, SP SIDE
* The bias resistors trade two errors of the phase law. Smaller ones leak sp and sn at the LO
* frequency and bow the law near code 32, larger ones expose the integrating lag of the stage. At
* 20 and 50 kohm the leak set the rotation error at ff (7.7 degrees), at 40 and 100 kohm it is 3.8.
xcn_sp sp gaten_sp cap_cmim w=5.8u l=5.8u ; 50 fF, so sp sees about 8 fF through each coupling
xcp_sp sp gatep_sp cap_cmim w=5.8u l=5.8u
xwn_sp gaten_sp vss cparasitic c=2f ; bottom plate and route
xwp_sp gatep_sp vss cparasitic c=2f
xrb_sp ibc gaten_sp vss rhigh w=0.5u l=12u ; 40 kohm
xrf_sp out1_sp gatep_sp vss rhigh w=0.5u l=30u ; 100 kohm
xmn1_sp out1_sp gaten_sp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; 16 x ibc by fingers, about 97 uA at ss; twice the earlier area for a smaller out1 offset
xmp1_sp out1_sp gatep_sp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u ; self-biased to the mirrored current

* FIRST STAGE, SN SIDE
xcn_sn sn gaten_sn cap_cmim w=5.8u l=5.8u
xcp_sn sn gatep_sn cap_cmim w=5.8u l=5.8u
xwn_sn gaten_sn vss cparasitic c=2f
xwp_sn gatep_sn vss cparasitic c=2f
xrb_sn ibc gaten_sn vss rhigh w=0.5u l=12u
xrf_sn out1_sn gatep_sn vss rhigh w=0.5u l=30u
xmn1_sn out1_sn gaten_sn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmp1_sn out1_sn gatep_sn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.53p ad=1.02p ps=11.04u pd=7.36u

* DIFFERENCE STAGES
* out1_sp and out1_sn sit one PMOS gate-source voltage below vdd, which misses an inverter trip point
* by 0.1 to 0.2 V across corners. They are compared with each other by PMOS pairs biased at that same
* level, and each pair folds its difference current into a mirror.
xmpa_sp out2_sp out1_sp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; first-stage PMOS density at a quarter of its current
xmpb_sp mirror_sp out1_sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnd_sp mirror_sp mirror_sp vss vss sg13_lv_nmos w=0.8u l=0.39u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; long for matching, see the note on the duty cycle with mismatch
xmnm_sp out2_sp mirror_sp vss vss sg13_lv_nmos w=0.8u l=0.39u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmpa_sn out2_sn out1_sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpb_sn mirror_sn out1_sp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnd_sn mirror_sn mirror_sn vss vss sg13_lv_nmos w=0.8u l=0.39u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnm_sn out2_sn mirror_sn vss vss sg13_lv_nmos w=0.8u l=0.39u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* INVERTER STAGES
xmn3_sp out3_sp out2_sp vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; scaled with the difference-stage current
xmp3_sp out3_sp out2_sp vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmn3_sn out3_sn out2_sn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp3_sn out3_sn out2_sn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmn4_sp cmp out3_sp vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; drives the buffer input
xmp4_sp cmp out3_sp vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; ratio for about 49.5 % at 2 GHz; 3.2u centred it but raised the 1.2 GHz step
xmn4_sn out4_sn out3_sn vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmp4_sn out4_sn out3_sn vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u

* CROSS-COUPLING
xmnx3_sp out3_sn out3_sp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half strength, pulls the two sides together
xmpx3_sp out3_sn out3_sp vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnx3_sn out3_sp out3_sn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpx3_sn out3_sp out3_sn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnx4_sp out4_sn cmp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the single-ended duty at cmp
xmpx4_sp out4_sn cmp vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmnx4_sn cmp out4_sn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpx4_sn cmp out4_sn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* BALANCING LOAD
* out4_sn carries a copy of the buffer input and route, so that both sides switch alike.
xmndummy spare out4_sn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; same as the buffer input
xmpdummy spare out4_sn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xwcmp cmp vss cparasitic c=3f ; route to the buffer
xwdummy out4_sn vss cparasitic c=3f
.ends distip_comparator
