pump: half currents, mismatch, pulse charge and leakage over the control window
.csparam vhi={vdd}
.csparam vtop={vdd-0.45}

vsup vdd 0 {vdd}
ibias ibias 0 10u
vctl vc 0 0.25

* logic drive through kit buffers
vup upi 0 0
vupb upbi 0 {vdd}
vdn dni 0 0
vdnb dnbi 0 {vdd}
vfz fzi 0 0
xbup up upi vdd 0 sg13g2_buf_2
xbupb upb upbi vdd 0 sg13g2_buf_2
xbdn dn dni vdd 0 sg13g2_buf_2
xbdnb dnb dnbi vdd 0 sg13g2_buf_2
xbfz fz fzi vdd 0 sg13g2_buf_2

* estimated wire loads, 100 um routes
cwup up 0 20f
cwupb upb 0 20f
cwdn dn 0 20f
cwdnb dnb 0 20f
cwfz fz 0 20f
cwib ibias 0 20f

xdut vdd 0 up upb dn dnb fz ibias vc pump

.control
set wr_singlescale
set wr_vecnames

* sourcing half alone
alter vdn dc=$&vhi
alter vdnb dc=0
dc vctl 0.25 $&vtop 0.01
let isrc = i(vctl)

* sinking half alone
alter vdn dc=0
alter vdnb dc=$&vhi
alter vup dc=$&vhi
alter vupb dc=0
dc vctl 0.25 $&vtop 0.01
let isnk = -i(vctl)

* both halves
alter vdn dc=$&vhi
alter vdnb dc=0
dc vctl 0.25 $&vtop 0.01
let inet = i(vctl)

* frozen with both asserted
alter vfz dc=$&vhi
dc vctl 0.25 $&vtop 0.01
let ifz1 = i(vctl)

* frozen with both low
alter vup dc=0
alter vupb dc=$&vhi
alter vdn dc=0
alter vdnb dc=$&vhi
dc vctl 0.25 $&vtop 0.01
let ifz0 = i(vctl)

* idle, not frozen
alter vfz dc=0
dc vctl 0.25 $&vtop 0.01
let iidle = i(vctl)
let isup = -i(vsup)

let isrc = dc1.isrc
let isnk = dc2.isnk
let inet = dc3.inet
let ifz1 = dc4.ifz1
let ifz0 = dc5.ifz0
let iavg = (isrc + isnk) / 2
let mismatch = 100 * (isrc - isnk) / iavg
let netpct = 100 * inet / iavg
let isrc_ua = 1e6 * vecmin(isrc)
let isrc_max_ua = 1e6 * vecmax(isrc)
let isnk_ua = 1e6 * vecmin(isnk)
let isnk_max_ua = 1e6 * vecmax(isnk)
let mismatch_pct = vecmax(abs(mismatch))
let net_pct = vecmax(abs(netpct))
let leak_frozen_na = 1e9 * vecmax(abs(ifz1))
let leak_frozen0_na = 1e9 * vecmax(abs(ifz0))
let leak_idle_na = 1e9 * vecmax(abs(iidle))
let supply_ua = 1e6 * vecmax(isup)
print isrc_ua isrc_max_ua isnk_ua isnk_max_ua mismatch_pct net_pct leak_frozen_na leak_frozen0_na leak_idle_na supply_ua
wrdata pump_dc.txt isrc isnk mismatch inet ifz0 ifz1 iidle

* equal up and dn pulses at each end of the window
alter @vup[pulse] = [ 0 $&vhi 20n 40p 40p 110p 20n ]
alter @vupb[pulse] = [ $&vhi 0 20n 40p 40p 110p 20n ]
alter @vdn[pulse] = [ 0 $&vhi 20n 40p 40p 110p 20n ]
alter @vdnb[pulse] = [ $&vhi 0 20n 40p 40p 110p 20n ]
alter vctl dc=0.25
tran 5p 60n
meas tran q150_low integ i(vctl) from=39n to=59n
let q150_low_fc = 1e15 * q150_low
print q150_low_fc
alter vctl dc=$&vtop
tran 5p 60n
meas tran q150_high integ i(vctl) from=39n to=59n
let q150_high_fc = 1e15 * q150_high
print q150_high_fc
alter @vup[pulse] = [ 0 $&vhi 20n 40p 40p 960p 20n ]
alter @vupb[pulse] = [ $&vhi 0 20n 40p 40p 960p 20n ]
alter @vdn[pulse] = [ 0 $&vhi 20n 40p 40p 960p 20n ]
alter @vdnb[pulse] = [ $&vhi 0 20n 40p 40p 960p 20n ]
alter vctl dc=0.25
tran 5p 60n
meas tran q1n_low integ i(vctl) from=39n to=59n
let q1n_low_fc = 1e15 * q1n_low
print q1n_low_fc
alter vctl dc=$&vtop
tran 5p 60n
meas tran q1n_high integ i(vctl) from=39n to=59n
let q1n_high_fc = 1e15 * q1n_high
print q1n_high_fc
wrdata pump_pulse.txt i(vctl) v(xdut.dump) v(xdut.vbn)

* dn alone for 1 ns, charge check
alter @vup[pulse] = [ 0 0 20n 40p 40p 960p 20n ]
alter @vupb[pulse] = [ $&vhi $&vhi 20n 40p 40p 960p 20n ]
tran 5p 60n
meas tran q1n_dn integ i(vctl) from=39n to=59n
let q1n_dn_fc = 1e15 * q1n_dn
print q1n_dn_fc

* dn alone for 1 ns while frozen
alter vfz dc=$&vhi
tran 5p 60n
meas tran q1n_frozen integ i(vctl) from=39n to=59n
let q1n_frozen_fc = 1e15 * q1n_frozen
print q1n_frozen_fc
.endc
.end
