.subckt pump vdd vss up upb dn dnb freeze ibias vctl

* bias input
xm0 ibias ibias vdd vdd sg13_lv_pmos w=50u l=2u ng=25 ad=9.8p as=9.8p pd=61.8u ps=61.8u $ 10 ua in, 0.4 ua a finger

* sourcing half
* the pump current is 0.4 ua for every finger of xmsrc and xmrep. change ng and w of
* both together (w = ng * 2u, junctions after the kit's finger rule) to set it.
xmsrc ps ibias vdd vdd sg13_lv_pmos w=18u l=2u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u $ 3.6 ua, area for matching
xmsv vctl gsv ps vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, low feedthrough
xmsd dump gsd ps vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xmsv

* sinking half
xmsnk ns vbn sn vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ wide for headroom at 0.25 v, area for matching
xrsn sn vss vss rppd w=1u l=77.6u $ 20 kohm degeneration, 72 mv
xmkv vctl gkv ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmsv overlap
xmkd dump gkd ns vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xmkv

* replica leg
xmrep xp ibias vdd vdd sg13_lv_pmos w=18u l=2u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u $ copy of xmsrc
xmrs rep vss xp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of closed xmsv
xmrk rep vdd xn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of closed xmkv
xmrn xn vbn rn vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ copy of xmsnk
xrrn rn vss vss rppd w=1u l=77.6u $ copy of xrsn

* replica amplifier, sets vbn so that rep follows vctl
xmta ta ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u $ 4 ua tail
xma1 ma rep ta ta sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ weak inversion, bulk at source for cm range
xma2 vbn vctl ta ta sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ pair with xma1
xma3 ma ma vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xma4 vbn ma vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xcc vbn zc cap_cmim w=18.2u l=18.2u $ miller, 0.5 pf
xrz zc rep vss rppd w=1u l=136u $ 35 kohm, moves the right-half-plane zero out

* dump buffer
xmtb tb ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u $ 8 ua tail, covers one half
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
xmg9 gkv upb g3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg10 g3 freeze vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmg11 gkv upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor pull-down
xmg12 gkv freeze vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor pull-down

* gkd = nand(up, nfz)
xmg13 gkd up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg14 gkd nfz vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ nand pull-up
xmg15 gkd up g4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down
xmg16 g4 nfz vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pull-down
.ends pump
