.subckt distip_integrator in0 in1 in2 in3 quad0 quad1 bus tailn sp sn vdd vss

* QUADRANT DECODE
* sel0..sel3 one-hot from quad, with complements for the transmission gates
xmqi0n quad0b quad0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; static, minimum
xmqi0p quad0b quad0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmqi1n quad1b quad1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmqi1p quad1b quad1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* selN = nor of the two bits that must be low, selNb its complement
xsel0 quad0 quad1 sel0 sel0b vdd vss distip_integrator_nor
xsel1 quad0b quad1 sel1 sel1b vdd vss distip_integrator_nor
xsel2 quad0 quad1b sel2 sel2b vdd vss distip_integrator_nor
xsel3 quad0b quad1b sel3 sel3b vdd vss distip_integrator_nor

* LO SELECT
* lop takes in[q] and lon takes in[q+2], its complement, through matched gates
* so both pair gates see the same path.
xtp0 in0 lop sel0 sel0b vdd vss distip_integrator_tgate
xtp1 in1 lop sel1 sel1b vdd vss distip_integrator_tgate
xtp2 in2 lop sel2 sel2b vdd vss distip_integrator_tgate
xtp3 in3 lop sel3 sel3b vdd vss distip_integrator_tgate
xtn0 in2 lon sel0 sel0b vdd vss distip_integrator_tgate
xtn1 in3 lon sel1 sel1b vdd vss distip_integrator_tgate
xtn2 in0 lon sel2 sel2b vdd vss distip_integrator_tgate
xtn3 in1 lon sel3 sel3b vdd vss distip_integrator_tgate
xwlop lop vss cparasitic c=5f
xwlon lon vss cparasitic c=5f

* RESTORING INVERTERS
* The second stage is skewed (PMOS 8x NMOS) so that gp and gn cross near
* vdd. Both pair devices then stay on through the crossover and the tail
* barely dips. The charge of that dip depends on the bus current and bows the
* phase law (2.2 degrees at mid-code with 8x, 3.7 with 4x). The stage is
* scaled with the pair width, because a faster edge into smaller gates added
* about a degree to the bow near code 43.

xmr1pn lopb lop vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1pp lopb lop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2pn gp lopb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmr2pp gp lopb vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u     ; drives 2 x 6u gates
xmr1nn lonb lon vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1np lonb lon vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2nn gn lonb vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmr2np gn lonb vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xwgp gp vss cparasitic c=8f
xwgn gn vss cparasitic c=8f

* SWITCHING PAIRS
* 6u x 0.13u in 1u fingers. Narrow fingers raise the threshold and the small
* width raises Vgs - Vdsat at the keep-alive current, which sets the
* common-mode window at ff. Narrower pairs would take the bus below the unit
* headroom at ss, band 3. The crossed pair is as wide so that its gate-drain
* feedthrough cancels.
xmpp sn gp bus vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u
xmpn sp gn bus vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u
xmxp sp gp tailn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u
xmxn sn gn tailn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u
xwtail tailn vss cparasitic c=10f
.ends distip_integrator

.subckt distip_integrator_nor a b y yb vdd vss
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; static, minimum
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmpb y b mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmin yb y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmip yb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends distip_integrator_nor

.subckt distip_integrator_tgate a y on onb vdd vss
xmn a on y vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; about 1 kohm with the PMOS, 5 ps into 5 fF
xmp a onb y vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends distip_integrator_tgate
