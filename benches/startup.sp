HAWCEN bias start-up from a dead supply
.include $ROOT/netlist/bias.spice

.param tramp=1u

* supply ramps from 0 V, and the references ramp with it
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vpsrc psrc 0 pwl(0 0 {tramp} 1.025)
vnsrc nsrc 0 pwl(0 0 {tramp} 0.775)
rps psrc vrefp 50
rns nsrc vrefn 50
rlad1 vrefp lad1 30k
rlad2 lad1 lad2 30k
rlad3 lad2 lad3 30k
rlad4 lad3 lad4 30k
rlad5 lad4 lad5 30k
rlad6 lad5 lad6 30k
rlad7 lad6 lad7 30k
rlad8 lad7 vrefn 30k

* consumers' reference diodes behind ammeters
vm1 ib1 ib1m 0
vm2 ib2 ib2m 0
vmq ibq ibqm 0
vmn idacn idacnm 0
vmp idacpm idacp 0
xl1 ib1m ib1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2m ib2m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlq ibqm ibqm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn idacnm idacnm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldp idacpm idacpm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vrefp vrefn ib1 ib2 ibq idacp idacn vdda vss bias

.control
set wr_singlescale
tran 5n 100u uic
let tend = 1u

* each output against its value over the last 5 us
let done = 1
let tset = 0
foreach out vm1 vm2 vmq vmn vmp
  let iout = 1e6 * i($out)
  meas tran ifinal avg iout from=95u to=100u
  meas tran iearly avg iout from=85u to=90u
  if abs(ifinal) < 1
    echo "$out carries no current"
    let done = 0
  end
  if abs(iearly / ifinal - 1) > 0.005
    echo "$out still drifting"
    let done = 0
  end
  let err = abs(iout / ifinal - 1)
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if tlast < 0
    echo "$out settling not found"
    let done = 0
  end
  if tlast > tset
    let tset = tlast
  end
  echo "$out final = $&ifinal uA"
end
if done = 0
  quit 1
end
let start_us = 1e6 * (tset - tend)
if start_us < 0
  let start_us = 0
end

let i_ib1 = 1e6 * i(vm1)
let i_ib2 = 1e6 * i(vm2)
let i_ibq = 1e6 * i(vmq)
let i_idacn = 1e6 * i(vmn)
let i_idacp = 1e6 * i(vmp)
meas tran ib1_ua find i_ib1 at=100u
meas tran ib2_ua find i_ib2 at=100u
meas tran ibq_ua find i_ibq at=100u
meas tran idacn_ua find i_idacn at=100u
meas tran idacp_ua find i_idacp at=100u
echo "start_us = $&start_us"
wrdata startup_i.txt i_ib1 i_ib2 i_ibq i_idacn i_idacp v(vdda)
.endc
.end
