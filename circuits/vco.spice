.subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring

* icore termination
xmb icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; two 25 ua units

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

* slicers on vring, one a node for equal loading
xmspn1 s1 n1 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn1 s1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring
xmspn2 s2 n2 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn2 s2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring
xmspn3 s3 n3 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; small load on the ring
xmsnn3 s3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same ratio as the ring

* restore stage
* s1 reaches the restore inverter through xcc1, and ra rests at vm, the threshold of a replica inverter
* held at its own trip point. the restore inverter therefore switches at the middle of whatever swing
* vring leaves the slicer, with no fixed headroom. the feedback pair across ra and vm carries only the
* swing, so ra settles back towards vm between edges but never crosses it.
xcc1 ra s1 cap_cmim w=5u l=5u  ; about 38 ff, top plate on ra, twice the rest of ra's load so that two thirds of the swing reach it
xmrap ia ra vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; twice the nmos, threshold near mid-supply, wide enough to swing ia fully at band 0's fast end at slow_cold
xmran ia ra vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrfn ra vdd vm vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; feedback pair, 40 to 75 kohm over the corners, 2 to 4 ns on ra, so ck settles within 10 ns of the ring's start and ra still swings at the slowest ck
xmrfp ra vss vm vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; four times the nmos, so that both halves of the swing see the same resistance and ra centres on vm

* replica of the restore inverter
xmvp vm vm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same as xmrap
xmvn vm vm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as xmran

* slicer loads
* s2 and s3 each drive a copy of the restore stage, loaded as ia is, so the three ring nodes stay equal.
* the copy on s3 is drawn at the far end of the ring, before the third node's bank, and has a replica of
* its own, so that vm does not run along the ring nodes.
xcc2 ra2 s2 cap_cmim w=5u l=5u
xmr2p ia2 ra2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr2n ia2 ra2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr2fn ra2 vdd vm vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmr2fp ra2 vss vm vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmd2p vdd ia2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; gate of xmo1p
xmd2n vss ia2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; gate of xmo1n
xcc3 ra3 s3 cap_cmim w=5u l=5u
xmr3p ia3 ra3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr3n ia3 ra3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmr3fn ra3 vdd vm3 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmr3fp ra3 vss vm3 vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmd3p vdd ia3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; gate of xmo1p
xmd3n vss ia3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; gate of xmo1n
xmv3p vm3 vm3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmv3n vm3 vm3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ck driver
xmo1p ckb ia vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; second inverter, sized as the restore inverter so that neither edge of ck narrows
xmo1n ckb ia vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmo2p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives tspc input, dcc and route
xmo2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vco
