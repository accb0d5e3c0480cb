"""First integrator's differential and common-mode loop gain (Tian probes), at the corner's trim code."""

import sys

from benches import modulator as mod

CODE_HIGH = 4
FIGURES = ["op_offset_mv", "dm_loop_gain_db", "dm_crossover_mhz", "pm_diff_deg",
           "cm_loop_gain_db", "cm_crossover_mhz", "pm_cmfb_deg"]


def deck(env, code):
    trims = " ".join(mod.trim_nets(code, "hil"))
    sel = " ".join("hil" if k < CODE_HIGH else "0" for k in range(7))
    selb = " ".join("0" if k < CODE_HIGH else "hil" for k in range(7))
    return f"""* HAWCEN loop1: differential and common-mode loop gain of the first integrator (Tian probes)
.include {env['SIGNOFF_HEADER']}
{mod.cell_includes(env)}

* supply, bench reference through 50 ohm, bias cell; VCM from the quantizer's ladder
vdda vdda 0 {{vdd}}
{mod.REFERENCE}
xbias refp refn ib ib2 ibq idacp idacn refx refy vdda 0 bias
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq vqp vqn refp refn 0 d0 d1 d2 d3 d4 d5 d6 vcm ibq {mod.quantizer_search_pins('vdda', '0')} vdda 0 quantizer
rqp vqp vcm 1meg
rqn vqn vcm 1meg

* DC servo on the output difference, about 50 Hz crossover
{mod.input_servo("op", "on")}

* Tian probes, opamp side first
vprp op fp dc 0 ac 0
vprn on fn dc 0 ac 0
iprp 0 op dc 0 ac 0
iprn 0 on dc 0 ac 0

* loads: summing resistor, second integrator input, wire
vmid mid 0 0.9
rffp op mid 6k
rffn on mid 6k
r2p op mid 50k
r2n on mid 50k
cwop op 0 50f
cwon on 0 50f

* DAC code {CODE_HIGH} high, {7 - CODE_HIGH} low, trim code {code}, RST low
vhi hi 0 {{vddd}}
rhi hi hil 50
* R_g's far ends on their own virtual grounds: it carries no current, as the second integrator is not here
xdut inp inn vgp vgn op on fp fn vgn vgp {sel} {selb} {trims} 0 0 vcm ib idacp idacn refx refy vdda 0 integrator1

.nodeset v(servo)=0 v(op)=0.9 v(on)=0.9 v(vgp)=0.9 v(vgn)=0.9

.control
op
let offp = 1000*(v(op)-0.9)
let offn = 1000*(v(on)-0.9)
let offset = offp
if abs(offn) > abs(offp)
  let offset = offn
end
echo "op_offset_mv = $&offset"
if abs(offset) > 50
  echo "output not within 50 mV of VCM, no figures"
  quit 1
end

* differential loop
alter vprp ac = 1
alter vprn ac = -1
ac dec 40 10k 3g
let vxa = (v(op)-v(on))/2
let ixa = (vprp#branch-vprn#branch)/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 10k 3g
let vxb = (v(op)-v(on))/2
let ixb = (vprp#branch-vprn#branch)/2
let tdm = -1/(1-1/(2*(ac1.ixa*vxb-ac1.vxa*ixb)+ac1.vxa+ixb))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_lf find tdm_db at=100k
echo "dm_loop_gain_db = $&dm_lf"
if dm_lf < 0
  echo "no differential loop gain at 100 kHz"
  quit 1
end
meas ac dm_fc when tdm_db=0 fall=1
meas ac dm_phase find tdm_ph at=dm_fc
let dm_fc_mhz = dm_fc/1e6
let pm_diff = 180+dm_phase
echo "dm_crossover_mhz = $&dm_fc_mhz"
echo "pm_diff_deg = $&pm_diff"

* common-mode loop
alter iprp ac = 0
alter iprn ac = 0
alter vprp ac = 1
alter vprn ac = 1
ac dec 40 10k 3g
let vxc = (v(op)+v(on))/2
let ixc = (vprp#branch+vprn#branch)/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = 1
ac dec 40 10k 3g
let vxd = (v(op)+v(on))/2
let ixd = (vprp#branch+vprn#branch)/2
let tcm = -1/(1-1/(2*(ac3.ixc*vxd-ac3.vxc*ixd)+ac3.vxc+ixd))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_lf find tcm_db at=100k
echo "cm_loop_gain_db = $&cm_lf"
if cm_lf < 0
  echo "no common-mode loop gain at 100 kHz"
  quit 1
end
meas ac cm_fc when tcm_db=0 fall=1
meas ac cm_phase find tcm_ph at=cm_fc
let cm_fc_mhz = cm_fc/1e6
let pm_cmfb = 180+cm_phase
echo "cm_crossover_mhz = $&cm_fc_mhz"
echo "pm_cmfb_deg = $&pm_cmfb"
quit 0
.endc
.end
"""


def main():
    return mod.block_bench("loop1", deck, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
