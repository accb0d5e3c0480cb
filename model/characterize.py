"""Block simulations that give the centering each corner's parameters.

For every locked corner, ngspice (with the kit's combined models) runs the first
integrator with the bias block and the second integrator, each with a DC servo, and
the retiming path. The opamps' fitted small-signal circuits, the R C products per
trim code, the DAC full scale and the loop delay come out of these runs."""

import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import loop as lp
from .centering import Corner, PERIOD

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIMITS = ROOT / "signoff" / "hawcen.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
# bench loads that stand for the next stages, at their design values
LOAD_Y1 = {"r_2": 50e3, "r_ff1": 6.8e3, "c": 60e-15}
LOAD_Y2 = {"r_ff2": 6.8e3, "r_g": 1.0e6, "c": 60e-15}
R_IN_PART_LENGTH = 14.1           # um, three parts a side
R_IN_PARTS = 3
R_IN_WIDTH = 1.41
R_REF_PARTS = 8                   # parts of R_in's geometry in series, the DAC reference resistor
R_2 = 50e3
R_G_LOAD_LENGTH = 863.45          # um, R_g on the second integrator's outputs in its deck, 860 kOhm
# The model puts R_g between g1 and y2 itself, so the first integrator's deck keeps the R_g
# inside integrator1 down to one square, its ends on their own virtual ground.
R_G_STUB_LENGTH = 0.35
C_IN = 15.8e-12                   # half circuit of each 7.9 pF input filter capacitor
CP_G1 = 150e-15
CP_G2 = 80e-15
# the comparators' preamp has its pole at 121 to 198 MHz, a group delay of 0.98 to 1.44 ns
# (AC runs of the comparator at the four corners, 1.14 ns at tt); the decision sees the
# quantizer input that much late, which adds to the loop delay
PREAMP_DELAY = 1.14e-9
FREQUENCIES = np.logspace(4, np.log10(3e8), 50)


class CharacterizationError(RuntimeError):
    pass


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return data["corner"]


def header(corner):
    if corner.get("header_file"):
        # under signoff: its own header, with the corner's models, seed and mismatch
        return f".include {corner['header_file']}\n"
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    res_file = {"typical": "nom", "high": "high", "low": "low"}[res]
    cap_file = {"typical": "nom", "high": "high", "low": "low"}[cap]
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res_file}", f"parameters_cap_{cap_file}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines.append(f".include {KIT}/corners/{process}.spice")
    lines.append(f".include {KIT}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {KIT}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".temp {corner['temp']}")
    vddd = corner.get("params", {}).get("vddd", corner["vdd"])
    lines.append(f".param vdd={corner['vdd']}")
    lines.append(f".param vddd={vddd}")
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise CharacterizationError(f"ngspice failed on {folder / name}.sp")
    return folder


def _servo(output_p, output_n, kp, ki_cap):
    # PI servo on the input: the lone integrator has no DC operating point of its own.
    # Its output is clamped to +-1 V, so that the operating point cannot hide a railed opamp
    # behind a servo voltage of tens of volts. The proportional part crosses over below
    # 1 kHz and the integral part has its zero a decade lower.
    return f""".nodeset v({output_p})=0.9 v({output_n})=0.9 v(vgp)=0.9 v(vgn)=0.9 v(s)=0 v(si)=0
gservo 0 si {output_p} {output_n} 1u
csi si 0 {ki_cap}
bservo s 0 v = 1.0*tanh(({kp}*(v({output_p})-v({output_n})) + v(si))/1.0)
esrcp inp_src vmidp s 0 0.5
esrcn inn_src vmidn s 0 -0.5
vmidp vmidp 0 dc 0.9 ac 0.5
vmidn vmidn 0 dc 0.9 ac -0.5
rsrcp inp_src inp 50
rsrcn inn_src inn 50
"""


def _bias_block(vdd):
    """The bias block from the bench reference, its unused outputs into diodes."""
    return f"""vdda vdda 0 {vdd}
vrefp refp 0 1.025
vrefn refn 0 0.775
xbias refp refn ib1 ib2 ibq idacp idacn refx refy vdda 0 bias
xloadq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vcm vcm_src 0 0.9
rcm vcm_src vcm 60k
vrst rst 0 0"""


def integrator1_deck(corner, folder):
    vdd = corner["vdd"]
    cells = "\n".join(f".include {ROOT}/netlist/{c}.spice" for c in ("dac_cell", "reference_resistor", "resonator_resistor", "integrator1", "bias"))
    sel = " ".join(f"sel{k}" for k in range(7)) + " " + " ".join(f"selb{k}" for k in range(7))
    trims = " ".join(f"trim{k}" for k in range(6))
    sources = "\n".join(f"vsel{k} sel{k} 0 {vdd if k < 4 else 0}\nvselb{k} selb{k} 0 {0 if k < 4 else vdd}"
                        for k in range(7))
    sources += "\n" + "\n".join(f"vtrim{k} trim{k} 0 0" for k in range(6))
    loads = f"""rl2p op vl 50k
rl2n on vl 50k
rlfp op vl 6.8k
rlfn on vl 6.8k
vl vl 0 0.9
clp op 0 60f
cln on 0 60f"""
    codes = "\n".join(_code_block(code, vdd, "i1") for code in (0, 63))
    text = f"""* integrator1 characterization
{header(corner)}
{cells}
{_bias_block(vdd)}
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
{sources}
{_servo('op', 'on', 6e-5, '26u')}
xdut inp inn vgp vgn op on op on vgn vgp {sel} {trims} rst rst vcm ib1 idacp idacn refx refy vdda 0 integrator1
+ rg_l={R_G_STUB_LENGTH}
{loads}
xrtest rt_a 0 0 sky130_fd_pr__res_high_po w={R_IN_WIDTH} l={R_IN_PART_LENGTH}
vrtest rt_a 0 1
.control
shell rm -f offsets.txt
{codes}
* DAC full scale: every element high, then every element low
{_all_elements(vdd, True)}
op
echo "fs_high = $&v(inp) $&v(inn)" > fs.txt
echo "r_in_test = $&i(vrtest)" >> fs.txt
{_all_elements(vdd, False)}
op
echo "fs_low = $&v(inp) $&v(inn)" >> fs.txt
quit
.endc
.end
"""
    return run_deck(text, folder, "integrator1")


def _all_elements(vdd, high):
    lines = []
    for k in range(7):
        lines.append(f"alter vsel{k} dc={vdd if high else 0}")
        lines.append(f"alter vselb{k} dc={0 if high else vdd}")
    return "\n".join(lines)


def _code_block(code, vdd, tag):
    lines = [f"alter vtrim{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(6)]
    lines += ["op",
              f"echo \"offset_{code} = $&v(op) $&v(on) $&v(vcm)\" >> offsets.txt",
              f"ac dec 10 1e4 3e8",
              f"let h = (v(op)-v(on))/(v(inp)-v(inn))",
              f"wrdata {tag}_code{code}.dat real(h) imag(h)",
              "setplot const"]
    return "\n".join(lines)


def integrator2_deck(corner, folder):
    vdd = corner["vdd"]
    cells = "\n".join(f".include {ROOT}/netlist/{c}.spice" for c in ("reference_resistor", "resonator_resistor", "integrator2", "bias"))
    trims = " ".join(f"trim{k}" for k in range(6))
    sources = "\n".join(f"vtrim{k} trim{k} 0 0" for k in range(6))
    codes = "\n".join(_code_block(code, vdd, "i2") for code in (0, 63))
    text = f"""* integrator2 characterization
{header(corner)}
{cells}
{_bias_block(vdd)}
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xrref refx refy 0 reference_resistor
vidn idacn_s 0 0.7
ridn idacn idacn_s 10k
vidp idacp_s 0 {vdd - 0.7}
ridp idacp idacp_s 10k
vrg vrg 0 0.9
xrg op on vrg vrg 0 resonator_resistor rg_l={R_G_LOAD_LENGTH}
{sources}
{_servo('op', 'on', 2e-4, '8u')}
xdut inp inn vgp vgn op on op on {trims} rst vcm ib2 vdda 0 integrator2
rlfp op vl 6.8k
rlfn on vl 6.8k
vl vl 0 0.9
clp op 0 60f
cln on 0 60f
.control
shell rm -f offsets.txt
{codes}
quit
.endc
.end
"""
    return run_deck(text, folder, "integrator2")


def delay_deck(corner, folder):
    """Falling clock edge to the retimed select, loaded as in the modulator."""
    vdd = corner["vdd"]
    top = (ROOT / "netlist" / "hawcen.spice").read_text()
    top = top[:top.index(".subckt hawcen ")]
    text = f"""* retiming delay
{header(corner)}
{top}
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clk_src clk 50
xck1 clk ckn vdda 0 hawcen_inv wp=2.52 wn=1.26
xck3 ckn ckr vdda 0 hawcen_inv wp=5.04 wn=2.52
xck4 ckr ckrb vdda 0 hawcen_inv wp=5.04 wn=2.52
* D is low at the first falling edge, so Q starts low whatever the operating point left in
* the flip-flop, and high at the second, which is the edge measured
vd d 0 pulse(0 {vdd} {PERIOD + 2e-9} 100p 100p {PERIOD} {2 * PERIOD})
xr d ckr ckrb q qb vdda 0 retime
* one DAC cell's switch gates and one ELD inverter, as gate load
cq q 0 15f
cqb qb 0 15f
.control
tran 10p {4 * PERIOD}
meas tran t_clk when v(clk)={vdd / 2} fall=2
meas tran t_q when v(q)={vdd / 2} rise=1 td={PERIOD + 2e-9}
echo "delay = $&t_clk $&t_q" > delay.txt
quit
.endc
.end
"""
    return run_deck(text, folder, "delay")


def transfer_model(freqs, r_in, c, cp, opamp, g_load, c_load, c_in=0.0):
    """Half-circuit of one integrator: y / u. R_in is in thirds, with c_in from each
    inner node to ground (none for c_in = 0)."""
    out = np.zeros(len(freqs), dtype=complex)
    w1 = 2 * np.pi * opamp.pole1_hz
    w2 = 2 * np.pi * opamp.pole2_hz
    g = 3.0 / r_in
    for k, f in enumerate(freqs):
        s = 2j * np.pi * f
        # unknowns m2, m, g, y, a, e
        m = np.array([
            [2 * g + s * c_in, -g, 0, 0, 0, 0],
            [-g, 2 * g + s * c_in, -g, 0, 0, 0],
            [0, -g, g + s * (c + cp), -s * c, 0, 0],
            [0, 0, -s * c, s * (c + c_load) + 1 / opamp.rout + g_load, 0, -1 / opamp.rout],
            [0, 0, w1 * opamp.gain, 0, s + w1, 0],
            [0, 0, 0, 0, -w2, s + w2],
        ])
        rhs = np.array([g, 0, 0, 0, 0, 0])
        out[k] = np.linalg.solve(m, rhs)[3]
    return out


def fit_integrator(freqs, measured, r_in, cp, g_load, c_load, c_guess, c_in=0.0):
    def unpack(p):
        return lp.Opamp(gain=np.exp(p[0]), pole1_hz=np.exp(p[1]), pole2_hz=np.exp(p[2]), rout=np.exp(p[3])), np.exp(p[4])

    def residual(p):
        opamp, c = unpack(p)
        ratio = np.log(transfer_model(freqs, r_in, c, cp, opamp, g_load, c_load, c_in) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([3000.0, 20e3, 200e6, 300.0, c_guess])
    result = least_squares(residual, start, bounds=(np.log([10, 10, 1e6, 1, 1e-14]), np.log([1e7, 1e8, 1e11, 1e5, 1e-10])))
    opamp, c = unpack(result.x)
    return opamp, c, float(np.max(np.abs(result.fun)))


def corner_cap(corner):
    # MIM spread of the kit's cap corners, for the input filter capacitor only
    return {"high": 1.1, "low": 0.9}.get(corner.get("cap", "typical"), 1.0)


def read_figures(path):
    """Lines `name = number ...` written by the decks."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, values = line.partition("=")
        if not values.strip():
            raise CharacterizationError(f"unparsed line {line!r} in {path}")
        figures[name.strip()] = [float(v) for v in values.split()]
    return figures


def read_transfer(path):
    data = np.loadtxt(path)
    freqs = data[:, 0]
    h = data[:, 1] + 1j * data[:, 3]
    return freqs, h


def characterize(corner, folder):
    folder = Path(folder)
    integrator1_deck(corner, folder / "int1")
    integrator2_deck(corner, folder / "int2")
    delay_deck(corner, folder / "delay")

    for stage in ("1", "2"):
        for name, (op, on, vcm) in read_figures(folder / f"int{stage}" / "offsets.txt").items():
            if max(abs(op - vcm), abs(on - vcm)) > 0.05:
                raise CharacterizationError(
                    f"{corner['name']} integrator{stage} {name}: outputs {op:.3f} V and {on:.3f} V are not "
                    f"within 50 mV of VCM {vcm:.3f} V, so the servo found no operating point")
    figures = read_figures(folder / "int1" / "fs.txt")
    fs_high = figures["fs_high"][0] - figures["fs_high"][1]
    fs_low = figures["fs_low"][0] - figures["fs_low"][1]
    from .centering import poly_resistance
    r_part = poly_resistance(R_IN_PART_LENGTH, R_IN_WIDTH)
    r_factor = 1.0 / abs(figures["r_in_test"][0]) / r_part
    r_in = R_IN_PARTS * r_part * r_factor
    fits = {}
    for stage, tag, cp, load, c_in in (
            ("1", "i1", CP_G1, 1 / (LOAD_Y1["r_2"] * r_factor) + 1 / (LOAD_Y1["r_ff1"]), C_IN * corner_cap(corner)),
            ("2", "i2", CP_G2, 1 / LOAD_Y2["r_ff2"], 0.0)):
        resistor = r_in if stage == "1" else R_2 * r_factor
        caps = {}
        for code in (0, 63):
            freqs, h = read_transfer(folder / f"int{stage}" / f"{tag}_code{code}.dat")
            keep = (freqs >= 1e4) & (freqs <= 1.5e8)
            opamp, c, error = fit_integrator(freqs[keep], h[keep], resistor, cp, load, 60e-15, 1e-12, c_in)
            caps[code] = (opamp, c, error)
        fits[stage] = caps
    t_clk, t_q = read_figures(folder / "delay" / "delay.txt")["delay"]
    if not 0.0 < t_q - t_clk < PERIOD / 2:
        raise CharacterizationError(f"{corner['name']}: retiming delay {1e9 * (t_q - t_clk):.2f} ns is not "
                                    f"the measured edge's")
    delay = PERIOD / 2 + (t_q - t_clk) + PREAMP_DELAY
    c1_0, c1_63 = fits["1"][0][1], fits["1"][63][1]
    c2_0, c2_63 = fits["2"][0][1], fits["2"][63][1]
    result = Corner(
        name=corner["name"], vdda=corner["vdd"], r_factor=r_factor, c_in=C_IN * corner_cap(corner),
        c1_code0=c1_0, c1_step=(c1_63 - c1_0) / 63, c2_code0=c2_0, c2_step=(c2_63 - c2_0) / 63,
        i_fs=(fs_high - fs_low) / 2 / (2 * r_in), delay=delay,
        opamp1=fits["1"][63][0], opamp2=fits["2"][63][0])
    errors = {f"int{s}_code{k}": fits[s][k][2] for s in fits for k in fits[s]}
    return result, errors
