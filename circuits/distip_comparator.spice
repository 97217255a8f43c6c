.subckt distip_comparator sp sn ibc cmp vdd vss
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
xmn1_sp out1_sp gaten_sp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; mirrors 8 x ibc, less lag at 2 GHz
xmp1_sp out1_sp gatep_sp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u ; self-biased to the mirrored current

* FIRST STAGE, SN SIDE
xcn_sn sn gaten_sn cap_cmim w=5.8u l=5.8u
xcp_sn sn gatep_sn cap_cmim w=5.8u l=5.8u
xwn_sn gaten_sn vss cparasitic c=2f
xwp_sn gatep_sn vss cparasitic c=2f
xrb_sn ibc gaten_sn vss rhigh w=0.5u l=12u
xrf_sn out1_sn gatep_sn vss rhigh w=0.5u l=30u
xmn1_sn out1_sn gaten_sn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xmp1_sn out1_sn gatep_sn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u

* DIFFERENCE STAGES
* out1_sp and out1_sn sit one PMOS gate-source voltage below vdd, which misses an inverter trip point
* by 0.1 to 0.2 V across corners. They are compared with each other by PMOS pairs biased at that same
* level, and each pair folds its difference current into a mirror.
xmpa_sp out2_sp out1_sp vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; first-stage PMOS density at half its current
xmpb_sp mirror_sp out1_sn vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmnd_sp mirror_sp mirror_sp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small mirror, fast pole
xmnm_sp out2_sp mirror_sp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpa_sn out2_sn out1_sn vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmpb_sn mirror_sn out1_sp vdd vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmnd_sn mirror_sn mirror_sn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnm_sn out2_sn mirror_sn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* INVERTER STAGES
xmn3_sp out3_sp out2_sp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light load on out2
xmp3_sp out3_sp out2_sp vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn3_sn out3_sn out2_sn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp3_sn out3_sn out2_sn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn4_sp cmp out3_sp vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives the buffer input
xmp4_sp cmp out3_sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; ratio set for 50 % at ss, 2 GHz
xmn4_sn out4_sn out3_sn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp4_sn out4_sn out3_sn vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* CROSS-COUPLING
xmnx3_sp out3_sn out3_sp vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; half strength, pulls the two sides together
xmpx3_sp out3_sn out3_sp vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnx3_sn out3_sp out3_sn vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmpx3_sn out3_sp out3_sn vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnx4_sp out4_sn cmp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the single-ended duty at cmp
xmpx4_sp out4_sn cmp vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmnx4_sn cmp out4_sn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpx4_sn cmp out4_sn vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* BALANCING LOAD
* out4_sn carries a copy of the buffer input and route, so that both sides switch alike.
xmndummy spare out4_sn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; same as the buffer input
xmpdummy spare out4_sn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xwcmp cmp vss cparasitic c=3f ; route to the buffer
xwdummy out4_sn vss cparasitic c=3f
.ends distip_comparator
