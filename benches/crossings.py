"""Record of the block benches at the crossed corners that the locked set leaves out.

Each block's shortest bench runs once at each crossing, with the trim code that the
committed centering gives there. Writes doc/records/crossings.md; gates nothing."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import modulator as mod
from model import centering as ce
from model import characterize as ch
from model import sndr_bench as sb

CROSSINGS = [
    dict(name="sf_cold_lv", process="sf", vdd=1.62, temp=-40),
    dict(name="sf_cold_hv", process="sf", vdd=1.98, temp=-40),
    dict(name="sf_hot_lv", process="sf", vdd=1.62, temp=85),
    dict(name="sf_hot_hv", process="sf", vdd=1.98, temp=85),
    dict(name="fs_cold_lv", process="fs", vdd=1.62, temp=-40),
    dict(name="fs_cold_hv", process="fs", vdd=1.98, temp=-40),
    dict(name="fs_hot_lv", process="fs", vdd=1.62, temp=85),
    dict(name="fs_hot_hv", process="fs", vdd=1.98, temp=85),
    dict(name="ss_cold_rclow", process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
    dict(name="ff_hot_lv", process="ff", vdd=1.62, temp=85, res="low", cap="low"),
    dict(name="tt_rhigh_clow", process="tt", vdd=1.80, temp=27, res="high", cap="low"),
    dict(name="tt_rlow_chigh", process="tt", vdd=1.80, temp=27, res="low", cap="high"),
]
DECKS = ["reference", "comparator", "input_cut"]
COMMANDS = {"loop1": "benches.loop1", "loop2": "benches.loop2", "startup": "benches.startup",
            "headroom": "benches.headroom", "psrr": "benches.psrr"}
SAMPLES = {"psrr": 10}             # mismatch samples, where the locked row has them
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
WORK = mod.ROOT / "build" / "crossings"


def obg():
    text = (mod.ROOT / "netlist" / "centering.spice").read_text()
    found = re.search(r"OBG ([0-9.]+);", text)
    if not found:
        raise mod.BenchError("netlist/centering.spice names no OBG")
    return float(found.group(1))


def trim_code(corner):
    """The code that brings this corner's loop filter nearest the ideal one, with the
    committed summing resistors."""
    measured, _ = ch.characterize(corner, WORK / corner["name"] / "blocks")
    summing, r_g, _ = sb.committed_design()
    target = ce.target_ntf(obg()).loop_impulse(ce.FIT_LENGTH)[1:]
    weights = np.array([1.0 / summing[0], 1.0 / summing[1], 7.0 / summing[2]])
    weights = weights / weights.sum()
    errors = [np.sum((ce.basis(ce.corner_loop(measured, k, summing, r_g), measured.delay)[1:] @ weights - target) ** 2)
              for k in range(ce.CODES)]
    return int(np.argmin(errors))


def run_deck(bench, corner, folder):
    text = (mod.ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = "\n".join([text[0], ch.header(corner)] + text[1:])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ch.SPICEINIT)
    (folder / f"{bench}.sp").write_text(deck.replace("$ROOT", str(mod.ROOT)))
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    return result.returncode, result.stdout


def run_command(bench, corner, folder, table, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    text = ch.header(corner)
    if seed is not None:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n"
    header.write_text(text)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(f".include {mod.ROOT}/netlist/{c}.spice" for c in mod.CELLS) + "\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"),
               SIGNOFF_CORNER=corner["name"], SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_VDDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED=str(seed or 1), HAWCEN_TRIM_TABLE=str(table))
    result = subprocess.run([sys.executable, "-m", COMMANDS[bench]], cwd=mod.ROOT, env=env, capture_output=True,
                            text=True, timeout=1800)
    return result.returncode, result.stdout + result.stderr


def one(corner, table):
    figures = {}
    for bench in DECKS + list(COMMANDS):
        if bench in COMMANDS and not (mod.ROOT / "benches" / f"{COMMANDS[bench].split('.')[1]}.py").exists():
            figures[bench] = "not run: no such bench"
            continue
        folder = WORK / corner["name"] / bench
        if bench in SAMPLES:
            values, failed = {}, []
            for seed in range(1, SAMPLES[bench] + 1):
                code, text = run_command(bench, corner, folder / f"sample_{seed}", table, seed)
                if code != 0:
                    failed.append(seed)
                for name, value in (m.groups() for m in map(FIGURE.match, text.splitlines()) if m):
                    values.setdefault(name, []).append(float(value))
            shown = ", ".join(f"{k} {min(v):.4g} to {max(v):.4g}" for k, v in values.items())
            figures[bench] = f"{SAMPLES[bench]} mismatch samples: {shown}"
            if failed:
                figures[bench] = f"FAILED in samples {failed}; " + figures[bench]
            continue
        if bench in COMMANDS:
            code, text = run_command(bench, corner, folder, table)
        else:
            code, text = run_deck(bench, corner, folder)
        found = [m.groups() for m in map(FIGURE.match, text.splitlines()) if m]
        shown = ", ".join(f"{k} {float(v):.4g}" for k, v in found)
        figures[bench] = shown if code == 0 else f"FAILED (exit {code}) {shown}"
    return figures


def main(names=None):
    WORK.mkdir(parents=True, exist_ok=True)
    crossings = [c for c in CROSSINGS if not names or c["name"] in names]
    with ThreadPoolExecutor(max_workers=3) as pool:
        codes = dict(zip([c["name"] for c in crossings], pool.map(trim_code, crossings)))
    table = WORK / "trim_table.csv"
    table.write_text("corner,code\n" + "".join(f"{k},{v}\n" for k, v in codes.items()))
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda c: one(c, table), crossings))
    lines = ["# Block benches at the crossed corners", "",
             "Generated by `make crossings` (benches/crossings.py): each block's shortest bench once at each",
             "crossing, on the schematic, with the trim code that the committed centering gives there, and",
             "without mismatch except where the bench says how many samples it ran. It gates nothing; the",
             "locked corners are judged by `signoff run`.", ""]
    for corner, figures in zip(crossings, results):
        rescap = f", res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"## {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C{rescap}, "
                     f"trim code {codes[corner['name']]}")
        lines.append("")
        lines += [f"- {bench}: {text}" for bench, text in figures.items()]
        lines.append("")
    if not names:
        (mod.ROOT / "doc" / "records" / "crossings.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
