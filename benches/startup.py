"""Start-up bench: the bias cell and its real consumers from a dead supply, RST_N held low."""

import argparse
import re
import sys

from benches import modulator as mod

RAMP_US = 1.0
RESET_US = 20.0
STOP_US = 100.0
BAND = 0.02
CODE_HIGH = 3


def deck(env, code, ramp_us, reset_us, stop_us):
    params = mod.centering_parameters()
    trims = "\n".join(
        f"etrim{k} trim{k} 0 vdda 0 {1 if (code >> k) & 1 else 0}" for k in range(6))
    sel = " ".join("hil" if k < CODE_HIGH else "0" for k in range(7))
    selb = " ".join("0" if k < CODE_HIGH else "hil" for k in range(7))
    hawcen = (mod.ROOT / "netlist" / "hawcen.spice").read_text().replace("$ROOT", str(mod.ROOT))
    outputs = ["vmib1", "vmib2", "vmibq", "vmidacp", "vmidacn", "vmsource", "vmsink"]
    checks = "\n".join(f"""let ifinal = 0
let iearly = 0
let iout = 1e6 * i({out})
meas tran ifinal avg iout from={stop_us - 5}u to={stop_us}u
meas tran iearly avg iout from={stop_us - 15}u to={stop_us - 10}u
if abs(ifinal) < 1
  echo "{out} carries no current"
  let done = 0
end
if abs(iearly / ifinal - 1) > {BAND / 4:g}
  echo "{out} still drifting"
  let done = 0
end
let err = abs(iout / ifinal - 1)
let tlast = -1
meas tran tlast when err={BAND:g} cross=last
if tlast < 0
  echo "{out} never within the band"
  let done = 0
end
let {out}_us = 1e6 * tlast - {ramp_us:g}
if {out}_us > start_us
  let start_us = {out}_us
end
echo "{out}_final_ua = $&ifinal"
echo "{out}_settled_us = $&{out}_us"
""" for out in outputs)
    return f"""* HAWCEN start-up from a dead supply
.include {env['SIGNOFF_HEADER']}
{mod.cell_includes(env)}
{hawcen}

* supply and pins ramp from 0 V, RST_N released {reset_us:g} us after the ramp
vdda vdda 0 pwl(0 0 {ramp_us}u {{vdd}})
vrefp_src refp_src 0 pwl(0 0 {ramp_us}u 1.025)
rrefp refp_src refp 50
vrefn_src refn_src 0 pwl(0 0 {ramp_us}u 0.775)
rrefn refn_src refn 50
vin_src in_src 0 pwl(0 0 {ramp_us}u 0.9)
rinp in_src inp 50
rinn in_src inn 50
vrst rst_src 0 pwl(0 0 {ramp_us + reset_us}u 0 {ramp_us + reset_us + 0.01}u {{vdd}})
rrst rst_src rst_n 50
xrst rst_n rst vdda 0 hawcen_inv wp=0.84 wn=0.42

* logic levels and static code from VDDA, clock held low
rhi vdda hil 50
{trims}

* bias outputs into their consumers through ammeters
xbias refp refn ib1b ib2b ibqb idacpb idacnb refx refy vdda 0 bias
vmib1 ib1b ib1 0
vmib2 ib2b ib2 0
vmibq ibqb ibq 0
vmidacp idacp idacpb 0
vmidacn idacnb idacn 0

xint1 inp inn vg1p vg1n y1p y1n y1p y1n y2p y2n {sel} {selb}
+ trim0 trim1 trim2 trim3 trim4 trim5 rst rst vcm ib1 idacp idacn refx refy vdda 0 integrator1 rg_l={params['rg_l']}
xint2 y1p y1n vg2p vg2n y2p y2n y2p y2n
+ trim0 trim1 trim2 trim3 trim4 trim5 rst vcm ib2 vdda 0 integrator2
xsum y1n y1p y2p y2n {sel} {selb} vqp vqn vdda 0 summing
+ rff1_l={params['rff1_l']} rff2_l={params['rff2_l']} reld_l={params['reld_l']}
xq vqp vqn refp refn 0 d0 d1 d2 d3 d4 d5 d6 vcm ibq {mod.quantizer_search_pins('vdda', '0')} vdda 0 quantizer

* an eighth DAC cell on the first integrator's filtered lines, measured into the virtual
* grounds; it points opposite to the odd cell, so the DAC as a whole stays balanced
xunit hil 0 unitp unitn xint1.vbp xint1.vbpc xint1.vbn xint1.vbnc vdda 0 dac_cell
vmsource unitn vg1n 0
vmsink vg1p unitp 0

.control
set wr_singlescale
save {' '.join(f'i({o})' for o in outputs)} v(vdda) v(rst)
tran 5n {stop_us}u uic

let done = 1
let start_us = 0
{checks}
if done = 0
  quit 1
end
echo "start_us = $&start_us"
quit 0
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias start-up under signoff")
    parser.add_argument("--reset-us", type=float, default=RESET_US, help="RST_N low after the ramp's end")
    args = parser.parse_args(argv)
    try:
        env = mod.environment()
        code = mod.trim_code(env["SIGNOFF_CORNER"])
        folder = mod.run(deck(env, code, RAMP_US, args.reset_us, STOP_US), "startup", timeout_s=1800)
        text = (folder / "startup.log").read_text(errors="replace")
    except (mod.BenchError, OSError, ValueError) as error:
        mod.fail(str(error))

    figures = re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)
    values = dict(figures)
    if "start_us" not in values:
        mod.fail("no start-up time")
    print(f"trim_code = {code}")
    print(f"reset_us = {args.reset_us:g}")
    for name, value in figures:
        if name.endswith("_final_ua") or name.endswith("_settled_us"):
            print(f"{name} = {value}")
    print(f"start_us = {values['start_us']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
