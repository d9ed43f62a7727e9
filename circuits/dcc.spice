.subckt dcc vdd vss ck sense hold vring band3 band2 band1 band0 idcc out

* hold inverter
xmh1 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic only
xmh2 holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic only

* input stage on vring
xmp1 p ck vring vring sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; rise as fast as the fall, so no fixed skew
xmn1 p ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; gate at full rail, kept narrow
cwp p vss 2f ; estimated wire load

* trim stage on vring
xmp2 a p vring vring sg13_lv_pmos w=5u l=0.26u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fast fixed edge, so the node settles every phase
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

* restore on vring
xmp5 b a vring vring sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; threshold centres the trim range
xmn5 b a vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; slices the trim ramp
xmp10 c b vring vring sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; complement for the shifter
xmn10 c b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; complement for the shifter
cwb b vss 2f ; estimated wire load
cwc c vss 2f ; estimated wire load

* level shifter to vdd
xmn6 l b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; wins over xmp6 from a low vring
xmn7 r c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; wins over xmp7 from a low vring
xmp6 l r vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak cross-coupled load
xmp7 r l vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak cross-coupled load

* output buffer
xmn8 o1 r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; light load on the shifter
xmp8 o1 r vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the shifter
xmn9 o2 o1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; taper of two
xmp9 o2 o1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; taper of two
xmn11 out o2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; drives the gate clock pins
xmp11 out o2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=6.88u ps=6.88u ; drives the gate clock pins

* sense average and reference
xrf sense avg vss rppd w=0.5u l=96u ; 50 kohm, 25 ns with cf
xcf avg vss cap_cmim w=18.3u l=18.3u ; 0.5 pf
xrr1 vdd ref vss rppd w=0.5u l=96u ; matches xrf
xrr2 ref vss vss rppd w=0.5u l=96u ; matches xrr1
xcr ref vss cap_cmim w=18.3u l=18.3u ; matches xcf

* bias from idcc
xmb1 idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; terminates idcc
xmb2 nb idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 copy
xmb3 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail reference
xmb4 t nb tail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 ua tail
xmb5 tail holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail off while held

* integrator
xma1 d1 avg t vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; weak inversion, low offset
xma2 vc ref t vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matches xma1
xma3 d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; low vsg keeps xma1 saturated
xma4 vc d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; long for gain
xci vc vss cap_cmim w=25.8u l=25.8u ; 1 pf

* preset while held
xmq1 qt holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; divider on only while held
xrq1 qt mid vss rppd w=0.5u l=40u ; sets the mid-range level
xrq2 mid vss vss rppd w=0.5u l=40u ; sets the mid-range level
xmq2 vc hold mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; preset switch
xmq3 vc holdb mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; preset switch
xmq4 d1 holdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; shuts xma4 so it cannot pull on the preset
.ends
