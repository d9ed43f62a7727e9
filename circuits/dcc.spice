.subckt dcc vdd vss ck sense hold rst vring band3 band2 band1 band0 idcc out

* hold and reset inverters
xmh1 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic only
xmh2 holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic only
xmh3 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic only
xmh4 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic only

* local supply following vring
* the delay stages run on vreg, a copy of vring that draws no ring current, so that vc cannot move the
* ring's frequency. vring only meets a gate. the amplifier is folded to keep its pair saturated with
* vring up to 1 v at 1.14 v.
xmr1 tr nb vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 40 ua tail, four times xmb3
xmr2 f1 vreg tr vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; feedback input, long for offset
xmr3 f2 vring tr vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; senses vring, gate only
xmr4 pb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 ua into the source reference
xmr5 pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; source reference
xmr7 f1 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u ; 40 ua into the fold
xmr8 f2 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=2 ad=5.44p as=10.88p pd=32.68u ps=65.36u ; 40 ua into the fold
xmr9 cp nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 ua into the cascode bias
xmr10 cp cp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow, so cp sits low enough for the cascodes
xmr11 n1 cp f1 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u ; cascode, 20 ua
xmr12 g cp f2 vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u ; cascode, 20 ua
xmr13 n1 n1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; mirror load
xmr14 g n1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; mirror load
xmr15 vreg g vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u ; pass, 90 ua with 0.2 v of headroom at slow
xcc g zc cap_cmim w=25.8u l=25.8u ; 1 pf miller, splits the poles
xrz zc vreg vss rppd w=1u l=8u ; 2 kohm, nulls the right-half-plane zero
* the bleed keeps the pass conducting with the ring stopped, so vreg cannot float up to vdd on leakage
xmr16 vreg nb vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 ua bleed
xcreg vreg vss cap_cmim w=44.7u l=44.7u ; 3 pf, carries each cycle's charge
cwg g vss 3f ; estimated wire load
cwreg vreg vss 10f ; estimated wire load

* input stage on vreg
xmp1 p ck vreg vreg sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; rise as fast as the fall, so no fixed skew
xmn1 p ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; gate at full rail, kept narrow
cwp p vss 2f ; estimated wire load

* trim stage on vreg
xmp2 a p vreg vreg sg13_lv_pmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fast fixed edge, so the node settles every phase
xmn2 a p vss vss sg13_lv_nmos w=0.75u l=0.26u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; slowest falling edge, still full swing at 1 ghz
xmn3 a p x vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; trimmed share of the falling edge
xmn4 x vc vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; set by the integrator
cwa a vss 3f ; estimated wire load

* band loads on the trim node
xc0 a k0 cap_cmim w=1.2u l=1.2u ; unit, 2.2 ff
xs0 k0 band0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; switch scaled with its unit
xc1 a k1 cap_cmim w=1.2u l=2.4u ; two units
xs1 k1 band1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; switch scaled with its unit
xc2 a k2 cap_cmim w=2.4u l=2.4u ; four units
xs2 k2 band2 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u ; switch scaled with its unit
xc3 a k3 cap_cmim w=2.4u l=4.8u ; eight units
xs3 k3 band3 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u ; switch scaled with its unit

* restore on vreg
xmp5 b a vreg vreg sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; threshold centres the trim range
xmn5 b a vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; slices the trim ramp
xmp10 c b vreg vreg sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; complement for the shifter
xmn10 c b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; complement for the shifter
cwb b vss 2f ; estimated wire load
cwc c vss 2f ; estimated wire load

* level shifter to vdd
xmn6 l b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; wins over xmp6 from a low vreg
xmn7 r c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; wins over xmp7 from a low vreg
xmp6 l r vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak cross-coupled load
xmp7 r l vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak cross-coupled load

* output buffer
xmn8 o1 r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; light load on the shifter
xmp8 o1 r vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the shifter
xmn9 o2 o1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; taper of two
xmp9 o2 o1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; taper of two
xmn11 out o2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; drives the gate clock pins
xmp11 out o2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=6.88u ps=6.88u ; drives the gate clock pins

* sense select
* while held the corrector trims on its own output, so that it meets the gate's opening already settled.
* once the gate is open it trims on the converter's pin. the switches carry the average's current at the
* rails, and are wide so that their drop cannot shift the mean of avg.
xms1 si hold out vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; own output while held
xms2 si holdb out vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; own output while held
xms3 si holdb sense vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; converter pin once open
xms4 si hold sense vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; converter pin once open

* sense average and reference
xrf si avg vss rppd w=0.5u l=38.4u ; 20 kohm, 7 ns with cf and the integrator's input
xcf avg vss cap_cmim w=8.2u l=8.2u ; 0.1 pf, the input pair adds about 0.2 pf
xrr1 vdd ref vss rppd w=0.5u l=96u ; 50 kohm, draws 12 ua
xrr2 ref vss vss rppd w=0.5u l=96u ; matches xrr1
xcr ref vss cap_cmim w=8.2u l=8.2u ; matches xcf

* bias from idcc
xmb1 idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; terminates idcc
xmb2 nb idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 copy
xmb3 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail reference
xmb4 t nb tail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 ua tail
xmb5 tail rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail off in reset

* integrator
xma1 d1 avg t vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; weak inversion, low offset
xma2 vc ref t vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xma1
xma3 d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; low vsg keeps xma1 saturated
xma4 vc d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; long for gain
xrs vc ci vss rppd w=0.5u l=29u ; 15 kohm, zero that damps the loop against the 7 ns average
xci ci vss cap_cmim w=18.3u l=18.3u ; 0.5 pf, less rings at slow where the trim gain is highest
xcv vc vss cap_cmim w=5.8u l=5.8u ; 0.05 pf, keeps the clock ripple of the zero off vc

* preset in reset
* with the integrator off and vc set, the loop through the corrector's own output is open, so the
* operating point is defined while the ring sits between its rails, before it has started.
xmq1 qt rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; divider on only in reset
xrq1 qt mid vss rppd w=0.5u l=40u ; sets the mid-range level
xrq2 mid vss vss rppd w=0.5u l=40u ; sets the mid-range level
xmq2 vc rst mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; preset switch
xmq3 vc rstb mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; preset switch
xmq4 d1 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; shuts xma4 so it cannot pull on the preset
.ends
