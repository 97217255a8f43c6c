.subckt distip_buffer in out vdd vss
xmn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input load the comparator can drive
xmp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; fan-out of three from mid, two fingers for less drain area
xmp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; about 30 ps (20 to 80 %) into the LO driver and route
xwmid mid vss cparasitic c=2f
xwire out vss cparasitic c=40f ; route to the PA LO driver
.ends distip_buffer
