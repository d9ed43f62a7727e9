divider count, slot window and supply current
.param fck=2e9 tck={1/fck}
* the operating point fails both gmin steppings before source stepping finds it, and source stepping
* alone finds the same one
.option method=trap gminsteps=0

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* ring output stand-in with 40 ps edges
vck sck 0 pulse(0 1.2 0 40p 40p {0.5*tck-40p} {tck})
rck sck ack 200
xbck ck ack vdd 0 sg13g2_buf_2
cck ck 0 10f $ estimated route 50 um from the ring

* power-up reset and the modulus sequence 5 0 1 2 3 4 5
* mod changes about 4 cycles after the last fb rise that a segment measures, well away from the
* next load, so the first rise after it starts the new count
vrst srst 0 pwl(0 1.2 {4*tck} 1.2 {4*tck+50p} 0)
vmod2 smod2 0 pwl(0 1.2 {65*tck} 1.2 {65*tck+50p} 0 {225*tck} 0 {225*tck+50p} 1.2)
vmod1 smod1 0 pwl(0 0 {139*tck} 0 {139*tck+50p} 1.2 {225*tck} 1.2 {225*tck+50p} 0)
vmod0 smod0 0 pwl(0 1.2 {65*tck} 1.2 {65*tck+50p} 0 {105*tck} 0 {105*tck+50p} 1.2 {139*tck} 1.2 {139*tck+50p} 0 {179*tck} 0 {179*tck+50p} 1.2 {225*tck} 1.2 {225*tck+50p} 0 {277*tck} 0 {277*tck+50p} 1.2)
xbrst rst srst vdd 0 sg13g2_buf_2
xbm2 mod2 smod2 vdd 0 sg13g2_buf_2
xbm1 mod1 smod1 vdd 0 sg13g2_buf_2
xbm0 mod0 smod0 vdd 0 sg13g2_buf_2

xdiv vddd 0 ck mod2 mod1 mod0 rst fb slot divider

* fb drives the pfd and the logic, slot drives the logic
vref sref 0 0
xbref ref sref vdd 0 sg13g2_buf_2
vclr sclr 0 1.2
xbclr clr sclr vdd 0 sg13g2_buf_2
xpfd vdd 0 ref fb clr up upb dn dnb pfd
xlfb fbl fb vdd 0 sg13g2_buf_2
xlslot slotl slot vdd 0 sg13g2_buf_2
cfb fb 0 4f $ estimated route 20 um
cslot slot 0 4f $ estimated route 20 um

.control
set divok = 1
foreach ghz 2 1
  let fset = $ghz*1e9
  alterparam fck = $&fset
  reset
  let tc = 1/fset

  * every modulus at 2 GHz, the first three segments at 1 GHz
  if $ghz eq 2
    let nseg = 7
    let tstop = 334*tc
  else
    let nseg = 3
    let tstop = 138*tc
  end

  * against tc/30 and the longer sequence, tc/15 moved every count by under 0.01 cycle, the slot's
  * lead and lag by under 0.014 cycle and fb's duty by under 0.1% at typ, slow and fast
  let tmax = tc/15
  tran $&tmax $&tstop 0 $&tmax
  compose tdlist values 10 65 105 139 179 225 277
  compose mlist values 10 5 6 7 8 9 10
  let half = 0.5*v(vddd)[0]
  set okf = 1
  let k = 0
  while k lt nseg
    let t0 = tdlist[k]*tc
    let m = mlist[k]
    let tr1 = -1
    let tr2 = -1
    let tr3 = -1
    meas tran tr1 when v(fb)=$&half rise=1 td=$&t0
    meas tran tr2 when v(fb)=$&half rise=2 td=$&t0
    meas tran tr3 when v(fb)=$&half rise=3 td=$&t0
    let p1 = (tr2 - tr1)/tc
    let p2 = (tr3 - tr2)/tc
    let ts = tr2 - 3.5*tc
    let tsr = -1
    let tsf = -1
    meas tran tsr when v(slot)=$&half rise=1 td=$&ts
    meas tran tsf when v(slot)=$&half fall=1 td=$&tr2
    let tff = -1
    meas tran tff when v(fb)=$&half fall=1 td=$&tr2
    let duty = 100*(tff - tr2)/(tr3 - tr2)
    let lead = (tr2 - tsr)/tc
    let lag = (tsf - tr2)/tc
    echo "fb_cycles_{$ghz}ghz_seg{$&k}_m{$&m} = $&p2"
    echo "fb_duty_pct_{$ghz}ghz_seg{$&k} = $&duty"
    echo "slot_lead_cycles_{$ghz}ghz_seg{$&k} = $&lead"
    echo "slot_lag_cycles_{$ghz}ghz_seg{$&k} = $&lag"
    if tr1 lt 0 or tr2 lt 0 or tr3 lt 0 or tsr lt 0 or tsf lt 0 or tff lt 0
      set okf = 0
    end
    if abs(p1 - 2*m) gt 0.25 or abs(p2 - 2*m) gt 0.25
      set okf = 0
    end
    if abs(lead - 2) gt 0.5 or abs(lag - 2) gt 0.5
      set okf = 0
    end

    * supply current in the normal case, N = 20 at 1 GHz
    if $ghz eq 1 and k eq 0
      meas tran iavg avg i(vddd) from=$&tr1 to=$&tr3
      let idd_ua = -iavg*1e6
      let pwr_uw = idd_ua*v(vddd)[0]
      echo "idd_ua_1ghz_m10 = $&idd_ua"
      echo "power_uw_1ghz_m10 = $&pwr_uw"
    end
    let k = k + 1
  end
  echo "div_ok_{$ghz}ghz = $okf"
  if $okf eq 0
    set divok = 0
  end
end
echo "div_ok = $divok"
.endc
.end
