precharge: ready time and preset levels with the filter
.csparam vhi={vdd}
.csparam vtop={vdd-0.45}
.csparam vcentre={(vdd-0.2)/2}

vsup vdd 0 {vdd}
vsupa vdda 0 {vdd}
vsupb vddb 0 {vdd}

* pre at 10 ns, mid for 80 ns from 600 ns, both released at 680 ns
vpre prei 0 pwl(0 0 10n 0 10.1n {vdd} 680n {vdd} 680.1n 0)
vmid midi 0 pwl(0 0 600n 0 600.1n {vdd} 680n {vdd} 680.1n 0)
xbprea prea prei vdd 0 sg13g2_buf_2
xbmida mida midi vdd 0 sg13g2_buf_2
xbpreb preb prei vdd 0 sg13g2_buf_2
xbmidb midb midi vdd 0 sg13g2_buf_2

* ready loads
xlda rdyouta readya vdd 0 sg13g2_buf_2
xldb rdyoutb readyb vdd 0 sg13g2_buf_2

* estimated wire loads, 100 um routes
cwprea prea 0 20f
cwmida mida 0 20f
cwpreb preb 0 20f
cwmidb midb 0 20f
cwrdya readya 0 20f
cwrdyb readyb 0 20f
cwvca vctla 0 20f
cwvcb vctlb 0 20f

* copy a starts from 0 V, copy b from vdd
xdua vdda 0 vctla vinta prea mida readya precharge
xfa vctla vinta 0 filter
xdub vddb 0 vctlb vintb preb midb readyb precharge
xfb vctlb vintb 0 filter
.ic v(vctla)=0 v(vinta)=0 v(vctlb)={vdd} v(vintb)={vdd}

.control
set wr_singlescale
set wr_vecnames

tran 0.2n 760n
meas tran trdy_a when v(readya)=$&vhi/2 rise=1
meas tran trdy_b when v(readyb)=$&vhi/2 rise=1
meas tran vctl_rdy_a find v(vctla) when v(readya)=$&vhi/2 rise=1
meas tran vctl_rdy_b find v(vctlb) when v(readyb)=$&vhi/2 rise=1
let early_a = trdy_a - 1n
let early_b = trdy_b - 1n
meas tran rdy_early_a max v(readya) from=0 to=$&early_a
meas tran rdy_early_b max v(readyb) from=0 to=$&early_b
meas tran rdy_min_a min v(readya) from=300n to=599n
meas tran rdy_min_b min v(readyb) from=300n to=599n
meas tran vctl_pre_a find v(vctla) at=590n
meas tran vint_pre_a find v(vinta) at=590n
meas tran vctl_pre_b find v(vctlb) at=590n
meas tran vint_pre_b find v(vintb) at=590n
meas tran vctl_mid_a find v(vctla) at=680n
meas tran vint_mid_a find v(vinta) at=680n
meas tran vctl_mid_b find v(vctlb) at=680n
meas tran vint_mid_b find v(vintb) at=680n
meas tran vint_after_a find v(vinta) at=750n
meas tran vctl_after_a find v(vctla) at=750n
meas tran ipre_a avg i(vsupa) from=500n to=590n
meas tran imid_a avg i(vsupa) from=640n to=680n
meas tran iidle_a avg i(vsupa) from=720n to=750n
let ready_from0_ns = 1e9 * (trdy_a - 10n)
let ready_fromvdd_ns = 1e9 * (trdy_b - 10n)
let ready_low_a = rdy_min_a
let ready_early_a = rdy_early_a
let ready_early_b = rdy_early_b
let ready_error_a_mv = 1e3 * (vctl_rdy_a - vctl_pre_a)
let ready_error_b_mv = 1e3 * (vctl_rdy_b - vctl_pre_b)
let ready_low_b = rdy_min_b
let fast_end = vctl_pre_a
let fast_end_vint = vint_pre_a
let fast_end_b = vctl_pre_b
let fast_end_vint_b = vint_pre_b
let mid_vctl = vctl_mid_a
let mid_vint = vint_mid_a
let mid_vctl_b = vctl_mid_b
let mid_vint_b = vint_mid_b
let centre = vcentre
let held_vctl = vctl_after_a
let held_vint = vint_after_a
let supply_pre_ua = -1e6 * ipre_a
let supply_mid_ua = -1e6 * imid_a
let supply_idle_ua = -1e6 * iidle_a
print ready_from0_ns ready_fromvdd_ns ready_low_a ready_low_b ready_early_a ready_early_b ready_error_a_mv ready_error_b_mv
print fast_end fast_end_vint fast_end_b fast_end_vint_b
print mid_vctl mid_vint mid_vctl_b mid_vint_b centre held_vctl held_vint
print supply_pre_ua supply_mid_ua supply_idle_ua
wrdata precharge_tran.txt v(vctla) v(vinta) v(vctlb) v(vintb) v(readya) v(readyb) v(xdua.tfast) v(xdua.tlo) v(xdua.thi) v(xdua.denb) v(xdua.cb1) v(xdua.cb2) v(xdub.cb1) v(xdub.cb2)

.endc
.end
