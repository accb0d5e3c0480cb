comparator offset at the outermost threshold, binary search

.include $ROOT/netlist/comparator.spice

.param vcm=0.9 thr=0.1875 per=15.625n t0=2n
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

vbias vbias 0 {vdd}
ib vbias ibias 10u

* signal pair through the summing node, reference through the decoupled ladder tap
vip vips 0 {vcm+thr/2}
vin vins 0 {vcm-thr/2}
rip vips vip 2k
rin vins vin 2k
vrp vrps 0 {vcm+thr/2}
vrn vrns 0 {vcm-thr/2}
rrp vrps vrp 30k
rrn vrns vrn 30k
xctp vrp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctn vrn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xdut vip vin vrp vrn clk out outb ibias vdda 0 comparator

* next stage
xlp1 outl out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 outl out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
xlp2 outbl outb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 outbl outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.68 ps=1.68
cwire_out out 0 5f
cwire_outb outb 0 5f

.control
save out outb
* Each step decides twice at one input and reads the second decision. The
* mismatch draw stays fixed because alter changes only the source values.
let lo = -0.1
let hi = 0.1
let bad = 0
let step = 0
while step < 12
  let x = (lo + hi)/2
  let vp = vcm + (thr + x)/2
  let vn = vcm - (thr + x)/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 10p 24n 0 20p
  meas tran vout find v(out) at=23.5n
  meas tran voutb find v(outb) at=23.5n
  if vout > vhalf
    let hi = x
    if voutb > vhalf
      let bad = bad + 1
    end
  else
    let lo = x
    if voutb < vhalf
      let bad = bad + 1
    end
  end
  let step = step + 1
end

let offset_mv = 1e3*(lo + hi)/2
if bad > 0
  echo "outputs not complementary in $&bad steps"
  quit 1
end
if abs(offset_mv) > 99
  echo "offset outside the search window"
  quit 1
end
echo "offset_mv = $&offset_mv"
.endc
.end
