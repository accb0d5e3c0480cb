"""Spectrum bench: SNDR of the whole modulator at -3 dBFS over 2048 clock periods, with
the thermal and flicker noise of the front end estimated by a .noise run, since the
devices are silent in a transient."""

import sys

import numpy as np

from measure import sine, spectrum
from benches import modulator as mod

# 1024 samples leave 12 noise bins in the band, and the figure of one record then spreads
# over 4 dB with the tone's phase (doc/notes/spectrum-measure.md)
SAMPLES = 2048
TONE_BIN = 10                     # 312.5 kHz, coherent with 2048 samples
BAND_BINS = 32                    # 1 MHz
SETTLE_S = 2.0e-6                 # a microsecond after the IP is ready (doc/datasheet.md)
DBFS = -3.0


def noise_deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    trims = mod.trim_sources(code, vdd)
    sel = " ".join(f"sel{k}" for k in range(7)) + " " + " ".join(f"selb{k}" for k in range(7))
    sels = "\n".join(f"vsel{k} sel{k} 0 {vdd if k < 4 else 0}\nvselb{k} selb{k} 0 {0 if k < 4 else vdd}"
                     for k in range(7))
    return f"""* front-end noise of HAWCEN: the first integrator with its DAC and bias
{mod.cell_includes(env)}
.include {env['SIGNOFF_HEADER']}
vdda vdda 0 {{vdd}}
{mod.REFERENCE}
xbias refp refn ib1 ib2 ibq idacp idacn refx refy vdda 0 bias
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xloadq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vcm vcm_src 0 0.9
rcm vcm_src vcm 60k
vrst rst 0 0
{trims}
{sels}
* servo for the operating point, clamped to +-1 V; the noise source is the positive input
.nodeset v(op)=0.9 v(on)=0.9 v(vgp)=0.9 v(vgn)=0.9 v(s)=0 v(si)=0
gservo 0 si op on 1u
csi si 0 26u
bservo s 0 v = 1.0*tanh((6e-5*(v(op)-v(on)) + v(si))/1.0)
esrcp inp_src vmidp s 0 0.5
esrcn inn_src vmidn s 0 -0.5
vmidp vmidp 0 dc 0.9 ac 1
vmidn vmidn 0 dc 0.9
rsrcp inp_src inp 50
rsrcn inn_src inn 50
* R_g's far ends on their own virtual grounds: it carries no current, as the second integrator is not here
xdut inp inn vgp vgn op on op on vgn vgp {sel} trim0 trim1 trim2 trim3 trim4 trim5 rst rst vcm ib1 idacp idacn refx refy vdda 0 integrator1
rl2p op vl 50k
rl2n on vl 50k
rlfp op vl 6.8k
rlfn on vl 6.8k
vl vl 0 0.9
.control
option sparse
op
echo "noise_offset = $&v(op) $&v(on) $&v(vcm)" > noise.txt
noise v(op,on) vmidp dec 20 1k 1meg
setplot noise2
echo "output_noise_total = $&onoise_total" >> noise.txt
setplot noise1
wrdata onoise.dat onoise_spectrum
ac dec 20 1k 1meg
let h = mag((v(op)-v(on))/(v(inp)-v(inn)))
wrdata gain.dat h
quit
.endc
.end
"""


def input_noise_rms(folder):
    """Differential input-referred noise in 1 kHz to 1 MHz, volts rms."""
    offsets = {}
    for line in (folder / "noise.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        offsets[name.strip()] = [float(v) for v in value.split()]
    op, on, vcm = offsets["noise_offset"]
    if max(abs(op - vcm), abs(on - vcm)) > 0.05:
        raise mod.BenchError(f"noise run: outputs {op:.3f} and {on:.3f} V are not within 50 mV of VCM")
    density = np.loadtxt(folder / "onoise.dat")
    gain = np.loadtxt(folder / "gain.dat")
    freqs = density[:, 0]
    if not np.allclose(freqs, gain[:, 0], rtol=1e-6):
        raise mod.BenchError("noise and gain runs have different frequency grids")
    referred = density[:, 1] / gain[:, 1]
    return float(np.sqrt(np.trapezoid(referred ** 2, freqs)))


def main():
    try:
        env = mod.environment()
        vddd = float(env["SIGNOFF_VDDD"])
        code = mod.trim_code(env["SIGNOFF_CORNER"])
        frequency = TONE_BIN / (SAMPLES * mod.PERIOD)
        amplitude = mod.FULL_SCALE_DIFF / 2 * 10 ** (DBFS / 20)
        start = mod.RESET_NS * 1e-9 + SETTLE_S
        stop = start + SAMPLES * mod.PERIOD
        stimulus = f"""vinp_src inp_src 0 sin({mod.VCM} {amplitude} {frequency} 0 0 0)
rinp inp_src inp 50
vinn_src inn_src 0 sin({mod.VCM} {-amplitude} {frequency} 0 0 0)
rinn inn_src inn 50"""
        saves = ["v(inp)", "v(inn)", "v(sum0)", "v(sum1)", "v(sum2)"]
        analysis = mod.transient(stop + mod.PERIOD, "spectrum.dat", saves)
        comparator_codes = mod.searched_comparator_codes(env)
        deck = mod.top_deck(env, stimulus, analysis, saves, code, "HAWCEN spectrum run at -3 dBFS",
                            comparator_codes)
        folder = mod.run(deck, "spectrum", timeout_s=6 * 3600)
        mod.run(noise_deck(env, code), "noise", timeout_s=1800)
        table = mod.read_table(folder / "spectrum.dat", ["inp", "inn", "sum0", "sum1", "sum2"])
        noise = input_noise_rms(folder)
        cpu = mod.analysis_seconds(folder, "spectrum")
    except (mod.BenchError, OSError, ValueError, KeyError) as error:
        mod.fail(str(error))

    codes, times = mod.sample_codes(table, start, SAMPLES, vddd)
    output = (2.0 * codes - 7.0) / 7.0
    sndr_transient = spectrum.sndr_db(output, TONE_BIN, BAND_BINS)
    t = table["time"]
    window = (t >= start) & (t <= stop)
    amp_in, _, _ = sine.fit(t[window], (table["inp"] - table["inn"])[window], frequency)
    total = spectrum.add_noise_db(sndr_transient, amp_in / np.sqrt(2), noise)
    print(f"trim_code = {code}")
    print(f"sndr_transient_db = {sndr_transient:.3f}")
    print(f"input_noise_uv = {1e6 * noise:.3f}")
    print(f"sndr_db = {total:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_period = {cpu * mod.PERIOD / (stop + mod.PERIOD):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
