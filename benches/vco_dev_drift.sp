vco drift at band 8 and mid-window control over temperature
* run with benches/run.py; the corner header sets process, supply and the nominal temperature

.param vmid={(vdd - 0.2) / 2}

vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
icore icore vss 50u
vctl vctl 0 {vmid}

* band code 8
vb3 band3_in 0 {vdd}
vb2 band2_in 0 0
vb1 band1_in 0 0
vb0 band0_in 0 0
xb3 band3 band3_in vdd vss sg13g2_buf_2
xb2 band2 band2_in vdd vss sg13g2_buf_2
xb1 band1 band1_in vdd vss sg13g2_buf_2
xb0 band0 band0_in vdd vss sg13g2_buf_2

xvco vdd vss vctl band3 band2 band1 band0 icore ck vring vco

* ck load
cck ck 0 10f
xck ck_load ck vdd vss sg13g2_buf_2
cckload ck_load 0 2f

.control
set num_threads=1
option method=trap

option temp=-40
tran 10p 80n 0 10p
meas tran t_cold trig v(ck) val=0.6 rise=5 targ v(ck) val=0.6 rise=25
let f_cold_mhz = 20 / t_cold / 1e6
print f_cold_mhz

option temp=25
tran 10p 80n 0 10p
meas tran t_room trig v(ck) val=0.6 rise=5 targ v(ck) val=0.6 rise=25
let f_room_mhz = 20 / t_room / 1e6
print f_room_mhz

option temp=125
tran 10p 80n 0 10p
meas tran t_hot trig v(ck) val=0.6 rise=5 targ v(ck) val=0.6 rise=25
let f_hot_mhz = 20 / t_hot / 1e6
print f_hot_mhz

quit 0
.endc
.end
