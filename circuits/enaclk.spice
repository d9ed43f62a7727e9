
.subckt enaclk vdd vddl vss ref_pad clk_out
+ band3 band2 band1 band0 mod2 mod1 mod0
+ bias_en pre mid freeze clr rst en hold
+ ref_l fb_l slot_l ready_l closed_l

* reference input
xrefin ref ref_pad vdd vss sg13g2_buf_2

* logic to analog
xlb3 b3 band3 vddl vss sg13g2_buf_2
xlb2 b2 band2 vddl vss sg13g2_buf_2
xlb1 b1 band1 vddl vss sg13g2_buf_2
xlb0 b0 band0 vddl vss sg13g2_buf_2
xlm2 m2 mod2 vddl vss sg13g2_buf_2
xlm1 m1 mod1 vddl vss sg13g2_buf_2
xlm0 m0 mod0 vddl vss sg13g2_buf_2
xlen_bias en_bias bias_en vddl vss sg13g2_buf_2
xlpre pre_a pre vddl vss sg13g2_buf_2
xlmid mid_a mid vddl vss sg13g2_buf_2
xlfreeze freeze_a freeze vddl vss sg13g2_buf_2
xlclr clr_a clr vddl vss sg13g2_buf_2
xlrst rst_a rst vddl vss sg13g2_buf_2
xlen en_a en vddl vss sg13g2_buf_2
xlhold hold_a hold vddl vss sg13g2_buf_2

* analog to logic
xlref ref_l ref vddl vss sg13g2_buf_2
xlfb fb_l fb vddl vss sg13g2_buf_2
xlslot slot_l slot vddl vss sg13g2_buf_2
xlready ready_l ready vddl vss sg13g2_buf_2
xlclosed closed_l closed vddl vss sg13g2_buf_2

* blocks
xbias vdd vss en_bias ipump icore idcc bias
xpfd vdd vss ref fb clr_a up upb dn dnb pfd
xpump vdd vss up upb dn dnb freeze_a ipump vctl pump
xfilter vctl vint vss filter
xprecharge vdd vss vctl vint pre_a mid_a ready precharge
xvco vdd vss vctl b3 b2 b1 b0 icore ck vring vco
xdivider vdd vss ck m2 m1 m0 rst_a fb slot divider
xdcc vdd vss ck clk_out hold_a rst_a vring b3 b2 b1 b0 idcc ckc dcc
xclkgate vdd vss ckc en_a rst_a clk_out closed clkgate

* route loads
cw_ref ref vss 8f
cw_fb fb vss 8f
cw_slot slot vss 8f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctl vctl vss 16f
cw_vint vint vss 4f
cw_ck ck vss 12f
cw_vring vring vss 12f
cw_ckc ckc vss 4f
cw_sense clk_out vss 20f
cw_ipump ipump vss 20f
cw_icore icore vss 20f
cw_idcc idcc vss 20f
cw_b3 b3 vss 20f
cw_b2 b2 vss 20f
cw_b1 b1 vss 20f
cw_b0 b0 vss 20f
.ends enaclk
