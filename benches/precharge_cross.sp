precharge leakage at the temperature ends and 1.14 V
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
option temp=-40
dc vvc 0.25 $&vtop 0.01 vvi 0.25 $&vtop 0.14
let leak_cold_na = 1e9 * vecmax(abs(i(vvc)) + abs(i(vvi)))
print leak_cold_na

option temp=125
dc vvc 0.25 $&vtop 0.01 vvi 0.25 $&vtop 0.14
let leak_hot_na = 1e9 * vecmax(abs(i(vvc)) + abs(i(vvi)))
print leak_hot_na

alter vsup dc=1.14
alter vsupc dc=1.14
dc vvc 0.25 0.69 0.01 vvi 0.25 0.69 0.11
let leak_hot_low_supply_na = 1e9 * vecmax(abs(i(vvc)) + abs(i(vvi)))
let idle_supply_ua = 1e6 * vecmax(abs(i(vsupc)))
print leak_hot_low_supply_na idle_supply_ua
.endc
.end
