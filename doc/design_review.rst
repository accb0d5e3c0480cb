Design review of the HAWCEN plan
================================

The plan went through a design review before design work, and a second set of cases was taken
along with the first circuits. Each finding below names the case that breaks the
plan, how bad it is, what was changed, and the test or run that now covers it.
"Pending" means the covering part is not built yet; such items are listed in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Minimising J + αQ alone picks OBG 3.3 to 3.9, where the continuous
       quantizer input peaks at 145 % of the ladder.
     - serious
     - The centering minimises J + αQ only over NTFs whose continuous
       quantizer input stays under 90 % and whose integrators stay within
       0.6 V differential at -3 dBFS.
     - ``make centering`` prints every candidate OBG with both constraint
       values at -3 and 0 dBFS (``build/centering/report.txt``).
   * - R2
     - The quantizer-input figure was a sampled value; between the decision
       and the DAC edge the integrators keep ramping.
     - serious
     - The tone bench and the model both take the peak of the continuous node.
     - Locked row ``quantizer_range`` (bench ``tone``).
   * - R3
     - ELD at ladder levels into a passive sum needs 50 to 68 % of the summing
       conductance and large integrator swings.
     - serious
     - Seven R_eld per side driven rail to rail from VDDA by inverters; the
       model and fit take VDDA per corner.
     - Centering report prints both integrators' peak swings per OBG; the
       second opamp's swing at ss_hot and ss_cold was run as a scratch
       check (HD3 at ±0.3 V per side, ``doc/notes/integrator2-gain.md``).
   * - R4
     - A lone integrator has no DC operating point.
     - serious
     - Every integrator bench and the centering's block runs close a PI servo
       on the input and refuse to measure unless OP and ON sit within
       ±50 mV of VCM; reset switches across C1 and C2 at the top level.
     - ``loop1``, ``loop2`` and ``psrr`` print ``op_offset_mv`` first; the
       centering stops on a failed check; tone and spectrum runs start from
       reset.
   * - R5
     - A Tian cut at the opamp outputs did not open the CMFB loop.
     - serious
     - Both CMFBs sense on the FP/FN side.
     - ``loop1`` and ``loop2`` print ``cm_loop_gain_db`` before the margin.
   * - R6
     - Reference pins shared with the ladder, the ELD bank and the DAC
       reference through 50 Ω.
     - serious
     - ELD from VDDA, ladder of at least 250 kΩ, Kelvin-sensed reference
       loop in the bias block, full scale measured per corner by the
       centering.
     - ``tone`` prints ``ref_current_p_ua`` and ``ref_current_n_ua``; rows
       ``tone_gain`` and ``sndr_transistors``.
   * - R7
     - With the input cut, the virtual grounds lose their DC path.
     - serious
     - Replica CMFB drains join the first-stage outputs; a weak common-mode
       hold on the virtual grounds.
     - Project rows ``input_cut_vg``, ``input_cut_output``,
       ``input_cut_pair`` and ``input_cut_bias`` (bench ``input_cut``).
   * - R8
     - 20 mV of comparator offset is 0.32 LSB and costs SNDR.
     - serious
     - Design target σ ≤ 10 mV; the model runs offsets at the
       specification's σ.
     - Locked row ``comparator_offset``; the 20-seed model record is pending
       with the model's SNDR row.
   * - R9
     - A 0 dBFS input at the DAC's extreme codes overloads the loop.
     - serious
     - DAC extremes about 2 dB above input full scale (I_unit = 4.5 µA,
       R_in = 10 kΩ).
     - Project rows ``full_scale_tone_range`` and ``full_scale_tone_run``
       (bench ``tone_full``, 0 dBFS at typical: 90.1 % and one code in the
       last whole run). The +1 dBFS recovery record is not made yet.
   * - R10
     - Whole-modulator runs as planned do not fit CI.
     - serious
     - Few transistors around the loop, runs from reset, 5 µs tone run,
       ``minutes`` from a measured time per period.
     - README records the CPU time per clock period and per bench.
   * - R11
     - ``alterparam`` with ``reset`` redraws mismatch in a plain ngspice run.
     - moderate
     - Benches take the trim code from the generated table, so no bench
       searches with ``alterparam`` yet; the centering's own runs have no
       mismatch.
     - Nothing to run until a trim search exists.
   * - R12
     - The trim bank could not cover the RC spread.
     - serious
     - res_high_po and MIM, six-bit banks of 1.3 % steps.
     - Centering report prints the spare codes at each end per corner.
   * - R13
     - The noise budget missed the reference and flicker.
     - moderate
     - Reference filtered; front-end noise from a ``.noise`` run with
       flicker.
     - ``spectrum`` adds the ``.noise`` estimate of the front end
       (``input_noise_uv``).
   * - R14
     - The comparator's linear range barely covers the outer thresholds.
     - moderate
     - Linear range ±300 mV target; delay and offset at the outermost
       threshold.
     - ``comparator`` and ``offset`` benches.
   * - R15
     - A rising-edge DWA pointer has no timing margin.
     - moderate
     - Pointer and output registers on the falling edge.
     - RTL self-check in the tests; the full logic bench is pending.
   * - R16
     - The power row misses the logic in d_cosim.
     - moderate
     - The datasheet adds the flow's estimate.
     - Pending with the flow.
   * - R17
     - The model's LSB must be 2/7 of full scale.
     - moderate
     - The OBG choice uses seven steps over ±1.
     - ``tests/test_model.py`` checks the level set.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 0 dBFS tone near 9 MHz sees a signal gain of about +6 dB and needs
       more than the DAC can give, although it is within full scale.
     - serious
     - Each R_in is split into two 5 kΩ halves with a 7.9 pF capacitor
       between the midpoints, a pole at 3.9 MHz at typical, so a 9 MHz input
       is 8 dB down; the loop model and the centering's fit include it.
     - Project rows ``blocker_range`` and ``blocker_run`` (bench
       ``blocker``, 0 dBFS at 9 MHz, typical).
   * - 2
     - With the input cut at ss_cold and a 5 % P/N skew, the virtual grounds
       can fall until the first opamp's input pair turns off while the
       output common mode still looks right.
     - serious
     - A weak common-mode hold on the virtual grounds, the CMFB replica on the
       first-stage outputs, and the input-cut case also requires the
       virtual-ground common mode within 100 mV of 0.9 V and the input pair's
       current within 10 % of normal.
     - Project rows ``input_cut_vg``, ``input_cut_output``,
       ``input_cut_pair`` and ``input_cut_bias`` (bench ``input_cut``,
       ss_cold and ff_hot).

Cases of the third review
-------------------------

This review read the landed netlists and benches against the rule that a bench feeds its
block as the chip does, and ran each block's shortest bench at the crossed corners. Figures
are from ``signoff sim`` on the schematic unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The supply-rejection bench fed the first integrator from ideal bias
       currents; with the bias cell in place the rejection at 500 kHz was
       26.5 dB at tt. The upper DAC reference loop's Miller capacitor held
       the PMOS gates to VREFP, so IDACP carried 0.18 V/V of VDDA.
     - serious
     - Upper loop compensated to VDDA, cascodes in the fixed-gm core,
       cascode-gate generators retuned
       (``doc/notes/bias-supply-rejection.md``). The first opamp's tails
       and load bias are separate units, because m= copies share one
       mismatch draw, and its CMFB pair has four times the area, so the
       output common mode stays within 14 mV of VCM. The DAC's gate lines
       are stiffer and its source dummy wider.
     - Locked row ``psrr`` on the rebuilt bench ``psrr`` (bias cell, VCM
       from the ladder, the next stage as at the top level, the corner's
       trim code). The hot 1.62 V crossings still miss and are listed in
       ``signoff/pending``.
   * - 2
     - The model's SNDR missed 64 dB because comparator offsets make the
       quantizer steps uneven (5.5 mV sigma).
     - serious
     - The comparator was resized for offset: more preamp gain, larger
       reference pair, single tail devices (5.48 to 3.6 mV sigma at the
       outer threshold, ``doc/notes/comparator-offset.md``). Sizing stops
       there within the 25 fF input budget; a per-comparator trim is the
       next lever.
     - Locked rows ``comparator_offset`` and ``sndr`` (10 samples at every
       corner, each with its own simulated thresholds);
       ``make offset-record`` keeps the SNDR against offset sigma.
   * - 3
     - The model switched the DAC on a T/8 grid (0.625 T run against a
       0.568 T fit), drew offsets at the 20 mV limit, injected supply
       ripple through the 46 dB limit at the input and used one seed at
       every corner.
     - serious
     - Exact switching edge, one pulse-invariant step a period, and each
       sample's thresholds, DAC units and supply coupling from its own
       simulations (``doc/notes/model-sample-parameters.md``).
     - Unit tests compare the one-step and sub-stepped codes; bench
       ``model`` prints the figures it used.
   * - 4
     - The start-up bench left out the DAC gate filters (10 µs time
       constant), so the DAC current needed about 59 µs.
     - serious
     - The filter resistors are shorted while RST is asserted
       (``doc/notes/integrator1-dac-filter-startup.md``); RST_N must be low
       for 15 µs after the supply ramp.
     - Locked row ``startup`` on the rebuilt bench ``startup`` (bias cell
       loaded by both integrators, the summing network and the quantizer, a
       DAC unit judged).
   * - 5
     - At ff_hot the first opamp's PMOS cascodes went into triode by 99 mV
       at 0.6 V differential output, and the DAC sink kept 20 mV.
     - serious
     - Long, wide output devices and long output sinks in the first opamp,
       less voltage on its loads and input pair
       (``doc/notes/integrator1-ota-headroom.md``); DAC cascode generators
       retuned (``doc/notes/integrator1-dac-headroom.md``).
     - Project rows ``headroom_ota1`` and ``headroom_dac`` (bench
       ``headroom``, every corner); ``make crossings`` runs the bench at the
       crossed corners.
   * - 6
     - Crossed corners (sf and fs at both temperatures and supplies, ss cold
       with low resistors and capacitors, ff hot at 1.62 V, tt with split
       resistors and capacitors) were never run.
     - moderate
     - ``make crossings`` runs every block's shortest bench there with the
       centering's trim code (``doc/records/crossings.md``).
     - The record; what it finds is listed in ``signoff/pending``.
   * - 7
     - A 0 dBFS tone at 9 MHz peaked the quantizer input at 140.5 %.
     - serious
     - Second input pole: R_in in thirds with a capacitor across each
       inner pair of nodes (``doc/notes/blocker-second-pole.md``).
     - Project row ``blocker_range`` (bench ``blocker``).
   * - 8
     - The drawn core did not exist, and its schematic carried ideal wire
       capacitors.
     - serious
     - First layout of the first integrator by ``layout/integrator1.py``
       (``doc/notes/integrator1-layout.md``); the wire estimates moved to
       the top level.
     - ``signoff run signoff/integrator1.toml``: DRC, LVS, extraction,
       ``pm_diff`` on the extracted netlist and the planted fault
       ``tests/faults/layout_dummy_nets.patch``.
   * - 9
     - The tone gain erred by 3.05 % at ss_hot. R_in is a 1.41 um strip
       and R_ref was a 0.35 um strip in the bias cell, so their ratio moved
       by 2 to 3 % over the resistor corners.
     - moderate
     - R_ref is eight of R_in's units, drawn in the first integrator in one
       line with R_in and sharing its centroid; the bias cell senses it
       through two ports (``doc/notes/reference-resistor-unit.md``).
     - Locked row ``tone_gain`` (bench ``tone``, every corner).
   * - 10
     - The spectrum read 51.8 dB at tt, set by a second harmonic at
       -52 dBc. The retiming flip-flop made QB with one inverter and Q with
       two, so with the select lines' wire load one direction of a DAC
       transition left both switches of a cell off for a moment.
     - serious
     - Flip-flop with matched paths for D and its complement, ending in
       cross-coupled NOR gates, so both switches conduct through every
       transition (``doc/notes/spectrum-sndr.md``). The whole run reads
       67.3 dB.
     - Locked row ``sndr_transistors`` (bench ``spectrum``).
   * - 11
     - R_g sat in the second integrator, so the first virtual grounds left
       the drawn core on a long route.
     - moderate
     - R_g is drawn in the first integrator, and the long route carries
       y2 (``doc/notes/integrator1-layout-resonator-row.md``).
     - ``signoff run signoff/integrator1.toml`` (extraction, ``pm_diff``
       on the extracted netlist).
   * - 12
     - The model's SNDR read 63.1 dB in one mismatch sample at ss_cold and
       ff_hot: the comparators' 3.6 mV offset sigma, with no trim, bent the
       quantizer's steps beside mid-scale.
     - serious
     - A five-bit offset trim in each comparator, binary units steered into
       the preamp loads through cascodes
       (``doc/notes/comparator-offset-trim.md``), and pins CAL and CTRIM for a
       search that the SoC runs (``doc/notes/offset-search-in-logic.md``).
       The model bench runs the search for every sample.
     - Locked row ``sndr`` (bench ``model``, 10 samples at every corner);
       the search's own tests in ``tests/test_sample_parameters.py``.
   * - 13
     - The CI run of the trimmed design did not finish within its
       120 minutes. Each model sample searched its offsets and then ran a
       coarse and a fine threshold ramp through the quantizer, whose period
       costs twice as much with the trim, and the spectrum run can only start
       once the model's 40 samples have been handed out.
     - serious
     - The threshold ramp walks a window around each ladder tap first and
       falls back to the coarse ramp only when a threshold lies outside its
       window (``doc/notes/model-sample-parameters.md``); a tt sample takes
       160 s of CPU against 265 s.
     - ``tests/test_sample_parameters.py`` (one pass near the taps, the
       fallback either side); the wall time of ``.ci/run`` in the README.

Cases of the fourth review
--------------------------

This review read the netlists, benches, model and records of commit 251f817 and its CI run
against the transistor SNDR row. The figures are from scratch runs of the benches' own decks
and from ``signoff sim`` at tt on the schematic, as the notes name them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The SNDR measure took the tone's bin and three each side as signal
       and counted noise only from bin 9 to 16 of the spectrum bench's
       16-bin band; on white noise it read 3.3 dB high.
     - serious
     - Three signal bins, noise from bin 2 to the band edge scaled for the
       bins left out (``doc/notes/spectrum-measure.md``).
     - ``tests/test_measure.py`` at both benches' record lengths and bands
       (white noise, tones at three bins, a spur beside the tone, a factor
       of two, garbled records).
   * - 2
     - The measure's window was the symmetric Hann window, which leaks a
       coherent tone into the bins two away at -72 dBc for 1024 samples, so
       a pure tone would read 66.6 dB under the three-bin signal.
     - serious
     - The periodic Hann window, in the measure and the spectrum plot.
     - ``tests/test_measure.py``: a clean tone must read above 150 dB.
   * - 3
     - One 1024-sample record holds 12 counted bins; its figure spreads by
       4 dB with the tone's phase on an unchanged circuit (the model reads
       66.3 to 73.6 dB over sixteen phases at tt).
     - moderate
     - The spectrum record is 2048 samples (28 counted bins); design changes
       were judged on spectra averaged over several records.
     - Bench ``spectrum``; the model bench prints
       ``sndr_spectrum_record_db`` over the same record.
   * - 4
     - Under reset the DAC references sit 2.4 mV (IDACN) and 12 mV (NMOS
       cascode generator) away from their converting levels, and the gate
       filters let go with reset carried that into conversion: the DAC's
       gain drifted by 0.5 % over 30 µs.
     - serious
     - The logic holds the filter bypass (new pin BYP of the first
       integrator) for 64 periods after reset and after CAL
       (``doc/notes/spectrum-settling.md``); the output is valid 1 µs after
       RST_N rises (datasheet).
     - ``tests/test_logic.py`` (bypass after reset and after a CAL pulse);
       a scratch run to 24 µs (tone amplitude within 0.03 %);
       ``signoff run signoff/integrator1.toml`` (DRC, LVS with the new pin).
   * - 5
     - On the honest measure the transistors lost about 5 dB against the
       model: a flat in-band floor near -78 dBc a bin, from the charge that
       each DAC cell's steering nodes take when they move by the virtual
       grounds' difference at a transition; the dummies doubled it.
     - serious
     - Steering switches at half width and no sink dummy; the source dummy
       stays for supply rejection (``doc/notes/spectrum-dac-transitions.md``,
       four recorded attempts).
     - Locked rows ``sndr_transistors`` (bench ``spectrum``) and ``psrr``.
   * - 6
     - With the logic's XSPICE devices ngspice runs every whole-modulator
       transient at trtol 1.
     - moderate
     - ``set xtrtol=7``, adopted because eight tone onsets and four spectrum
       phases gave the same spread under both settings
       (``doc/notes/transient-tolerance.md``).
     - Benches ``tone``, ``tone_full``, ``blocker``, ``spectrum``.
   * - 7
     - The spectrum ran at tt only, so a DAC distortion at the slow
       corners, which the model lacks, would pass unseen.
     - moderate
     - Project row ``sndr_transistors_slow`` at ss_cold and ss_hot
       (``doc/notes/dac-transitions-slow-corners.md``).
     - Bench ``spectrum``.
