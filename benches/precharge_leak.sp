precharge: leakage into vctl and vint with pre and mid low
.csparam vhi={vdd}
.csparam vtop={vdd-0.45}

vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}

vlow lowi 0 0
xbprec prec lowi vdd 0 sg13g2_buf_2
xbmidc midc lowi vdd 0 sg13g2_buf_2
xldc rdyoutc readyc vdd 0 sg13g2_buf_2

* vctl and vint held at the bench edge
vvc vctlc 0 0.25
vvi vintc 0 0.25
xduc vddc 0 vctlc vintc prec midc readyc precharge

.control
dc vvc 0.25 $&vtop 0.01 vvi 0.25 $&vtop 0.14
let ileak = abs(i(vvc)) + abs(i(vvi))
let leak_na = 1e9 * vecmax(ileak)
let leak_vctl_na = 1e9 * vecmax(abs(i(vvc)))
let leak_vint_na = 1e9 * vecmax(abs(i(vvi)))
let idle_supply_ua = 1e6 * vecmax(abs(i(vsupc)))
print leak_na leak_vctl_na leak_vint_na idle_supply_ua
.endc
.end
