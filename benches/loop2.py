"""Second integrator's loop margins (Tian probes at the outputs), fed by the bias cell at the corner's trim code."""

import sys

from benches import modulator as mod

FIGURES = ["op_offset_mv", "vdda_ma", "dm_loop_gain_db", "dm_crossover_mhz", "pm_diff_deg",
           "cm_loop_gain_db", "cm_crossover_mhz", "pm_cmfb_deg", "a0_db"]


def deck(env, code):
    params = mod.centering_parameters()
    trims = "\n".join(f"vtrim{k} trim{k} 0 {net}"
                      for k, net in enumerate(mod.trim_nets(code, "{vdd}")))
    return f"""* HAWCEN loop2: integrator2 loop margins (Tian probes at the outputs)
.include {env['SIGNOFF_HEADER']}
{mod.cell_includes(env)}

* supply of the integrator alone, so that vdda_ma is its own current
vdda vdda 0 {{vdd}}
vss vss 0 0

* bias cell and ladder on a source of their own, bench reference through 50 ohm
vddb vddb 0 {{vdd}}
{mod.REFERENCE}
xbias refp refn ibol ib ibq idacp idacn refx refy vddb vss bias
xrref refx refy vss reference_resistor

* the first integrator's reference devices on IDACP and IDACN
xloadp idacp idacp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2
xloadn idacn idacn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* VCM from the quantizer's ladder, clock held low
xq vqp vqn refp refn vss d0 d1 d2 d3 d4 d5 d6 vcm ibq {mod.quantizer_search_pins('vddb', 'vss')} vddb vss quantizer
rqp vqp vcm 1meg
rqn vqn vcm 1meg

* first integrator outputs, low impedance
vysrc ysrc 0 0.9
rinp ysrc inp 1k
rinn ysrc inn 1k

* R_g of the first integrator into its virtual grounds
vrgp rgp 0 0.9
vrgn rgn 0 0.9
xrg fp fn rgp rgn vss resonator_resistor rg_l={params['rg_l']}

* trim code {code}, reset low
{trims}
vrst rst 0 0

xdut inp inn vgp vgn op on fp fn trim0 trim1 trim2 trim3 trim4 trim5 rst vcm ib vdda vss integrator2

* Tian probes between OP and FP, ON and FN
vprp fp op dc 0 ac 0
vprn fn on dc 0 ac 0
iprp 0 fp dc 0 ac 0
iprn 0 fn dc 0 ac 0

* summing resistor to the 0.9 V summing node, and wire
vsum sum 0 0.9
rffp op sum 3.3k
rffn on sum 3.3k
cwire_op op 0 50f
cwire_on on 0 50f

* Lone opamp copy for the open-loop gain, on its own supply source. It takes IB1, whose
* output device is a twin of IB2's, in place of the first integrator's reference diode.
vddol vddol 0 {{vdd}}
volp olp 0 dc 0.9 ac 0
voln oln 0 dc 0.9 ac 0
xol olp oln olop olon olop olon vcm ibol vddol vss int2_ota
rolp olop sum 3.3k
roln olon sum 3.3k
colp olop 0 1.6p
coln olon 0 1.6p

.control
set wr_singlescale
op
let offp = abs(v(op) - 0.9)
let offn = abs(v(on) - 0.9)
let offmax = 1000 * offp
if offn > offp
  let offmax = 1000 * offn
end
if offmax > 50
  echo "output common mode off by $&offmax mV, no margins"
  quit 1
end
echo "op_offset_mv = $&offmax"
let ivdda = -i(vdda) * 1e3
echo "vdda_ma = $&ivdda"

* differential, voltage then current injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 10 2g
let dv1 = (v(fp) - v(fn)) / 2
let di1 = (i(vprp) - i(vprn)) / 2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 10 2g
let dv2 = (v(fp) - v(fn)) / 2
let di2 = (i(vprp) - i(vprn)) / 2

* common mode, voltage then current injection
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @iprn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 10 2g
let cv1 = (v(fp) + v(fn)) / 2
let ci1 = (i(vprp) + i(vprn)) / 2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 40 10 2g
let cv2 = (v(fp) + v(fn)) / 2
let ci2 = (i(vprp) + i(vprn)) / 2

* loop gains by Tian's formula
let tdm = -1 / (1 - 1 / (2 * (ac1.di1 * ac2.dv2 - ac1.dv1 * ac2.di2) + ac1.dv1 + ac2.di2))
let tcm = -1 / (1 - 1 / (2 * (ac3.ci1 * cv2 - ac3.cv1 * ci2) + ac3.cv1 + ci2))
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_ph = 180 / pi * cph(tcm)

* margins, phase folded into -180..180, with sentinels against measures that did not run
let dm_lf = -999
let cm_lf = -999
let fdm = -1
let fcm = -1
meas ac dm_lf find tdm_db at=100k
meas ac cm_lf find tcm_db at=100k
meas ac fdm when tdm_db=0 fall=1
meas ac fcm when tcm_db=0 fall=1
if fdm <= 0
  echo "no differential crossover"
  quit 1
end
if fcm <= 0
  echo "no common-mode crossover"
  quit 1
end
meas ac phdm find tdm_ph at=$&fdm
meas ac phcm find tcm_ph at=$&fcm
let pmdm = 180 + phdm - 360 * floor((phdm + 180) / 360)
let pmcm = 180 + phcm - 360 * floor((phcm + 180) / 360)
let fdm_mhz = fdm / 1e6
let fcm_mhz = fcm / 1e6
echo "dm_loop_gain_db = $&dm_lf"
echo "dm_crossover_mhz = $&fdm_mhz"
echo "pm_diff_deg = $&pmdm"
echo "cm_loop_gain_db = $&cm_lf"
echo "cm_crossover_mhz = $&fcm_mhz"
echo "pm_cmfb_deg = $&pmcm"
wrdata loop2_tdm.txt tdm_db tdm_ph tcm_db tcm_ph

* open-loop gain of the opamp with its loads
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @volp[acmag] = 0.5
alter @voln[acmag] = 0.5
alter @voln[acphase] = 180
ac dec 20 10 1g
let aol_db = db(v(olon) - v(olop))
let a0_db = -999
meas ac a0_db find aol_db at=10
if a0_db < 0
  echo "open-loop gain not found"
  quit 1
end
echo "a0_db = $&a0_db"
quit 0
.endc
.end
"""


def main():
    return mod.block_bench("loop2", deck, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
