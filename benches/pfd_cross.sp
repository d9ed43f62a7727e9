pfd at the temperature ends and 1.14 V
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
foreach tend cold hot
 foreach side ref fb
  foreach k 1000 100 0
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
    strcmp nothot $tend hot
    if $nothot ne 0
      option temp=-40
    else
      option temp=125
    end
    alter vdd dc=1.14
    alter vddp dc=1.14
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
    echo "up_ps_{$tend}_{$side}_lead_$k = $&up_ps"
    echo "dn_ps_{$tend}_{$side}_lead_$k = $&dn_ps"
    echo "net_error_ps_{$tend}_{$side}_lead_$k = $&err_ps"
    if upw lt 0 or dnw lt 0
      set pfdok = 0
    end
    if abs(err_ps) gt 25
      set pfdok = 0
    end
  end
 end
end
echo "pfd_cross_ok = $pfdok"
.endc
.end
