clkgate testbench: enable and reset sweeps

.param per=1n

* supplies
vddb vddb 0 {vdd}
vdd_en vdd_en 0 {vdd}
vdd_rs vdd_rs 0 {vdd}

* enable toggled at twenty phases of ck, rises and falls interleaved
vck_en ckin_en 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
xbc_en ck_en ckin_en vddb 0 sg13g2_buf_2
cwck_en ck_en 0 10f $ 50 um route
ven_en enin_en 0 pulse(0 {vdd} {6*per} 100p 100p {4.025*per-100p} {8.05*per})
xbe_en en_en enin_en vddb 0 sg13g2_buf_2
cwen_en en_en 0 20f $ 100 um route
vrst_en rstin_en 0 pwl(0 {vdd} {2*per} {vdd} {2*per+100p} 0)
xbr_en rst_en rstin_en vddb 0 sg13g2_buf_2
cwrst_en rst_en 0 20f $ 100 um route
xen vdd_en 0 ck_en en_en rst_en out_en closed_en clkgate
cload_en out_en 0 250f $ converter clock load
cwcl_en closed_en 0 20f $ 100 um route
xbl_en sense_en closed_en vddb 0 sg13g2_buf_2

* reset asserted at twenty phases of ck while the gate is open
vck_rs ckin_rs 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
xbc_rs ck_rs ckin_rs vddb 0 sg13g2_buf_2
cwck_rs ck_rs 0 10f $ 50 um route
ven_rs enin_rs 0 pwl(0 0 {per} 0 {per+100p} {vdd})
xbe_rs en_rs enin_rs vddb 0 sg13g2_buf_2
cwen_rs en_rs 0 20f $ 100 um route
vrst_rs rstin_rs 0 pwl(
+ 0 {vdd}
+ {2*per} {vdd}
+ {2*per+100p} 0
+ {10*per} 0
+ {10*per+100p} {vdd}
+ {12*per} {vdd}
+ {12*per+100p} 0
+ {16.05*per} 0
+ {16.05*per+100p} {vdd}
+ {18.05*per} {vdd}
+ {18.05*per+100p} 0
+ {22.1*per} 0
+ {22.1*per+100p} {vdd}
+ {24.1*per} {vdd}
+ {24.1*per+100p} 0
+ {28.15*per} 0
+ {28.15*per+100p} {vdd}
+ {30.15*per} {vdd}
+ {30.15*per+100p} 0
+ {34.2*per} 0
+ {34.2*per+100p} {vdd}
+ {36.2*per} {vdd}
+ {36.2*per+100p} 0
+ {40.25*per} 0
+ {40.25*per+100p} {vdd}
+ {42.25*per} {vdd}
+ {42.25*per+100p} 0
+ {46.3*per} 0
+ {46.3*per+100p} {vdd}
+ {48.3*per} {vdd}
+ {48.3*per+100p} 0
+ {52.35*per} 0
+ {52.35*per+100p} {vdd}
+ {54.35*per} {vdd}
+ {54.35*per+100p} 0
+ {58.4*per} 0
+ {58.4*per+100p} {vdd}
+ {60.4*per} {vdd}
+ {60.4*per+100p} 0
+ {64.45*per} 0
+ {64.45*per+100p} {vdd}
+ {66.45*per} {vdd}
+ {66.45*per+100p} 0
+ {70.5*per} 0
+ {70.5*per+100p} {vdd}
+ {72.5*per} {vdd}
+ {72.5*per+100p} 0
+ {76.55*per} 0
+ {76.55*per+100p} {vdd}
+ {78.55*per} {vdd}
+ {78.55*per+100p} 0
+ {82.6*per} 0
+ {82.6*per+100p} {vdd}
+ {84.6*per} {vdd}
+ {84.6*per+100p} 0
+ {88.65*per} 0
+ {88.65*per+100p} {vdd}
+ {90.65*per} {vdd}
+ {90.65*per+100p} 0
+ {94.7*per} 0
+ {94.7*per+100p} {vdd}
+ {96.7*per} {vdd}
+ {96.7*per+100p} 0
+ {100.75*per} 0
+ {100.75*per+100p} {vdd}
+ {102.75*per} {vdd}
+ {102.75*per+100p} 0
+ {106.8*per} 0
+ {106.8*per+100p} {vdd}
+ {108.8*per} {vdd}
+ {108.8*per+100p} 0
+ {112.85*per} 0
+ {112.85*per+100p} {vdd}
+ {114.85*per} {vdd}
+ {114.85*per+100p} 0
+ {118.9*per} 0
+ {118.9*per+100p} {vdd}
+ {120.9*per} {vdd}
+ {120.9*per+100p} 0
+ {124.95*per} 0
+ {124.95*per+100p} {vdd}
+ {126.95*per} {vdd}
+ {126.95*per+100p} 0
+ )
xbr_rs rst_rs rstin_rs vddb 0 sg13g2_buf_2
cwrst_rs rst_rs 0 20f $ 100 um route
xrs vdd_rs 0 ck_rs en_rs rst_rs out_rs closed_rs clkgate
cload_rs out_rs 0 250f $ converter clock load
cwcl_rs closed_rs 0 20f $ 100 um route
xbl_rs sense_rs closed_rs vddb 0 sg13g2_buf_2

.control
set wr_singlescale
set wr_vecnames
set minimum = 100
set runts = 0
set openflag = 0
set slowest = 0
set stray = 0
set lowest = 100

foreach mhz 1000 500
  let p = 1e-6/$mhz
  alterparam per=$&p
  reset
  save v(vdd_en) v(ck_en) v(en_en) v(rst_rs) i(vdd_en) i(vdd_rs)
  save v(out_en) v(out_rs) v(closed_en) v(closed_rs) v(sense_en)
  let step = p/50
  let stop = 134*p
  tran $&step $&stop
  wrdata gate_$mhz v(ck_en) v(out_en) v(out_rs) v(closed_en) v(closed_rs) v(en_en) v(sense_en)

  meas tran supply find v(vdd_en) at=1e-10
  let half = supply/2
  let low = supply/10
  let high = supply*0.9
  let shortest = 100

  * every high and low pulse against the period, and the closed report at each rising edge
  foreach name en rs
    let s = v(out_$name) gt half
    let n = length(s)
    let d = s[1,n-1] - s[0,n-2]
    let rises = floor(length(d)*mean(d gt 0) + 0.5)
    let s10 = v(out_$name) gt low
    let d10 = s10[1,n-1] - s10[0,n-2]
    let s90 = v(out_$name) gt high
    let d90 = s90[1,n-1] - s90[0,n-2]
    let partial = abs(floor(length(d)*mean(d10 gt 0) + 0.5) - rises) + abs(floor(length(d)*mean(d90 lt 0) + 0.5) - floor(length(d)*mean(d lt 0) + 0.5))
    let runts = $runts + partial
    set runts = "$&runts"
    let last = s[n-1]
    let falls = floor(length(d)*mean(d lt 0) + 0.5)
    let k = 1
    while k <= falls
      meas tran edge when v(out_$name)=$&half fall=$&k
      if k < falls or last > 0.5
        meas tran back when v(out_$name)=$&half rise=1 td=$&edge
        let share = (back - edge)/p*100
        if share < $lowest
          set lowest = "$&share"
        end
      end
      let k = k + 1
    end
    let k = 1
    while k <= rises
      meas tran edge when v(out_$name)=$&half rise=$&k
      if k < rises or last < 0.5
        meas tran back when v(out_$name)=$&half fall=1 td=$&edge
        let share = (back - edge)/p*100
        if share < shortest
          let shortest = share
        end
      end
      meas tran level find v(closed_$name) at=$&edge
      if level > half
        let openflag = $openflag + 1
        set openflag = "$&openflag"
      end
      let k = k + 1
    end
  end
  echo min pulse at $mhz MHz: $&shortest
  if shortest < $minimum
    set minimum = "$&shortest"
  end

  * pulses after the first release of rst while en is still low
  let s10 = (v(out_en) gt low) * (time lt 6.5*p)
  let n = length(s10)
  let d10 = s10[1,n-1] - s10[0,n-2]
  let count = floor(length(d10)*mean(d10 gt 0) + 0.5)
  let stray = $stray + count
  set stray = "$&stray"

  * closed report latency after en falls and after rst rises
  let s = v(en_en) gt half
  let n = length(s)
  let d = s[1,n-1] - s[0,n-2]
  let falls = floor(length(d)*mean(d lt 0) + 0.5)
  let k = 1
  while k <= falls
    meas tran edge when v(en_en)=$&half fall=$&k
    meas tran shut when v(closed_en)=$&half rise=1 td=$&edge
    let cycles = (shut - edge)/p
    if cycles > $slowest
      set slowest = "$&cycles"
    end
    let k = k + 1
  end
  let s = v(rst_rs) gt half
  let d = s[1,n-1] - s[0,n-2]
  let asserts = floor(length(d)*mean(d gt 0) + 0.5)
  let k = 1
  while k <= asserts
    meas tran edge when v(rst_rs)=$&half rise=$&k
    meas tran shut when v(closed_rs)=$&half rise=1 td=$&edge
    let cycles = (shut - edge)/p
    if cycles > $slowest
      set slowest = "$&cycles"
    end
    let k = k + 1
  end

  * output edges and supply current
  if $mhz = 1000
    meas tran rise_time trig v(out_en) val=$&supply*0.2 rise=3 targ v(out_en) val=$&supply*0.8 rise=3
    meas tran fall_time trig v(out_en) val=$&supply*0.8 fall=3 targ v(out_en) val=$&supply*0.2 fall=3
    meas tran open_current avg i(vdd_rs) from=$&p*7 to=$&p*10
    meas tran shut_current avg i(vdd_en) from=$&p*3 to=$&p*6
    let out_rise_ps = rise_time*1e12
    let out_fall_ps = fall_time*1e12
    let supply_ua = -open_current*1e6
    let closed_supply_ua = -shut_current*1e6
    set keep_rise = "$&out_rise_ps"
    set keep_fall = "$&out_fall_ps"
    set keep_open = "$&supply_ua"
    set keep_shut = "$&closed_supply_ua"
  end
end

let min_pulse_pct = $minimum
let runt_count = $runts
let closed_pulses = $openflag
let stray_pulses = $stray
let min_low_pct = $lowest
let close_latency_cycles = $slowest
let out_rise_ps = $keep_rise
let out_fall_ps = $keep_fall
let supply_ua = $keep_open
let closed_supply_ua = $keep_shut
print min_pulse_pct min_low_pct runt_count closed_pulses stray_pulses close_latency_cycles
print out_rise_ps out_fall_ps supply_ua closed_supply_ua
.endc

.end
