clkgate timing margins of the enable latch at 1 GHz

vddb vddb 0 {vdd}
vdda vdda 0 {vdd}
vck ckin 0 pulse(0 {vdd} 0.25n 40p 40p 460p 1n)
ven enin 0 pwl(0 0 5.3n 0 5.4n {vdd} 15.5n {vdd} 15.6n 0)
vrst rstin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbc ck ckin vddb 0 sg13g2_buf_2
cwck ck 0 10f $ 50 um route
xbe en enin vddb 0 sg13g2_buf_2
cwen en 0 20f $ 100 um route
xbr rst rstin vddb 0 sg13g2_buf_2
cwrst rst 0 20f $ 100 um route
xg vdda 0 ck en rst out closed clkgate
cload out 0 250f $ converter clock load
cwcl closed 0 20f $ 100 um route
xbl sense closed vddb 0 sg13g2_buf_2

* idle clear with ck held low from power-up
vcki ckidle 0 0
rcki ckidle cki 200 $ source impedance
cwcki cki 0 10f $ 50 um route
vrsti rstini 0 {vdd}
xbri rsti rstini vddb 0 sg13g2_buf_2
xbei eni ckidle vddb 0 sg13g2_buf_2
xi vdda 0 cki eni rsti outi closedi clkgate
cloadi outi 0 250f $ converter clock load
xbli sensei closedi vddb 0 sg13g2_buf_2
.ic v(xi.xl)=0 v(xi.xh)=0 v(xi.g1)={vdd} v(xi.g2)=0 v(xi.g3)={vdd}
.ic v(xi.d1)={vdd} v(xi.d2)=0 v(xi.d3)={vdd} v(xi.e1)=0 v(xi.e3)=0

.control
set wr_singlescale
set wr_vecnames
tran 10p 22n
wrdata gate_timing v(ck) v(xg.c2) v(xg.lo) v(xg.q2) v(xg.g3) v(out) v(closed)
meas tran supply find v(vdda) at=1e-10
let half = supply/2

* opening: the latch settles before it closes and before the and-gate clock rises
meas tran opened when v(xg.g3)=$&half rise=1
meas tran shut when v(xg.lo)=$&half fall=1 td=$&opened
meas tran armed when v(xg.c2)=$&half rise=1 td=$&opened
let settle_ps = (shut - opened)*1e12
let setup_ps = (armed - opened)*1e12

* closing: the latch output falls only after the and-gate clock is low
meas tran closing when v(xg.g3)=$&half fall=1
let before = closing - 1e-9
meas tran last_high when v(xg.c2)=$&half fall=1 td=$&before
let hold_ps = (closing - last_high)*1e12

* first and last pulse
meas tran first_rise when v(out)=$&half rise=1
meas tran first_fall when v(out)=$&half fall=1
let before = closing - 1.2e-9
meas tran last_rise when v(out)=$&half rise=1 td=$&before
meas tran last_fall when v(out)=$&half fall=1 td=$&last_rise
let first_pct = (first_fall - first_rise)*100/1e-9
let last_pct = (last_fall - last_rise)*100/1e-9

* idle time before the clear reaches the second flop and the latch
meas tran cleared when v(xi.clr)=$&half rise=1
meas tran reported when v(closedi)=$&half rise=1
let idle_ns = cleared*1e9
let closed_ns = reported*1e9
print settle_ps setup_ps hold_ps first_pct last_pct idle_ns closed_ns
.endc
.end
