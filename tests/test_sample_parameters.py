import numpy as np
import pytest

from model import modulator, sample_parameters as sp, sndr_bench


# threshold ramp

TRUE_MV = np.array([-190.3, -124.87, -63.0, 0.41, 61.93, 126.2, 187.66])


def outputs_for(ramp, thresholds_v, high=1.8):
    return np.where(ramp[:, None] > thresholds_v[None, :], high, 0.0)


def test_crossings_of_a_known_ramp():
    ramp = -0.215 + 0.1e-3 * np.arange(4400)
    found, steps, widths = sp.crossings(ramp, outputs_for(ramp, TRUE_MV * 1e-3), 0.9)
    assert np.allclose(found, TRUE_MV * 1e-3, atol=0.05e-3)
    assert np.allclose(steps, 0.1e-3)
    assert np.allclose(widths, 0.0, atol=1e-12)


def test_crossings_of_an_output_that_decides_both_ways_near_its_threshold():
    ramp = -0.215 + 0.1e-3 * np.arange(4400)
    outputs = outputs_for(ramp, TRUE_MV * 1e-3)
    i = int(np.argmax(outputs[:, 3] > 0.9))
    # low, high, low, low, high, high around the change: three lows from ramp[i - 1] on
    outputs[i - 1:i + 5, 3] = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    found, _, widths = sp.crossings(ramp, outputs, 0.9)
    assert found[3] == pytest.approx(ramp[i - 1] + 2.5e-4)
    assert widths[3] == pytest.approx(0.3e-3)
    assert np.allclose(np.delete(found, 3), np.delete(TRUE_MV * 1e-3, 3), atol=0.05e-3)


def test_crossings_read_the_edge_before_the_sample():
    # outputs read one sample late would put every threshold a step high
    ramp = -0.215 + 0.1e-3 * np.arange(4400)
    late = np.roll(outputs_for(ramp, TRUE_MV * 1e-3), 1, axis=0)
    found, _, _ = sp.crossings(ramp, late, 0.9)
    assert np.all(found - TRUE_MV * 1e-3 > 0.05e-3)


def test_crossings_refuse_falling_missing_and_toggling_outputs():
    ramp = -0.215 + 0.1e-3 * np.arange(4400)
    good = outputs_for(ramp, TRUE_MV * 1e-3)
    with pytest.raises(sp.SimulationError):
        sp.crossings(ramp, 1.8 - good, 0.9)
    never = good.copy()
    never[:, 6] = 0.0
    with pytest.raises(sp.SimulationError):
        sp.crossings(ramp, never, 0.9)
    toggling = good.copy()
    toggling[3000, 2] = 0.0
    with pytest.raises(sp.SimulationError):
        sp.crossings(ramp, toggling, 0.9)
    swapped = good[:, [0, 1, 3, 2, 4, 5, 6]]
    with pytest.raises(sp.SimulationError):
        sp.crossings(ramp, swapped, 0.9)


def test_fine_windows_cover_each_centre():
    centres = TRUE_MV * 1e-3
    knots = sp.fine_knots(centres[::-1])
    times = (np.arange(int(knots[-1][0] / sp.PERIOD) + 1)) * sp.PERIOD
    ramp = sp.ramp_at(knots, times)
    assert np.all(np.diff(ramp) >= 0)
    found, steps, _ = sp.crossings(ramp, outputs_for(ramp, centres + 0.37e-3), 0.9)
    assert np.allclose(found, centres + 0.37e-3, atol=sp.FINE_STEP / 2)
    assert np.allclose(steps, sp.FINE_STEP)


def test_coarse_ramp_spans_the_outer_thresholds():
    knots = sp.coarse_knots()
    assert knots[1][1] < -0.2 and knots[-1][1] > 0.2
    slope = (knots[-1][1] - knots[1][1]) / (knots[-1][0] - knots[1][0]) * sp.PERIOD
    assert slope == pytest.approx(sp.COARSE_STEP)


def test_sample_times_map_to_the_edges():
    knots = [(0.0, 0.0), (100 * sp.PERIOD, 100e-3)]
    sample = 10 * sp.PERIOD
    edge = sp.ramp_at(knots, np.array([sample - sp.SAMPLE_AFTER_EDGE]))[0]
    assert edge == pytest.approx(1e-3 * (10 - sp.SAMPLE_AFTER_EDGE / sp.PERIOD))


def test_garbled_output_file_fails(tmp_path):
    bad = tmp_path / "thresholds.dat"
    bad.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(sp.SimulationError):
        sp.read_outputs(bad)
    with pytest.raises(OSError):
        sp.read_outputs(tmp_path / "missing.dat")


# DAC units

def dac_figures(source, sink, hold=(0.3e-6, -0.2e-6)):
    """VG source currents as ngspice prints them, for known unit currents."""
    figures = {}
    for state in ("low", "high"):
        for flipped in [None] + list(range(7)):
            p, n = hold
            for k in range(7):
                # SEL low: source into VGP, sink out of VGN
                to_p = (state == "low") != (k == flipped)
                p += source[k] if to_p else -sink[k]
                n += -sink[k] if to_p else source[k]
            figures["all_" + state if flipped is None else f"unit{flipped}_{state}"] = [p, n]
    return figures


def test_unit_currents_known_answer():
    source = 4.5e-6 * np.array([1.0, 1.01, 0.99, 1.0, 1.02, 0.98, 1.0])
    sink = 4.5e-6 * np.array([1.0, 0.99, 1.0, 1.03, 1.0, 1.0, 0.97])
    sides = sp.unit_currents(dac_figures(source, sink))
    assert np.allclose(sides[:, 0], source + sink, rtol=1e-9)
    assert np.allclose(sides[:, 1], source + sink, rtol=1e-9)
    parameters = sp.SampleParameters(np.zeros(7), sides, None)
    total = source + sink
    assert np.allclose(parameters.element_errors, total / total.mean() - 1)
    assert parameters.spread_pct == pytest.approx(100 * np.std(total / total.mean(), ddof=1))


def test_unit_currents_refuse_a_reversed_cell():
    figures = dac_figures(np.full(7, 4.5e-6), np.full(7, 4.5e-6))
    for state in ("low", "high"):
        figures[f"unit3_{state}"] = [2 * a - b for a, b in zip(figures[f"all_{state}"], figures[f"unit3_{state}"])]
    with pytest.raises(sp.SimulationError):
        sp.unit_currents(figures)


def test_missing_dac_figure_fails(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("all_low = 1e-5 -1e-5\n")
    with pytest.raises(sp.SimulationError):
        sp.read_figures(path, ["all_low", "all_high"])


# supply coupling

def coupling_figures(four, three, signal, offset=0.002):
    return {"offset_four": [0.9 + offset, 0.9 - offset, 0.9], "offset_three": [0.9, 0.9, 0.9],
            "coupling_four": [four.real, four.imag], "coupling_three": [three.real, three.imag],
            "signal": [signal.real, signal.imag]}


def test_coupling_splits_the_dac_part_from_the_rest():
    signal = 3.5 + 23.4j
    full_scale = 0.65
    additive = 2e-4 * np.exp(0.4j)
    gain = 0.02 * np.exp(-0.3j)
    # a positive DAC level acts as a negative input
    four = signal * (additive - gain * full_scale / 7)
    three = signal * (additive + gain * full_scale / 7)
    coupling = sp.read_coupling(coupling_figures(four, three, signal))
    assert coupling.additive == pytest.approx(additive)
    assert coupling.dac_gain(full_scale) == pytest.approx(gain)
    assert coupling.worst_db == pytest.approx(20 * np.log10(max(abs(four), abs(three))))
    swapped = sp.read_coupling(coupling_figures(three, four, signal))
    assert swapped.dac_gain(full_scale) == pytest.approx(-gain)
    assert swapped.worst_db == pytest.approx(coupling.worst_db)
    assert abs(four) != pytest.approx(abs(three))


def test_coupling_refuses_an_output_off_vcm_or_no_response():
    with pytest.raises(sp.SimulationError):
        sp.read_coupling(coupling_figures(1e-3, 1e-3, 20.0, offset=0.08))
    with pytest.raises(sp.SimulationError):
        sp.read_coupling(coupling_figures(1e-3, 1e-3, 0j))


# the bench's use of them

def test_draw_seeds_differ_between_samples_and_corners():
    seeds = {sndr_bench.draw_seed(s, c) for s in range(1, 11) for c in ("tt", "ss_cold", "ss_hot", "ff_hot")}
    assert len(seeds) == 40
    assert sndr_bench.draw_seed(3, "tt") == sndr_bench.draw_seed(3, "tt")
    with pytest.raises(ValueError):
        sndr_bench.draw_seed(1, "nominal")


def test_impairments_take_the_sample():
    from model import loop
    l = loop.Loop()
    thresholds = modulator.THRESHOLDS * modulator.FULL_SCALE_V
    thresholds[2] += 1e-3
    signal = 20.0 + 0j
    additive = 1e-3
    coupling = sp.Coupling(signal * additive, signal * additive, signal)
    sides = np.tile(np.array([[9.0e-6], [9.0e-6], [9.09e-6], [9.0e-6], [9.0e-6], [9.0e-6], [8.91e-6]]), (1, 2))
    parameters = sp.SampleParameters(thresholds, sides, coupling)
    imp = sndr_bench.impairments(l, parameters, 50e-6, seed=7, ripple_v=10e-3)
    assert imp.offsets == pytest.approx([0, 0, 1e-3 / modulator.FULL_SCALE_V, 0, 0, 0, 0])
    assert imp.element_errors == pytest.approx([0, 0, 0.01, 0, 0, 0, -0.01])
    assert imp.supply_tone == pytest.approx(1e-5 / 2 / (l.i_fs * l.r_in))
    assert imp.dac_ripple == pytest.approx(0.0, abs=1e-12)
    assert imp.eld_ripple == pytest.approx(10e-3 / l.vdda)
    assert imp.seed == 7


def test_bench_fails_without_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sndr_bench.main() == 1


def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "integrator1.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "2")

    def broken(*args, **kwargs):
        raise sp.SimulationError("ngspice failed")
    from model import centering
    monkeypatch.setattr(sndr_bench.ch, "characterize", lambda corner, folder: (centering.Corner("tt", 1.8), {}))
    monkeypatch.setattr(sp, "simulate", broken)
    assert sndr_bench.main() == 1


def test_garbled_figure_line_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("coupling_four = 0.03 0.04\nsignal 3.4 23.3\n")
    with pytest.raises(sp.SimulationError):
        sp.read_figures(path, ["coupling_four"])
    path.write_text("coupling_four = 0.03 abc\n")
    with pytest.raises(sp.SimulationError):
        sp.read_figures(path, ["coupling_four"])


def test_decks_take_the_sample_header_and_netlist(tmp_path):
    netlist = tmp_path / "integrator1.spice"
    netlist.write_text(".subckt integrator1 a b\n.ends\n")
    corner = {"name": "tt", "vdd": 1.8, "header_file": str(tmp_path / "header.spice")}
    decks = [sp.threshold_deck(corner, sp.coarse_knots(), netlist), sp.dac_deck(corner, 27, netlist),
             sp.supply_deck(corner, 27, netlist)]
    for deck in decks:
        assert f".include {tmp_path / 'header.spice'}" in deck
        assert f".include {netlist}" in deck
        assert "netlist/integrator1.spice" not in deck
        assert "xbias refp refn" in deck and "rrefp refp_src refp 50" in deck
    assert "vrefp_src refp_src 0 1.025" in decks[0] and "vrefn_src refn_src 0 0.775" in decks[0]
    # the corner's trim code, 27 = 011011
    assert "vtrim0 trim0 0 1.8" in decks[1] and "vtrim2 trim2 0 0" in decks[1]


def test_offset_record_draws_scale_with_sigma():
    from model import offset_record
    nominal = sp.SampleParameters(modulator.THRESHOLDS * modulator.FULL_SCALE_V, np.ones((7, 2)), None)
    small = offset_record.draw(nominal, 2e-3, 5)
    large = offset_record.draw(nominal, 20e-3, 5)
    shift_small = small.thresholds_v - nominal.thresholds_v
    shift_large = large.thresholds_v - nominal.thresholds_v
    assert np.allclose(shift_large, 10 * shift_small)
    assert 5e-3 < np.std(shift_large) < 40e-3
    assert np.allclose(small.element_errors, large.element_errors)
    assert not np.allclose(offset_record.draw(nominal, 2e-3, 6).thresholds_v, small.thresholds_v)


def fake_ramp_runs(monkeypatch, thresholds_v):
    """Ramp decks stood in by ideal comparators at the given thresholds; returns the passes run."""
    passes = []
    monkeypatch.setattr(sp, "threshold_deck", lambda corner, knots, netlist, codes: knots)

    def run(knots, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        passes.append(folder.name)
        times = np.arange(int(round(knots[-1][0] / sp.PERIOD)) + 2) * sp.PERIOD
        ramp = sp.ramp_at(knots, times - sp.SAMPLE_AFTER_EDGE)
        levels = outputs_for(ramp, np.asarray(thresholds_v))
        columns = [column for k in range(7) for column in (times, levels[:, k])]
        np.savetxt(folder / "thresholds.dat", np.column_stack(columns))
        return folder

    monkeypatch.setattr(sp, "run", run)
    return passes


def test_thresholds_near_the_taps_take_one_pass(monkeypatch, tmp_path):
    true_v = sp.nominal_thresholds() + np.array([2.6, -1.9, 0.4, -3.1, 1.2, -0.3, 3.3]) * 1e-3
    passes = fake_ramp_runs(monkeypatch, true_v)
    found, width = sp.thresholds({"vdd": 1.8}, tmp_path)
    assert passes == ["nominal"]
    assert np.allclose(found, true_v, atol=sp.FINE_STEP / 2)
    assert width == pytest.approx(0.0, abs=1e-12)


def test_threshold_outside_its_window_falls_back_to_the_coarse_ramp(monkeypatch, tmp_path):
    for shift_mv in (6.0, -6.0):
        true_v = sp.nominal_thresholds() + np.array([0.5, 0, 0, 0, shift_mv, 0, -0.5]) * 1e-3
        passes = fake_ramp_runs(monkeypatch, true_v)
        found, _ = sp.thresholds({"vdd": 1.8}, tmp_path / f"{shift_mv:+}")
        assert passes == ["nominal", "coarse", "fine"]
        assert np.allclose(found, true_v, atol=sp.FINE_STEP / 2)
        assert "outside its fine window" in (tmp_path / f"{shift_mv:+}" / "nominal" / "missed.txt").read_text()


def test_fine_windows_refuse_to_overlap():
    with pytest.raises(sp.SimulationError):
        sp.fine_knots([-0.1875, -0.125, -0.0625, 0.0, 0.003, 0.125, 0.1875])


def test_bench_fails_on_a_delay_past_the_period(monkeypatch, tmp_path):
    from model import centering
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "integrator1.spice"))
    late = centering.Corner("ss_cold", 1.62, delay=2.58 * centering.PERIOD)
    monkeypatch.setattr(sndr_bench.ch, "characterize", lambda corner, folder: (late, {}))

    def unreached(*args, **kwargs):
        raise AssertionError("the sample's simulations ran after a bad delay")
    monkeypatch.setattr(sp, "simulate", unreached)
    assert sndr_bench.main() == 1


# offset search

def run_search(deck, offsets_v, step_v=1.2e-3):
    """Follow the search deck's control lines with comparators whose threshold is
    offsets_v[k] - step_v * (code - 16), code read from the trim sources; return the codes
    that the deck would write."""
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    level = {}
    for line in deck.splitlines():
        if line.startswith("vtrim"):
            name, _, _, value = line.split()
            level[name] = float(value)
    values, written, skipping = {}, {}, False
    for line in control:
        line = line.strip()
        if skipping:
            skipping = line != "end"
            continue
        words = line.split()
        if not words or words[0] in (".control", "option", "save", "quit", "shell", "end"):
            continue
        if words[0] == "alter":
            level[words[1]] = float(words[2].split("=")[1])
        elif words[0] == "tran":
            codes = [sum((level[f"vtrim{k}{b}"] > 0.9) << b for b in range(5)) for k in range(7)]
            decisions = [1.8 if 0.0 > offsets_v[k] - step_v * (codes[k] - 16) else 0.0 for k in range(7)]
        elif words[0] == "meas":
            values[words[2]] = decisions[int(words[2][3:])]
        elif words[0] == "if":
            skipping = not values[words[1]] > float(words[3])
        elif words[0] == "let":
            name, expression = line[4:].split(" = ")
            parts = expression.split()
            values[name] = float(parts[0]) if len(parts) == 1 else \
                values[parts[0]] + (1 if parts[1] == "+" else -1) * float(parts[2])
        elif words[0] == "echo":
            name = words[1].strip('"')
            written[name] = values[words[3].strip('"$&')]
        else:
            raise AssertionError(f"unexpected control line: {line}")
    return [int(written[f"code{k}"]) for k in range(7)]


def test_search_finds_the_code_that_centres_each_comparator():
    deck = sp.search_deck({"name": "tt", "vdd": 1.8, "header_file": "header.spice"})
    assert "vcal cal 0 1.8" in deck
    # unequal offsets of both signs, and two past the ends of the range
    offsets = [5.0e-3, -3.3e-3, 0.5e-3, -0.7e-3, 11.9e-3, 40e-3, -40e-3]
    codes = run_search(deck, offsets)
    # the search ends at the highest code whose threshold is still above zero
    expected = [max(c for c in range(32) if o - 1.2e-3 * (c - 16) > 0) if o - 1.2e-3 * (0 - 16) > 0 else 0
                for o in offsets]
    assert codes == expected
    assert codes[:5] == [20, 13, 16, 15, 25] and codes[5] == 31 and codes[6] == 0


def test_threshold_deck_holds_the_searched_codes_with_the_search_off():
    corner = {"name": "tt", "vdd": 1.8, "header_file": "header.spice"}
    deck = sp.threshold_deck(corner, sp.coarse_knots(), None, (16, 3, 31, 0, 16, 16, 16))
    assert "vcal cal 0 0" in deck
    # comparator 1 at 3 = 00011, comparator 2 at 31, comparator 3 at 0
    assert "vtrim10 t10 0 1.8" in deck and "vtrim11 t11 0 1.8" in deck and "vtrim12 t12 0 0" in deck
    assert all(f"vtrim2{b} t2{b} 0 1.8" in deck for b in range(5))
    assert all(f"vtrim3{b} t3{b} 0 0" in deck for b in range(5))
    assert "vtrim04 t04 0 1.8" in deck and "vtrim03 t03 0 0" in deck


def test_search_codes_refuse_garbled_or_missing_lines(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text("".join(f"code{k} = {15 + k}\n" for k in range(7)))
    assert sp.read_codes(path) == (15, 16, 17, 18, 19, 20, 21)
    for text in ["".join(f"code{k} = 16\n" for k in range(6)),
                 "".join(f"code{k} = {32 if k == 3 else 16}\n" for k in range(7)),
                 "".join(f"code{k} = {15.5 if k == 2 else 16}\n" for k in range(7)),
                 "".join(f"code{k} = {'x' if k == 1 else 16}\n" for k in range(7))]:
        path.write_text(text)
        with pytest.raises(sp.SimulationError):
            sp.read_codes(path)
