clkgate testbench: enable and reset sweeps, power-up from a random state

.param per=1n

* supplies
vddb vddb 0 {vdd}
vdd_en vdd_en 0 {vdd}
vdd_rs vdd_rs 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
vdd_pb vdd_pb 0 {vdd}
vdd_pc vdd_pc 0 {vdd}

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

* power-up with ck held low, then a growing start
vck_pa ckin_pa 0 pwl(
+ {0*per} 0
+ {40*per} 0
+ {40.4225*per} 0
+ {40.4625*per} {vdd}
+ {40.5375*per} {vdd}
+ {40.5775*per} 0
+ {41.405*per} 0
+ {41.445*per} {vdd}
+ {41.555*per} {vdd}
+ {41.595*per} 0
+ {42.3875*per} 0
+ {42.4275*per} {vdd}
+ {42.5725*per} {vdd}
+ {42.6125*per} 0
+ {43.37*per} 0
+ {43.41*per} {vdd}
+ {43.59*per} {vdd}
+ {43.63*per} 0
+ {44.3525*per} 0
+ {44.3925*per} {vdd}
+ {44.6075*per} {vdd}
+ {44.6475*per} 0
+ {45.335*per} 0
+ {45.375*per} {vdd}
+ {45.625*per} {vdd}
+ {45.665*per} 0
+ {46.3175*per} 0
+ {46.3575*per} {vdd}
+ {46.6425*per} {vdd}
+ {46.6825*per} 0
+ {47.3*per} 0
+ {47.34*per} {vdd}
+ {47.66*per} {vdd}
+ {47.7*per} 0
+ {48.2825*per} 0
+ {48.3225*per} {vdd}
+ {48.6775*per} {vdd}
+ {48.7175*per} 0
+ {49.265*per} 0
+ {49.305*per} {vdd}
+ {49.695*per} {vdd}
+ {49.735*per} 0
+ {50.2475*per} 0
+ {50.2875*per} {vdd}
+ {50.7125*per} {vdd}
+ {50.7525*per} 0
+ {51.23*per} 0
+ {51.27*per} {vdd}
+ {51.73*per} {vdd}
+ {51.98*per} 0
+ {52*per} 0
+ {52.04*per} {vdd}
+ {52.5*per} {vdd}
+ {52.54*per} 0
+ {53*per} 0
+ ) r={52*per}
rck_pa ckin_pa ck_pa 200 $ source impedance
cwck_pa ck_pa 0 10f $ 50 um route
ven_pa enin_pa 0 pwl(0 {vdd} 1 {vdd})
xbe_pa en_pa enin_pa vddb 0 sg13g2_buf_2
cwen_pa en_pa 0 20f $ 100 um route
vrst_pa rstin_pa 0 pwl(0 {vdd} {70*per} {vdd} {70*per+100p} 0)
xbr_pa rst_pa rstin_pa vddb 0 sg13g2_buf_2
cwrst_pa rst_pa 0 20f $ 100 um route
xpa vdd_pa 0 ck_pa en_pa rst_pa out_pa closed_pa clkgate
cload_pa out_pa 0 250f $ converter clock load
cwcl_pa closed_pa 0 20f $ 100 um route
xbl_pa sense_pa closed_pa vddb 0 sg13g2_buf_2

* power-up with ck held high, then a growing start
vck_pb ckin_pb 0 pwl(
+ {0*per} {vdd}
+ {40*per} {vdd}
+ {40.4225*per} {vdd}
+ {40.4625*per} 0
+ {40.5375*per} 0
+ {40.5775*per} {vdd}
+ {41.405*per} {vdd}
+ {41.445*per} 0
+ {41.555*per} 0
+ {41.595*per} {vdd}
+ {42.3875*per} {vdd}
+ {42.4275*per} 0
+ {42.5725*per} 0
+ {42.6125*per} {vdd}
+ {43.37*per} {vdd}
+ {43.41*per} 0
+ {43.59*per} 0
+ {43.63*per} {vdd}
+ {44.3525*per} {vdd}
+ {44.3925*per} 0
+ {44.6075*per} 0
+ {44.6475*per} {vdd}
+ {45.335*per} {vdd}
+ {45.375*per} 0
+ {45.625*per} 0
+ {45.665*per} {vdd}
+ {46.3175*per} {vdd}
+ {46.3575*per} 0
+ {46.6425*per} 0
+ {46.6825*per} {vdd}
+ {47.3*per} {vdd}
+ {47.34*per} 0
+ {47.66*per} 0
+ {47.7*per} {vdd}
+ {48.2825*per} {vdd}
+ {48.3225*per} 0
+ {48.6775*per} 0
+ {48.7175*per} {vdd}
+ {49.265*per} {vdd}
+ {49.305*per} 0
+ {49.695*per} 0
+ {49.735*per} {vdd}
+ {50.2475*per} {vdd}
+ {50.2875*per} 0
+ {50.7125*per} 0
+ {50.7525*per} {vdd}
+ {51.23*per} {vdd}
+ {51.27*per} 0
+ {51.73*per} 0
+ {51.77*per} {vdd}
+ {52*per} 0
+ {52.04*per} {vdd}
+ {52.5*per} {vdd}
+ {52.54*per} 0
+ {53*per} 0
+ ) r={52*per}
rck_pb ckin_pb ck_pb 200 $ source impedance
cwck_pb ck_pb 0 10f $ 50 um route
ven_pb enin_pb 0 pwl(0 {vdd} 1 {vdd})
xbe_pb en_pb enin_pb vddb 0 sg13g2_buf_2
cwen_pb en_pb 0 20f $ 100 um route
vrst_pb rstin_pb 0 pwl(0 {vdd} {70*per} {vdd} {70*per+100p} 0)
xbr_pb rst_pb rstin_pb vddb 0 sg13g2_buf_2
cwrst_pb rst_pb 0 20f $ 100 um route
xpb vdd_pb 0 ck_pb en_pb rst_pb out_pb closed_pb clkgate
cload_pb out_pb 0 250f $ converter clock load
cwcl_pb closed_pb 0 20f $ 100 um route
xbl_pb sense_pb closed_pb vddb 0 sg13g2_buf_2

* power-up with ck at mid-rail, then a growing start
vck_pc ckin_pc 0 pwl(
+ {0*per} {vdd/2}
+ {40*per} {vdd/2}
+ {40.25*per} {vdd*0.542}
+ {40.75*per} {vdd*0.458}
+ {41*per} {vdd/2}
+ {41.25*per} {vdd*0.583}
+ {41.75*per} {vdd*0.417}
+ {42*per} {vdd/2}
+ {42.25*per} {vdd*0.625}
+ {42.75*per} {vdd*0.375}
+ {43*per} {vdd/2}
+ {43.25*per} {vdd*0.667}
+ {43.75*per} {vdd*0.333}
+ {44*per} {vdd/2}
+ {44.25*per} {vdd*0.708}
+ {44.75*per} {vdd*0.292}
+ {45*per} {vdd/2}
+ {45.25*per} {vdd*0.750}
+ {45.75*per} {vdd*0.250}
+ {46*per} {vdd/2}
+ {46.25*per} {vdd*0.792}
+ {46.75*per} {vdd*0.208}
+ {47*per} {vdd/2}
+ {47.25*per} {vdd*0.833}
+ {47.75*per} {vdd*0.167}
+ {48*per} {vdd/2}
+ {48.25*per} {vdd*0.875}
+ {48.75*per} {vdd*0.125}
+ {49*per} {vdd/2}
+ {49.25*per} {vdd*0.917}
+ {49.75*per} {vdd*0.083}
+ {50*per} {vdd/2}
+ {50.25*per} {vdd*0.958}
+ {50.75*per} {vdd*0.042}
+ {51*per} {vdd/2}
+ {51.25*per} {vdd*1.000}
+ {51.75*per} {vdd*0.000}
+ {51.98*per} {vdd/2}
+ {52*per} 0
+ {52.04*per} {vdd}
+ {52.5*per} {vdd}
+ {52.54*per} 0
+ {53*per} 0
+ ) r={52*per}
rck_pc ckin_pc ck_pc 200 $ source impedance
cwck_pc ck_pc 0 10f $ 50 um route
ven_pc enin_pc 0 pwl(0 {vdd} 1 {vdd})
xbe_pc en_pc enin_pc vddb 0 sg13g2_buf_2
cwen_pc en_pc 0 20f $ 100 um route
vrst_pc rstin_pc 0 pwl(0 {vdd} {70*per} {vdd} {70*per+100p} 0)
xbr_pc rst_pc rstin_pc vddb 0 sg13g2_buf_2
cwrst_pc rst_pc 0 20f $ 100 um route
xpc vdd_pc 0 ck_pc en_pc rst_pc out_pc closed_pc clkgate
cload_pc out_pc 0 250f $ converter clock load
cwcl_pc closed_pc 0 20f $ 100 um route
xbl_pc sense_pc closed_pc vddb 0 sg13g2_buf_2


* power-up state, both detectors discharged
.ic v(xpa.g1)={vdd} v(xpa.g2)=0 v(xpa.g3)={vdd} v(xpa.e1)=0 v(xpa.e3)=0 v(xpa.xh)=0 v(xpa.xl)=0
.ic v(xpa.d1)={vdd} v(xpa.d2)=0 v(xpa.d3)={vdd}
.ic v(xpb.g1)={vdd} v(xpb.g2)=0 v(xpb.g3)={vdd} v(xpb.e1)=0 v(xpb.e3)=0 v(xpb.xh)=0 v(xpb.xl)=0
.ic v(xpc.g1)={vdd} v(xpc.g2)=0 v(xpc.g3)={vdd} v(xpc.e1)=0 v(xpc.e3)=0 v(xpc.xh)=0 v(xpc.xl)=0
.ic v(xpc.d1)={vdd} v(xpc.d2)=0 v(xpc.d3)={vdd}

.control
set wr_singlescale
set wr_vecnames
set minimum = 100
set startup = 0
set runts = 0
set lowflag = 0
set slowest = 0
set stray = 0
set lowest = 100

foreach mhz 1000 500
  let p = 1e-6/$mhz
  alterparam per=$&p
  reset
  save v(vdd_en) v(ck_en) v(en_en) v(rst_rs) i(vdd_en) i(vdd_rs) i(vdd_pa)
  save v(out_en) v(out_rs) v(out_pa) v(out_pb) v(out_pc)
  save v(closed_en) v(closed_rs) v(closed_pa) v(closed_pb) v(closed_pc)
  save v(xpa.clr) v(xpb.clr) v(xpc.clr)
  let step = p/50
  let stop = 134*p
  tran $&step $&stop
  wrdata gate_$mhz v(ck_en) v(out_en) v(out_rs) v(out_pa) v(out_pb) v(out_pc) v(closed_en) v(closed_rs)

  meas tran supply find v(vdd_en) at=1e-10
  let half = supply/2
  let low = supply/10
  let high = supply*0.9
  let shortest = 100

  * every high and low pulse against the period, and the closed flag at each rising edge
  foreach name en rs pa pb pc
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
      if level < half
        let lowflag = $lowflag + 1
        set lowflag = "$&lowflag"
      end
      let k = k + 1
    end
  end
  echo min pulse at $mhz MHz: $&shortest
  if shortest < $minimum
    set minimum = "$&shortest"
  end

  * pulses at out before rst is released at power-up
  foreach name pa pb pc
    let s10 = (v(out_$name) gt low) * (time lt 70*p)
    let n = length(s10)
    let d10 = s10[1,n-1] - s10[0,n-2]
    let count = floor(length(d10)*mean(d10 gt 0) + 0.5)
    let startup = $startup + count
    set startup = "$&startup"
  end

  * pulses after the first release of rst while en is still low
  let s10 = (v(out_en) gt low) * (time lt 6.5*p)
  let n = length(s10)
  let d10 = s10[1,n-1] - s10[0,n-2]
  let count = floor(length(d10)*mean(d10 gt 0) + 0.5)
  let stray = $stray + count
  set stray = "$&stray"

  * closed flag latency after en falls and after rst rises
  let s = v(en_en) gt half
  let n = length(s)
  let d = s[1,n-1] - s[0,n-2]
  let falls = floor(length(d)*mean(d lt 0) + 0.5)
  let k = 1
  while k <= falls
    meas tran edge when v(en_en)=$&half fall=$&k
    meas tran shut when v(closed_en)=$&half fall=1 td=$&edge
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
    meas tran shut when v(closed_rs)=$&half fall=1 td=$&edge
    let cycles = (shut - edge)/p
    if cycles > $slowest
      set slowest = "$&cycles"
    end
    let k = k + 1
  end

  * output edges, supply current and the idle clear at power-up
  if $mhz = 1000
    meas tran rise_time trig v(out_en) val=$&supply*0.2 rise=3 targ v(out_en) val=$&supply*0.8 rise=3
    meas tran fall_time trig v(out_en) val=$&supply*0.8 fall=3 targ v(out_en) val=$&supply*0.2 fall=3
    meas tran open_current avg i(vdd_rs) from=$&p*7 to=$&p*10
    meas tran shut_current avg i(vdd_en) from=$&p*3 to=$&p*6
    meas tran held_current avg i(vdd_pa) from=$&p*55 to=$&p*65
    meas tran clear_a when v(xpa.clr)=$&half rise=1
    meas tran clear_b when v(xpb.clr)=$&half rise=1
    meas tran clear_c when v(xpc.clr)=$&half rise=1
    let out_rise_ps = rise_time*1e12
    let out_fall_ps = fall_time*1e12
    let supply_ua = -open_current*1e6
    let closed_supply_ua = -shut_current*1e6
    let reset_supply_ua = -held_current*1e6
    let idle_clear_ns = max(max(clear_a, clear_b), clear_c)*1e9
    set keep_rise = "$&out_rise_ps"
    set keep_fall = "$&out_fall_ps"
    set keep_open = "$&supply_ua"
    set keep_shut = "$&closed_supply_ua"
    set keep_held = "$&reset_supply_ua"
    set keep_idle = "$&idle_clear_ns"
  end
end

let min_pulse_pct = $minimum
let runt_count = $runts
let closed_low_pulses = $lowflag
let startup_pulses = $startup
let stray_pulses = $stray
let min_low_pct = $lowest
let close_latency_cycles = $slowest
let out_rise_ps = $keep_rise
let out_fall_ps = $keep_fall
let supply_ua = $keep_open
let closed_supply_ua = $keep_shut
let reset_supply_ua = $keep_held
let idle_clear_ns = $keep_idle
print min_pulse_pct min_low_pct runt_count closed_low_pulses startup_pulses stray_pulses close_latency_cycles
print out_rise_ps out_fall_ps supply_ua closed_supply_ua reset_supply_ua idle_clear_ns
.endc

.end
