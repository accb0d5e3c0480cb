import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model.modulator import dwa_select

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    verilator = shutil.which("verilator")
    assert verilator, "verilator is needed for the logic self-check"
    work = tmp_path_factory.mktemp("logic")
    subprocess.run([verilator, "--binary", "-Wall", "--timing", "--top-module", "tb_hawcen_logic",
                    "-Mdir", str(work / "obj"), str(ROOT / "tests/logic/tb_hawcen_logic.sv"),
                    str(ROOT / "logic/hawcen_logic.sv")], check=True, capture_output=True)
    run = subprocess.run([str(work / "obj/Vtb_hawcen_logic")], check=True, capture_output=True, text=True)
    return run.stdout.splitlines()


def parse(lines):
    cycles = []
    pre = None
    for line in lines:
        if line.startswith("pre "):
            m = re.fullmatch(r"pre d=([01]{7}) sel=([01]{7}) cal=([01])", line)
            assert m, f"unparsed line {line!r}"
            pre = (m.group(1), m.group(2), m.group(3) == "1")
        elif line.startswith("post "):
            m = re.fullmatch(r"post therm=([01]{7}) sum=(\d) bypass=([01])", line)
            assert m and pre, f"unparsed line {line!r}"
            cycles.append((*pre, m.group(1), int(m.group(2)), m.group(3) == "1"))
    return cycles


def test_rtl_matches_model(trace):
    cycles = parse(trace)
    assert len(cycles) == 420
    assert [c[2] for c in cycles] == [True] * 20 + [False] * 180 + [True] * 5 + [False] * 215
    pointer = 0
    for d, sel, cal, therm, total, _ in cycles:
        count = d.count("1")
        if cal:
            # the offset search: four fixed elements, the pointer held, the code registered
            assert sel == "0001111", (d, sel)
        else:
            expected, pointer = dwa_select(count, pointer)
            # printed MSB first
            assert sel == "".join(str(b) for b in expected[::-1]), (d, sel)
        assert therm == d
        assert total == count


def test_filter_bypass_follows_reset_and_cal(trace):
    assert "reset bypass=1" in trace
    bypass = [c[5] for c in parse(trace)]
    # held through CAL and for 64 falling edges after it, at the start and in the middle
    expected = [True] * (20 + 63) + [False] * (200 - 83) + [True] * (5 + 63) + [False] * (420 - 268)
    assert bypass == expected


def test_bubbles_were_exercised(trace):
    bubbles = [d for d, *_ in parse(trace) if "01" in d]
    assert bubbles, "the stimulus held no bubbled code"


def test_parser_refuses_garbled_line():
    with pytest.raises(AssertionError):
        parse(["pre d=0001111 sel=000111 cal=0"])
    with pytest.raises(AssertionError):
        parse(["pre d=0001111 sel=0001111"])
    with pytest.raises(AssertionError):
        parse(["pre d=0001111 sel=0001111 cal=0", "post therm=0001111 sum=4"])
