"""Supply rejection bench: VDDA ripple to the first integrator's differential output at 500 kHz."""

import re
from pathlib import Path
import sys

from benches import modulator as mod

FREQUENCY = 500e3
OFFSET_LIMIT_MV = 50.0
CODE_HIGH = 4


def deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    params = mod.centering_parameters()
    trims = "\n".join(
        f"etrim{k} trim{k} 0 vdda 0 {1 if (code >> k) & 1 else 0}" for k in range(6))
    selects = []
    for k in range(7):
        high, low = ("hil", "0") if k < CODE_HIGH else ("0", "hil")
        selects.append((high, low))
    sel = " ".join(s for s, _ in selects)
    selb = " ".join(s for _, s in selects)
    return f"""* HAWCEN psrr: VDDA to the first integrator's differential output at {FREQUENCY / 1e3:g} kHz
.include {env['SIGNOFF_HEADER']}
{mod.cell_includes(env)}

* supply with ripple, references through 50 ohm
vdda vdda 0 dc {vdd} ac 1
{mod.REFERENCE}

xbias refp refn ib1 ib2 ibq idacp idacn refx refy vdda 0 bias

* VCM from the ladder mid-tap, clock held low
xq vqp vqn refp refn 0 d0 d1 d2 d3 d4 d5 d6 vcm ibq {mod.quantizer_search_pins('vdda', '0')} vdda 0 quantizer

* input at 0.9 V with a DC servo on the output difference
{mod.input_servo("y1p", "y1n")}

* logic levels come from VDDA and carry its ripple
rhi vdda hil 50
{trims}

* DAC code {CODE_HIGH} high, {7 - CODE_HIGH} low, first integrator out of reset
xint1 inp inn vg1p vg1n y1p y1n y1p y1n y2p y2n {sel} {selb}
+ trim0 trim1 trim2 trim3 trim4 trim5 0 0 vcm ib1 idacp idacn refx refy vdda 0 integrator1 rg_l={params['rg_l']}

* next stage as at the top level; the second integrator is held in reset, so its
* virtual grounds sit at VCM without a DC servo of their own
xint2 y1p y1n vg2p vg2n y2p y2n y2p y2n
+ trim0 trim1 trim2 trim3 trim4 trim5 hil vcm ib2 vdda 0 integrator2
xsum y1n y1p y2p y2n {sel} {selb} vqp vqn vdda 0 summing
+ rff1_l={params['rff1_l']} rff2_l={params['rff2_l']} reld_l={params['reld_l']}

.nodeset v(servo)=0 v(y1p)=0.9 v(y1n)=0.9 v(vg1p)=0.9 v(vg1n)=0.9

.control
op
let offp = 1000*(v(y1p)-v(vcm))
let offn = 1000*(v(y1n)-v(vcm))
let offset = offp
if abs(offn) > abs(offp)
  let offset = offn
end
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
echo "op_offset_mv = $&offset"
if abs(offset) > {OFFSET_LIMIT_MV:g}
  echo "output not within {OFFSET_LIMIT_MV:g} mV of VCM, no figures"
  quit 1
end

ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gain = abs(v(y1p)-v(y1n))
if gain <= 0
  echo "no differential response"
  quit 1
end
let psrr = -db(gain)
echo "psrr_db = $&psrr"
quit 0
.endc
.end
"""


def main():
    try:
        env = mod.environment()
        code = mod.trim_code(env["SIGNOFF_CORNER"])
    except (mod.BenchError, OSError, ValueError) as error:
        mod.fail(str(error))

    log = Path(env["SIGNOFF_DIR"]) / "psrr.log"
    try:
        mod.run(deck(env, code), "psrr", timeout_s=600)
    except (mod.BenchError, OSError, ValueError) as error:
        text = log.read_text(errors="replace") if log.exists() else ""
        reasons = [l for l in text.splitlines() if l.startswith("op_offset_mv") or "no figures" in l
                   or "no differential" in l]
        mod.fail(f"{error} {' '.join(reasons)}")

    text = log.read_text(errors="replace")
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    for name in ("vcm_v", "op_offset_mv", "psrr_db"):
        if name not in figures:
            mod.fail(f"psrr.log holds no {name}")
    print(f"trim_code = {code}")
    for name in ("vcm_v", "op_offset_mv", "psrr_db"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
