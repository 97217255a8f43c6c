.subckt distip_buffer in out vdd vss

* TAPER OF ABOUT 2
* cmp carries about 8 fF of route, so the first stage stays small. With a 2/4 um input the
* comparator edges slowed to 90 ps at ss and 2 GHz and the duty drifted by 5 %. At 0.4/0.8 um
* the buffer's own mismatch moved the duty by 1.3 % rms (note on the duty cycle with mismatch).
xmn1 mid1 in vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matched to the comparator output stage
xmp1 mid1 in vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmn2 mid2 mid1 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xmp2 mid2 mid1 vdd vdd sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u
xmn3 mid mid2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp3 mid mid2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn4 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; two fingers for less drain area
xmp4 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; about 30 ps (20 to 80 %) into the LO driver and route

* ROUTES
xwmid1 mid1 vss cparasitic c=1f
xwmid2 mid2 vss cparasitic c=1f
xwmid mid vss cparasitic c=2f
xwire out vss cparasitic c=40f ; route to the PA LO driver
.ends distip_buffer
