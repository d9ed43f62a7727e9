bias testbench

* supply ramp, then en low at 6 us and high again at 11 us
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vib vdd vddb 0
ven enin 0 dc {vdd} pwl(0 0 1u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd})
xen en enin vdd 0 sg13g2_buf_2

xdut vddb 0 en ipump icore idcc bias

* consumer ports, diode-connected pmos behind ammeters
vmp vdd sp 0
xlp ipump ipump sp vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmc vdd sc 0
xlc icore icore sc vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vmd vdd sd 0
xld idcc idcc sd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second instance with the icore port held by a source, for compliance
vib2 vdd vddc 0
xdut2 vddc 0 en ipump2 icore2 idcc2 bias
xlp2 ipump2 ipump2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xld2 idcc2 idcc2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vport port 0 {vdd-0.6}
vmc2 port icore2 0

* noiseless copy of the icore current, one volt per ampere, for .noise
fprobe 0 probe vmc 1
rprobe probe 0 1 noisy=0

* trap integration rings on the ammeter currents after each en edge
.options method=gear

.control
set num_threads=1

op
let ipump_ua = i(vmp)*1e6
let icore_ua = i(vmc)*1e6
let idcc_ua = i(vmd)*1e6
let ibias_ua = i(vib)*1e6
let pbias_uw = ibias_ua*v(vdd)
let vport_icore = v(icore)
let vport_ipump = v(ipump)
print ipump_ua icore_ua idcc_ua ibias_ua pbias_uw vport_icore vport_ipump

let port_low = v(vdd) - 0.8
let port_high = v(vdd) - 0.4
dc vport $&port_low $&port_high 0.01
let icore_port = i(vmc2)
let last = length(icore_port) - 1
let icore_port_low_ua = icore_port[0]*1e6
let icore_port_high_ua = icore_port[last]*1e6
let icore_compliance_pct = 100*(icore_port[last] - icore_port[0])/icore_port[0]
print icore_port_low_ua icore_port_high_ua icore_compliance_pct

tran 2n 16u 0 5n
meas tran icore_final_ramp find i(vmc) at=5.9u
meas tran icore_final_en find i(vmc) at=15.9u
meas tran ipump_off find i(vmp) at=10.9u
meas tran icore_off find i(vmc) at=10.9u
meas tran idcc_off find i(vmd) at=10.9u
meas tran ibias_off find i(vib) at=10.9u
let outside_ramp = abs(i(vmc) - icore_final_ramp) gt 0.02*icore_final_ramp
let outside_en = abs(i(vmc) - icore_final_en) gt 0.02*icore_final_en
let settle_ramp_us = vecmax(time*outside_ramp*(time lt 6u))*1e6
let settle_en_us = vecmax(time*outside_en*(time gt 11u)*(time lt 16u))*1e6 - 11
let off_na = 1e9*(abs(ipump_off) + abs(icore_off) + abs(idcc_off))
let ibias_off_na = 1e9*ibias_off
print settle_ramp_us settle_en_us off_na ibias_off_na

noise v(probe) vdd dec 10 1k 10meg
setplot noise1
let icore_noise_10k_pa = onoise_spectrum[10]*1e12
let icore_noise_100k_pa = onoise_spectrum[20]*1e12
let icore_noise_1m_pa = onoise_spectrum[30]*1e12
print icore_noise_10k_pa icore_noise_100k_pa icore_noise_1m_pa

dc vdd 1.14 1.26 0.06
let icore_v = i(vmc)
let icore_supply_pct = 100*(icore_v[2] - icore_v[0])/icore_v[1]
print icore_supply_pct

dc temp -40 125 5
let icore_t = i(vmc)*1e6
let icore_cold_ua = icore_t[0]
let icore_hot_ua = icore_t[33]
let icore_hot_cold = icore_t[33]/icore_t[0]
let icore_tdev_pct = 100*(vecmax(icore_t) - vecmin(icore_t))/icore_t[13]
print icore_cold_ua icore_hot_ua icore_hot_cold icore_tdev_pct

alter ven dc=0
op
let ibias_dc_off_na = i(vib)*1e9
let outputs_dc_off_na = 1e9*(i(vmp) + i(vmc) + i(vmd))
print ibias_dc_off_na outputs_dc_off_na
.endc
.end
