quantizer check: slow differential ramp across all seven thresholds

.include $ROOT/netlist/comparator.spice
.include $ROOT/netlist/quantizer.spice

.param vcm=0.9 vrefp=1.025 vrefn=0.775 swing=0.25 per=15.625n ncyc=160
.csparam per={per}
.csparam ncyc={ncyc}
.csparam swing={swing}
.csparam lsb={(vrefp-vrefn)/4}
.csparam vhalf={vdd/2}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through the bench's 50 ohm
vrefp vrefps 0 {vrefp}
vrefn vrefns 0 {vrefn}
rrefp vrefps vrefp 50
rrefn vrefns vrefn 50

* Rising edges sit 5 ns before each multiple of the period, so that
* linearize at the period samples every code 5 ns after its decision.
vclk clks 0 pulse(0 {vddd} {per-5n-60p} 100p 100p {per/2-100p} {per})
rclk clks clkin 50
xbp1 clkb clkin vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 clk clkb vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2 clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

vbias vbias 0 {vdd}
ib vbias ibias 10u

* differential ramp from -swing to +swing through the summing node's 2 kohm
vqps vqps 0 pwl(0 {vcm-swing/2} {ncyc*per} {vcm+swing/2})
vqns vqns 0 pwl(0 {vcm+swing/2} {ncyc*per} {vcm-swing/2})
rqp vqps vqp 2k
rqn vqns vqn 2k

xq vqp vqn vrefp vrefn clk d0 d1 d2 d3 d4 d5 d6 vcmq ibias vdda 0 quantizer

* next stage on every output
.subckt nextstage in vddd vss
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
cwire in vss 5f
.ends nextstage
xl0 d0 vddd 0 nextstage
xl1 d1 vddd 0 nextstage
xl2 d2 vddd 0 nextstage
xl3 d3 vddd 0 nextstage
xl4 d4 vddd 0 nextstage
xl5 d5 vddd 0 nextstage
xl6 d6 vddd 0 nextstage

.control
save d0 d1 d2 d3 d4 d5 d6 vqp vqn vqps vqns vcmq xq.tap1 xq.tap7 vdda#branch vrefp#branch vrefn#branch
let tstop = ncyc*per
tran $&per $&tstop 0 20p

* supply, reference pins and common-mode tap over the whole ramp
meas tran idd avg vdda#branch from=$&per to=$&tstop
meas tran irefp avg vrefp#branch from=$&per to=$&tstop
meas tran irefn avg vrefn#branch from=$&per to=$&tstop
meas tran vcmavg avg v(vcmq) from=$&per to=$&tstop
meas tran tap1pp pp v(xq.tap1) from=$&per to=$&tstop
meas tran tap7pp pp v(xq.tap7) from=$&per to=$&tstop
let refouter = v(xq.tap7)-v(xq.tap1)
meas tran refouterpp pp refouter from=$&per to=$&tstop
let kick = abs(v(vqp)-v(vqps)-v(vqn)+v(vqns))
meas tran kickmax max kick from=$&per to=$&tstop

* kick in the first 2 ns after a rising edge, every 16th period
let kickdec = 0
let m = 8
while m < ncyc
  let w1 = m*per - 5.2n
  let w2 = m*per - 3n
  meas tran kw max kick from=$&w1 to=$&w2
  if kw > kickdec
    let kickdec = kw
  end
  let m = m + 16
end

let idd_ua = -idd*1e6
let irefp_ua = -irefp*1e6
let irefn_ua = -irefn*1e6
let tap1_ripple_mv = tap1pp*1e3
let tap7_ripple_mv = tap7pp*1e3
let refouter_ripple_mv = refouterpp*1e3
let kick_diff_mv = kickmax*1e3
let kick_decision_mv = kickdec*1e3
echo "idd_ua = $&idd_ua"
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
echo "vcm_v = $&vcmavg"
echo "tap1_ripple_mv = $&tap1_ripple_mv"
echo "tap7_ripple_mv = $&tap7_ripple_mv"
echo "outer_reference_ripple_mv = $&refouter_ripple_mv"
echo "vq_kick_diff_mv = $&kick_diff_mv"
echo "vq_kick_diff_decision_mv = $&kick_decision_mv"

* threshold of each output from its first rising edge
let tfirst = 2*per
let step = 2*swing/ncyc
let worst = 0
let k = 0
while k < 7
  let ideal = (2*k-6)*lsb/2
  let trise = -1
  meas tran trise when v(d$&k)=$&vhalf rise=1 td=$&tfirst
  if trise < 0
    echo "D$&k never rose"
    quit 1
  end
  let edge = floor((trise+5n)/per)*per - 5n
  let thr = -swing + 2*swing*edge/tstop - step/2
  let err = thr - ideal
  if abs(err) > worst
    let worst = abs(err)
  end
  let thr_mv = thr*1e3
  let err_mv = err*1e3
  echo "thr_mv_d$&k = $&thr_mv"
  echo "err_mv_d$&k = $&err_mv"
  let k = k + 1
end
let worst_err_mv = worst*1e3
echo "worst_threshold_error_mv = $&worst_err_mv"

* thermometer check on every sampled code
linearize d0 d1 d2 d3 d4 d5 d6
let b0 = d0 gt vhalf
let b1 = d1 gt vhalf
let b2 = d2 gt vhalf
let b3 = d3 gt vhalf
let b4 = d4 gt vhalf
let b5 = d5 gt vhalf
let b6 = d6 gt vhalf
let code = b0 + b1 + b2 + b3 + b4 + b5 + b6
let bubble = (b1 gt b0) + (b2 gt b1) + (b3 gt b2) + (b4 gt b3) + (b5 gt b4) + (b6 gt b5)
let bubbles = 0
let falls = 0
let i = 2
while i < length(code)
  let bubbles = bubbles + bubble[i]
  if code[i] < code[i-1]
    let falls = falls + 1
  end
  let i = i + 1
end
let last = code[length(code)-1]
echo "final_code = $&last"
echo "bubbles = $&bubbles"
echo "code_falls = $&falls"
if bubbles + falls > 0
  quit 1
end
.endc
.end
