.subckt pump vdd vss up upb dn dnb freeze ibias vctl

* bias input
xm0 ibias ibias vdd vdd sg13_lv_pmos w=32u l=2u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u $ 10 ua in, 0.625 ua a finger

* ring replica
* ibias is one unit of the bias block's mirror that gives the ring its icore, so xmfr copies the
* ring's fixed current and xmtr with xrt its tuned current, both at 1/40. the pump current is
* 8/15 of their sum, so icp is about 0.013 of the ring's total current.
xmfr ntop ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ 1.875 ua, the ring's 75 ua fixed current over 40
xrt vdd rt vss rppd w=1u l=181.3u $ 80 times the ring's rs, since half of xmt's current reaches vring
xmtr ntop vctl rt vdd sg13_lv_pmos w=1.3u l=0.5u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ a tenth of one finger of the ring's xmt, 10 ff on vctl
xmsum nsum ntop vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds xmtr's drain near the ring's tn
* cascodes hold xmsumo's drain at xmsum's, since pb sits near 0.8 v. without them the mirror
* copied 5 to 20% high, most at fast and at the window's slow end.
xmsumc ntop vcn nsum vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide, little of ntop's headroom
xmsumo so ntop vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1:1
xmsumoc pb vcn so vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of xmsumc
xmcnp vcn ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one finger, 0.625 ua
xmcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ vcn 0.46 to 0.55 v keeps nsum 0.14 to 0.28 v
xmpb pb pb vdd vdd sg13_lv_pmos w=30u l=2u ng=15 ad=5.64p as=5.64p pd=35.64u ps=35.64u $ 15 fingers against 8 in xmsrc and xmrep

* sourcing half
* the pump current is 8/15 of the replica's sum. change ng and w of xmsrc and xmrep
* together (w = ng * 2u, junctions after the kit's finger rule) to set it.
xmsrc ps pb vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 1.4 to 5.7 ua over the window and corners, area for matching
xmsv vctl gsv ps vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, low feedthrough
xmsd dump gsd ps vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xmsv

* sinking half
xmsnk ns vbn sn vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ wide for headroom at 0.25 v, area for matching
xrsn sn vss vss rppd w=1u l=54.2u $ 14 kohm degeneration, 80 mv at the largest current
xmkv vctl gkv ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmsv overlap
xmkd dump gkd ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xmkv

* replica leg
xmrep xp pb vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ copy of xmsrc
xmrs rep vss xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of closed xmsv
xmrk rep vdd xn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of closed xmkv
xmrn xn vbn rn vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ copy of xmsnk
xrrn rn vss vss rppd w=1u l=54.2u $ copy of xrsn

* replica amplifier, sets vbn so that rep follows vctl
xmta ta ibias vdd vdd sg13_lv_pmos w=12u l=2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ 3.75 ua tail
xma1 ma rep ta ta sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion, bulk at source for cm range
xma2 vbn vctl ta ta sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ pair with xma1
xma3 ma ma vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xma4 vbn ma vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xcc vbn zc cap_cmim w=18.2u l=18.2u $ miller, 0.5 pf
xrz zc rep vss rppd w=1u l=136u $ 35 kohm, moves the right-half-plane zero out

* dump buffer
xmtb tb ibias vdd vdd sg13_lv_pmos w=26u l=2u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u $ 8.1 ua tail, covers one half at the fast corner
xmb1 mb vctl tb tb sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ low offset, bulk at source
xmb2 dump dump tb tb sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ pair with xmb1
xmb3 mb mb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xmb4 dump mb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xcd dump vss cap_cmim w=14u l=14u $ 0.3 pf holds dump during a pulse

* switch drive with freeze
xmf1 nfz freeze vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter
xmf2 nfz freeze vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* gsv = nand(dn, nfz)
xmg1 gsv dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg2 gsv nfz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg3 gsv dn g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down
xmg4 g1 nfz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down

* gsd = nor(dnb, freeze)
xmg5 gsd dnb g2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg6 g2 freeze vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg7 gsd dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor pull-down
xmg8 gsd freeze vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor pull-down

* gkv = nor(upb, freeze)
* the sink switch is kept on about 18 ps less than the source switch at slow, which offsets their unequal
* switching charge (-0.04 fc a cycle at slow with equal edges on up and dn).
xmg9 gkv upb g3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg10 g3 freeze vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg11 gkv upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice xmg12, so gkv rises late and falls early
xmg12 gkv freeze vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor pull-down

* gkd = nand(up, nfz)
xmg13 gkd up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg14 gkd nfz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg15 gkd up g4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down
xmg16 g4 nfz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down
.ends pump
