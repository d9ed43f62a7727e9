bias without the falling share

* the beta multiplier alone, for comparison with the bias block
.subckt bias_ptat vdd vss en ipump icore idcc

* enable inverter
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; logic only
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic only

* beta multiplier
xmp1 vp vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long for mirror accuracy
xmp2 vn vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1:1 with xmp1
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; moderate inversion at 5 ua
xmn2 vp vn vr vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; k = 4
xr1 vr vss vss rppd w=1u l=61u ; 50 ua at typical

* start-up
xms1 vs enb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-up, tens of na
xms2 vs vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds vs low once vn is up
xms3 vp vs vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kick into the core

* output mirrors
xmp3 vno vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; core current each
xmp4 vno vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; core current each
xmo0 a0 vno vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 ua unit, long for noise
xmk0 vno vcas a0 vss sg13_lv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode unit
xmo1 a1 vng vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one unit
xmk1 ipump vcas a1 vss sg13_lv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; one unit
xmo2 a2 vng vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one unit
xmk2 idcc vcas a2 vss sg13_lv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; one unit
xmo3 a3 vng vss vss sg13_lv_nmos w=20u l=4u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u ; five units
xmk3 icore vcas a3 vss sg13_lv_nmos w=80u l=1u ng=5 ad=17.6p as=17.6p pd=98.2u ps=98.2u ; five units

* output gate filter
* the output gates sit behind a low-pass of about 30 khz so that the core's noise stays off the
* outputs. the bypass is closed from en rising until about 3 us after the core conducts, so the
* outputs settle in under a microsecond.
xmrf vno en vng vss sg13_lv_nmos w=0.15u l=24u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; triode, 0.4 to 1.2 megohm, narrow for low gate leakage
xmcf vss vng vss vss sg13_lv_pmos w=1080u l=2u ng=72 ad=205.2p as=209.7p pd=1107.36u ps=1137.96u ; about 8 pf, well at vss, low gate leakage
xmbp vno byp vng vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bypass while settling

* bypass pulse after en
xmd1 dly vp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; small copy of the core current, times the pulse
xmd2 vss dly vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; delay cap, about 3 us pulse
xmq1 q1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor of enb and dly, logic only
xmq2 byp dly q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; nor of enb and dly, logic only
xmq3 byp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor of enb and dly, logic only
xmq4 byp dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; nor of enb and dly, logic only

* cascode bias
xmp5 vcas vp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half of xmp1
xmcb vcas vcas vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u ; weak diode sets the headroom

* off state
xmx1 vp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx2 vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx3 vs enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx6 vno enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx7 vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx8 vng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
xmx9 dly enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; off switch, minimum size
.ends

vdd vdd 0 {vdd}
vib vdd vddb 0
ven enin 0 {vdd}
xen en enin vdd 0 sg13g2_buf_2

xdut vddb 0 en ipump icore idcc bias_ptat

vmp vdd sp 0
xlp ipump ipump sp vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmc vdd sc 0
xlc icore icore sc vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vmd vdd sd 0
xld idcc idcc sd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
set num_threads=1

op
let ptat_icore_ua = i(vmc)*1e6
let ptat_ibias_ua = i(vib)*1e6
print ptat_icore_ua ptat_ibias_ua

dc temp -40 125 5
let icore_t = i(vmc)*1e6
let ptat_icore_cold_ua = icore_t[0]
let ptat_icore_hot_ua = icore_t[33]
let ptat_icore_hot_cold = icore_t[33]/icore_t[0]
print ptat_icore_cold_ua ptat_icore_hot_ua ptat_icore_hot_cold
.endc
.end
