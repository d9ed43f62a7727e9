.subckt divider vdd vss ck mod2 mod1 mod0 rst fb slot

* input inverter
xmn_ckb ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the ring output
xmp_ckb ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balanced edges
c_wire_ckb ckb vss 2f $ estimated route 10 um

* divide by two
* rst pulls every n2 low, so each dynamic output goes high. the counter starts at 11111
* with the terminal flag set and loads on the first edge.
xmp_h_d h_a h_qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair at 2 ghz
xmp_h_ck1 h_n1 ckb h_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair at 2 ghz
xmn_h_d h_n1 h_qd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ single pull-down
xmp_h_pre h_n2 ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ precharge in 250 ps
xmn_h_ev h_n2 h_n1 h_b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stack of two, 250 ps
xmn_h_ck2 h_b ckb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stack of two, 250 ps
xmn_h_rst h_n2 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ beats precharge in reset
xmp_h_out h_qd h_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ own input and buffer
xmn_h_ck3 h_qd ckb h_c vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stack of two, 250 ps
xmn_h_out h_c h_n2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ stack of two, 250 ps
xmn_h_q h_q h_qd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ buffers the dynamic node
xmp_h_q h_q h_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ buffers the dynamic node
xmn_cclk cclk h_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ seven flop clocks and route
xmp_cclk cclk h_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balanced edges
c_wire_cclk cclk vss 8f $ estimated route 40 um

* load value from mod
* the five flops shift as a johnson counter (j0 takes the inverse of j4) and the count ends
* at state 11111 (j0 to j4). the state loaded then lies M - 1 shifts before it, so mod 0
* loads 10000 and mod 5 loads 01111. mod is not retimed because the logic only changes it
* with the output gated, and a mixed load leaves a johnson state that recovers within one count.
xmp_l0_0 l0_s0 mod2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l0_1 l0_s1 mod1 l0_s0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l0_2 l0 mod0 l0_s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmn_l0_0 l0 mod2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l0_1 l0 mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l0_2 l0 mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l1b_0 l1b_s0 mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l1b_1 l1b mod2 l1b_s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l1b_0 l1b mod2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l1b_1 l1b mod0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l1 l1 l1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l1 l1 l1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmn_l3b_a1 l3b mod1 l3b_x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l3b_b1 l3b_x1 mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l3b_c l3b mod2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l3b_a1 l3b_y mod1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l3b_b1 l3b_y mod0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l3b_c l3b mod2 l3b_y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmn_l3 l3 l3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l3 l3 l3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l4b_0 l4b_s0 mod2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmp_l4b_1 l4b mod1 l4b_s0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode
xmn_l4b_0 l4b mod2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l4b_1 l4b mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmn_l4 l4 l4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static decode
xmp_l4 l4 l4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static decode

* johnson stage 0
xmn_m0_a1 d0 tc_qd m0_x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m0_b1 m0_x1 l0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m0_a2 d0 tc_q m0_x2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m0_b2 m0_x2 j4_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmp_m0_a1 m0_y tc_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m0_b1 m0_y l0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m0_a2 d0 tc_q m0_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m0_b2 d0 j4_q m0_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_j0_d j0_a d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_j0_ck1 j0_n1 cclk j0_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_j0_d j0_n1 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_j0_pre j0_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_j0_ev j0_n2 j0_n1 j0_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j0_ck2 j0_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j0_rst j0_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_j0_out j0_qd j0_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_j0_ck3 j0_qd cclk j0_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j0_out j0_c j0_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j0_q j0_q j0_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_j0_q j0_q j0_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* johnson stage 1
xmn_m1_a1 d1 tc_qd m1_x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m1_b1 m1_x1 l1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m1_a2 d1 tc_q m1_x2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m1_b2 m1_x2 j0_qd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmp_m1_a1 m1_y tc_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m1_b1 m1_y l1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m1_a2 d1 tc_q m1_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m1_b2 d1 j0_qd m1_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_j1_d j1_a d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_j1_ck1 j1_n1 cclk j1_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_j1_d j1_n1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_j1_pre j1_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_j1_ev j1_n2 j1_n1 j1_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j1_ck2 j1_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j1_rst j1_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_j1_out j1_qd j1_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_j1_ck3 j1_qd cclk j1_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j1_out j1_c j1_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j1_q j1_q j1_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_j1_q j1_q j1_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* johnson stage 2
xmn_m2_a1 d2 tc_qd m2_x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m2_b1 m2_x1 mod2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m2_a2 d2 tc_q m2_x2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m2_b2 m2_x2 j1_qd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmp_m2_a1 m2_y tc_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m2_b1 m2_y mod2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m2_a2 d2 tc_q m2_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m2_b2 d2 j1_qd m2_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_j2_d j2_a d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_j2_ck1 j2_n1 cclk j2_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_j2_d j2_n1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_j2_pre j2_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_j2_ev j2_n2 j2_n1 j2_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j2_ck2 j2_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j2_rst j2_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_j2_out j2_qd j2_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_j2_ck3 j2_qd cclk j2_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j2_out j2_c j2_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j2_q j2_q j2_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_j2_q j2_q j2_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* johnson stage 3
xmn_m3_a1 d3 tc_qd m3_x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m3_b1 m3_x1 l3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m3_a2 d3 tc_q m3_x2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m3_b2 m3_x2 j2_qd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmp_m3_a1 m3_y tc_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m3_b1 m3_y l3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m3_a2 d3 tc_q m3_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m3_b2 d3 j2_qd m3_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_j3_d j3_a d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_j3_ck1 j3_n1 cclk j3_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_j3_d j3_n1 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_j3_pre j3_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_j3_ev j3_n2 j3_n1 j3_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j3_ck2 j3_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j3_rst j3_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_j3_out j3_qd j3_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_j3_ck3 j3_qd cclk j3_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j3_out j3_c j3_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j3_q j3_q j3_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_j3_q j3_q j3_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* johnson stage 4
xmn_m4_a1 d4 tc_qd m4_x1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m4_b1 m4_x1 l4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m4_a2 d4 tc_q m4_x2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmn_m4_b2 m4_x2 j3_qd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mux stack, settles in 500 ps
xmp_m4_a1 m4_y tc_qd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m4_b1 m4_y l4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m4_a2 d4 tc_q m4_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_m4_b2 d4 j3_qd m4_y vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ mux stack, settles in 500 ps
xmp_j4_d j4_a d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_j4_ck1 j4_n1 cclk j4_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_j4_d j4_n1 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_j4_pre j4_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_j4_ev j4_n2 j4_n1 j4_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j4_ck2 j4_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j4_rst j4_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_j4_out j4_qd j4_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_j4_ck3 j4_qd cclk j4_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j4_out j4_c j4_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_j4_q j4_q j4_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_j4_q j4_q j4_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* terminal flag, registered from state 11110
xmn_dtc_0 dtc_s0 j4_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmn_dtc_1 dtc j3_qd dtc_s0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_dtc_0 dtc j3_qd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_dtc_1 dtc j4_q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_tc_d tc_a dtc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_tc_ck1 tc_n1 cclk tc_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_tc_d tc_n1 dtc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_tc_pre tc_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_tc_ev tc_n2 tc_n1 tc_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_tc_ck2 tc_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_tc_rst tc_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_tc_out tc_qd tc_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_tc_ck3 tc_qd cclk tc_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_tc_out tc_c tc_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_tc_q tc_q tc_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_tc_q tc_q tc_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* slot, registered from states 10000 and 11000 so it spans one /2 cycle each side of the fb rise
xmn_dsl_0 dsl_s0 j2_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmn_dsl_1 dsl j0_qd dsl_s0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_dsl_0 dsl j0_qd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_dsl_1 dsl j2_q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives one flop input
xmp_sl_d sl_a dsl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmp_sl_ck1 sl_n1 cclk sl_a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair at 1 ghz
xmn_sl_d sl_n1 dsl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ single pull-down
xmp_sl_pre sl_n2 cclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ precharge in 500 ps
xmn_sl_ev sl_n2 sl_n1 sl_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_sl_ck2 sl_b cclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_sl_rst sl_n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats precharge in reset
xmp_sl_out sl_qd sl_n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ mux and decode loads
xmn_sl_ck3 sl_qd cclk sl_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_sl_out sl_c sl_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of two, 500 ps
xmn_sl_q sl_q sl_qd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static copy of qd
xmp_sl_q sl_q sl_qd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static copy of qd

* outputs
xmn_fb fb j2_q vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ twice the width, so fb's edge at the pfd is near ref's
xmp_fb fb j2_q vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ balanced edges
xmn_slot slot sl_q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ logic buffer and route
xmp_slot slot sl_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ balanced edges
.ends divider
