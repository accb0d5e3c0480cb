HAWCEN bias DAC reference loop margins (Tian probes across the loop resistors)
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/reference_resistor.spice

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* references through 50 ohm, loaded by the quantizer ladder
vpsrc psrc 0 1.025
vnsrc nsrc 0 0.775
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

* consumers' reference diodes
xl1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlq ibq ibq vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn idacn idacn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldp idacp idacp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vrefp vrefn ib1 ib2 ibq idacp idacn refx refy vdda vss bias
xrref refx refy vss reference_resistor

* Each loop runs through a 3-square resistor inside the cell. A current 1/R across it
* is the same as a 1 V source in series, so the probe needs no opening in the cell.
iva xdut.ga xdut.gag dc 0 ac 0
iia 0 xdut.gag dc 0 ac 0
ivb xdut.gb xdut.gbg dc 0 ac 0
iib 0 xdut.gbg dc 0 ac 0

* copy of the probe resistor, read at this corner
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po_0p35 l=1.05
vrcopy rcopy 0 1

.control
set wr_singlescale
op
let rprobe = -1 / i(vrcopy)
let ginj = 1 / rprobe
let idacn_ua = 1e6 * @m.xldn.msky130_fd_pr__nfet_01v8[id]
let idacp_ua = 1e6 * abs(@m.xldp.msky130_fd_pr__pfet_01v8_lvt[id])
set ginj = $&ginj
echo "rprobe_ohm = $&rprobe"
echo "idacn_ua = $&idacn_ua"
echo "idacp_ua = $&idacp_ua"
let ib_ua = 1e6 * (@m.xl1.msky130_fd_pr__nfet_01v8[id] + @m.xl2.msky130_fd_pr__nfet_01v8[id] + @m.xlq.msky130_fd_pr__nfet_01v8[id])
let own_ua = -1e6 * i(vdda) - ib_ua - idacn_ua - idacp_ua
echo "ib_total_ua = $&ib_ua"
echo "own_supply_ua = $&own_ua"

* upper loop: voltage then current injection at GAG
alter @iva[acmag] = $ginj
ac dec 40 1 2g
let vup1 = v(xdut.gag)
let iup1 = -((v(xdut.ga) - v(xdut.gag)) * $ginj + $ginj)
alter @iva[acmag] = 0
alter @iia[acmag] = 1
ac dec 40 1 2g
let vup2 = v(xdut.gag)
let iup2 = -((v(xdut.ga) - v(xdut.gag)) * $ginj)
alter @iia[acmag] = 0

* lower loop, the same at GBG
alter @ivb[acmag] = $ginj
ac dec 40 1 2g
let vlo1 = v(xdut.gbg)
let ilo1 = -((v(xdut.gb) - v(xdut.gbg)) * $ginj + $ginj)
alter @ivb[acmag] = 0
alter @iib[acmag] = 1
ac dec 40 1 2g
let vlo2 = v(xdut.gbg)
let ilo2 = -((v(xdut.gb) - v(xdut.gbg)) * $ginj)

* loop gains by Tian's formula
let tup = -1 / (1 - 1 / (2 * (ac1.iup1 * ac2.vup2 - ac1.vup1 * ac2.iup2) + ac1.vup1 + ac2.iup2))
let tlo = -1 / (1 - 1 / (2 * (ac3.ilo1 * vlo2 - ac3.vlo1 * ilo2) + ac3.vlo1 + ilo2))
let tup_db = db(tup)
let tlo_db = db(tlo)
let tup_ph = 180 / pi * cph(tup)
let tlo_ph = 180 / pi * cph(tlo)

* margins, phase folded into -180..180, with sentinels against measures that did not run
let up_lf = -999
let lo_lf = -999
let fup = -1
let flo = -1
meas ac up_lf find tup_db at=100
meas ac lo_lf find tlo_db at=100
meas ac fup when tup_db=0 fall=1
meas ac flo when tlo_db=0 fall=1
if fup <= 0
  echo "upper loop has no crossover"
  quit 1
end
if flo <= 0
  echo "lower loop has no crossover"
  quit 1
end
meas ac phup find tup_ph at=$&fup
meas ac phlo find tlo_ph at=$&flo
let pmup = 180 + phup - 360 * floor((phup + 180) / 360)
let pmlo = 180 + phlo - 360 * floor((phlo + 180) / 360)
let fup_mhz = fup / 1e6
let flo_mhz = flo / 1e6
echo "upper_loop_gain_db = $&up_lf"
echo "upper_crossover_mhz = $&fup_mhz"
echo "upper_pm_deg = $&pmup"
echo "lower_loop_gain_db = $&lo_lf"
echo "lower_crossover_mhz = $&flo_mhz"
echo "lower_pm_deg = $&pmlo"
let lgmin = up_lf
if lo_lf < up_lf
  let lgmin = lo_lf
end
let pmmin = pmup
if pmlo < pmup
  let pmmin = pmlo
end
if lgmin <= 0
  echo "loop gain below 0 dB at low frequency"
  quit 1
end
echo "loop_gain_db = $&lgmin"
echo "pm_deg = $&pmmin"
wrdata reference_t.txt tup_db tup_ph tlo_db tlo_ph
.endc
.end
