.subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring

* icore termination
xmb icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; two 25 ua units, also the diode of the comparator tails

* fixed source gate filter
* the gate of the fixed sources sits behind a pole near 10 khz, so the noise of xmb and of the bias
* block stays off vring inside the loop's band. cmim is used because a mos capacitor's gate leakage
* through xrf would offset icf by millivolts.
xrf icore icf vss rppd w=0.5u l=1540u  ; 0.8 megohm
xcf0 icf vdd cap_cmim w=58u l=58u  ; 5 pf each, to vdd so that icf follows the supply as icore does
xcf1 icf vdd cap_cmim w=58u l=58u  ; 5 pf each, to vdd so that icf follows the supply as icore does
xcf2 icf vdd cap_cmim w=58u l=58u  ; 5 pf each, to vdd so that icf follows the supply as icore does
xcf3 icf vdd cap_cmim w=58u l=58u  ; 5 pf each, to vdd so that icf follows the supply as icore does
xmbp icf byp icore vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; shorts xrf while icore settles

* bypass pulse
* the vco has no enable, so the pulse is timed from icore itself. on rises once the bias sinks current,
* and byp stays high until xcdly has charged, 4 us (fast) to 8 us (slow, cold) later, which outlasts
* the bias block's own settling.
xmdp on icore vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copy of icore, marks the bias as on
xmdn on vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak pull-down, holds on low while the bias is off
xmip onb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; logic only
xmin onb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; logic only
xmdc dly icore vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; small copy of icore, times the pulse with xcdly
xcdly dly vss cap_cmim w=16.3u l=16.3u  ; 0.4 pf
xmdr dly onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears dly while the bias is off
xmq1 q1 onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; nor of onb and dly, logic only
xmq2 byp dly q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; nor of onb and dly, logic only
xmq3 byp onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; nor of onb and dly, logic only
xmq4 byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; nor of onb and dly, logic only

* fixed ring current, 75 ua
xrsf vdd fsrc vss rppd w=4u l=17.5u  ; 1.15 kohm, about 85 mv at 75 ua
xmf0 vring icf fsrc vdd sg13_lv_pmos w=79.5u l=2u ng=6 ad=13.52p as=18.02p pd=81.54u ps=108.7u  ; 25 ua unit, long for flicker, wide so that vdsat and the drop fit above vring
xmf1 vring icf fsrc vdd sg13_lv_pmos w=79.5u l=2u ng=6 ad=13.52p as=18.02p pd=81.54u ps=108.7u  ; 25 ua unit, long for flicker, wide so that vdsat and the drop fit above vring
xmf2 vring icf fsrc vdd sg13_lv_pmos w=79.5u l=2u ng=6 ad=13.52p as=18.02p pd=81.54u ps=108.7u  ; 25 ua unit, long for flicker, wide so that vdsat and the drop fit above vring

* tuned ring current
* the control pmos works into an nmos diode at about 0.4 v rather than into vring, which sits at
* 0.8 to 1.0 v and would push it into triode at the fast end. the path carries 2, 6 and 1 times the
* tuned current through xmt, the pmos diode and the outputs, which divides the noise power of rs and of
* the diodes at vring by those factors. the mirrors are kept short enough that the current into vring
* lags vctl no more than with the unity mirrors.
xrs vdd tsrc vss rppd w=1u l=2.0u  ; rs, r1's width, half the resistance for twice the current
xmt tn vctl tsrc vdd sg13_lv_pmos w=104u l=0.5u ng=8 ad=17.68p as=22.1p pd=106.7u ps=133.4u  ; twice the current, gm times rs still near 4
xrsn0 tns0 vss vss rppd w=8u l=10u  ; about 100 mv at the fast end
xrsn1 tns1 vss vss rppd w=12u l=5u  ; a third of xrsn0 for three times the current
xmtn0 tn tn tns0 vss sg13_lv_nmos w=78u l=1.5u ng=8 ad=13.26p as=16.58p pd=80.72u ps=100.9u  ; long for flicker
xmtn1 tp tn tns1 vss sg13_lv_nmos w=234u l=1.5u ng=24 ad=39.78p as=43.1p pd=242.2u ps=262.3u  ; x3, so each pmos diode unit carries six times its output's current
xrsp0 vdd tpd vss rppd w=12u l=5u  ; a sixth of xrsp
xmtp0a tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0b tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0c tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0d tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0e tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0f tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0g tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0h tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0i tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0j tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0k tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0l tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xmtp0m tp tp tpd vdd sg13_lv_pmos w=258u l=0.5u ng=24 ad=43.86p as=47.52p pd=266.2u ps=288.3u  ; six output units each
xrsp vdd tps vss rppd w=4u l=10u  ; 667 ohm
xmtp1 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp2 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp3 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp4 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp5 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp6 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp7 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp8 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp9 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp10 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp11 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp12 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp
xmtp13 vring tp tps vdd sg13_lv_pmos w=43u l=0.5u ng=4 ad=7.31p as=10.97p pd=44.36u ps=66.54u  ; low vdsat under the degeneration, short for a small load on tp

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
xmp0 n2 n1 vring vring sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  ; minimum length for band 0 at the slow corner, two fingers share the drain on the ring node
xmn0 n2 n1 sn0 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd0 sn0 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current
xmp1 n3 n2 vring vring sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  ; minimum length for band 0 at the slow corner, two fingers share the drain on the ring node
xmn1 n3 n2 sn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd1 sn1 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current
xmp2 n1 n3 vring vring sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  ; minimum length for band 0 at the slow corner, two fingers share the drain on the ring node
xmn2 n1 n3 sn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; half the pull-up
xmpd2 sn2 nstv vss vss sg13_lv_nmos w=96u l=0.26u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  ; twelve times xmnd, about four times the ring current

* band banks, units of 1, 2, 4 and 8 cmim areas
xc00 n1 b00 cap_cmim w=2.7u l=2.7u
xms00 b00 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
xc01 n1 b01 cap_cmim w=3.82u l=3.82u
xms01 b01 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
xc02 n1 b02 cap_cmim w=5.4u l=5.4u
xms02 b02 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
xc03 n1 b03 cap_cmim w=7.64u l=7.64u
xms03 b03 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps

xc10 n2 b10 cap_cmim w=2.7u l=2.7u
xms10 b10 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
xc11 n2 b11 cap_cmim w=3.82u l=3.82u
xms11 b11 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
xc12 n2 b12 cap_cmim w=5.4u l=5.4u
xms12 b12 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
xc13 n2 b13 cap_cmim w=7.64u l=7.64u
xms13 b13 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps

xc20 n3 b20 cap_cmim w=2.7u l=2.7u
xms20 b20 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 0.6 um a unit, ron*c near 20 ps
xc21 n3 b21 cap_cmim w=3.82u l=3.82u
xms21 b21 band1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p as=0.408p pd=1.88u ps=3.76u  ; 0.6 um a unit, ron*c near 20 ps
xc22 n3 b22 cap_cmim w=5.4u l=5.4u
xms22 b22 band2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 ad=0.408p as=0.612p pd=3.76u ps=5.64u  ; 0.6 um a unit, ron*c near 20 ps
xc23 n3 b23 cap_cmim w=7.64u l=7.64u
xms23 b23 band3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 ad=0.816p as=1.02p pd=7.52u ps=9.4u  ; 0.6 um a unit, ron*c near 20 ps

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
