* decoder, every code held for 2 ns

* The test writes corner.lib with the typical sections of the kit under PDK_ROOT.
.include corner.lib
.include distip_decoder.spice

.param supply=1.2
.param steer=1.2
.option method=gear

* SUPPLIES
vdd vdd 0 {supply}
vss vss 0 0
vsteer vsteer 0 {steer}

* CODE
* code k starts at k*2 ns + 0.1 ns, so the 2 ns output grid falls at the end of every hold
vcode0 code0 0 pulse(0 {supply} 2.1n 40p 40p {2n - 40p} 4n)
vcode1 code1 0 pulse(0 {supply} 4.1n 40p 40p {4n - 40p} 8n)
vcode2 code2 0 pulse(0 {supply} 8.1n 40p 40p {8n - 40p} 16n)
vcode3 code3 0 pulse(0 {supply} 16.1n 40p 40p {16n - 40p} 32n)
vcode4 code4 0 pulse(0 {supply} 32.1n 40p 40p {32n - 40p} 64n)
vcode5 code5 0 pulse(0 {supply} 64.1n 40p 40p {64n - 40p} 128n)

* DECODER
xdecoder vdd vss vsteer code0 code1 code2 code3 code4 code5
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23
+ sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39
+ sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47
+ sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55
+ sa56 sa57 sa58 sa59 sa60 sa61 sa62 sa63
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23
+ sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39
+ sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47
+ sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55
+ sb56 sb57 sb58 sb59 sb60 sb61 sb62 sb63
+ distip_decoder

* LOADS
* steering switch gate and its wire
xload_sa0 sa0 vss cparasitic c=3f
xload_sa1 sa1 vss cparasitic c=3f
xload_sa2 sa2 vss cparasitic c=3f
xload_sa3 sa3 vss cparasitic c=3f
xload_sa4 sa4 vss cparasitic c=3f
xload_sa5 sa5 vss cparasitic c=3f
xload_sa6 sa6 vss cparasitic c=3f
xload_sa7 sa7 vss cparasitic c=3f
xload_sa8 sa8 vss cparasitic c=3f
xload_sa9 sa9 vss cparasitic c=3f
xload_sa10 sa10 vss cparasitic c=3f
xload_sa11 sa11 vss cparasitic c=3f
xload_sa12 sa12 vss cparasitic c=3f
xload_sa13 sa13 vss cparasitic c=3f
xload_sa14 sa14 vss cparasitic c=3f
xload_sa15 sa15 vss cparasitic c=3f
xload_sa16 sa16 vss cparasitic c=3f
xload_sa17 sa17 vss cparasitic c=3f
xload_sa18 sa18 vss cparasitic c=3f
xload_sa19 sa19 vss cparasitic c=3f
xload_sa20 sa20 vss cparasitic c=3f
xload_sa21 sa21 vss cparasitic c=3f
xload_sa22 sa22 vss cparasitic c=3f
xload_sa23 sa23 vss cparasitic c=3f
xload_sa24 sa24 vss cparasitic c=3f
xload_sa25 sa25 vss cparasitic c=3f
xload_sa26 sa26 vss cparasitic c=3f
xload_sa27 sa27 vss cparasitic c=3f
xload_sa28 sa28 vss cparasitic c=3f
xload_sa29 sa29 vss cparasitic c=3f
xload_sa30 sa30 vss cparasitic c=3f
xload_sa31 sa31 vss cparasitic c=3f
xload_sa32 sa32 vss cparasitic c=3f
xload_sa33 sa33 vss cparasitic c=3f
xload_sa34 sa34 vss cparasitic c=3f
xload_sa35 sa35 vss cparasitic c=3f
xload_sa36 sa36 vss cparasitic c=3f
xload_sa37 sa37 vss cparasitic c=3f
xload_sa38 sa38 vss cparasitic c=3f
xload_sa39 sa39 vss cparasitic c=3f
xload_sa40 sa40 vss cparasitic c=3f
xload_sa41 sa41 vss cparasitic c=3f
xload_sa42 sa42 vss cparasitic c=3f
xload_sa43 sa43 vss cparasitic c=3f
xload_sa44 sa44 vss cparasitic c=3f
xload_sa45 sa45 vss cparasitic c=3f
xload_sa46 sa46 vss cparasitic c=3f
xload_sa47 sa47 vss cparasitic c=3f
xload_sa48 sa48 vss cparasitic c=3f
xload_sa49 sa49 vss cparasitic c=3f
xload_sa50 sa50 vss cparasitic c=3f
xload_sa51 sa51 vss cparasitic c=3f
xload_sa52 sa52 vss cparasitic c=3f
xload_sa53 sa53 vss cparasitic c=3f
xload_sa54 sa54 vss cparasitic c=3f
xload_sa55 sa55 vss cparasitic c=3f
xload_sa56 sa56 vss cparasitic c=3f
xload_sa57 sa57 vss cparasitic c=3f
xload_sa58 sa58 vss cparasitic c=3f
xload_sa59 sa59 vss cparasitic c=3f
xload_sa60 sa60 vss cparasitic c=3f
xload_sa61 sa61 vss cparasitic c=3f
xload_sa62 sa62 vss cparasitic c=3f
xload_sa63 sa63 vss cparasitic c=3f
xload_sb0 sb0 vss cparasitic c=3f
xload_sb1 sb1 vss cparasitic c=3f
xload_sb2 sb2 vss cparasitic c=3f
xload_sb3 sb3 vss cparasitic c=3f
xload_sb4 sb4 vss cparasitic c=3f
xload_sb5 sb5 vss cparasitic c=3f
xload_sb6 sb6 vss cparasitic c=3f
xload_sb7 sb7 vss cparasitic c=3f
xload_sb8 sb8 vss cparasitic c=3f
xload_sb9 sb9 vss cparasitic c=3f
xload_sb10 sb10 vss cparasitic c=3f
xload_sb11 sb11 vss cparasitic c=3f
xload_sb12 sb12 vss cparasitic c=3f
xload_sb13 sb13 vss cparasitic c=3f
xload_sb14 sb14 vss cparasitic c=3f
xload_sb15 sb15 vss cparasitic c=3f
xload_sb16 sb16 vss cparasitic c=3f
xload_sb17 sb17 vss cparasitic c=3f
xload_sb18 sb18 vss cparasitic c=3f
xload_sb19 sb19 vss cparasitic c=3f
xload_sb20 sb20 vss cparasitic c=3f
xload_sb21 sb21 vss cparasitic c=3f
xload_sb22 sb22 vss cparasitic c=3f
xload_sb23 sb23 vss cparasitic c=3f
xload_sb24 sb24 vss cparasitic c=3f
xload_sb25 sb25 vss cparasitic c=3f
xload_sb26 sb26 vss cparasitic c=3f
xload_sb27 sb27 vss cparasitic c=3f
xload_sb28 sb28 vss cparasitic c=3f
xload_sb29 sb29 vss cparasitic c=3f
xload_sb30 sb30 vss cparasitic c=3f
xload_sb31 sb31 vss cparasitic c=3f
xload_sb32 sb32 vss cparasitic c=3f
xload_sb33 sb33 vss cparasitic c=3f
xload_sb34 sb34 vss cparasitic c=3f
xload_sb35 sb35 vss cparasitic c=3f
xload_sb36 sb36 vss cparasitic c=3f
xload_sb37 sb37 vss cparasitic c=3f
xload_sb38 sb38 vss cparasitic c=3f
xload_sb39 sb39 vss cparasitic c=3f
xload_sb40 sb40 vss cparasitic c=3f
xload_sb41 sb41 vss cparasitic c=3f
xload_sb42 sb42 vss cparasitic c=3f
xload_sb43 sb43 vss cparasitic c=3f
xload_sb44 sb44 vss cparasitic c=3f
xload_sb45 sb45 vss cparasitic c=3f
xload_sb46 sb46 vss cparasitic c=3f
xload_sb47 sb47 vss cparasitic c=3f
xload_sb48 sb48 vss cparasitic c=3f
xload_sb49 sb49 vss cparasitic c=3f
xload_sb50 sb50 vss cparasitic c=3f
xload_sb51 sb51 vss cparasitic c=3f
xload_sb52 sb52 vss cparasitic c=3f
xload_sb53 sb53 vss cparasitic c=3f
xload_sb54 sb54 vss cparasitic c=3f
xload_sb55 sb55 vss cparasitic c=3f
xload_sb56 sb56 vss cparasitic c=3f
xload_sb57 sb57 vss cparasitic c=3f
xload_sb58 sb58 vss cparasitic c=3f
xload_sb59 sb59 vss cparasitic c=3f
xload_sb60 sb60 vss cparasitic c=3f
xload_sb61 sb61 vss cparasitic c=3f
xload_sb62 sb62 vss cparasitic c=3f
xload_sb63 sb63 vss cparasitic c=3f

.save
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sa16 sa17 sa18 sa19 sa20 sa21 sa22 sa23
+ sa24 sa25 sa26 sa27 sa28 sa29 sa30 sa31
+ sa32 sa33 sa34 sa35 sa36 sa37 sa38 sa39
+ sa40 sa41 sa42 sa43 sa44 sa45 sa46 sa47
+ sa48 sa49 sa50 sa51 sa52 sa53 sa54 sa55
+ sa56 sa57 sa58 sa59 sa60 sa61 sa62 sa63
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23
+ sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ sb32 sb33 sb34 sb35 sb36 sb37 sb38 sb39
+ sb40 sb41 sb42 sb43 sb44 sb45 sb46 sb47
+ sb48 sb49 sb50 sb51 sb52 sb53 sb54 sb55
+ sb56 sb57 sb58 sb59 sb60 sb61 sb62 sb63

.control
set num_threads=1
tran 2n 128n
linearize
set wr_singlescale
set wr_vecnames
wrdata decoder_codes.txt all
.endc

.end
