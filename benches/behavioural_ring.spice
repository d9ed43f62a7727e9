* bench stand-in for the ring and the divider, fitted at each corner and never part of the IP
* The deck that loads it defines ring_freq(vctl), the chosen band's measured curve in Hz, and the
* parameters ring_n (N) and divider_delay (the divider's measured delay from ck to fb).

.subckt vco vdd vss vctl band3 band2 band1 band0 icore ck vring

* icore terminated as in the ring
xmb icore icore vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u ; copy of the ring's termination

* ck carries the ring's frequency in GHz, not a clock, so nothing runs at 1 GHz
bfreq ck vss v=1e-9*ring_freq(v(vctl))

rvring vring vdd 1k
.ends vco

.subckt divider vdd vss ck mod2 mod1 mod0 rst fb slot

* fb from an oscillator that integrates the ring's frequency over N, delayed as the divider. Its edges
* are events, so the solver steps onto them exactly. d_osc's own delays are set small and a buffer
* carries the divider's, since the oscillator's delay parameters do not move its edges. slot is held
* low because no logic reads it here, and its edges would cost a quarter of the run.
afb ck fb_d divided
adelay fb_d fb_late delayed
adac [fb_late] [fb] bridge
.model divided d_osc(cntl_array=[0.01 10] freq_array=[{1e7/ring_n} {1e10/ring_n}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)
.model delayed d_buffer(rise_delay={divider_delay} fall_delay={divider_delay})
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
rslot slot vss 10k
.ends divider

* corrector and gate left out, since no clock runs
.subckt dcc vdd vss ck sense hold rst vring band3 band2 band1 band0 idcc out
xmb1 idcc idcc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the corrector's termination
rout out vss 10k
.ends dcc

.subckt clkgate vdd vss ck en rst out closed
rout out vss 10k
rclosed closed vdd 10k
.ends clkgate
