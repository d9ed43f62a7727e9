pump with filter and pre-charge: preset, release from freeze and the first cycles
.csparam vhi={vdd}

vsup vdd 0 {vdd}
vsupp vddp 0 {vdd}
vsupc vddc 0 {vdd}
ibias ibias 0 10u

* pre at 10 ns, mid from 400 ns, pre, mid and freeze released at 480 ns
vpre prei 0 pwl(0 0 10n 0 10.1n {vdd} 480n {vdd} 480.1n 0)
vmid midi 0 pwl(0 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0)
vfz fzi 0 pwl(0 {vdd} 480n {vdd} 480.1n 0)

* equal 150 ps up and dn pulses every 20 ns, as in lock
vup upi 0 pulse(0 {vdd} 20n 40p 40p 110p 20n)
vupb upbi 0 pulse({vdd} 0 20n 40p 40p 110p 20n)
vdn dni 0 pulse(0 {vdd} 20n 40p 40p 110p 20n)
vdnb dnbi 0 pulse({vdd} 0 20n 40p 40p 110p 20n)

xbpre pre prei vdd 0 sg13g2_buf_2
xbmid mid midi vdd 0 sg13g2_buf_2
xbfz fz fzi vdd 0 sg13g2_buf_2
xbup up upi vdd 0 sg13g2_buf_2
xbupb upb upbi vdd 0 sg13g2_buf_2
xbdn dn dni vdd 0 sg13g2_buf_2
xbdnb dnb dnbi vdd 0 sg13g2_buf_2
xld rdyout ready vdd 0 sg13g2_buf_2

* estimated wire loads, 100 um routes
cwpre pre 0 20f
cwmid mid 0 20f
cwfz fz 0 20f
cwup up 0 20f
cwupb upb 0 20f
cwdn dn 0 20f
cwdnb dnb 0 20f
cwrdy ready 0 20f
cwib ibias 0 20f
cwvc vctl 0 40f

xpump vddp 0 up upb dn dnb fz ibias vctl pump
xfilt vctl vint 0 filter
xpre vddc 0 vctl vint pre mid ready precharge
.ic v(vctl)={vdd} v(vint)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 900n
meas tran trdy when v(ready)=$&vhi/2 rise=1
meas tran vint_mid find v(vint) at=480n
meas tran vctl_mid find v(vctl) at=480n
meas tran vint_500 find v(vint) at=500n
meas tran vint_900 find v(vint) at=900n
meas tran vctl_900 find v(vctl) at=900n
meas tran ipump avg i(vsupp) from=700n to=900n
let ready_ns = 1e9 * (trdy - 10n)
let vint_release_mv = 1e3 * (vint_500 - vint_mid)
let vint_drift_mv = 1e3 * (vint_900 - vint_500)
let pump_supply_ua = -1e6 * ipump
print ready_ns vctl_mid vint_mid vint_release_mv vint_drift_mv vctl_900 pump_supply_ua
wrdata pump_release.txt v(vctl) v(vint) v(ready) v(xpump.dump) v(xpump.rep)
.endc
.end
