import numpy as np
import pytest

from benches import modulator as mod


def test_analysis_seconds(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 5\nTotal analysis time (seconds) = 12.5\n")
    assert mod.analysis_seconds(tmp_path, "run") == pytest.approx(12.5)
    (tmp_path / "bad.log").write_text("ngspice-45 done\n")
    with pytest.raises(mod.BenchError):
        mod.analysis_seconds(tmp_path, "bad")


def test_sample_codes_reads_bits_after_the_falling_edge():
    period = mod.PERIOD
    t = np.linspace(0, 4 * period, 4001)
    # code 5 in period 0, code 2 in period 1 (bits change at each falling edge)
    code = np.where(t < period * 1.5, 5, 2)
    table = {"time": t}
    for k in range(3):
        table[f"sum{k}"] = 1.8 * ((code >> k) & 1)
    codes, times = mod.sample_codes(table, 0.0, 2, 1.8)
    assert list(codes) == [5, 2]
    assert times[0] == pytest.approx(period / 2 + 4e-9)
    with pytest.raises(mod.BenchError):
        mod.sample_codes(table, 0.0, 10, 1.8)


def test_read_table_refuses_wrong_columns(tmp_path):
    path = tmp_path / "x.dat"
    np.savetxt(path, np.ones((5, 4)))
    assert mod.read_table(path, ["a", "b"])["b"][0] == 1.0
    with pytest.raises(mod.BenchError):
        mod.read_table(path, ["a", "b", "c"])


def test_trim_code(tmp_path):
    table = tmp_path / "trim.csv"
    table.write_text("# generated\ncorner,code\ntt,27\nss_cold,8\n")
    assert mod.trim_code("ss_cold", table) == 8
    with pytest.raises(mod.BenchError):
        mod.trim_code("nokit", table)


def test_check_log_fails_a_code_model_that_did_not_load():
    mod.check_log("Total analysis time (seconds) = 1\nngspice-45 done\n", "x.sp", 0)
    loaded_nothing = ("Instance: a.xdut.alogic   Message: d_cosim failed to load simulation binary "
                      "build/logic/hawcen_logic.so.\nngspice-45 done\n")
    with pytest.raises(mod.BenchError):
        mod.check_log(loaded_nothing, "x.sp", 0)
    with pytest.raises(mod.BenchError):
        mod.check_log("Error: no such vector\n", "x.sp", 0)
    with pytest.raises(mod.BenchError):
        mod.check_log("", "x.sp", 1)


def test_trim_code_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "trim.csv"
    table.write_text("corner,code\ntt,twenty\n")
    with pytest.raises(mod.BenchError):
        mod.trim_code("tt", table)
    table.write_text("corner;code\ntt;25\n")
    with pytest.raises(mod.BenchError):
        mod.trim_code("tt", table)
    table.write_text("")
    with pytest.raises(mod.BenchError):
        mod.trim_code("tt", table)


def test_trim_nets():
    # 25 = 0b011001, TRIM0 first
    assert mod.trim_nets(25, "hil") == ["hil", "0", "0", "hil", "hil", "0"]
    assert mod.trim_nets(32, "hil") == ["0", "0", "0", "0", "0", "hil"]
    for code in (-1, 64):
        with pytest.raises(mod.BenchError):
            mod.trim_nets(code, "hil")


def test_trim_sources():
    lines = mod.trim_sources(6, 1.8).splitlines()
    assert lines == ["vtrim0 trim0 0 0", "vtrim1 trim1 0 1.8", "vtrim2 trim2 0 1.8",
                     "vtrim3 trim3 0 0", "vtrim4 trim4 0 0", "vtrim5 trim5 0 0"]
    with pytest.raises(mod.BenchError):
        mod.trim_sources(64, 1.8)


def test_printed_figures():
    text = ("pm_diff_deg = 104.6\n"
            "dm_fc               =  4.659e+07\n"
            "output not within 50 mV of VCM, no figures\n"
            "op_offset_mv = nan-ish\n"
            "pm_diff_deg = 98.2\n"
            "pm_cmfb_deg = nan\n")
    assert mod.printed_figures(text) == {"pm_diff_deg": "98.2"}


def test_drawn_resonator_length_follows_the_centering():
    # the layout draws R_g at centering.spice's rg_l and LVS compares it with these defaults
    import re
    generated = float(mod.centering_parameters()["rg_l"])
    for cell in ("integrator1", "resonator_resistor"):
        text = (mod.ROOT / "netlist" / f"{cell}.spice").read_text()
        header = re.search(rf"^\.subckt {cell}\b.*$", text, re.M).group(0)
        assert float(re.search(r"rg_l=([0-9.]+)", header).group(1)) == generated, cell


def test_comparator_trim_nets_give_each_code_low_bit_first():
    nets = mod.comparator_trim_nets("hi", "lo", (16, 1, 31, 0, 16, 10, 16))
    assert len(nets) == 35
    assert nets[0:5] == ["lo", "lo", "lo", "lo", "hi"]
    assert nets[5:10] == ["hi", "lo", "lo", "lo", "lo"]
    assert nets[10:15] == ["hi"] * 5 and nets[15:20] == ["lo"] * 5
    assert nets[25:30] == ["lo", "hi", "lo", "hi", "lo"]
    for codes in [(16,) * 6, (16, 16, 16, 32, 16, 16, 16), (16, -1, 16, 16, 16, 16, 16), (16, 15.5, 16, 16, 16, 16, 16)]:
        with pytest.raises(mod.BenchError):
            mod.comparator_trim_nets("hi", "lo", codes)


def test_quantizer_pins_hold_the_search_off_at_code_16():
    text = mod.quantizer_search_pins("vdda")
    words = text.replace("+", " ").split()
    assert words[0] == "0" and len(words) == 36
    assert words[1:] == ["0", "0", "0", "0", "vdda"] * 7
