* behavioural stand-ins: development runs and the two-run substitute only, never a signed-off bench
.subckt bias vdd vss en ipump icore idcc
iip ipump vss 10u
iic icore vss 50u
iid idcc vss 10u
.ends bias

.subckt pfd vdd vss ref fb clr up upb dn dnb
aadc [ref fb clr] [dref dfb dclr] adc1
aff1 one dref nc1 rst1 q1 q1b dff1
aff2 one dfb nc2 rst2 q2 q2b dff1
aand [q1 q2] both and1
aor [both dclr] rsta or1
abuf1 rsta rst1 dly1
abuf2 rsta rst2 dly1
adac [q1 q2 q1b q2b] [up dn upb dnb] dac1
apu one pullup1
.model pullup1 d_pullup
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and1 d_and(rise_delay=20p fall_delay=20p)
.model or1 d_or(rise_delay=20p fall_delay=20p)
.model dly1 d_buffer(rise_delay=100p fall_delay=20p)
.ends pfd

.subckt pump vdd vss up upb dn dnb freeze ibias vctl
* the current follows the ring's, as the pump's replica does at typ
bp 0 vctl i=(4.39u-6.2u*(v(vctl)-0.25))*((v(dn)>0.6)-(v(up)>0.6))*(v(freeze)<0.6)
.ends pump

.subckt filter vctl vint vss
r1 vctl vint 30k
c1 vint vss 40p
c2 vctl vss 0.4p
.ends filter

.subckt precharge vdd vss vctl vint pre mid ready
rr ready vss 10k
.ends precharge

.subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring
bf 0 phi i=(1e9 - 1.1e9*(v(vctl)-0.47))*1e-9
cphi phi 0 1n
.ic v(phi)=0
bck ck 0 v=0.6*(1+tanh(8*sin(6.283185307*v(phi))))
rvr vring vdd 1k
.ends vco

.subckt divider vdd vss ck mod2 mod1 mod0 rst fb slot
aadc [ck] [dck] adcd
adiv dck dfb div20
adac [dfb] [fb] dacd
rs slot vss 10k
.model adcd adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacd dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model div20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=1p fall_delay=1p)
.ends divider

.subckt dcc vdd vss ck sense hold rst vring band3 band2 band1 band0 idcc out
bo out 0 v=v(ck)
.ends dcc

.subckt clkgate vdd vss ck en rst out closed
bo out 0 v=v(ck)
rc closed vss 10k
.ends clkgate
