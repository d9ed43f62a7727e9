clkgate testbench: power-up from a random state

.param per=1n

* supplies
vddb vddb 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
vdd_pb vdd_pb 0 {vdd}
vdd_pc vdd_pc 0 {vdd}

* ck stands still for 20 periods before it starts, over twice the longest idle clear seen
* (8.9 ns, slow corner, with 40 periods)

* power-up with ck held low, then a growing start
vck_pa ckin_pa 0 pwl(
+ {0*per} 0
+ {20*per} 0
+ {20.4225*per} 0
+ {20.4625*per} {vdd}
+ {20.5375*per} {vdd}
+ {20.5775*per} 0
+ {21.405*per} 0
+ {21.445*per} {vdd}
+ {21.555*per} {vdd}
+ {21.595*per} 0
+ {22.3875*per} 0
+ {22.4275*per} {vdd}
+ {22.5725*per} {vdd}
+ {22.6125*per} 0
+ {23.37*per} 0
+ {23.41*per} {vdd}
+ {23.59*per} {vdd}
+ {23.63*per} 0
+ {24.3525*per} 0
+ {24.3925*per} {vdd}
+ {24.6075*per} {vdd}
+ {24.6475*per} 0
+ {25.335*per} 0
+ {25.375*per} {vdd}
+ {25.625*per} {vdd}
+ {25.665*per} 0
+ {26.3175*per} 0
+ {26.3575*per} {vdd}
+ {26.6425*per} {vdd}
+ {26.6825*per} 0
+ {27.3*per} 0
+ {27.34*per} {vdd}
+ {27.66*per} {vdd}
+ {27.7*per} 0
+ {28.2825*per} 0
+ {28.3225*per} {vdd}
+ {28.6775*per} {vdd}
+ {28.7175*per} 0
+ {29.265*per} 0
+ {29.305*per} {vdd}
+ {29.695*per} {vdd}
+ {29.735*per} 0
+ {30.2475*per} 0
+ {30.2875*per} {vdd}
+ {30.7125*per} {vdd}
+ {30.7525*per} 0
+ {31.23*per} 0
+ {31.27*per} {vdd}
+ {31.73*per} {vdd}
+ {31.98*per} 0
+ {32*per} 0
+ {32.04*per} {vdd}
+ {32.5*per} {vdd}
+ {32.54*per} 0
+ {33*per} 0
+ ) r={32*per}
rck_pa ckin_pa ck_pa 200 $ source impedance
cwck_pa ck_pa 0 10f $ 50 um route
ven_pa enin_pa 0 pwl(0 {vdd} 1 {vdd})
xbe_pa en_pa enin_pa vddb 0 sg13g2_buf_2
cwen_pa en_pa 0 20f $ 100 um route
vrst_pa rstin_pa 0 pwl(0 {vdd} {50*per} {vdd} {50*per+100p} 0)
xbr_pa rst_pa rstin_pa vddb 0 sg13g2_buf_2
cwrst_pa rst_pa 0 20f $ 100 um route
xpa vdd_pa 0 ck_pa en_pa rst_pa out_pa closed_pa clkgate
cload_pa out_pa 0 250f $ converter clock load
cwcl_pa closed_pa 0 20f $ 100 um route
xbl_pa sense_pa closed_pa vddb 0 sg13g2_buf_2

* power-up with ck held high, then a growing start
vck_pb ckin_pb 0 pwl(
+ {0*per} {vdd}
+ {20*per} {vdd}
+ {20.4225*per} {vdd}
+ {20.4625*per} 0
+ {20.5375*per} 0
+ {20.5775*per} {vdd}
+ {21.405*per} {vdd}
+ {21.445*per} 0
+ {21.555*per} 0
+ {21.595*per} {vdd}
+ {22.3875*per} {vdd}
+ {22.4275*per} 0
+ {22.5725*per} 0
+ {22.6125*per} {vdd}
+ {23.37*per} {vdd}
+ {23.41*per} 0
+ {23.59*per} 0
+ {23.63*per} {vdd}
+ {24.3525*per} {vdd}
+ {24.3925*per} 0
+ {24.6075*per} 0
+ {24.6475*per} {vdd}
+ {25.335*per} {vdd}
+ {25.375*per} 0
+ {25.625*per} 0
+ {25.665*per} {vdd}
+ {26.3175*per} {vdd}
+ {26.3575*per} 0
+ {26.6425*per} 0
+ {26.6825*per} {vdd}
+ {27.3*per} {vdd}
+ {27.34*per} 0
+ {27.66*per} 0
+ {27.7*per} {vdd}
+ {28.2825*per} {vdd}
+ {28.3225*per} 0
+ {28.6775*per} 0
+ {28.7175*per} {vdd}
+ {29.265*per} {vdd}
+ {29.305*per} 0
+ {29.695*per} 0
+ {29.735*per} {vdd}
+ {30.2475*per} {vdd}
+ {30.2875*per} 0
+ {30.7125*per} 0
+ {30.7525*per} {vdd}
+ {31.23*per} {vdd}
+ {31.27*per} 0
+ {31.73*per} 0
+ {31.77*per} {vdd}
+ {32*per} 0
+ {32.04*per} {vdd}
+ {32.5*per} {vdd}
+ {32.54*per} 0
+ {33*per} 0
+ ) r={32*per}
rck_pb ckin_pb ck_pb 200 $ source impedance
cwck_pb ck_pb 0 10f $ 50 um route
ven_pb enin_pb 0 pwl(0 {vdd} 1 {vdd})
xbe_pb en_pb enin_pb vddb 0 sg13g2_buf_2
cwen_pb en_pb 0 20f $ 100 um route
vrst_pb rstin_pb 0 pwl(0 {vdd} {50*per} {vdd} {50*per+100p} 0)
xbr_pb rst_pb rstin_pb vddb 0 sg13g2_buf_2
cwrst_pb rst_pb 0 20f $ 100 um route
xpb vdd_pb 0 ck_pb en_pb rst_pb out_pb closed_pb clkgate
cload_pb out_pb 0 250f $ converter clock load
cwcl_pb closed_pb 0 20f $ 100 um route
xbl_pb sense_pb closed_pb vddb 0 sg13g2_buf_2

* power-up with ck at mid-rail, then a growing start
vck_pc ckin_pc 0 pwl(
+ {0*per} {vdd/2}
+ {20*per} {vdd/2}
+ {20.25*per} {vdd*0.542}
+ {20.75*per} {vdd*0.458}
+ {21*per} {vdd/2}
+ {21.25*per} {vdd*0.583}
+ {21.75*per} {vdd*0.417}
+ {22*per} {vdd/2}
+ {22.25*per} {vdd*0.625}
+ {22.75*per} {vdd*0.375}
+ {23*per} {vdd/2}
+ {23.25*per} {vdd*0.667}
+ {23.75*per} {vdd*0.333}
+ {24*per} {vdd/2}
+ {24.25*per} {vdd*0.708}
+ {24.75*per} {vdd*0.292}
+ {25*per} {vdd/2}
+ {25.25*per} {vdd*0.750}
+ {25.75*per} {vdd*0.250}
+ {26*per} {vdd/2}
+ {26.25*per} {vdd*0.792}
+ {26.75*per} {vdd*0.208}
+ {27*per} {vdd/2}
+ {27.25*per} {vdd*0.833}
+ {27.75*per} {vdd*0.167}
+ {28*per} {vdd/2}
+ {28.25*per} {vdd*0.875}
+ {28.75*per} {vdd*0.125}
+ {29*per} {vdd/2}
+ {29.25*per} {vdd*0.917}
+ {29.75*per} {vdd*0.083}
+ {30*per} {vdd/2}
+ {30.25*per} {vdd*0.958}
+ {30.75*per} {vdd*0.042}
+ {31*per} {vdd/2}
+ {31.25*per} {vdd*1.000}
+ {31.75*per} {vdd*0.000}
+ {31.98*per} {vdd/2}
+ {32*per} 0
+ {32.04*per} {vdd}
+ {32.5*per} {vdd}
+ {32.54*per} 0
+ {33*per} 0
+ ) r={32*per}
rck_pc ckin_pc ck_pc 200 $ source impedance
cwck_pc ck_pc 0 10f $ 50 um route
ven_pc enin_pc 0 pwl(0 {vdd} 1 {vdd})
xbe_pc en_pc enin_pc vddb 0 sg13g2_buf_2
cwen_pc en_pc 0 20f $ 100 um route
vrst_pc rstin_pc 0 pwl(0 {vdd} {50*per} {vdd} {50*per+100p} 0)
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
set openflag = 0
set lowest = 100

foreach mhz 1000 500
  let p = 1e-6/$mhz
  alterparam per=$&p
  reset
  save v(vdd_pa) i(vdd_pa)
  save v(out_pa) v(out_pb) v(out_pc) v(closed_pa) v(closed_pb) v(closed_pc)
  save v(xpa.clr) v(xpb.clr) v(xpc.clr)
  save v(rst_pa) v(rst_pb) v(rst_pc) v(sense_pa) v(sense_pb) v(sense_pc)
  let step = p/50
  let stop = 70*p
  tran $&step $&stop
  wrdata start_$mhz v(out_pa) v(out_pb) v(out_pc) v(closed_pa) v(closed_pb) v(closed_pc) v(rst_pa) v(rst_pb) v(rst_pc) v(sense_pa) v(sense_pb) v(sense_pc)

  meas tran supply find v(vdd_pa) at=1e-10
  let half = supply/2
  let low = supply/10
  let high = supply*0.9
  let shortest = 100

  * every high and low pulse against the period, and the closed report at each rising edge
  foreach name pa pb pc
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

  * pulses at out before rst is released at power-up
  foreach name pa pb pc
    let s10 = (v(out_$name) gt low) * (time lt 50*p)
    let n = length(s10)
    let d10 = s10[1,n-1] - s10[0,n-2]
    let count = floor(length(d10)*mean(d10 gt 0) + 0.5)
    let startup = $startup + count
    set startup = "$&startup"
  end

  * supply current held in reset and the idle clear at power-up
  if $mhz = 1000
    meas tran held_current avg i(vdd_pa) from=$&p*35 to=$&p*45
    meas tran clear_a when v(xpa.clr)=$&half rise=1
    meas tran clear_b when v(xpb.clr)=$&half rise=1
    meas tran clear_c when v(xpc.clr)=$&half rise=1
    let reset_supply_ua = -held_current*1e6
    let idle_clear_ns = max(max(clear_a, clear_b), clear_c)*1e9
    set keep_held = "$&reset_supply_ua"
    set keep_idle = "$&idle_clear_ns"
  end
end

let min_pulse_pct = $minimum
let runt_count = $runts
let closed_pulses = $openflag
let startup_pulses = $startup
let min_low_pct = $lowest
let reset_supply_ua = $keep_held
let idle_clear_ns = $keep_idle
print min_pulse_pct min_low_pct runt_count closed_pulses startup_pulses
print reset_supply_ua idle_clear_ns
.endc

.end
