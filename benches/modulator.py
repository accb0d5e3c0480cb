"""Decks around the whole modulator for the command benches (tone, spectrum)."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.0 / 64e6
FULL_SCALE_DIFF = 0.5            # input full scale, differential peak
VCM = 0.9
RESET_NS = 200.0
# Whole-modulator transients: KLU, and a step that the truncation-error control sets up to
# 1 ns. Over the first 1.5 us after reset this gave the same codes as a 50 ps limit on the
# default solver, in a third of the time (doc/notes/transient-step.md).
TRANSIENT_OPTIONS = "option klu"
MAX_STEP = "1n"


def transient(stop, data, vectors):
    """The whole-modulator transient to stop (s), its CPU count and its vectors written to data."""
    return f"""{TRANSIENT_OPTIONS}
tran {MAX_STEP} {stop} 0 {MAX_STEP}
rusage
wrdata {data} {' '.join(vectors)}
quit"""


# ngspice cuts the truncation tolerance to 1 for the whole circuit once the deck holds an
# XSPICE device (the logic's bridges); xtrtol puts it back to 7. Over eight tone onsets and
# four spectrum records at tt both settings gave the same spread (doc/notes/transient-tolerance.md),
# at about 0.6 of the CPU.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set xtrtol=7
"""


# the bench reference at the IP's VREFP and VREFN pins
REFERENCE = """vrefp_src refp_src 0 1.025
rrefp refp_src refp 50
vrefn_src refn_src 0 0.775
rrefn refn_src refn 50"""


def input_servo(outp, outn):
    """Differential input at 0.9 V with a DC servo that nulls the output difference."""
    return f"""gservo 0 servo {outp} {outn} 1m
cservo servo 0 10
rservo servo 0 1meg
einp inps 0 vol='0.9+max(-0.3,min(0.3,v(servo)/2))'
einn inns 0 vol='0.9-max(-0.3,min(0.3,v(servo)/2))'
rsrcp inps inp 50
rsrcn inns inn 50"""


class BenchError(RuntimeError):
    pass


def environment():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}: run this under signoff")
    return {k: os.environ[k] for k in need}


def trim_code(corner, table=None):
    # the crossings record runs corners that the generated table does not hold, and
    # points HAWCEN_TRIM_TABLE at a table of its own
    table = table or os.environ.get("HAWCEN_TRIM_TABLE") or ROOT / "netlist" / "trim_table.csv"
    with open(table) as handle:
        rows = [r for r in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or "corner" not in rows[0] or "code" not in rows[0]:
        raise BenchError(f"{table} has no corner,code header")
    header, body = rows[0], rows[1:]
    for row in body:
        entry = dict(zip(header, row))
        if entry.get("corner") == corner:
            try:
                return int(entry["code"])
            except (KeyError, ValueError):
                raise BenchError(f"{table} gives no integer code for {corner}: {row}") from None
    raise BenchError(f"corner {corner} is not in {table}")


def trim_nets(code, high):
    """TRIM0 to TRIM5 for a code, as the net that drives each pin."""
    if not 0 <= code < 64:
        raise BenchError(f"trim code {code} is outside 0 to 63")
    return [high if (code >> k) & 1 else "0" for k in range(6)]


def trim_sources(code, vdd):
    """Sources at TRIM0 to TRIM5 (nets trim0 to trim5) for a code."""
    return "\n".join(f"vtrim{k} trim{k} 0 {level}" for k, level in enumerate(trim_nets(code, vdd)))


def comparator_trim_nets(high, low="0", codes=(16,) * 7):
    """The comparators' trim pins, comparator 0 bit 0 first, as the nets that drive them; 16
    is the balanced code."""
    from model import sample_parameters as sp
    try:
        levels = sp.trim_bits(codes)
    except sp.SimulationError as error:
        raise BenchError(str(error)) from None
    return [high if level else low for bits in levels for level in bits]


def quantizer_search_pins(high, low="0"):
    """The quantizer's CAL and trim pins as a block bench holds them when it uses the
    quantizer only for its ladder and load, with its clock stopped: the search off and every
    comparator at code 16."""
    nets = comparator_trim_nets(high, low)
    return f"{low}\n+ {' '.join(nets[:20])}\n+ {' '.join(nets[20:])}\n+"


def centering_parameters(path=ROOT / "netlist" / "centering.spice"):
    values = {}
    for line in open(path):
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name] = value
    for name in ("rff1_l", "rff2_l", "reld_l", "rg_l", "design_full_scale", "design_transfer_250k"):
        if name not in values:
            raise BenchError(f"{path} does not set {name}")
    return values


CELLS = ["dac_cell", "reference_resistor", "resonator_resistor", "integrator1", "integrator2", "summing",
         "comparator", "quantizer", "bias"]


def cell_includes(env):
    """The netlist signoff gives for the bench's own cell, and the schematics of the rest."""
    given = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    lines = [f".include {env['SIGNOFF_NETLIST']}"]
    for cell in CELLS:
        if f".subckt {cell} " not in given:
            lines.append(f".include {ROOT}/netlist/{cell}.spice")
    return "\n".join(lines)


def searched_comparator_codes(env):
    """The comparators' offset trim codes that the datasheet's search finds at this corner, on
    the quantizer and bias cell (model/sample_parameters.py), as the chip holds them after
    CAL. They are printed as figures of the bench."""
    from model import sample_parameters as sp
    corner = {"vdd": float(env["SIGNOFF_VDD"]), "header_file": env["SIGNOFF_HEADER"]}
    try:
        codes = sp.search(corner, Path(env["SIGNOFF_DIR"]) / "search", env["SIGNOFF_NETLIST"])
    except sp.SimulationError as error:
        raise BenchError(f"offset search: {error}") from None
    for k, value in enumerate(codes):
        print(f"comparator{k}_code = {value}")
    return codes


def top_deck(env, stimulus, analysis, saves, code, title, comparator_codes=(16,) * 7):
    vdd = float(env["SIGNOFF_VDD"])
    trims = trim_sources(code, vdd)
    params = centering_parameters()
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
{cell_includes(env)}
.include {ROOT}/netlist/centering.spice
{(ROOT / 'netlist' / 'hawcen.spice').read_text()}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
{REFERENCE}
vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vddd}})
rrst rst_src rst_n 50
{trims}
{stimulus}
xdut vdda vddd 0 inp inn refp refn clk rst_n trim0 trim1 trim2 trim3 trim4 trim5
+ 0 {' '.join(comparator_trim_nets('vddd', '0', comparator_codes))}
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 sum0 sum1 sum2 hawcen
+ rff1_l={params['rff1_l']} rff2_l={params['rff2_l']} reld_l={params['reld_l']} rg_l={params['rg_l']}
* outputs loaded as by a kit buffer
cl0 sum0 0 5f
cl1 sum1 0 5f
cl2 sum2 0 5f
.control
save {' '.join(saves)}
{analysis}
.endc
.end
"""


def run(deck_text, name, timeout_s):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text.replace("$ROOT", str(ROOT)))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran past {timeout_s:.0f} s on {deck}") from None
    check_log(log.read_text(errors="replace"), deck, result.returncode)
    return folder


def check_log(text, deck, returncode):
    if returncode != 0 or "error" in text.lower() and "no error" not in text.lower():
        bad = [l for l in text.splitlines() if "error" in l.lower()][:5]
        raise BenchError(f"ngspice failed on {deck} ({returncode}): {bad}")

    # a code model that cannot start (d_cosim without its library) only prints a
    # message, and the run goes on with that model's outputs at zero
    bad = [l for l in text.splitlines() if "Message:" in l and "fail" in l.lower()][:5]
    if bad:
        raise BenchError(f"a code model failed in {deck}: {bad}")


def printed_figures(text):
    """Every "name = number" line that a deck echoes, in order; a later line wins."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            found[name] = value
    return found


def report(name, deck_text, code, figures, timeout_s):
    """Run a deck, then print the named figures and the trim code, or fail with the deck's reason."""
    log = Path(environment()["SIGNOFF_DIR"]) / f"{name}.log"
    try:
        run(deck_text, name, timeout_s)
        text = log.read_text(errors="replace")
    except (BenchError, OSError, ValueError) as error:
        text = log.read_text(errors="replace") if log.exists() else ""
        reasons = [line for line in text.splitlines() if line.startswith("op_offset_mv")
                   or line.startswith("no ") or "no figures" in line or "no margins" in line]
        fail(f"{error} {' '.join(reasons)}")

    values = printed_figures(text)
    missing = [f for f in figures if f not in values]
    if missing:
        fail(f"{name}.log holds no {', '.join(missing)}")
    for figure in figures:
        print(f"{figure} = {values[figure]}")
    print(f"trim_code = {code}")


def block_bench(name, deck, figures, timeout_s=600):
    """A block bench at the corner's trim code: deck(env, code) writes the deck."""
    try:
        env = environment()
        code = trim_code(env["SIGNOFF_CORNER"])
    except (BenchError, OSError, ValueError) as error:
        fail(str(error))
    report(name, deck(env, code), code, figures, timeout_s)
    return 0


def analysis_seconds(folder, name):
    """ngspice's own count of the analysis time, which `rusage` prints after the run."""
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise BenchError(f"{name}.log holds no analysis time")
    return float(found[-1])


def read_table(path, columns):
    """wrdata writes a time column before each vector; keep one time and the values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise BenchError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns")
    table = {"time": data[:, 0]}
    for k, name in enumerate(columns):
        table[name] = data[:, 2 * k + 1]
    return table


def sample_codes(table, start, count, vddd):
    """Output code at each period, read 4 ns after the falling edge that registers it."""
    times = start + np.arange(count) * PERIOD + PERIOD / 2 + 4e-9
    if times[-1] > table["time"][-1]:
        raise BenchError("the run ended before the last sample")
    bits = [np.interp(times, table["time"], table[f"sum{k}"]) > vddd / 2 for k in range(3)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4, times


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)
