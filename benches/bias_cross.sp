bias testbench at the temperature ends

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vib vdd vddb 0
ven enin 0 dc {vdd} pwl(0 0 1u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd})
xen en enin vdd 0 sg13g2_buf_2

xdut vddb 0 en ipump icore idcc bias

vmp vdd sp 0
xlp ipump ipump sp vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmc vdd sc 0
xlc icore icore sc vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vmd vdd sd 0
xld idcc idcc sd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trap integration rings on the ammeter currents after each en edge
.options method=gear

.control
set num_threads=1

option temp=-40
op
let supply_cold = v(vdd)
let icore_cold_ua = i(vmc)*1e6
let ipump_cold_ua = i(vmp)*1e6
let ibias_cold_ua = i(vib)*1e6
print supply_cold icore_cold_ua ipump_cold_ua ibias_cold_ua
tran 2n 16u 0 5n
meas tran final_ramp find i(vmc) at=5.9u
meas tran final_en find i(vmc) at=15.9u
meas tran off_cold find i(vmc) at=10.9u
let outside_ramp = abs(i(vmc) - final_ramp) gt 0.02*final_ramp
let outside_en = abs(i(vmc) - final_en) gt 0.02*final_en
let settle_ramp_cold_us = vecmax(time*outside_ramp*(time lt 6u))*1e6
let settle_en_cold_us = vecmax(time*outside_en*(time gt 11u)*(time lt 16u))*1e6 - 11
let restart_cold = final_en/final_ramp
let icore_off_cold_na = off_cold*1e9
print settle_ramp_cold_us settle_en_cold_us restart_cold icore_off_cold_na

option temp=125
op
let supply_hot = v(vdd)
let icore_hot_ua = i(vmc)*1e6
let ipump_hot_ua = i(vmp)*1e6
let ibias_hot_ua = i(vib)*1e6
print supply_hot icore_hot_ua ipump_hot_ua ibias_hot_ua
tran 2n 16u 0 5n
meas tran final_ramp find i(vmc) at=5.9u
meas tran final_en find i(vmc) at=15.9u
meas tran off_hot find i(vmc) at=10.9u
let outside_ramp = abs(i(vmc) - final_ramp) gt 0.02*final_ramp
let outside_en = abs(i(vmc) - final_en) gt 0.02*final_en
let settle_ramp_hot_us = vecmax(time*outside_ramp*(time lt 6u))*1e6
let settle_en_hot_us = vecmax(time*outside_en*(time gt 11u)*(time lt 16u))*1e6 - 11
let restart_hot = final_en/final_ramp
let icore_off_hot_na = off_hot*1e9
print settle_ramp_hot_us settle_en_hot_us restart_hot icore_off_hot_na
.endc
.end
