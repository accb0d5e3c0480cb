"""Tone bench: one period of a -3 dBFS, 250 kHz tone through the whole modulator, from reset."""

import sys

import numpy as np

from measure import sine, waveform
from benches import modulator as mod

TONE_HZ = 250e3
SETTLE_S = 1.0e-6


def arguments(argv):
    import argparse
    parser = argparse.ArgumentParser(description="whole-modulator tone run under signoff")
    parser.add_argument("--dbfs", type=float, default=-3.0)
    parser.add_argument("--frequency", type=float, default=TONE_HZ)
    parser.add_argument("--length", type=float, default=None, help="seconds recorded; one tone period by default")
    parser.add_argument("--name", default="tone")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    dbfs, name, frequency = args.dbfs, args.name, args.frequency
    length = args.length or 1.0 / frequency
    try:
        env = mod.environment()
        vdd = float(env["SIGNOFF_VDD"])
        vddd = float(env["SIGNOFF_VDDD"])
        code = mod.trim_code(env["SIGNOFF_CORNER"])
        amplitude = mod.FULL_SCALE_DIFF / 2 * 10 ** (dbfs / 20)
        start = mod.RESET_NS * 1e-9 + SETTLE_S
        stop = start + length
        delay = start
        stimulus = f"""vinp_src inp_src 0 sin({mod.VCM} {amplitude} {frequency} {delay} 0 0)
rinp inp_src inp 50
vinn_src inn_src 0 sin({mod.VCM} {-amplitude} {frequency} {delay} 0 0)
rinn inn_src inn 50"""
        saves = ["v(inp)", "v(inn)", "v(xdut.vqp)", "v(xdut.vqn)", "v(sum0)", "v(sum1)", "v(sum2)",
                 "v(refp)", "v(refn)", "i(vdda)", "i(vddd)", "i(vrefp_src)", "i(vrefn_src)"]
        columns = ["inp", "inn", "vqp", "vqn", "sum0", "sum1", "sum2", "refp", "refn",
                   "ivdda", "ivddd", "irefp", "irefn"]
        analysis = mod.transient(stop + mod.PERIOD, f"{name}.dat", saves)
        comparator_codes = mod.searched_comparator_codes(env)
        deck = mod.top_deck(env, stimulus, analysis, saves, code, f"HAWCEN {name} run at {dbfs} dBFS",
                            comparator_codes)
        folder = mod.run(deck, name, timeout_s=7000)
        table = mod.read_table(folder / f"{name}.dat", columns)
        cpu = mod.analysis_seconds(folder, name)
    except (mod.BenchError, OSError, ValueError) as error:
        mod.fail(str(error))

    t = table["time"]
    window = (t >= start) & (t <= stop)
    count = int(round((stop - start) / mod.PERIOD))
    codes, times = mod.sample_codes(table, start, count, vddd)

    ladder = waveform.average_between(t, table["refp"] - table["refn"], start, stop)
    vq = (table["vqp"] - table["vqn"])[window]
    peak_pct = waveform.peak_share(vq, ladder)
    run = waveform.longest_run(codes, 7)

    vin = table["inp"] - table["inn"]
    amp_in, _, _ = sine.fit(t[window], vin[window], frequency)
    output = (2.0 * codes - 7.0) / 7.0
    amp_out, _, _ = sine.fit(times, output, frequency, window=True)
    design = mod.centering_parameters()
    expected = amp_in * float(design["design_transfer_250k"]) / float(design["design_full_scale"])
    gain_error = 100.0 * abs(amp_out - expected) / expected

    powers = {k: waveform.average_between(t, table[k], start, stop) for k in ("ivdda", "ivddd", "irefp", "irefn")}
    # source currents flow into the + node: delivered power is -V I
    power = -(vdd * powers["ivdda"] + vddd * powers["ivddd"] + 1.025 * powers["irefp"] + 0.775 * powers["irefn"])

    print(f"trim_code = {code}")
    print(f"input_amplitude_mv = {1e3 * amp_in:.4f}")
    print(f"output_amplitude_fs = {amp_out:.5f}")
    print(f"ref_current_p_ua = {-1e6 * powers['irefp']:.4f}")
    print(f"ref_current_n_ua = {-1e6 * powers['irefn']:.4f}")
    print(f"quantizer_peak_pct = {peak_pct:.3f}")
    print(f"full_scale_run = {run}")
    if frequency == TONE_HZ:
        print(f"gain_error_pct = {gain_error:.3f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_period = {cpu * mod.PERIOD / (stop + mod.PERIOD):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
