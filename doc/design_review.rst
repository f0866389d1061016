Design review table
===================

We keep one row for each finding of the plan's design review (DR1 to DR11), of its review of the
revised budget and calibration (BR1 to BR5), for each case of the second review (S1 to S4), and for
each finding of the review of the calibrated core on the schematic (CR1 to CR9) and of its sign-off
runs since (CR10 to CR16). The last column names the test or run that covers the row. Where that
part is not built yet, it names the row of ``signoff/pending`` that holds it, and the finding stays
open until that row is dropped.

Severity is high where a binding row of the specification could be missed, or passed unseen, or
where CI could not finish in its 60 minutes. It is medium where a test or a stretch row breaks and
the circuit does not. The BR rows keep the severity that their review gave. A case that did not
hold has none.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1. ``--bw 100M`` reads as 0.1 Hz with SPICE's suffixes, so the sizing asks for a loaded Q
       of 2.4e10.
     - high
     - SI prefixes on the command line, case-sensitive: ``m`` is milli, ``M`` and ``meg`` are
       mega.
     - ``tests/test_units.py`` reads every number of the six command lines. The rating line runs
       word for word in ``tests/test_cli_ind.py``, the search line in ``tests/test_search.py``
       and the de-embedding line, with its options, in ``tests/test_deembed.py``, and the gm/ID
       line, with ``--l``, in ``tests/test_gmid.py``. The sizing line waits on
       ``dowlq:size-qbpf``.
   * - DR2. The first sizing gives 6 dB of gain, under the 9 dB floor, because one device's gm was
       paired with the differential load.
     - high
     - Half-circuit gain gm_in Q_L omega L, so gm_in is about 4.4 mS a device and about 2 mA in
       all.
     - ``tests/test_size_qbpf.py::test_half_circuit_gives_the_sizings_gain_and_centre``: an
       ngspice .ac of two tanks driven by controlled sources gives gm R_L and f0 within 2%.
   * - DR3. Bandwidth, gain and quiet were judged at tt alone, so a fault at slow_hot or fast_cold
       could pass unseen.
     - high
     - Each figure is two locked rows, one over the three corners and one over 30 mismatch samples
       at tt.
     - ``signoff lock`` holds the rows to the specification. ``signoff run signoff/qbpf.toml``
       (2026-12-25) runs the filter bench at the three corners and over 30 samples at tt on the
       schematic. Bandwidth misses there at tt and fast_cold, gain at tt, and both over the 30
       samples. Every row waits for the layout, in ``signoff/pending`` as ``qbpf:spec:*``.
   * - DR4. The calibration did not fit its 4 us, nor the sign-off its time.
     - high
     - Superseded by BR4: a calibration of 1.83 us and a lean extracted netlist.
     - The stage minutes that ``.ci/run`` prints. One filter run takes 131 CPU seconds, the
       calibration's 2.12 us at 56.6 s per simulated us (doc/datasheet-qbpf.md), pending in
       ``dowlq:size-qbpf``.
   * - DR5. The geometry study's trend sweep has a negative inner opening.
     - medium
     - The sweep holds the inner opening and derives dout. An inner opening of zero or less exits
       2.
     - ``tests/test_geometry.py::test_zero_or_negative_opening_refused`` and
       ``tests/test_cli_ind.py::test_bad_input_exits_2_with_one_line``. The trend, with the inner
       opening held at 54 um: ``doc/inductor-study.md`` (``make study``, 2026-12-25) and
       ``tests/test_study.py::test_l_rises_with_turns_at_each_width``.
   * - DR6. A planted fault on a sampled row reruns every sample, over an hour a fault.
     - high
     - Faults aim at the project's own commands or at rows without samples.
     - The spiral's four layout ``[[fault]]`` entries aim at ``dowlq check layout`` and ``dowlq
       check paths``, its four model faults at ``make check-model`` and ``make test-model``;
       ``make signoff`` (2026-12-25) caught all eight in 24 s. The calibration RTL's three entries
       in ``signoff/qbpf.toml`` aim at ``make cal-check``. The doubled tail's patch is written and
       its entries wait for the layout (``dowlq:qbpf-fault-tail-doubled``). The cap bank's MSB
       fault (``dowlq:qbpf-fault-capbank-msb``) and the faults of the extraction and the datasheet
       (``dowlq:faults``) are not written yet.
   * - DR7. One filter bench run would hold 7 to 12 GB.
     - high
     - The deck saves only the vectors that its measures read.
     - ``/usr/bin/time -v`` on one filter run at tt (2026-12-25): 157 MiB peak, under the 2 GiB.
   * - DR8. The Q-optimal spiral makes the area row unreachable.
     - medium
     - The search's ``--objective area --qmin 9 --corner slow_hot`` finds the smallest spiral that
       keeps Q at the slow corner.
     - ``tests/test_search.py::test_area_objective_gives_the_smaller_spiral``, with both picks
       printed in ``doc/inductor-study.md`` (``make study``, 2026-12-25): the highest Q at tt is
       399.52 um, 2 turns, Q 15.58 at slow_hot; the area objective gives 192.44 um, 4 turns, Q
       9.007 at slow_hot. The area row is a stretch row, which gates nothing in sign-off. Two such
       spirals take 111,071 um2 of the block's 100,000, so it is not met and stands in
       ``signoff/pending`` as ``dowlq:qbpf-stretch``.
   * - DR9. Q was backed off from the threshold of the wrong cap code.
     - high
     - The threshold is found again at the kept cap code before the backoff.
     - ``tests/test_cal.py``: Icarus against ``dowlq/cal/model.py`` on vectors whose threshold
       moves with the cap code (``moves_by_1`` to ``moves_by_3``), and the planted fault
       ``cal_backoff_step1`` that they catch.
   * - DR10. Equation (1) overstates the Q that sign-off judges by 1/(1 - (f/f_SR)^2).
     - high
     - The search, the datasheet and sign-off use -Im(Y11)/Re(Y11) of the pi model.
     - ``tests/test_pimodel.py::test_closed_form_against_ngspice`` (within 0.5% of an ngspice .ac)
       and ``benches/lq.sp``. Equation (1) times 1 - (f/f_SR)^2 against ngspice on the unshielded
       study spirals: ``dowlq check eq1``, within 1.57% at 1, 2 and 2.4 GHz (2026-12-25), and a
       sign-off fault (``q_exponent``) that it catches. Equation (1) alone within 2% at f_SR/5
       cannot hold, pending as ``dowlq:pi-model``.
   * - DR11. A failed or misplaced calibration could pass sign-off.
     - high
     - The bench prints f0_ghz and cal_fail, a failed calibration voids the run, a binding row holds
       the centre, and codes 0 and 15 are reachable.
     - ``tests/test_cal.py``: Icarus vectors at and beyond both ends of the range and a tank that
       never oscillates. The filter bench prints cal_fail, and every later figure rests on the
       time at which done rose without fail, so a failed calibration voids the run (the doubled
       tail at fast_cold, doc/datasheet-qbpf.md). The centre row is met on the schematic and waits
       for the layout as ``qbpf:spec:centre``.
   * - BR1. The tail DAC cannot hold the threshold inside its codes at both extreme corners.
     - high
     - About 24 MHz of bandwidth a code, BACKOFF 4, MARGIN 2, a constant-gm bias, and the
       thresholds placed inside the codes by the sizing.
     - ``cells/qbpf.json`` holds each corner's threshold code as the sizing predicts it, and
       ``data/tuning.csv`` the tuning bench's (``make tuning``, 2026-12-27): fast_cold 6, tt 8,
       slow_hot 11, with three units always on under the codes (CR16), held within a code of the
       sizing's calibrated tail by ``tests/test_tuning.py``. The bleed and the constant-gm bias
       are gone (CR1): the calibration backs off 5 codes and ends without fail at tail 3 (tt), 5
       (slow_hot) and 1 (fast_cold) on the schematic, with 97.1, 94.4 and 115.0 MHz (``signoff
       run signoff/qbpf.toml`` at 71b98ed, 2026-12-27), pending under ``qbpf:spec:*`` until the
       layout; at slow_hot 30 mismatch samples calibrate (``make slow-hot-mismatch``).
   * - BR2. The first count of the cap search can start before the tank oscillates.
     - high
     - One detection window of start-up before the cap search, which must see DIV edges or fail.
     - ``tests/test_cal.py``: the Icarus vector ``quiet_at_step_2`` fails the calibration with
       cap 8.
   * - BR3. Re-finding the threshold by one code is too narrow.
     - high
     - A full successive approximation of tail at the kept cap code.
     - ``tests/test_cal.py``: Icarus vectors whose threshold moves by 1, 2 and 3 codes, and one at
       15.
   * - BR4. The CI budget rested on a simulator speed that nothing had measured.
     - high
     - A 100 ns count window, the two-tone in its own bench at the corners, one analog prescaler
       stage, and the schematic bench measured before any layout.
     - The stage minutes that ``.ci/run`` prints. The filter bench's calibration transient costs
       56.6 s per simulated us on one core with 60 PSP instances (2026-12-25), over the 40 it is
       held to, pending in ``dowlq:size-qbpf``. ``.ci/run`` held to 2 cores took 54.2 minutes,
       50.9 of them in the qbpf sign-off, over its 42 (commit 56424e3). The two-tone runs inside
       the filter bench, because the specification's row reads ``filter.iip3_dbm``. A calibration
       of 67 REF cycles in place of 73 cut a filter run's CPU time by 11% (commit 256ec84,
       ``doc/datasheet-qbpf.md``), and the prescaler's gain stage (CR13) added 11.6%; the maximum
       step stays at 14 ps, since 17 ps moves the count 3.8 MHz. ``.ci/run`` held to 2 cores at
       347ec96 took 62.8 minutes with the other cores busy, 56.9 of them in the qbpf sign-off,
       over the specification's 60.
   * - BR5. A doubled tail cannot make the calibrated tank oscillate, so the quiet row may not
       catch that planted fault.
     - medium
     - None to the design, which is not weakened to catch a fault. A second fault entry runs
       against the bandwidth row.
     - ``tests/faults/tail_doubled.patch``, run once on the schematic at the three corners
       (doc/datasheet-qbpf.md): quiet stays under 0.2 mV at tt and slow_hot, bandwidth reaches
       222.8 and 263.4 MHz, and at fast_cold the calibration fails. On the core of af9a300 at
       tt the filter bench calibrates to tail 1 with 225.8 MHz and 4.26 dB, and quiet reads
       0.104 mV (``signoff sim`` on a patched copy, 2026-12-26). Both entries wait for the
       layout, pending as ``dowlq:qbpf-fault-tail-doubled``.
   * - S1. The tail DAC has no room below the fast corner's threshold for the backoff.
     - high
     - Code 0 sits about 100 MHz of bandwidth below the fast corner's threshold, and the
       calibration fails when the threshold is below BACKOFF or code 0 still oscillates.
     - ``tests/test_cal.py``: the Icarus vectors ``threshold_below_backoff`` and
       ``oscillates_at_tail_0`` end with fail, and ``threshold_at_backoff`` ends at tail 0. On
       the schematic the fast corner's threshold is 9 (``make tuning``, 2026-12-26), and the
       calibration ends without fail at tail 4 with 115.3 MHz (``signoff run signoff/qbpf.toml``
       at aa2939f, 2026-12-26).
   * - S2. An input tone during calibration is counted as oscillation.
     - high
     - While CAL_EN is high each input reaches its gate only through an off series PMOS, whose
       coupling an always-off copy from the other input cancels; the gates are held at VBIN, and
       VBIN at RF by a 2.4 pF MIM.
     - ``benches/caltone.sp`` and the row ``caltone_codes`` of ``signoff/qbpf.toml``. At 71b98ed
       no corner moves a code; at 67cb45f slow_hot moved its tail from 9 to 8, a step-3 trial at a
       window's edge, by a path not found (``signoff run signoff/qbpf.toml``, 2026-12-27). Open as
       ``qbpf:spec:caltone_codes`` until the layout.
   * - S3. The centre row measured the calibration's oscillation, not the filter.
     - high
     - f0_ghz is the peak of the ac response at the calibrated codes with CAL_EN low.
     - ``benches/filter.sp`` prints f0_ghz from the ac peak at the held codes and the oscillation's
       frequency in the start-up window as f_osc_ghz; the count target holds the tuning bench's
       4.6 MHz offset (``tests/test_benches.py``).
   * - S4. The reset before the ac analyses may draw a new mismatch sample.
     - none
     - None needed. ngspice 45 draws the sample once and keeps it across reset and alterparam.
     - ``tests/test_mismatch_reset.py`` (one sg13_lv_nmos, seeds 7 and 8). The test stays, so a
       newer ngspice that redraws would fail it.
   * - CR1. After BACKOFF the pair was off at fast_cold and nearly off at tt: a PMOS bleed moved the
       threshold codes while the net current after backoff stayed near two units, and the unit
       fell over the corners where the pair needed it to rise.
     - high
     - No bleed. The reference is a PTAT cell of one npn13G2 against eight over rppd, so the unit
       rises from fast_cold to slow_hot (52.9, 61.8 and 67.6 uA at fast_cold, tt and slow_hot, an
       ngspice op of cgbias). A fixed rppd loss across the tank (1.4 mS a side) lifts the fast
       corner's threshold, so that a unit large enough for slow_hot leaves the pair four units after
       a backoff of 5 codes there. The sizing keeps the plan whose bands of bandwidth and gain, with the
       threshold anywhere within its code, lie inside the rows with the widest margin and contain
       ``--bw`` at every corner; its bound is in pair current after backoff (``LEFT_LEAST``).
     - ``tests/test_size_qbpf.py::test_plan_bounds``,
       ``tests/test_size_qbpf.py::test_margin_is_the_least_over_corners_and_rows``,
       ``tests/test_size_qbpf.py::test_a_bandwidth_the_bands_cant_hold_is_refused_naming_the_band``
       and ``tests/test_tuning.py::test_the_committed_record_is_of_the_committed_sizing_and_agrees_with_it``
       (``data/tuning.csv``, ``make tuning``, 2026-12-26: one code's step 25.0, 21.0 and 29.3 MHz
       at tt, slow_hot and fast_cold, so +-16% and not the +-10% aimed at). On the schematic the
       calibrated bandwidth is 96.2, 90.8 and 115.3 MHz and the gain 11.66, 11.38 and 10.94 dB at
       tt, slow_hot and fast_cold (``signoff run signoff/qbpf.toml`` at aa2939f, 2026-12-26), and
       the rows stand in ``signoff/pending`` under ``qbpf:spec:*`` until the
       layout.
   * - CR2. The mismatch spread was a two-code split over a difference of currents.
     - high
     - CR1's, and BACKOFF 5 with a smaller unit: with 4 codes the 30 samples spread over a code's
       step round 3.5 steps, sigma 14% of the mean (bandwidth mean - 3 sigma 54.5 MHz, gain 8.51
       dB, under their rows; the same command at 5a09db9).
     - The 30 samples at tt of ``signoff run signoff/qbpf.toml`` at aa2939f (2026-12-26):
       bandwidth 97.2 +- 10.1 MHz and gain 11.48 +- 0.76 dB, mean +- 3 sigma inside the rows
       (the gain's by 0.19 dB). Pending as ``qbpf:spec:bandwidth_mismatch`` and ``qbpf:spec:gain_mismatch``
       until the layout.
   * - CR3. The DAC's unit was 14 to 20% over its sizing and tracked the corners the wrong way.
     - medium
     - The units are the reference's own device (10.95 um at 1 um), under one cascode whose gate
       holds their drains near the reference's VGS at code 8.
     - ``tests/test_size_qbpf.py::test_dac_unit_matches_the_reference``: codes 1 and 15 with the
       tail node at 0.6, 0.75 and 0.9 V come out within 5% of the reference at every corner (3.7%
       at worst, code 15 at slow_hot with the node at 0.6 V).
   * - CR4. The centre was pulled 11 to 13 MHz between counting and operation.
     - medium
     - The count target takes the pull at tt (``PULL`` in ``dowlq/qbpf/benches.py``): the
       oscillation at threshold + MARGIN against the small-signal peak at the calibrated tail,
       where the filter operates, -8.5 MHz, so the target is 239. The offset it took before was
       read against the peak at threshold + MARGIN, -0.68 MHz, and left fast_cold on the far code.
     - ``make tuning`` (``data/tuning.csv``, pull -8.5, -10.6 and -10.8 MHz at tt, slow_hot and
       fast_cold, 2026-12-26), ``tests/test_benches.py::test_pull_is_the_committed_records_at_tt``
       and the centre row: 2.4040, 2.3869 and 2.3951 GHz at tt, slow_hot and fast_cold, each at
       least 21.9 MHz inside its bounds (``signoff run signoff/qbpf.toml`` at 4866eee,
       2026-12-26), still open in ``qbpf:spec:centre`` until the layout.
   * - CR5. The limiter loaded one side of the tank.
     - medium
     - prescload repeats the prescaler's limiter and squaring inverter on OUTN, and the sizing
       reads both loads from ``data/presc_load.txt``.
     - ``tests/test_presc.py`` (the ac of each input at the three corners, OUTN within 5% of
       OUTP; 3.7% apart at worst, slow_hot) and ``make presc-load``.
   * - CR6. The cap search's nearest-code choice was untested between codes. Every vector put
       the target exactly on a code's count, so a mutant that takes the neighbour only on an
       exact hit passed all 18.
     - medium
     - Nine vectors put the target between codes: between 5 and 6 (the search's last trial kept),
       between 6 and 7 and between 0 and 1 (not kept), nearer each code and halfway. A tie keeps
       the search's result, because the RTL takes the neighbour only when its distance is
       strictly the smaller. The final codes are worked by hand in ``doc/calibration.md``. The
       mutant is a fourth planted fault, ``tests/faults/cal_neighbour_exact.patch``, with its
       ``[[fault]]`` entry in ``signoff/qbpf.toml``.
     - ``tests/test_cal.py::test_model_ends_where_worked_by_hand`` and
       ``tests/test_cal.py::test_planted_fault_is_caught``; ``cal_neighbour_exact`` fails
       ``target_nearer_upper`` and the two new vectors nearer the neighbour (``make cal-check``
       on a patched copy, 2026-12-26).
   * - CR7. The design review's own test could not fail. It read each cell with ``astext()``,
       which strips the literal markup, so it found no file or key in any row, and the table named
       keys that ``signoff/pending`` no longer held (DR6, DR8, BR1 and S1).
     - medium
     - The test takes the literal nodes of every cell. A key must be a row of ``signoff/pending``
       (or, with ``*``, match one), a path must be in the tree, and a test named after ``::`` must
       be defined in its file. The rows of DR3, DR6, DR8, BR1 and S1 were mended.
     - ``tests/test_design_review.py::test_a_name_that_does_not_exist_fails`` on the tables of
       ``tests/cases/design_review``: a made-up key, a wildcard that matches no row, a missing
       file, alone or in a command, and a missing test each fail. A table naming only what exists
       passes (``tests/test_design_review.py::test_a_table_naming_what_exists_passes``).
   * - CR8. Four rows of ``signoff/pending`` began with 'tool:', as faults of signoff itself,
       where signoff does what its manual says. It drops a pending row under which nothing fails
       and lets a stretch row gate nothing, and the locked list had named these project rows under
       qbpf:.
     - medium
     - The locked list holds them as ``dowlq:qbpf-stretch``, ``dowlq:qbpf-fault-tail-doubled``,
       ``dowlq:qbpf-fault-capbank-msb`` and ``dowlq:qbpf-crossings``. Each row says what is not
       built or not met, with its best figure and the run that made it, and none begins with
       'tool:'.
     - ``signoff lock`` names no row as a fault of signoff and ends with LOCK PASS (2026-12-26).
   * - CR9. An open-short set with 9 printed digits is refused.
     - high
     - The routes' gap is held against the bound that the files' digits allow (each number moved
       by half a unit in its last printed digit, both routes rerun), and open-short is worked
       without forming the device's Z, whose inverse amplified the rounding of a series element.
     - ``tests/cases/deembed/rounded`` (9 and 6 digits, MA, RI and DB, Hz and GHz) and
       ``tests/cases/deembed/series_1n`` in ``tests/test_deembed.py``
       (test_gap_just_inside_and_just_past_the_bound, test_least_precise_record_sets_the_bound,
       test_series_inductor_from_another_simulator) and ``tests/test_deembed_skrf.py``
       (test_rounded_files_within_their_digits_of_scikit_rf). Four 6-digit sets print the raw and
       open L one unit off in the fifth decimal, a listed miss of
       test_rounded_files_print_the_same_l.
   * - CR10. The cap search's nearest-code choice wrapped. A recount of the neighbour one edge
       past the target (241 against 240, from the tank's noise) made ``target - high_now`` wrap
       to 1023 in 10 bits, so the machine kept a code 6 edges off, and slow_hot's centre landed
       at 2.468 GHz, outside the centre row.
     - high
     - The RTL and the model compare absolute distances. The model's tank can add edges in one
       cycle, and two vectors recount the neighbour past the target, nearer and farther than the
       result. The wrapping comparison is a fifth planted fault,
       ``tests/faults/cal_neighbour_wrap.patch``, with its ``[[fault]]`` entry.
     - ``tests/test_cal.py::test_model_ends_where_worked_by_hand`` and
       ``tests/test_cal.py::test_planted_fault_is_caught``; ``cal_neighbour_wrap`` fails
       ``recount_above_nearer`` (``make cal-check`` on a patched copy, 2026-12-26).
   * - CR11. The second tone's sin offset was 0 V, so after calibration the input pair sat
       at 0 V and IIP3 read the fit's floor, +5.09 dBm at tt.
     - medium
     - Each source's offset is the common mode (commit 94da625); IIP3 is -15.15 dBm at worst
       (fast_cold, at d257dbd).
     - ``tests/test_benches.py::test_inputs_sit_at_the_common_mode_in_a_transient``;
       ``signoff run signoff/qbpf.toml`` at d257dbd; ``dowlq:qbpf-stretch``.
   * - CR12. One npn13G2 of eight emitters in the PTAT core. The kit draws each HBT's area with
       a 10% sigma whatever its emitters, so the wide device varied the reference 2.8 times as
       much as eight in parallel, and the 30 samples spread over tail codes 4 to 9, with gain's
       mean - 3 sigma at 8.54 dB, under the row (signoff run at 87c7fa8, 2026-12-26).
     - high
     - The core is back to eight devices of one emitter against one.
     - ``tests/test_size_qbpf.py::test_ptat_core_is_single_emitter_devices``; the mismatch rows
       on ``qbpf:spec:bandwidth_mismatch`` and ``qbpf:spec:gain_mismatch``.
   * - CR13. The prescaler at slow_hot has no margin over mismatch. It divides from 67.5 mV on
       OUTP with nominal devices and from 79.6 mV at worst over 30 samples, against the tank's
       69.4 mV at threshold + MARGIN, and with one sample its CLK rests at half the supply and
       the divider runs with a quiet tank, the fault that failed samples 70002 and 70024 of the
       seed-7 draw on the core of a4a9b18. Sign-off draws mismatch at tt alone, so it does not
       see this.
     - high
     - A second gain stage, AC-coupled and self-biased like the limiter, before a squaring
       inverter skewed so that CLK rests near VSS (commit 4866eee). Every sample is still at every
       corner, and slow_hot divides from 63.4 mV at worst against the tank's 91.7 mV, 3.2 dB, since
       with the DAC's base (CR16) step 2 counts there at 16 units, where code 15 had held it to 15.
       Sizes alone were tried first: over 48 sizings the amplitude that divides fell only as CLK's
       rest moved toward mid-supply, where a sample runs by itself. The stage costs four PSP
       instances and 11.6% of a filter run.
     - ``make presc-margin`` (``data/presc_margin.txt``, 2026-12-27, on the cells of 71b98ed),
       ``tests/test_presc.py`` and ``signoff run signoff/qbpf.toml`` at 71b98ed (every row met on
       the schematic).
   * - CR14. The calibration read free-running ripple counters on REF while DIV rippled them,
       so a read could be tens of edges low and move the cap code.
     - high
     - A gate stops the count half a REF cycle before each read (commits e667dea, d257dbd).
     - ``make count-read`` (``data/count_read.txt``); ``cal_count_free`` in
       ``tests/test_cal.py``; the caltone row, met on the schematic at 71b98ed,
       ``qbpf:spec:caltone_codes``.
   * - CR15. The PTAT start-up sensed A, which leakage holds above XMSN's threshold while the
       loop is off, so from a supply with no initial condition the reference waited on leakage.
     - high
     - XMSN senses NB.
     - ``make startup`` (``data/startup.txt``) and ``tests/test_startup.py``.
   * - CR16. At slow_hot the threshold at cap 8 sat near code 15, so mismatch left step 1 quiet
       and some samples failed.
     - high
     - Three DAC units always on; every code falls three.
     - ``make slow-hot-mismatch`` (``data/mismatch_slow_hot.txt``),
       ``tests/test_slow_hot_mismatch.py``.
