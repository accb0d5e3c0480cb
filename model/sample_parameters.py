"""Simulations of one mismatch sample that give the model its comparator thresholds, DAC
unit currents and supply coupling."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize as ch
from . import modulator as md
from .centering import PERIOD

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["dac_cell", "reference_resistor", "resonator_resistor", "integrator1", "integrator2", "summing",
         "comparator", "quantizer", "bias"]
VCM = 0.9
REFP = 1.025
REFN = 0.775
ELEMENTS = 7

# threshold ramp: a coarse pass finds each crossing, a fine pass walks a window around each
COARSE_SPAN = 0.215               # V differential each side of zero, past the outer thresholds
COARSE_STEP = 3e-3                # V differential per period
# A comparator's threshold depends on its recent decisions by up to about 0.5 mV at
# ss_cold, so each window reaches 1.5 mV past the coarse ramp's uncertainty.
FINE_HALF_WINDOW = 3e-3
# After the offset search every threshold lies within a few millivolts of its ladder tap
# (2.6 mV at most over two tt samples), so the first pass walks a window around each
# nominal threshold and the coarse pass runs only when one of them is not inside: at tt it
# takes 144 periods against 264 for the coarse and the fine pass.
NOMINAL_HALF_WINDOW = 4e-3
FINE_STEP = 0.5e-3                # a quarter of a millivolt of reading error against offsets of about 3 mV sigma
FINE_JUMP = 4                     # periods between windows
FINE_APPROACH = 10e-3             # V below the first window at the start
RAMP_LEAD = 3                     # periods before the ramp starts, for the latches to settle
MAX_REGION = 1e-3                 # V, over which a comparator may decide both ways
SAMPLE_AFTER_EDGE = 5e-9          # outputs read this long after each rising edge
R_SUMMING = 3.0e3                 # summing node Thevenin resistance, each side

# The quantizer decks run on KLU. The comparators' trims doubled a quantizer period's cost: a
# 43-period ramp at tt took 86 s of analysis, 41 s without the trims. On KLU it took 73 s,
# with the same decisions in every period.
SOLVER = "option klu"

# offset search: with CAL high each comparator decides at zero, one trim bit a step
SEARCH_PERIODS = 4                # periods a step; the last decision is read
SEARCH_BITS = 5

# supply coupling
RIPPLE_HZ = 500e3


class SimulationError(RuntimeError):
    pass


@dataclass
class SampleParameters:
    thresholds_v: np.ndarray      # differential, comparator 0 (lowest) to 6
    unit_sides: np.ndarray        # (7, 2): each unit's current as VGP and VGN see it
    coupling: "Coupling"
    region_v: float = 0.0         # widest input range over which a comparator decided both ways
    trim_codes: tuple = (16,) * 7  # the comparators' offset trim codes that the search found

    @property
    def element_errors(self):
        """Relative error of each element's differential weight."""
        weights = self.unit_sides.mean(axis=1)
        return weights / weights.mean() - 1.0

    @property
    def spread_pct(self):
        return 100 * float(np.std(self.element_errors, ddof=1))


def cell_includes(netlist=None):
    """The bench's own netlist of integrator1 when signoff gives one, and the schematics of
    the rest."""
    lines = []
    given = ""
    if netlist:
        given = Path(netlist).read_text().lower()
        lines.append(f".include {netlist}")
    for cell in CELLS:
        if f".subckt {cell} " not in given:
            lines.append(f".include {ROOT}/netlist/{cell}.spice")
    return "\n".join(lines)


def top_cells():
    """The retiming latch and the inverter of the top level, without the top cell itself."""
    text = (ROOT / "netlist" / "hawcen.spice").read_text()
    return text[:text.index(".subckt hawcen ")]


def header_line(corner):
    if corner.get("header_file"):
        return f".include {corner['header_file']}\n"
    return ch.header(corner)


def bias_cell(resistor=False):
    """The bias cell, fed from the bench reference pins through 50 ohm, with R_ref of its own
    where integrator1 is not in the deck."""
    own = "\nxrref refx refy 0 reference_resistor" if resistor else ""
    return f"""vrefp_src refp_src 0 {REFP}
rrefp refp_src refp 50
vrefn_src refn_src 0 {REFN}
rrefn refn_src refn 50
xbias refp refn ib1 ib2 ibq idacp idacn refx refy vdda 0 bias{own}
vcm vcm_src 0 {VCM}
rcm vcm_src vcm 60k"""


def run(text, folder, name):
    """One ngspice run in its own folder; a non-zero exit or an error line in the log fails it."""
    try:
        ch.run_deck(text, Path(folder), name)
    except ch.CharacterizationError as error:
        raise SimulationError(str(error)) from error
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if "error" in line.lower()]
    if bad:
        raise SimulationError(f"ngspice reported errors in {Path(folder) / name}.log: {bad[:3]}")
    return Path(folder)


def read_figures(path, names):
    """Lines `name = numbers` written by a deck; every expected name must be there."""
    try:
        figures = ch.read_figures(path)
    except (ch.CharacterizationError, ValueError) as error:
        raise SimulationError(str(error)) from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return figures


# comparator thresholds

def coarse_knots():
    start = RAMP_LEAD * PERIOD
    periods = int(np.ceil(2 * COARSE_SPAN / COARSE_STEP))
    return [(0.0, -COARSE_SPAN), (start, -COARSE_SPAN), (start + periods * PERIOD, -COARSE_SPAN + periods * COARSE_STEP)]


def fine_knots(centres, half_window=FINE_HALF_WINDOW):
    """A slow ramp through a window around each centre, with a quick move between windows.
    The ramp starts below the first window, so that every comparator enters its window from
    a run of low decisions, as on the coarse ramp."""
    centres = np.sort(np.asarray(centres, dtype=float))
    if np.any(np.diff(centres) < 2 * half_window + FINE_STEP):
        raise SimulationError(f"thresholds too close for their windows: {np.round(1e3 * centres, 2)} mV")
    periods = int(round(2 * half_window / FINE_STEP))
    time = RAMP_LEAD * PERIOD
    start = centres[0] - half_window - FINE_APPROACH
    knots = [(0.0, start), (time, start)]
    for centre in centres:
        time += FINE_JUMP * PERIOD
        knots.append((time, centre - half_window))
        time += periods * PERIOD
        knots.append((time, centre + half_window))
    return knots


def nominal_thresholds():
    """The ladder's taps, differential volts, comparator 0 to 6."""
    return md.THRESHOLDS * md.FULL_SCALE_V


def ramp_at(knots, times):
    points = np.array(knots)
    return np.interp(times, points[:, 0], points[:, 1])


def trim_bits(codes):
    """Each comparator's offset trim code as its pin levels, bit 0 first."""
    if len(codes) != ELEMENTS or any(int(code) != code or not 0 <= code < 2 ** SEARCH_BITS for code in codes):
        raise SimulationError(f"comparator trim codes {codes} are not {ELEMENTS} codes of 0 to {2 ** SEARCH_BITS - 1}")
    return [[(int(code) >> bit) & 1 for bit in range(SEARCH_BITS)] for code in codes]


def quantizer_bench(corner, netlist, cal, codes=None):
    """The quantizer fed as on the chip: the bias cell from the bench reference, the clock
    through the top level's buffer, the inputs through the summing node's resistance, each
    output loaded by the logic's input. CAL is a source at 0 or VDDA, and the trim pins are
    sources (vtrim<k><bit>) at the codes given, or at 16."""
    vdd = corner["vdd"]
    codes = codes or (16,) * ELEMENTS
    edge = PERIOD - SAMPLE_AFTER_EDGE
    loads = "\n".join(f"xnext{k} d{k} next{k} vdda 0 hawcen_inv" for k in range(ELEMENTS))
    trims = "\n".join(f"vtrim{k}{b} t{k}{b} 0 {vdd if level else 0}"
                       for k, levels in enumerate(trim_bits(codes)) for b, level in enumerate(levels))
    pins = " ".join(f"t{k}{b}" for k in range(ELEMENTS) for b in range(SEARCH_BITS))
    return f"""{header_line(corner)}
{cell_includes(netlist)}
{top_cells()}
vdda vdda 0 {vdd}
{bias_cell(resistor=True)}
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn idacn idacn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp idacp idacp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58

* clock through the top level's buffer, rising {1e9 * SAMPLE_AFTER_EDGE:g} ns before each multiple of the period
vclk clk_src 0 pulse(0 {vdd} {edge - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rclk clk_src clk 50
xck1 clk ckn vdda 0 hawcen_inv wp=2.52 wn=1.26
xck2 ckn ck vdda 0 hawcen_inv wp=7.56 wn=3.78
xck3 ckn ckr vdda 0 hawcen_inv wp=5.04 wn=2.52
xck4 ckr ckrb vdda 0 hawcen_inv wp=5.04 wn=2.52
cwire_ck ck 0 60f
cwire_ckr ckr 0 40f
cwire_ckrb ckrb 0 40f

* search pins
vcal cal 0 {vdd if cal else 0}
{trims}

rsump rampp vqp {R_SUMMING:g}
rsumn rampn vqn {R_SUMMING:g}
xq vqp vqn refp refn ck d0 d1 d2 d3 d4 d5 d6 vcmq ibq cal {pins} vdda 0 quantizer
{loads}"""


def search_deck(corner, netlist=None):
    """The offset search as the datasheet gives it, with CAL high: every code starts at 16,
    and for each bit from the highest the comparators decide at zero, a comparator that
    decides high has the bit cleared (a higher code lowers its threshold), and the next bit
    down is set on trial. Each step is a run of SEARCH_PERIODS periods from its operating
    point, and the last decision counts."""
    vdd = corner["vdd"]
    stop = SEARCH_PERIODS * PERIOD
    read_at = stop - PERIOD + SAMPLE_AFTER_EDGE + 2e-9
    steps = [f"let c{k} = 16" for k in range(ELEMENTS)]
    for bit in range(SEARCH_BITS - 1, -1, -1):
        steps.append(f"tran {PERIOD / 100:.6e} {stop:.6e} 0 1n")
        for k in range(ELEMENTS):
            steps += [f"meas tran dec{k} find v(d{k}) at={read_at:.6e}",
                      f"if dec{k} > {vdd / 2}",
                      f"  alter vtrim{k}{bit} dc=0",
                      f"  let c{k} = c{k} - {1 << bit}",
                      "end"]
            if bit > 0:
                steps += [f"alter vtrim{k}{bit - 1} dc={vdd}", f"let c{k} = c{k} + {1 << (bit - 1)}"]
    steps.append("shell rm -f search.txt")
    steps += [f"echo \"code{k} = $&c{k}\" >> search.txt" for k in range(ELEMENTS)]
    body = "\n".join(steps)
    return f"""* comparator offset search of one sample
{quantizer_bench(corner, netlist, cal=True)}
vrampp rampp 0 {VCM}
vrampn rampn 0 {VCM}

.control
{SOLVER}
save d0 d1 d2 d3 d4 d5 d6
{body}
quit
.endc
.end
"""


def read_codes(path):
    """The seven codes that the search deck writes; each must be a whole code of 0 to 31."""
    figures = read_figures(path, [f"code{k}" for k in range(ELEMENTS)])
    codes = []
    for k in range(ELEMENTS):
        values = figures[f"code{k}"]
        if len(values) != 1 or values[0] != int(values[0]) or not 0 <= values[0] < 32:
            raise SimulationError(f"{path}: comparator {k} ends at code {values}")
        codes.append(int(values[0]))
    return tuple(codes)


def search(corner, folder, netlist=None):
    """The seven trim codes that the search finds for this sample."""
    folder = run(search_deck(corner, netlist), Path(folder), "search")
    return read_codes(folder / "search.txt")


def threshold_deck(corner, knots, netlist=None, codes=None):
    stop = knots[-1][0] + PERIOD
    pwl_p = " ".join(f"{t:.6e} {VCM + v / 2:.7f}" for t, v in knots)
    pwl_n = " ".join(f"{t:.6e} {VCM - v / 2:.7f}" for t, v in knots)
    return f"""* comparator thresholds of one sample: a slow differential ramp through the quantizer
{quantizer_bench(corner, netlist, cal=False, codes=codes)}

* differential ramp through the summing node's resistance
vrampp rampp 0 pwl({pwl_p})
vrampn rampn 0 pwl({pwl_n})

.control
{SOLVER}
save d0 d1 d2 d3 d4 d5 d6
* the step is left to the edges: the ramp moves by a fraction of a millivolt between them
tran {PERIOD:.6e} {stop:.6e} 0 1n
linearize d0 d1 d2 d3 d4 d5 d6
wrdata thresholds.dat d0 d1 d2 d3 d4 d5 d6
quit
.endc
.end
"""


def read_outputs(path):
    """Sampled comparator outputs: times and a (samples, 7) array."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * ELEMENTS:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * ELEMENTS} columns")
    return data[:, 0], data[:, 1::2]


def crossings(ramp, outputs, high, skip=RAMP_LEAD + 1):
    """Input at which each output changes from low to high, and the ramp step there.

    Near its threshold a comparator may decide both ways for a few periods (at ss_cold over
    about 0.5 mV), so the threshold is read from the region between the first and the last
    change: its start plus one step for each low sample in it, less half a step. For a clean
    change that is the midpoint of the two edges around it. Each output must start low, end
    high, and change within MAX_REGION past one step."""
    ramp = np.asarray(ramp, dtype=float)[skip:]
    levels = np.asarray(outputs, dtype=float)[skip:] > high
    values, steps, widths = [], [], []
    for k in range(levels.shape[1]):
        column = levels[:, k]
        changes = np.flatnonzero(np.diff(column.astype(int)))
        if column[0] or not column[-1] or len(changes) == 0:
            raise SimulationError(f"comparator {k}: output does not go from low to high over the ramp")
        first, last = changes[0], changes[-1] + 1
        step = (ramp[last] - ramp[first]) / (last - first)
        width = ramp[last] - ramp[first] - step
        if width > MAX_REGION + 1e-12:
            raise SimulationError(f"comparator {k}: output changes {len(changes)} times over "
                                  f"{1e3 * (ramp[last] - ramp[first]):.2f} mV of the ramp")
        lows = np.count_nonzero(~column[first:last + 1])
        values.append(ramp[first] + step * (lows - 0.5))
        steps.append(np.max(np.diff(ramp[first:last + 1])))
        widths.append(width)
    values = np.array(values)
    if np.any(np.diff(values) <= 0):
        raise SimulationError(f"thresholds out of order: {np.round(1e3 * values, 2)} mV")
    return values, np.array(steps), np.array(widths)


def ramp_thresholds(corner, knots, folder, netlist, codes):
    run(threshold_deck(corner, knots, netlist, codes), folder, "thresholds")
    times, outputs = read_outputs(folder / "thresholds.dat")
    return crossings(ramp_at(knots, times - SAMPLE_AFTER_EDGE), outputs, corner["vdd"] / 2)


def windowed(found, steps):
    """Refuse a reading whose change fell outside its fine window (a step coarser than the fine one)."""
    if np.any(steps > FINE_STEP * 1.01):
        raise SimulationError("a threshold fell outside its fine window: "
                              f"{np.round(1e3 * found, 2)} mV, steps {np.round(1e3 * steps, 3)} mV")
    return found


def thresholds(corner, folder, netlist=None, codes=None):
    """The seven thresholds, differential volts, at the trim codes given (16 if none): from
    fine windows around the ladder's taps, or, when one of them misses, from a coarse and
    then a fine ramp."""
    folder = Path(folder)
    try:
        found, steps, widths = ramp_thresholds(corner, fine_knots(nominal_thresholds(), NOMINAL_HALF_WINDOW),
                                               folder / "nominal", netlist, codes)
        return windowed(found, steps), float(np.max(widths))
    except SimulationError as error:
        (folder / "nominal").mkdir(parents=True, exist_ok=True)
        (folder / "nominal" / "missed.txt").write_text(f"{error}\n")
    found, _, _ = ramp_thresholds(corner, coarse_knots(), folder / "coarse", netlist, codes)
    found, steps, widths = ramp_thresholds(corner, fine_knots(found), folder / "fine", netlist, codes)
    return windowed(found, steps), float(np.max(widths))


# DAC unit currents

def trim_sources(code, vdd):
    return "\n".join(f"vtrim{k} trim{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(6))


def selects():
    return " ".join(f"sel{k}" for k in range(ELEMENTS)) + " " + " ".join(f"selb{k}" for k in range(ELEMENTS))


def dac_deck(corner, code, netlist=None):
    vdd = corner["vdd"]
    sources = "\n".join(f"vsel{k} sel{k} 0 0\nvselb{k} selb{k} 0 {vdd}" for k in range(ELEMENTS))
    steps = []
    for state, (sel, selb) in (("low", (0, vdd)), ("high", (vdd, 0))):
        steps += [f"alter vsel{k} dc={sel}\nalter vselb{k} dc={selb}" for k in range(ELEMENTS)]
        steps += ["op", f"echo \"all_{state} = $&i(vgp) $&i(vgn)\" >> dac.txt"]
        for k in range(ELEMENTS):
            steps += [f"alter vsel{k} dc={selb}", f"alter vselb{k} dc={sel}", "op",
                      f"echo \"unit{k}_{state} = $&i(vgp) $&i(vgn)\" >> dac.txt",
                      f"alter vsel{k} dc={sel}", f"alter vselb{k} dc={selb}"]
    body = "\n".join(steps)
    return f"""* DAC unit currents of one sample: each cell flipped against the other six
{header_line(corner)}
{cell_includes(netlist)}
vdda vdda 0 {vdd}
{bias_cell()}
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrst rst 0 0
{trim_sources(code, vdd)}
{sources}

* The bench holds both virtual grounds at VCM, as the opamp does in the loop, and reads
* each side's current in its source. The input is held at VCM too, so R_in carries none.
vgp vgp 0 {VCM}
vgn vgn 0 {VCM}
vin vin_src 0 {VCM}
rinp vin_src inp 50
rinn vin_src inn 50
xdut inp inn vgp vgn op on op on vgn vgp {selects()} trim0 trim1 trim2 trim3 trim4 trim5 rst rst vcm ib1 idacp idacn refx refy vdda 0 integrator1
+ rg_l={ch.R_G_STUB_LENGTH}
rl2p op vl 50k
rl2n on vl 50k
rlfp op vl 6.8k
rlfn on vl 6.8k
vl vl 0 {VCM}

.control
shell rm -f dac.txt
{body}
quit
.endc
.end
"""


def unit_currents(figures):
    """Each unit's current change at VGP and at VGN when it flips against the other six, from
    both starting states. A flip moves the unit's source and sink together, so each side sees
    their sum."""
    sides = np.zeros((ELEMENTS, 2))
    for state, sign in (("low", 1.0), ("high", -1.0)):
        base = np.array(figures[f"all_{state}"])
        for k in range(ELEMENTS):
            # with SEL low the unit drives current into VGP (an ngspice source current is
            # positive into its positive node), so flipping it lowers i(vgp) and raises i(vgn)
            change = np.array(figures[f"unit{k}_{state}"]) - base
            sides[k] += sign * np.array([-change[0], change[1]]) / 2
    if np.any(sides <= 0):
        raise SimulationError(f"a DAC unit does not steer the expected way: {np.round(1e6 * sides, 4)} uA")
    return sides


def dac_units(corner, code, folder, netlist=None):
    folder = run(dac_deck(corner, code, netlist), Path(folder), "dac")
    names = [f"{kind}_{state}" for kind in ["all"] + [f"unit{k}" for k in range(ELEMENTS)] for state in ("low", "high")]
    return unit_currents(read_figures(folder / "dac.txt", names))
# supply coupling

def supply_deck(corner, code, netlist=None):
    vdd = corner["vdd"]
    # selects and trims from logic on VDDA, as the retiming latches are; four elements high first
    logic = [f"esel{k} sel_src{k} 0 vdda 0 {int(k < 4)}\nrsel{k} sel_src{k} sel{k} 50\n"
             f"eselb{k} selb_src{k} 0 vdda 0 {int(k >= 4)}\nrselb{k} selb_src{k} selb{k} 50" for k in range(ELEMENTS)]
    logic += [f"etrim{k} trim_src{k} 0 vdda 0 {(code >> k) & 1}\nrtrim{k} trim_src{k} trim{k} 50" for k in range(6)]
    flip = "\n".join(f"alter @esel{k}[gain] = {int(k >= 4)}\nalter @eselb{k}[gain] = {int(k < 4)}" for k in range(ELEMENTS))
    measure = []
    for name in ("four", "three"):
        measure += ["op", f"echo \"offset_{name} = $&v(op) $&v(on) $&v(vcm)\" >> supply.txt",
                    f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
                    "let re_y = real(v(op) - v(on))", "let im_y = imag(v(op) - v(on))",
                    f"echo \"coupling_{name} = $&re_y $&im_y\" >> supply.txt"]
        if name == "four":
            measure.append(flip)
    measure = "\n".join(measure)
    logic = "\n".join(logic)
    return f"""* supply coupling of one sample: VDDA to the first integrator's differential output
{header_line(corner)}
{cell_includes(netlist)}
vdda vdda 0 dc {vdd} ac 1
{bias_cell()}
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrst rst 0 0
{logic}

* DC servo on the input, clamped to +-1 V, crossing over below 1 kHz
.nodeset v(op)={VCM} v(on)={VCM} v(vgp)={VCM} v(vgn)={VCM} v(s)=0 v(si)=0
gservo 0 si op on 1u
csi si 0 26u
bservo s 0 v = 1.0*tanh((6e-5*(v(op)-v(on)) + v(si))/1.0)
esrcp inp_src vmidp s 0 0.5
esrcn inn_src vmidn s 0 -0.5
vmidp vmidp 0 dc {VCM} ac 0
vmidn vmidn 0 dc {VCM} ac 0
rsrcp inp_src inp 50
rsrcn inn_src inn 50
xdut inp inn vgp vgn op on op on vgn vgp {selects()} trim0 trim1 trim2 trim3 trim4 trim5 rst rst vcm ib1 idacp idacn refx refy vdda 0 integrator1
+ rg_l={ch.R_G_STUB_LENGTH}
rl2p op vl 50k
rl2n on vl 50k
rlfp op vl 6.8k
rlfn on vl 6.8k
vl vl 0 {VCM}
clp op 0 60f
cln on 0 60f

.control
shell rm -f supply.txt
* with four elements high and then three, so that the part that follows the DAC level
* can be told from the part that does not
{measure}
* signal transfer at the same frequency
alter @vdda[acmag] = 0
alter @vmidp[acmag] = 0.5
alter @vmidn[acmag] = 0.5
alter @vmidn[acphase] = 180
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
let h = (v(op) - v(on)) / (v(inp) - v(inn))
let re_h = real(h)
let im_h = imag(h)
echo "signal = $&re_h $&im_h" >> supply.txt
quit
.endc
.end
"""


@dataclass
class Coupling:
    """Supply coupling per volt of VDDA ripple at RIPPLE_HZ, as phasors."""
    four: complex                 # VDDA to y1 differential, four elements high
    three: complex                # the same, three high
    signal: complex               # input differential to y1 differential

    @property
    def additive(self):
        """The part that does not follow the DAC level, referred to the differential input."""
        return (self.four + self.three) / 2 / self.signal

    def dac_gain(self, full_scale_diff):
        """Relative change of the DAC full scale. The odd part is the output of one unit's
        differential current (a level of 1/7) varying with the supply; a positive level takes
        current from VGP, as a negative input would. full_scale_diff is the differential input
        voltage that the whole DAC balances."""
        return -(self.four - self.three) / 2 / self.signal / (full_scale_diff / ELEMENTS)

    @property
    def worst_db(self):
        return 20 * np.log10(max(abs(self.four), abs(self.three)))


def read_coupling(figures):
    for name in ("four", "three"):
        op, on, vcm = figures[f"offset_{name}"]
        if max(abs(op - vcm), abs(on - vcm)) > 0.05:
            raise SimulationError(f"supply run: outputs {op:.3f} and {on:.3f} V are not within 50 mV of VCM")
    values = {name: complex(*figures[name]) for name in ("coupling_four", "coupling_three", "signal")}
    if any(v == 0 for v in values.values()):
        raise SimulationError(f"supply run: no response ({values})")
    return Coupling(values["coupling_four"], values["coupling_three"], values["signal"])


def supply_coupling(corner, code, folder, netlist=None):
    folder = run(supply_deck(corner, code, netlist), Path(folder), "supply")
    names = ["offset_four", "offset_three", "coupling_four", "coupling_three", "signal"]
    return read_coupling(read_figures(folder / "supply.txt", names))


def simulate(corner, code, folder, netlist=None):
    folder = Path(folder)
    sides = dac_units(corner, code, folder / "dac", netlist)
    coupling = supply_coupling(corner, code, folder / "supply", netlist)
    codes = search(corner, folder / "search", netlist)
    found, region = thresholds(corner, folder / "thresholds", netlist, codes)
    return SampleParameters(found, sides, coupling, region, codes)
