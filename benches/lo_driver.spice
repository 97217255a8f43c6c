.subckt lo_driver in out vdd_load vss
* tapered chain, taper 3
xn1 n1 in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 n1 in vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 n2 n1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2 n2 n1 vdd_load vdd_load sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xn3 out n2 vss vss sg13_lv_nmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
xp3 out n2 vdd_load vdd_load sg13_lv_pmos w=36u l=0.13u as=12.24p ad=12.24p ps=72.68u pd=72.68u

* switch-array gate load of one PA half
xcl out vss cap_cmim w=11.5u l=11.5u
.ends lo_driver
