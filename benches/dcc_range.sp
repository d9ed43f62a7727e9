dcc trim range at the ends of the integrator
.param vring_level=0.9
.param tstart=40n thold=400n tend=550n
.csparam vdd={vdd}
.csparam tstart={tstart}
.csparam thold={thold}
.csparam tend={tend}

* supplies
vdcc vdd_dcc 0 {vdd}
vbench vdd 0 {vdd}

* clock from the ring, 40 ps edges, 200 ohm, kit buffer
vck cks 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rck cks ckb 200
xbck ck ckb vdd 0 sg13g2_buf_2

* ring virtual supply, ring node load estimated
vvring vrs 0 {vring_level}
rvring vrs vring 1k
cvring vring 0 200f

* logic inputs through kit buffers
vhold hs 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0 {thold} 0 {thold+50p} {vdd})
xbhold hold hs vdd 0 sg13g2_buf_2
vrst rs 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0)
xbrst rst rs vdd 0 sg13g2_buf_2
vb3 s3 0 0
vb2 s2 0 0
vb1 s1 0 {vdd}
vb0 s0 0 0
xbb3 band3 s3 vdd 0 sg13g2_buf_2
xbb2 band2 s2 vdd 0 sg13g2_buf_2
xbb1 band1 s1 vdd 0 sg13g2_buf_2
xbb0 band0 s0 vdd 0 sg13g2_buf_2

* bias stand-in
iidcc idcc 0 10u

xdut vdd_dcc 0 ck sense hold rst vring band3 band2 band1 band0 idcc out dcc

* gate stand-in: clock pins of the gate, 50 um route, buffer into the converter pin
xlf1 lf1 out vdd 0 sg13g2_inv_1
xlf2 lf2 out vdd 0 sg13g2_inv_1
cwout out 0 10f
xg1 g1 out vdd 0 sg13g2_buf_2
xg2 sense g1 vdd 0 sg13g2_buf_8
csense sense 0 250f

.control
set num_threads=1
setplot const
let half = vdd/2

* period, ck duty, band code per case
compose cper values 1n 1n 2n 2n
compose cduty values 0.40 0.60 0.40 0.60
compose cb3 values 0 0 1 1
compose cb2 values 0 0 1 1
compose cb1 values 1 1 0 0

foreach k 0 1 2 3
  setplot const
  let per = cper[$k]
  * 4 ps less for the skew of the input buffer
  let width = cduty[$k]*per - 44p
  alter @vck[pulse] = [ 0 $&vdd 0 40p 40p $&width $&per ]
  let v3 = cb3[$k]*vdd
  let v2 = cb2[$k]*vdd
  let v1 = cb1[$k]*vdd
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  save v(ck) v(sense) v(xdut.vc) i(vdcc) i(vvring)
  tran 1p $&tend 0 10p
  linearize

  * duty over a running window of 16 periods
  let window = 16*per
  let step = 1p
  let span = floor(window/step)
  let high = v(sense) gt half
  let area = integ(high)
  let ckhigh = v(ck) gt half
  let ckarea = integ(ckhigh)
  let last = floor(thold/step) - 1
  let duty_pct = 100*(area[last] - area[last-span])/window
  let raw_pct = 100*(ckarea[last] - ckarea[last-span])/window

  * settling: last window before the hold that is more than 0.5 % off
  let first = floor((tstart + window)/step)
  let i = last
  let settle_ns = 0
  while i > first
    let d = 100*(area[i] - area[i-span])/window
    if abs(d - duty_pct) > 0.5
      let settle_ns = (i*step - tstart)/1n
      break
    end
    let i = i - floor(per/step)
  end

  * preset and drift while held
  let vc_run = v(xdut.vc)[last]
  let ih = floor((thold + 50n)/step)
  let ie = floor(tend/step) - 1
  let vc_held = v(xdut.vc)[ih]
  let drift_mv = 1000*(v(xdut.vc)[ie] - v(xdut.vc)[ih])

  * supply current while running
  let ia = floor((thold - 200n)/step)
  let idcc_ua = -1e6*mean(i(vdcc)[ia,last])
  let iring_ua = -1e6*mean(i(vvring)[ia,last])

  let freq_mhz = 1e-6/per
  let trim_pct = duty_pct - raw_pct
  print freq_mhz raw_pct trim_pct vc_run
  destroy all
end
.endc
.end
