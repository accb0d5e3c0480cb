# HAWCEN datasheet

HAWCEN is a second-order continuous-time delta-sigma modulator on SKY130 for a 1 MHz
baseband. It samples at 64 MS/s (OSR 32) with a 3-bit flash quantizer, a seven-element
current-steering NRZ DAC with data-weighted averaging, and an opamp-RC loop filter whose
feedforward and excess-loop-delay resistors come from design centering. This revision is on
transistors at the schematic level, with estimated junction areas and wire loads, and the first
integrator has a first-cut layout that passes DRC and LVS (its extracted netlist is judged on its
own, the whole modulator still runs its schematic).

Every figure below names the run that made it. "tone", "spectrum", "loop1" and so on are
benches of `signoff/hawcen.toml`, run by `signoff run` or `signoff sim` on the schematic
netlists; "model" figures come from the Python model with block parameters simulated at the
same corner; "centering" figures come from `make centering` (build/centering/report.txt).

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; VDDD follows VDDA; one ground |
| INP, INN | input | 0.9 V common mode, ±0.5 V differential peak is 0 dBFS |
| VREFP, VREFN | input | reference, 1.025 V and 0.775 V; the ladder spans their difference and the DAC full scale is (VREFP − VREFN)/R_ref |
| CLK | input | 64 MHz, 50 % duty; comparators decide on the rising edge |
| RST_N | input | low resets both integrators and holds the DWA pointer; hold it low for at least 15 µs after the supply ramp with CLK running, because the DAC gate filters are bypassed for start-up while it is low; the output is valid 64 clock periods (1 µs) after it rises (see Start-up and reset) |
| TRIM[5:0] | input | capacitor-bank code, static, from the trim table |
| CAL | input | high holds both integrators in reset and puts the quantizer into its offset search: inputs shorted, every comparator's references on VCM, so THERM shows each comparator's decision at zero input; low in operation |
| CTRIMk[4:0], k = 0 to 6 | input | comparator k's offset trim code, static, from the offset search; 16 is balanced, and each step up lowers the comparator's threshold; at the outermost thresholds (d0 and d6) a step is about 1.2 mV and the range about ±19 mV at tt, and the inner comparators' steps and range are smaller, the middle one's least |
| THERM[6:0], SUM[2:0] | output | comparator code and its count, registered on the falling edge |

## Operation

The input is summed with the DAC current at the first integrator's virtual grounds through
R_in, which is split into three 3.5 kΩ parts with a 7.9 pF capacitor across each inner pair of
nodes. The two poles take 13 dB off a 9 MHz input and 0.5 dB off the band edge at typical. The first integrator (OTA1: telescopic
first stage, Miller output stage, replica CMFB sensing the feedback side) drives the second
(OTA2: folded cascode) and, crossed, the passive summing node. R_g from the second integrator's
outputs back to the first virtual grounds places the NTF zeros in band; it is drawn in the first
integrator, so the long route between the two carries y2. The ELD path is seven resistors a side driven
rail to rail from VDDA. The comparators decide on the rising clock edge, the logic (in d_cosim)
counts the code and rotates the DAC elements, and negative-edge flip-flops made of kit
transistors retime the selects, so the DAC and the ELD path switch half a period after the
decision. Each flip-flop has matched paths for D and its complement and ends in cross-coupled
NOR gates, so both switches of a DAC cell conduct through every transition, in either
direction. The DAC full scale is set by R_ref, eight of R_in's units drawn in one line with
R_in in the first integrator, so the signal gain R_ref/R_in holds over the resistor corners.

The loop's NTF has optimised zeros and an out-of-band gain of 1.85, chosen by the centering as
the lowest J + 3Q among the NTFs whose continuous quantizer input stays under 90 % of the ladder
and whose integrators stay within 0.6 V differential at -3 dBFS at every corner (model).

## Start-up and reset

The DAC's gate lines are filtered at 16 kHz, with time constants of up to 30 µs, and a filter bypass shorts them to their references. The logic drives the bypass (BYPASS) high while RST_N is low or CAL is high and for 64 falling clock edges after both have let go. Under reset the DAC references sit a few millivolts away from their levels while converting (IDACN 2.4 mV, the NMOS cascode generator 12 mV at tt), so the loop converts with the lines shorted for those 64 periods and the filters take the references' converting levels when the bypass opens. Without that, the DAC's gain drifted by 0.5 % over the first 30 µs (doc/notes/spectrum-settling.md).

The output is valid once BYPASS falls, 1 µs after RST_N rises at 64 MHz. In a scratch run of the spectrum deck at tt to 24 µs (schematic), the output tone's amplitude stayed within 0.03 % from 0.3 µs after RST_N on, and the source and sink gate lines started within 0.11 mV of their final levels. The spectrum bench starts its record 2 µs after RST_N and the tone bench 1 µs after.

## Comparator offset search

Each comparator has a five-bit offset trim: binary units of about 44 nA steered into its preamp
loads through two cascodes (doc/notes/comparator-offset-trim.md). The SoC's logic finds the
codes after power-up, or whenever the converter may stop for about 1 µs, with CLK running:

1. Hold RST_N low for its start-up time, raise CAL, set every CTRIMk to 16, then raise RST_N
   (THERM is held at zero while RST_N is low). CAL keeps the integrators in reset, and the
   logic holds four DAC elements on, so the excess-loop-delay DAC stands still.
2. For bit 4 down to bit 0: wait four clock periods, then read THERM after a falling edge.
   For each comparator k whose THERMk is high, clear that bit of CTRIMk. If the bit is not
   bit 0, set the next bit down in every code.
3. Hold the codes, lower RST_N, then CAL, and raise RST_N again 0.5 µs later. When the
   reference inputs return from VCM their charge moves the ladder taps: tap1 rose by 11 mV and
   came back within 0.5 mV in about 0.4 µs (scratch run of the whole modulator at tt).

A comparator that decides high at zero has its threshold below zero, and a higher code lowers
the threshold, so clearing the bit raises it. The search leaves each comparator at the highest
code whose threshold is still above zero, so all seven sit about half a step (0.6 mV) high. The
short across the quantizer's inputs (1.9 kohm) leaves a third of the integrators' offsets and of
the held DAC's imbalance between them: -6.6 mV in that scratch run at tt, the same for all seven.
Both shifts act as a DC offset at the quantizer, which the loop shapes away; the benches' search
drives the inputs at zero through the summing node's resistance and sees neither. The search trims
each comparator with its references on VCM, so what moves a threshold in proportion to its
reference, such as the gain of one pair against the other, stays. After the search the outer
thresholds (d0 and d6) spread by 1.55 and 2.08 mV sigma, d1 to d5 by 0.24 to 0.75 mV (model
bench at ss_cold, 10 samples, `signoff sim signoff/hawcen.toml model --corner ss_cold` on the
working tree before commit).

The benches run this search on the quantizer and the bias cell (`search` in
model/sample_parameters.py). The model bench runs it for every mismatch sample, and the
whole-modulator benches run it at their corner without mismatch, printing the codes as
comparator<k>_code. The logic in this IP does not run the search: a d_cosim model built by
vlnggen cannot drive the 36 pins (doc/notes/offset-search-in-logic.md).

## Trim

The trim code sets both capacitor banks in the same ratio (1.3 % steps, 1.82:1 range). The
generated table (netlist/trim_table.csv, from `make centering`) is:

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code | 27 | 7 | 2 | 58 |

## Plots

![Tone run at typical](plots/tone_tt.png)

The tone run at typical: the input, the continuous quantizer input and the output code over
one period of a -3 dBFS, 250 kHz tone, from reset (bench tone, tt, schematic).

![Output spectrum at typical](plots/spectrum_tt.png)

The output spectrum of the spectrum run at typical: 2048 samples of the output code from 2 µs
after RST_N, periodic Hann window, -3 dBFS at 312.5 kHz (bench spectrum, tt, schematic). The
dashed line is the band edge. The two plots come from the tone and spectrum runs of the
`.ci/run` on a clean clone of commit 27859b6 (`python3 -m benches.plot_tone` and
`python3 -m benches.plot_tone spectrum` on their run folders). The spectrum reads 68.81 dB from
the transient and 67.69 dB with the front end's noise.

![First integrator layout](plots/integrator1_layout.png)

The layout of the first integrator, 966 by 517 µm (`make layout`). Devices stand in six rows,
and each terminal goes to a horizontal track of its net. Row 0 holds the opamp's unit tails and
load bias in one line, the line of R_in and R_ref, the input pair and the C1 bank's mirrored
halves; row 1 the DAC switches and R_g's segments. The virtual grounds and the feedback nodes
have tracks of their own below the two lowest rows, and their two rows are joined in the middle
of the input pair. Other nets shared between rows are joined at the edges. It passes Magic's and
KLayout's DRC and matches the schematic in netgen (`signoff run signoff/integrator1.toml`).

## Performance

Figures from the whole `signoff run signoff/hawcen.toml` of the `.ci/run` on a clean clone of
commit 27859b6 (schematic netlists, transistors unless marked model).

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, model with jitter, each sample's trimmed thresholds, DAC units and supply coupling, worst of 10 | 67.25 dB | 66.85 dB | 66.98 dB | 67.34 dB | ≥ 64 dB |
| SNDR at -3 dBFS, whole modulator on transistors (spectrum, 2048 samples) | 67.69 dB | 68.12 dB | 64.73 dB | | ≥ 66 dB at tt; the project holds 64 dB at ss_cold and ss_hot |
| front-end noise in 1 MHz, input-referred, .noise with flicker, over the model bench's 10 samples | 48.3 to 49.5 µV | 49.8 to 51.4 µV | 55.9 to 57.3 µV | 46.2 to 47.2 µV | |
| quantizer-input peak at -3 dBFS, continuous | 77.7 % | 74.7 % | 83.0 % | 83.4 % | ≤ 100 % |
| gain error at 250 kHz | 0.28 % | 0.19 % | 0.82 % | 0.47 % | ≤ 3 % |
| power | 3.51 mW | 2.32 mW | 3.10 mW | 5.22 mW | ≤ 7.5 mW at tt |
| supply rejection at 500 kHz, worst of 10 samples, schematic | 46.8 dB | 43.4 dB | 46.2 dB | 49.0 dB | ≥ 46 dB (unmet at ss_cold, listed) |
| the same, extracted first integrator (scratch run, see Known limitations) | 16.9 dB | 16.1 dB | 16.6 dB | 17.8 dB | ≥ 46 dB (unmet, listed) |
| reference pin current (each) | 0.78 µA | 0.72 µA | 0.68 µA | 0.87 µA | design target ≤ 1 µA |
| 0 dBFS at 9 MHz, quantizer-input peak, one onset | 71.4 % | | | | project's ≤ 100 % |

The power does not include the DWA logic, which runs inside d_cosim and draws no supply
current in the simulation; the estimate from the hardened logic will be added with the flow.
Before the comparators' offset trim, the model's SNDR missed 64 dB in one mismatch sample, a
comparator draw with uneven steps beside mid-scale (doc/notes/model-sndr-offset-draw.md). The SNDR
of the whole modulator on transistors counts the noise in every in-band bin outside the tone's
three. It meets its limit by 1.7 dB in the bench's record, but one record's figure spreads with
the tone's phase: three 1024-sample records of the same design at other phases read 69.10, 64.05
and 65.64 dB from the transient, and the model reads 65.8 to 69.7 dB over the same record in its
10 samples at tt (doc/notes/spectrum-dac-transitions.md). The ss_cold and ss_hot figures of the
spectrum bench come from the CI run of commit 1bfba2e (a `signoff sim` of the same netlists gave the same
figures and third harmonics of -76.6 and -77.2 dBc, doc/notes/dac-transitions-slow-corners.md).

## Known limitations

- The comparators' offset search is the SoC's: this IP brings the pins and the procedure, and
  its own logic does not run it (doc/notes/offset-search-in-logic.md).
- A 0 dBFS tone at 9 MHz peaks the quantizer input at 71.4 % after its onset in the blocker
  run. The peak depends on the loop's state at the onset: over twelve onsets the design before
  the present DAC cell read 59.4 to 120.3 % (doc/notes/comparator-offset-trim.md), and the
  present design has been run at one onset only.
- The offset trim's step follows IB and the preamp. At the outermost thresholds (d0 and d6) it
  is about 1.0 mV at ss, -40 C and 1.7 mV at ff, 85 C, so their search reaches -14.3 mV below the
  balance at the slow cold corner, 3.7 times the offset sigma there
  (doc/notes/comparator-offset-trim.md). The inner comparators' steps and reach are smaller, and
  the middle one's are the least.
- The supply rejection fails 46 dB on the extracted first integrator at every corner, 16.1 to
  18.4 dB over ten samples a corner and 17.2 dB at tt without mismatch (a scratch run of the psrr
  bench on the extracted netlist of commit 2efec60, described in the README). The layout couples
  the PMOS cascode-gate generator's node gp1, which follows VDDA, into the NMOS source gate line vbn with 92 fF against vbn's 20 pF filter, and gn1 into vbpc, IDACP and vbp with 76,
  66 and 26 fF, so every sink moves with the supply. The schematic misses 46 dB in three of ten
  mismatch samples at ss_cold (43.4 dB at worst) (doc/notes/spectrum-dac-transitions.md,
  doc/notes/bias-supply-rejection.md).
- The supply rejection misses 46 dB at fs and ff at 85 C and 1.62 V (44.3 and 43.3 dB), where
  the DAC's PMOS source half sets it (doc/notes/bias-supply-rejection.md).
- The SNDR of the whole modulator on transistors has 1.7 dB of margin at tt (67.69 dB) and 0.7 dB at
  ss_hot (64.73 dB against 64 dB) in one record each, less than the spread between records. The DAC
  cells' steering nodes, which follow the virtual grounds through switches in triode, leave an
  in-band error near -73 dBc at the slow corners; in one 1024-sample scratch record at ss_cold on
  the schematic the design read 67.22 dB and the same loop with ideal current steering 69.18 dB
  (doc/notes/dac-transitions-slow-corners.md).
- The first integrator's virtual grounds carry 166 and 174 fF of wiring in its layout, and the
  whole modulator is still simulated with the schematic. The DAC array is drawn in
  one-dimensional lines.
- The logic has not been through the flow.
