pump: replica settling after full-window steps of vctl
.csparam vhi={vdd}
.csparam vtop={vdd-0.45}
.param vtopp={vdd-0.45}

vsup vdd 0 {vdd}
ibias ibias 0 10u
vctl vc 0 pwl(0 0.25 100n 0.25 101n {vtopp} 300n {vtopp} 301n 0.25)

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

* 150 ps up and dn pulses every 20 ns, as in lock
alter @vup[pulse] = [ 0 $&vhi 20n 40p 40p 110p 20n ]
alter @vupb[pulse] = [ $&vhi 0 20n 40p 40p 110p 20n ]
alter @vdn[pulse] = [ 0 $&vhi 20n 40p 40p 110p 20n ]
alter @vdnb[pulse] = [ $&vhi 0 20n 40p 40p 110p 20n ]
tran 5p 500n

* net charge of each cycle, in fC
let k = 1
while k < 25
  let t1 = 20n * k - 1n
  let t2 = t1 + 20n
  meas tran qc integ i(vctl) from=$&t1 to=$&t2
  let qfc = 1e15 * qc
  echo cycle $&k charge_fc $&qfc
  let k = k + 1
end
meas tran q_settled_top integ i(vctl) from=279n to=299n
meas tran q_settled_low integ i(vctl) from=479n to=499n
let q_top_fc = 1e15 * q_settled_top
let q_low_fc = 1e15 * q_settled_low
print q_top_fc q_low_fc
wrdata pump_step.txt v(vc) v(xdut.vbn) v(xdut.dump) v(xdut.rep) i(vctl)
.endc
.end
