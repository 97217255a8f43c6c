.subckt distip_buffer in out vdd vss

* TAPER OF 2.5
* cmp carries about 8 fF of route, so the first stage is kept small. With a 2/4 um input the
* comparator edges slowed to 90 ps at ss and 2 GHz and the duty drifted by 5 %.
xmn1 mid1 in vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light load on cmp
xmp1 mid1 in vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn2 mid2 mid1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 mid2 mid1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 mid mid2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmp3 mid mid2 vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn4 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; two fingers for less drain area
xmp4 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; about 30 ps (20 to 80 %) into the LO driver and route

* ROUTES
xwmid1 mid1 vss cparasitic c=1f
xwmid2 mid2 vss cparasitic c=1f
xwmid mid vss cparasitic c=2f
xwire out vss cparasitic c=40f ; route to the PA LO driver
.ends distip_buffer
