comparator delay at the outermost thresholds, 10 mV overdrive

.include $ROOT/netlist/comparator.spice

.param vcm=0.9 thr=0.1875 vod=0.01 per=15.625n t0=2n
.csparam per={per}
.csparam t0={t0}
.csparam vhalf={vdd/2}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock buffer
vclk clks 0 pulse(0 {vddd} {t0-60p} 100p 100p {per/2-100p} {per})
rclk clks clkin 50
xbp1 clkb clkin vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 clk clkb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias current from its own supply, so that i(vdda) is the comparator alone
vbias vbias 0 {vdd}
ib vbias ibias 10u

* Decisions 0 to 5 sit on the +thr threshold and 6 to 11 on -thr. The overdrive
* alternates sign every period, so OUT toggles once per decision.
vipc vip1 0 {vcm}
vipt vip2 vip1 pwl(0 {thr/2} {t0+6*per-4n} {thr/2} {t0+6*per-3.9n} {-thr/2})
vipo vips vip2 pulse({-vod/2} {vod/2} {t0+per-4n} 100p 100p {per-100p} {2*per})
vinc vin1 0 {vcm}
vint vin2 vin1 pwl(0 {-thr/2} {t0+6*per-4n} {-thr/2} {t0+6*per-3.9n} {thr/2})
vino vins vin2 pulse({vod/2} {-vod/2} {t0+per-4n} 100p 100p {per-100p} {2*per})
vrp vrps 0 pwl(0 {vcm+thr/2} {t0+6*per-4n} {vcm+thr/2} {t0+6*per-3.9n} {vcm-thr/2})
vrn vrns 0 pwl(0 {vcm-thr/2} {t0+6*per-4n} {vcm-thr/2} {t0+6*per-3.9n} {vcm+thr/2})

* summing node and ladder tap impedances
rip vips vip 2k
rin vins vin 2k
rrp vrps vrp 30k
rrn vrns vrn 30k

xdut vip vin vrp vrn clk out outb ibias vdda 0 comparator

* next stage
xlp1 outl out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 outl out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
xlp2 outbl outb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 outbl outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
cwire_out out 0 5f
cwire_outb outb 0 5f

.control
save clk out outb vip vin vips vins vrp vrn vrps vrns vdda#branch
tran 10p 192n 0 20p
let kickp = abs(v(vip)-v(vips))
let kickn = abs(v(vin)-v(vins))
let kickd = abs(v(vip)-v(vin)-v(vips)+v(vins))

* delay and decision of every period after the first
let worst = 0
let wrong = 0
let kick = 0
let kickdiff = 0
let k = 1
while k < 12
  let tedge = t0 + k*per
  let tw = tedge - 1n
  let tchk = tedge + 7n
  let tk1 = tedge - 3n
  let tk2 = tedge + 8.5n
  * a failed meas keeps the old value, so a negative dly flags a missing crossing
  let dly = -1
  meas tran dly trig v(clk) val=$&vhalf rise=1 td=$&tw targ v(out) val=$&vhalf cross=1 td=$&tw
  meas tran vout find v(out) at=$&tchk
  meas tran voutb find v(outb) at=$&tchk
  meas tran kp max kickp from=$&tk1 to=$&tk2
  meas tran kn max kickn from=$&tk1 to=$&tk2
  meas tran kd max kickd from=$&tk1 to=$&tk2
  let up = (k - 2*floor(k/2))
  if up = 1
    if vout < vhalf
      let wrong = wrong + 1
    end
    if voutb > vhalf
      let wrong = wrong + 1
    end
  else
    if vout > vhalf
      let wrong = wrong + 1
    end
    if voutb < vhalf
      let wrong = wrong + 1
    end
  end
  if dly < 0
    let wrong = wrong + 1
  end
  if dly > per/2
    let wrong = wrong + 1
  end
  if dly > worst
    let worst = dly
  end
  if kp > kick
    let kick = kp
  end
  if kn > kick
    let kick = kn
  end
  if kd > kickdiff
    let kickdiff = kd
  end
  let k = k + 1
end

* supply current over whole periods
meas tran idd avg vdda#branch from=$&t0 to=$&tedge

if wrong > 0
  echo "wrong or unmeasured decisions: $&wrong"
  quit 1
end
let delay_ns = worst*1e9
let kick_mv = kick*1e3
let kickdiff_mv = kickdiff*1e3
let idd_ua = -idd*1e6
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kick_mv"
echo "kickback_diff_mv = $&kickdiff_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
