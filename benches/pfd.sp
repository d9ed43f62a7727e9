pfd phase sweep, dead zone and clr
.param perr=0 clron=0
.option method=trap

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* reference through the input buffer
vref sref 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
rref sref aref 200
xbref ref aref vdd 0 sg13g2_buf_2

* feedback edge, the divider output stage stands in as a kit buffer
vfb sfb 0 pulse(0 1.2 {5n+perr} 100p 100p 9.9n 20n)
rfb sfb afb 200
xbfb fb afb vdd 0 sg13g2_buf_2

* clr from the logic, asserted over the second cycle when clron=1
vclr sclr 0 pwl(0 0 20n 0 20.1n {1.2*clron} 36n {1.2*clron} 36.1n 0)
rclr sclr aclr 200
xbclr clr aclr vdd 0 sg13g2_buf_2

xpfd vddp 0 ref fb clr up upb dn dnb pfd

* pump switch gate 5 fF and 10 um of route on each output
cup up 0 7f
cupb upb 0 7f
cdn dn 0 7f
cdnb dnb 0 7f

.control
set pfdok = 1
foreach side ref fb
  foreach k 2000 1000 500 200 100 50 20 0
    strcmp notfb $side fb
    if $notfb eq 0
      if $k eq 0
        continue
      end
      let pe = -$k*1e-12
    else
      let pe = $k*1e-12
    end
    alterparam perr = $&pe
    reset
    tran 1p 31n 0 5p
    let half = 0.5*v(vdd)[0]
    let upw = -1
    let dnw = -1
    meas tran upw trig v(up) val=$&half rise=1 td=22n targ v(up) val=$&half fall=1 td=22n
    meas tran dnw trig v(dn) val=$&half rise=1 td=22n targ v(dn) val=$&half fall=1 td=22n
    let up_ps = upw*1e12
    let dn_ps = dnw*1e12
    let net_ps = up_ps - dn_ps
    if $notfb ne 0
      let want = $k
    else
      let want = -$k
    end
    let err_ps = net_ps - want
    echo "up_ps_{$side}_lead_$k = $&up_ps"
    echo "dn_ps_{$side}_lead_$k = $&dn_ps"
    echo "net_error_ps_{$side}_lead_$k = $&err_ps"
    if upw lt 0 or dnw lt 0
      set pfdok = 0
    end
    if abs(err_ps) gt 25
      set pfdok = 0
    end
    if $k eq 0
      set up0 = "$&up_ps"
      set dn0 = "$&dn_ps"
      meas tran skew_up trig v(up) val=$&half rise=1 td=22n targ v(upb) val=$&half fall=1 td=22n
      meas tran skew_dn trig v(dn) val=$&half rise=1 td=22n targ v(dnb) val=$&half fall=1 td=22n
      let skup = skew_up*1e12
      let skdn = skew_dn*1e12
      echo "upb_skew_ps = $&skup"
      meas tran trst trig v(xpfd.qu) val=$&half rise=1 td=22n targ v(xpfd.rb) val=$&half fall=1 td=22n
      let rst_ps = trst*1e12
      echo "reset_delay_ps = $&rst_ps"
      meas tran ipfd avg i(vddp) from=11n to=31n
      let idd_ua = -ipfd*1e6
      echo "idd_ua_50mhz_zero_error = $&idd_ua"
      echo "dnb_skew_ps = $&skdn"
    end
  end
end

* clr held over the second cycle with ref leading by 1 ns
alterparam perr = 1n
alterparam clron = 1
reset
tran 1p 62n 0 5p
let half = 0.5*v(vdd)[0]
meas tran up_clr max v(up) from=21n to=35n
meas tran dn_clr max v(dn) from=21n to=35n
let upw = -1
let dnw = -1
meas tran upw trig v(up) val=$&half rise=1 td=42n targ v(up) val=$&half fall=1 td=42n
meas tran dnw trig v(dn) val=$&half rise=1 td=42n targ v(dn) val=$&half fall=1 td=42n
let clr_up_mv = up_clr*1e3
let clr_dn_mv = dn_clr*1e3
let after_ps = (upw - dnw)*1e12
echo "clr_up_max_mv = $&clr_up_mv"
echo "clr_dn_max_mv = $&clr_dn_mv"
echo "net_ps_after_clr = $&after_ps"
let clr_ok = (up_clr lt 0.1*half) * (dn_clr lt 0.1*half) * (abs(after_ps - 1000) lt 25) * (dnw gt 0)
echo "clr_ok = $&clr_ok"
echo "up_ps_zero_error = $up0"
echo "dn_ps_zero_error = $dn0"
let dz = ($up0 gt 50) * ($dn0 gt 50)
echo "no_dead_zone = $&dz"
let pfd_ok = $pfdok * dz * clr_ok
echo "pfd_ok = $&pfd_ok"
.endc
.end
