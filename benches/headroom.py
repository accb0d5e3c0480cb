"""Headroom bench: saturation margin of the first integrator's signal path and DAC devices
over the output swing. Devices are read by their schematic names."""

import sys
from pathlib import Path

import numpy as np

from measure import headroom
from benches import modulator as mod

SWING_V = 0.6                    # differential, the centering's swing limit
POINTS = 13
R_2 = "w=0.69 l=104.88"          # integrator2's input resistor

NMOS = ["xm1a", "xm1b", "xmt", "xm3a", "xm3b", "xm6a", "xm6b", "xmct", "xmc2", "xmc3", "xmcca", "xmccb"]
NMOS_LVT = {"xm1a", "xm1b", "xm3a", "xm3b", "xmc2", "xmc3", "xmcca", "xmccb"}
PMOS = ["xm7a", "xm7b", "xm9a", "xm9b", "xm5a", "xm5b"]
PMOS_LVT = {"xm7a", "xm7b", "xm5a", "xm5b"}
DAC = {"xmps": "pfet_01v8_lvt", "xmpc": "pfet_01v8_lvt", "xmns": "nfet_01v8", "xmnc": "nfet_01v8_lvt"}


def devices():
    found = []
    for name in NMOS:
        found.append((f"ota.{name}", f"xdut.xota.{name}", "nfet_01v8_lvt" if name in NMOS_LVT else "nfet_01v8"))
    for name in PMOS:
        found.append((f"ota.{name}", f"xdut.xota.{name}", "pfet_01v8_lvt" if name in PMOS_LVT else "pfet_01v8"))
    for cell in range(7):
        for name, model in DAC.items():
            found.append((f"dac{cell}.{name}", f"xdut.xdac{cell}.{name}", model))
    return found


def deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    params = mod.centering_parameters()
    trims = " ".join("hi" if (code >> k) & 1 else "0" for k in range(6))
    reads = []
    for label, path, model in devices():
        device = f"@m.{path}.msky130_fd_pr__{model}"
        reads.append(f'echo "{label} $&{device}[vds] $&{device}[vdsat]" >> margins.txt')
    steps = np.linspace(-SWING_V, SWING_V, POINTS)
    targets = " ".join(f"{v:.3f}" for v in steps)
    return f"""* HAWCEN headroom: first integrator over its output swing
.include {env['SIGNOFF_HEADER']}
{mod.cell_includes(env)}
vdda vdda 0 {vdd}
vhi hi 0 {vdd}

* bench reference through 50 ohm; VCM from the quantizer's ladder
{mod.REFERENCE}
xbias refp refn ib1 ib2 ibq idacp idacn refx refy vdda 0 bias
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq vqp vqn refp refn 0 d0 d1 d2 d3 d4 d5 d6 vcm ibq {mod.quantizer_search_pins('vdda', '0')} vdda 0 quantizer
rqp vqp vcm 1meg
rqn vqn vcm 1meg

* DC servo on the input holds the differential output at the target
vtarget target 0 0
bservo 0 servo i = 1m*(v(op)-v(on)-v(target))
cservo servo 0 10
rservo servo 0 1meg
einp inp_src 0 vol='0.9+max(-0.4,min(0.4,v(servo)/2))'
einn inn_src 0 vol='0.9-max(-0.4,min(0.4,v(servo)/2))'
rsrcp inp_src inp 50
rsrcn inn_src inn 50

* next stage: R_ff1 into the summing node and R_2 into the second virtual ground, both
* held near 0.9 V by their own loops, which vmid stands for
vmid mid 0 0.9
xrffp op mid 0 sky130_fd_pr__res_high_po w=1.41 l={params['rff1_l']}
xrffn on mid 0 sky130_fd_pr__res_high_po w=1.41 l={params['rff1_l']}
xr2p op mid 0 sky130_fd_pr__res_high_po {R_2}
xr2n on mid 0 sky130_fd_pr__res_high_po {R_2}

* DAC code 4 high, 3 low; RST low; the corner's trim code
* R_g's far ends on their own virtual grounds: it carries no current, as the second integrator is not here
xdut inp inn vgp vgn op on op on vgn vgp hi hi hi hi 0 0 0 0 0 0 0 hi hi hi {trims} 0 0 vcm ib1 idacp idacn refx refy vdda 0 integrator1

.nodeset v(servo)=0 v(op)=0.9 v(on)=0.9 v(vgp)=0.9 v(vgn)=0.9
.control
shell rm -f margins.txt
foreach swing {targets}
  alter vtarget dc = $swing
  op
  let reached = abs(v(op) - v(on) - $swing)
  if reached > 5m
    echo "output not at the target swing $swing"
    quit 1
  end
  echo "point $swing" >> margins.txt
{chr(10).join('  ' + r for r in reads)}
end
quit
.endc
.end
"""


def main():
    try:
        env = mod.environment()
        code = mod.trim_code(env["SIGNOFF_CORNER"])
        folder = mod.run(deck(env, code), "headroom", timeout_s=1200)
        margins = headroom.read_margins((folder / "margins.txt").read_text().splitlines())
        if len(next(iter(margins.values()))) != POINTS:
            raise headroom.MeasurementError("not every swing point was read")
        overall = headroom.worst(margins)
        ota = headroom.worst(margins, "ota.")
        dac = headroom.worst(margins, "dac")
    except (mod.BenchError, headroom.MeasurementError, OSError, ValueError) as error:
        mod.fail(str(error))
    print(f"trim_code = {code}")
    print(f"worst device: {overall[1]} at {overall[2]:+.2f} V differential")
    print(f"ota1_headroom_mv = {1e3 * ota[0]:.1f}")
    print(f"dac_headroom_mv = {1e3 * dac[0]:.1f}")
    print(f"headroom_mv = {1e3 * overall[0]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
