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
