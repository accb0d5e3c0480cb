comparator delay at the outermost thresholds, 10 mV overdrive

.include $ROOT/netlist/comparator.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/reference_resistor.spice

.param vcm=0.9 thr=0.1875 vod=0.01 per=15.625n t0=2n
.csparam per={per}
.csparam t0={t0}
.csparam vcm={vcm}
.csparam thr={thr}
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

* bias cell and the quantizer's mirror on a supply of their own, so that i(vdda) is the
* comparator alone; bench reference through 50 ohm
vbias vbias 0 {vdd}
vrefp_src refp_src 0 1.025
rrefp refp_src refp 50
vrefn_src refn_src 0 0.775
rrefn refn_src refn 50
xbias refp refn ib1 ib2 ibq idacp idacn refx refy vbias 0 bias
xrref refx refy 0 reference_resistor

* the other consumers' reference devices
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp idacp idacp vbias vbias sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2
xloadn idacn idacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* Copy of the quantizer's mirror, which tests/test_benches.py holds equal to the cell's.
* The device under test sits on xmb6, the outermost comparator's output, and the other
* six outputs feed copies of the comparator's bias diode.
xmbn ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbs bp ibq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp bp bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb0 icmp0 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 icmp1 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 icmp2 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 icmp3 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 icmp4 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 icmp5 bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6 ibm bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmib ibm ibias 0
xcb0 icmp0 icmp0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb1 icmp1 icmp1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2 icmp2 icmp2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb3 icmp3 icmp3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb4 icmp4 icmp4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb5 icmp5 icmp5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The overdrive alternates sign every period, so OUT toggles once per decision.
* One run sits on +thr, the next on -thr.
vipc vip1 0 {vcm}
vipt vip2 vip1 {thr/2}
vipo vips vip2 pulse({-vod/2} {vod/2} {t0+per-4n} 100p 100p {per-100p} {2*per})
vinc vin1 0 {vcm}
vint vin2 vin1 {-thr/2}
vino vins vin2 pulse({vod/2} {-vod/2} {t0+per-4n} 100p 100p {per-100p} {2*per})
vrp vrps 0 {vcm+thr/2}
vrn vrns 0 {vcm-thr/2}

* summing node impedance
rip vips vip 2k
rin vins vin 2k

* ladder taps with their decoupling, as in the quantizer
rrp vrps vrp 30k
rrn vrns vrn 30k
xctp vrp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctn vrn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* offset trim at code 16, balanced, as the logic holds it before its search
xdut vip vin vrp vrn clk out outb ibias 0 0 0 0 vddd vdda 0 comparator

* next stage
xlp1 outl out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 outl out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
xlp2 outbl outb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 outbl outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
cwire_out out 0 5f
cwire_outb outb 0 5f

.control
save clk out outb vip vin vips vins vrp vrn vdda#branch vmib#branch
let worst = 0
let wrong = 0
let kick = 0
let kickdiff = 0
let kickref = 0
let iddsum = 0
let ibsum = 0
let side = 0
while side < 2
  let sign = 1 - 2*side
  let hp = sign*thr/2
  let hn = -sign*thr/2
  let rp = vcm + sign*thr/2
  let rn = vcm - sign*thr/2
  alter vipt dc = $&hp
  alter vint dc = $&hn
  alter vrp dc = $&rp
  alter vrn dc = $&rn
  tran 10p 112n 0 20p

  let kickp = abs(v(vip)-v(vips))
  let kickn = abs(v(vin)-v(vins))
  let kickd = abs(v(vip)-v(vin)-v(vips)+v(vins))
  let kickr = abs(v(vrp)-v(vrn)-2*sign*thr/2)

  * delay and decision of every period after the first
  let k = 1
  while k < 7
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
    meas tran kr max kickr from=$&tk1 to=$&tk2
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
    if kr > kickref
      let kickref = kr
    end
    let k = k + 1
  end

  * supply current over whole periods
  let idd = 1
  meas tran idd avg vdda#branch from=$&t0 to=$&tedge
  if idd > 0
    echo "supply current not measured"
    quit 1
  end
  let iddsum = iddsum + idd
  let ib = -1
  meas tran ib avg vmib#branch from=$&t0 to=$&tedge
  if ib <= 0
    echo "bias current not measured"
    quit 1
  end
  let ibsum = ibsum + ib
  let side = side + 1
end

if wrong > 0
  echo "wrong or unmeasured decisions: $&wrong"
  quit 1
end
let delay_ns = worst*1e9
let kick_mv = kick*1e3
let kickdiff_mv = kickdiff*1e3
let kickref_mv = kickref*1e3
let idd_ua = -iddsum/2*1e6
let ib_ua = ibsum/2*1e6
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kick_mv"
echo "kickback_diff_mv = $&kickdiff_mv"
echo "kickback_ref_mv = $&kickref_mv"
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
.endc
.end
