import re
from pathlib import Path

import pytest

from benches import loop1, loop2
from benches import modulator as mod


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator1 INP INN\n.ends integrator1\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDD": "1.8"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("HAWCEN_TRIM_TABLE", raising=False)
    return env


def test_loop1_deck_drives_the_code_and_takes_the_given_netlist(signoff_env):
    text = loop1.deck(signoff_env, 25)
    dut = re.search(r"^xdut .*$", text, re.M).group(0).split()
    # SEL0..SEL6, SELB0..SELB6, TRIM0..TRIM5, RST follow the ten signal pins
    assert dut[11:18] == ["hil"] * 4 + ["0"] * 3
    assert dut[18:25] == ["0"] * 4 + ["hil"] * 3
    assert dut[25:31] == ["hil", "0", "0", "hil", "hil", "0"]
    assert dut[31] == "0"
    assert f".include {signoff_env['SIGNOFF_NETLIST']}" in text
    assert "netlist/integrator1.spice" not in text
    assert "netlist/bias.spice" in text and "netlist/quantizer.spice" in text


def test_loop2_deck_drives_the_code(signoff_env):
    text = loop2.deck(signoff_env, 6)
    trims = dict(re.findall(r"^vtrim(\d) trim\d 0 (\S+)$", text, re.M))
    assert trims == {"0": "0", "1": "{vdd}", "2": "{vdd}", "3": "0", "4": "0", "5": "0"}
    assert re.search(r"^xbias refp refn ibol ib ibq idacp idacn refx refy vddb vss bias$", text, re.M)
    assert re.search(r"^xrref refx refy vss reference_resistor$", text, re.M)
    assert "netlist/integrator2.spice" in text
    with pytest.raises(mod.BenchError):
        loop2.deck(signoff_env, 64)


def fake_run(log_text):
    def run(deck_text, name, timeout_s):
        folder = Path(mod.environment()["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(log_text)
        return folder
    return run


def test_report_prints_the_code_and_the_figures(signoff_env, monkeypatch, capsys):
    log = "".join(f"{name} = {k + 1.5}\n" for k, name in enumerate(loop1.FIGURES))
    monkeypatch.setattr(mod, "run", fake_run(log))
    mod.report("loop1", "* deck", 25, loop1.FIGURES, timeout_s=1)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "op_offset_mv = 1.5"
    assert printed[3] == "pm_diff_deg = 4.5"
    assert printed[6] == "pm_cmfb_deg = 7.5"
    assert printed[7] == "trim_code = 25"


def test_report_fails_on_a_missing_figure(signoff_env, monkeypatch):
    log = "".join(f"{name} = 1.0\n" for name in loop1.FIGURES if name != "pm_cmfb_deg")
    monkeypatch.setattr(mod, "run", fake_run(log))
    with pytest.raises(SystemExit) as caught:
        mod.report("loop1", "* deck", 25, loop1.FIGURES, timeout_s=1)
    assert caught.value.code == 1


def test_report_fails_on_a_failed_run(signoff_env, monkeypatch, capsys):
    def run(deck_text, name, timeout_s):
        raise mod.BenchError("ngspice failed")
    monkeypatch.setattr(mod, "run", run)
    with pytest.raises(SystemExit):
        mod.report("loop2", "* deck", 6, loop2.FIGURES, timeout_s=1)
    assert "ngspice failed" in capsys.readouterr().err


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for bench in (loop1, loop2):
        with pytest.raises(SystemExit) as caught:
            bench.main()
        assert caught.value.code == 1


def test_bench_fails_on_a_corner_missing_from_the_table(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf_cold")
    with pytest.raises(SystemExit) as caught:
        loop1.main()
    assert caught.value.code == 1


def mirror_devices(path, names):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            devices[words[0].lower()] = words[5:]
    return devices


@pytest.mark.parametrize("bench", ["comparator.sp", "offset.sp"])
def test_comparator_benches_copy_the_quantizers_mirror(bench):
    names = {"xmbn", "xmbs", "xmbp"} | {f"xmb{k}" for k in range(7)}
    cell = mirror_devices(mod.ROOT / "netlist" / "quantizer.spice", names)
    copy = mirror_devices(mod.ROOT / "benches" / bench, names)
    assert len(cell) == len(names)
    assert copy == cell
