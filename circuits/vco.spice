.subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring

* icore termination
xmb icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; two 25 ua units

* fixed ring current, 75 ua
xmf0 vring icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit, low vdsat for vring headroom
xmf1 vring icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit, low vdsat for vring headroom
xmf2 vring icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit, low vdsat for vring headroom

* tuned ring current
* The control PMOS works into an NMOS diode at about 0.4 V rather than into vring,
* which sits at 0.8 to 1.0 V and would push it into triode at the fast end.
* Both mirrors are 1:1, with rs short to match, because the noise of rs and of
* each diode reaches vring multiplied by the mirror gain.
xrs vdd tsrc vss rppd w=1u l=4.5u  ; rs, r1's width, sets di/dvctl through the unity mirrors
xmt tn vctl tsrc vdd sg13_lv_pmos w=52u l=0.5u ng=4 ad=8.84p as=13.26p pd=53.36u ps=80.04u  ; gm times rs near 4, so di/dvctl is near 1/rs
xmtn0 tn tn vss vss sg13_lv_nmos w=52u l=2u ng=4 ad=8.84p as=13.26p pd=53.36u ps=80.04u  ; long for flicker, tn below 0.45 v at the fast end
xmtn1 tp tn vss vss sg13_lv_nmos w=52u l=2u ng=4 ad=8.84p as=13.26p pd=53.36u ps=80.04u  ; x1
xmtp0a tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0b tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0c tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0d tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0e tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0f tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0g tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0h tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0i tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0j tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0k tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0l tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp0m tp tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; one diode unit for each unit into vring
xmtp1 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp2 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp3 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp4 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp5 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp6 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp7 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp8 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp9 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp10 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp11 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp12 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker
xmtp13 vring tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; low vdsat for vring headroom, long for flicker

* pull-down bias, a third of the ring current
* the ring's pull-downs are starved from a copy of the ring current, so the stages' fall
* follows their rise over band, control and corner and the raw duty of ck stays near 50%.
xmfd nstv icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; one fixed unit, a third of the fixed current
xmtd0 nstv tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; four of the thirteen tuned units
xmtd1 nstv tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; four of the thirteen tuned units
xmtd2 nstv tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; four of the thirteen tuned units
xmtd3 nstv tp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; four of the thirteen tuned units
xmnd nstv nstv vss vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 2x minimum length for flicker

* ring
xmp0 n2 n1 vring vring sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; minimum length for band 0 at the slow corner
xmn0 n2 n1 sn0 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd0 sn0 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current
xmp1 n3 n2 vring vring sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; minimum length for band 0 at the slow corner
xmn1 n3 n2 sn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd1 sn1 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current
xmp2 n1 n3 vring vring sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; minimum length for band 0 at the slow corner
xmn2 n1 n3 sn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd2 sn2 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current

* estimated ring node routes
cw0 n1 vss 3f
cw1 n2 vss 3f
cw2 n3 vss 3f

* estimated routes of the pull-down sources
cws0 sn0 vss 2f
cws1 sn1 vss 2f
cws2 sn2 vss 2f
cwst nstv vss 6f

* band banks, units of 1, 2, 4 and 8 cmim areas
* cwire is the estimated route to each capacitor, cplate its bottom-plate parasitic
xc00 n1 b00 cap_cmim w=2.7u l=2.7u
xms00 b00 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
cwire00 n1 vss 0.94f
cplate00 b00 vss 0.435f
xc01 n1 b01 cap_cmim w=3.82u l=3.82u
xms01 b01 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
cwire01 n1 vss 1.16f
cplate01 b01 vss 0.743f
xc02 n1 b02 cap_cmim w=5.4u l=5.4u
xms02 b02 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
cwire02 n1 vss 1.48f
cplate02 b02 vss 1.31f
xc03 n1 b03 cap_cmim w=7.64u l=7.64u
xms03 b03 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps
cwire03 n1 vss 1.93f
cplate03 b03 vss 2.36f

xc10 n2 b10 cap_cmim w=2.7u l=2.7u
xms10 b10 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
cwire10 n2 vss 0.94f
cplate10 b10 vss 0.435f
xc11 n2 b11 cap_cmim w=3.82u l=3.82u
xms11 b11 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
cwire11 n2 vss 1.16f
cplate11 b11 vss 0.743f
xc12 n2 b12 cap_cmim w=5.4u l=5.4u
xms12 b12 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
cwire12 n2 vss 1.48f
cplate12 b12 vss 1.31f
xc13 n2 b13 cap_cmim w=7.64u l=7.64u
xms13 b13 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps
cwire13 n2 vss 1.93f
cplate13 b13 vss 2.36f

xc20 n3 b20 cap_cmim w=2.7u l=2.7u
xms20 b20 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
cwire20 n3 vss 0.94f
cplate20 b20 vss 0.435f
xc21 n3 b21 cap_cmim w=3.82u l=3.82u
xms21 b21 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
cwire21 n3 vss 1.16f
cplate21 b21 vss 0.743f
xc22 n3 b22 cap_cmim w=5.4u l=5.4u
xms22 b22 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
cwire22 n3 vss 1.48f
cplate22 b22 vss 1.31f
xc23 n3 b23 cap_cmim w=7.64u l=7.64u
xms23 b23 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps
cwire23 n3 vss 1.93f
cplate23 b23 vss 2.36f

* mid-swing reference
xmrp mid mid vring vring sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; replica of a ring stage, kept tiny to spare ring current
xmrn mid mid vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; same ratio as the ring
xcmid mid vss cap_cmim w=3.6u l=3.6u  ; holds mid against comparator kickback

* slicers on vring, one a node for equal loading
xmspn1 s1 n1 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn1 s1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring
xmspn2 s2 n2 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn2 s2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring
xmspn3 s3 n3 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn3 s3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring

* output comparators, inputs swapped on side b
xmtaila0 taila icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtaila1 taila icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtaila2 taila icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtaila3 taila icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmca1 da s1 taila vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pmos pair for a low common mode
xmca2 oa mid taila vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmla1 da da vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmla2 oa da vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmiap ia oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmian ia oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtailb0 tailb icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtailb1 tailb icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtailb2 tailb icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmtailb3 tailb icore vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 25 ua unit
xmcb1 db mid tailb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pmos pair for a low common mode
xmcb2 ob s1 tailb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlb1 db db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlb2 ob db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmibp ib ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmibn ib ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmds2a vdd s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; comparator input load
xmds2b vdd s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; comparator input load
xmds3a vdd s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; comparator input load
xmds3b vdd s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; comparator input load

* edge alignment and ck driver
* The weak cross-coupled pair pulls ia and ib into step, so both edges of ck
* see the average of the two comparators' rising and falling delays.
xmxiap ib ia vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak
xmxian ib ia vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak
xmxibp ia ib vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak
xmxibn ia ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak
xmo1p ckb ia vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo1n ckb ia vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdbp ibl ib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; matches the load on ia
xmdbn ibl ib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmo2p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives tspc input, dcc and route
xmo2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vco
