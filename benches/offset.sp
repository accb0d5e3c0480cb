comparator offset at the outermost threshold, binary search

.include $ROOT/netlist/comparator.spice
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/reference_resistor.spice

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
xmb6 ibias bp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb0 icmp0 icmp0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb1 icmp1 icmp1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb2 icmp2 icmp2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb3 icmp3 icmp3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb4 icmp4 icmp4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb5 icmp5 icmp5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
