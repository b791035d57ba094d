Design review
=============

The plan was reviewed before design work by reading and hand calculation, without simulation. Each finding
below names the case that fails, its severity, the fix taken into the design and the test or run that covers it.
The last column says whether that test or run has been run on the current design. A second reading of the plan
added the cases S1 and S2, and a reading of the first closed loop (netlists, waveforms and the pending list)
added L1 to L6. A reading of the loop with its logic and model at the corners found M1 to M6, which are
mended and listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run
   * - R1
     - The first loop table left out the third pole. With C2 1.8 pF and C1 27 pF the pole sat 2.6 times above
       crossover and peaking reached 1.57 dB at ff.
     - high
     - R 9.5 kOhm, C1 50 pF, C2 1.2 pF, sized on the third-order loop with a 2 ns sampling delay. R and C1
       are now 8.45 kOhm and 56.2 pF, which keep R C1 and centre the bandwidth near 4 MHz (design notes,
       Filter, Bandwidth high in its window).
     - ``tests/test_loopfilter.py`` with the known answers of the first cut (5.30 MHz and 1.18 dB, and 4.24 MHz
       and 0.81 dB without C2), and the model bench at every corner (rows bandwidth_low, bandwidth_high and
       peaking). The edge-by-edge model matches the closed form without the 2 ns delay (4.31 MHz against 4.29),
       because C2 settles through R in about 11 ns and spreads each pulse's charge over three reference periods.
       The plan's delay overstates the bandwidth by about 5 %.
     - run: pytest; model bench at tt, ss and ff
   * - R2
     - The lowest band missed 3.0 GHz at ff, because res_scale 0.8 raises the ring's bias current and cap_scale
       0.8 raises the band frequency, so N = 12 ended in cal_fail.
     - high
     - Coverage targets beyond the range at the extreme corners, at both temperature ends, and tuning of at least
       11 % either side of each band centre.
     - Ring bench rows range_low, range_high and band_overlap at every corner and temperature, and the ramp
       bench's cold start at N = 12, which at ff must lock without cal_fail.
     - run: ring bench at tt, ss and ff, at -40 and 125 C; ramp bench at tt, ss and ff (band 3 at ff, no
       cal_fail)
   * - R3
     - The strike counter had no input. A divert lasts under a nanosecond, so a synchronised level would catch
       about one strike in five.
     - medium
     - The limiter steps a two-bit Gray count (divert_count) on each divert and the logic counts its changes
       (see M2).
     - The count is in the limiter and is probed by the strike bench. The logic bench's strikes case counts 100
       strikes at random phases as 100, 300 as 255, and two 1.5 cycles apart as one.
     - run: strike bench at tt, ss and ff (row strike_toggle); logic bench
   * - R4
     - A corrector benched at 4.5 GHz alone passes with too little range for 3.0 GHz.
     - medium
     - The corrector bench runs 35 % and 65 % input duty at both 3.0 and 4.5 GHz with every seed.
     - Corrector bench, rows duty_low, duty_high, duty_seeds and duty_sigma, worst over both input duties and
       both frequencies for every seed.
     - run: corrector bench at tt, ss and ff, nominal and 10 seeds each. Not run: doubled wire loads at ss and
       ff, where the bench stopped on its settling check (margins report)
   * - R5
     - Bias noise reaches the ring through its fixed leg, about 10 ps rms from the reference resistor alone.
     - medium
     - An RC low-pass below 100 kHz on the fixed-leg bias, a 16 us wait in the sequencer, a bias line in the
       jitter budget, and the real bias block in the ring's noise deck.
     - The low-pass is in the ring cell and in every transistor run. The jitter bench reports the bias share.
     - run: jitter bench at tt, ss and ff (bias share 1.30, 0.92 and 1.67 ps of 3.42, 4.19 and 3.04 ps). The
       bias share is printed at every corner in place of a model run without the bias source
   * - R6
     - The limiter could trip again when it released, and the model took only the charge before the divert.
     - medium
     - A divert latch holds the divert 2 ns after the last trip, the buffer restores vhold within it, and the
       model takes the whole charge left on C2.
     - Strike bench figures diverts_max (row strike_single_divert) and charge_fc. The model bench measures the
       charge a strike leaves on the filter with a transistor strike run and gives it to the model's limiter.
     - run: strike bench at tt, ss and ff, wire loads single and doubled; model bench at tt, ss and ff
   * - R7
     - Lock detection could not see cycle slips, because one slip moves a 4096-cycle count by 1/16 of a count.
     - medium
     - A phase check of the reference cycle, modulo 16, in which fb_slow rises.
     - The logic bench's loss_of_lock case, with the model's ring pinned 0.3 % short.
     - run: logic bench (lock lost before the model's first counted slip)
   * - R8
     - A change of divide ratio stranded the loop, and with auto_recal set an unreachable target cycled without
       end.
     - medium
     - A write to DIV or enable rising starts a search, cal_fail is sticky, and auto_recal starts no search while
       it is set.
     - The logic bench's ratio_change case and its two cal_fail cases (a slow and a fast ring with auto_recal
       set, one search in 24 windows).
     - run: logic bench
   * - R9
     - The whole transistor loop might not fit 25 minutes a corner.
     - high
     - Time a 40 ns slice of the whole deck first and choose the whole run or the two-run form.
     - ``make slice`` and the lock bench's steps and cpu_s.
     - run: ``make slice`` at tt (39 ns: 9,875 steps, 40,373 Newton iterations, 224 CPU s); the two-run form
       was chosen
   * - R10
     - The first CPU budget could not meet the 30-minute CI aim.
     - high
     - Lean benches that measure only what each needs, faults aimed at short benches, a restated budget.
     - Every bench prints steps and cpu_s, and rows of the project's configuration bound the steps.
     - run: rows ring_steps, strike_steps, acquisition_steps, model_steps, ramp_steps and lock_steps at tt, ss
       and ff
   * - R11
     - Ten transistor cycles of the two-run form could not supply a residual over the last 20.
     - medium
     - The transistor run lasts at least 30 reference cycles and the last 20 are judged.
     - Row lock_cycles.
     - run: rows lock_cycles, lock_count and lock_sign at tt, ss and ff
   * - S1
     - Band search measures at mid-window only. A ring that reaches 4.8 GHz at the top of the window at ss
       centres band 15 near 4.32 GHz, so N = 18 reads 246 counts against 256 and reports cal_fail while the loop
       could lock, and auto_recal is then blocked. Band 0 at ff fails the same way for N = 12.
     - medium
     - Band 0 at mid-window below 3.0 GHz and band 15 at mid-window above 4.5 GHz, at every corner and both
       temperature ends.
     - Rows band_search_low and band_search_high of the ring bench.
     - run: ring bench at tt, ss and ff, at -40 and 125 C
   * - S2
     - The normal pump current leaves only 50 mV of margin to the 100 mV trip. Comparator pairs, the 2 Ip replica
       and the pump mirror together can exceed it at 3 sigma, and a false trip throws away a correction. No bench
       applied mismatch to the limiter.
     - medium
     - The whole trip margin is budgeted, including the replica, the pump mirror and every comparator pair.
       Over 30 seeds the margin at 3 sigma is 15 mV to 26 mV in lock. The bias outputs dominate it and are on
       the open list.
     - Strike bench mismatch seeds with a full-length UP and DN pulse that must not trip and strikes that must,
       rows strike_false_trips, strike_missed_trips and strike_seeds.
     - run: strike bench at tt, ss and ff, 10 seeds each
   * - L1
     - Single-fin devices in the ring's bias copy and 32-fin weak-inversion mirrors in the bias gave each leg
       and each bias output about 10 % current sigma, so band 15 at mid-window at ss fell below 4.5 GHz at about
       one sigma, and Kvco/f at ff could take the bandwidth past 6 MHz. The ring and lock benches ran nominal
       devices only.
     - high
     - Copy devices with 2 um gates and 36 to 72 fins at the legs' density, bias mirrors with 2 um gates and
       256 fins an output, a 64-fin amplifier pair. The ring bench runs its end bands at mid-window over 10
       mismatch seeds on the ring and the bias.
     - Rows band_search_low and band_search_high at the worst of the nominal run and the seeds, and row
       band_seeds, at every corner and both temperature ends. The model's bandwidth at the worst seed's gain.
     - run: ring bench at tt, ss and ff, at -40 and 125 C, 10 seeds each. Not run: the model bench runs
       nominal devices, so the bandwidth at the worst seed's gain is open on the pending list
   * - L2
     - The ring's bias low-pass sat on vbp ahead of the PMOS mirror and NMOS diode that make vbn, so their
       noise reached the NMOS legs through a 1 MHz filter only, about 3.6 ps rms at tt against a 1 ps bias line.
     - high
     - A low-pass on vbn after the NMOS diode, as on vbp after the PMOS diode, both below 100 kHz at every
       passive corner (30 kHz, and 47 kHz with passives at 0.8, since the capacitors were doubled to 4.4 pF
       for the jitter row). Transmission gates on 2 us timers charge both filters, which are within 0.06 mV of
       their final levels 16 us after enable.
     - The jitter bench's bias share at every corner, with the real bias block in its noise deck.
     - run: jitter bench at tt, ss and ff, with the bias block and the copy devices in the ring's noise deck.
       The bias share is 1.30, 0.92 and 1.67 ps against the budget's 1 ps, within the 5 ps row. The settling
       after enable was run on a deck of the ring with its phases held and the bias block
   * - L3
     - The limiter's comparator inputs are AC coupled with a 50 ns memory, so after a long train of pulses of one
       sign, as in acquisition, a pulse of the other sign meets a trip point up to Ip*Rs nearer. No bench
       covered such a train.
     - medium
     - None to the circuit. An acquisition-like train (UP pulses from a steady 3.0 ns growing to 3.4 ns, then DN
       pulses growing to 3.4 ns) caused no divert over 10 seeds at any corner, so the trip points stay AC coupled.
       A DC-coupled variant was simulated and lost part of its trip level at the window ends at 0.665 V. A longer
       train of higher duty, such as a PFD held in UP for many cycles, would move the trip point further and is
       not covered.
     - Acquisition bench over 10 mismatch seeds, rows acquisition_diverts and acquisition_seeds.
     - run: acquisition bench at tt, ss and ff
   * - L4
     - The limiter's 2 Ip replica and the pump took their currents from separate bias mirrors of 10.7 % sigma, so
       the trip margin at 3 sigma was about 1 mV at ff under a steady 1 ns phase error.
     - medium
     - The replica is a copy of the pump's UP source on the pump's own bias gate, twice as wide, so bias mismatch
       moves both together. The bias mirrors are larger as well (L1).
     - Strike bench figure trip_margin_mv (mean less three sigma over 10 seeds of the distance from a 1 ns pulse's
       sense voltage to the seed's trip point), row strike_trip_margin at every corner.
     - run: strike bench at tt, ss and ff, wire loads single and doubled
   * - L5
     - The lock bench set CI's wall time, about 20 minutes a run alone and up to 30 under load.
     - low
     - The settling run stops after 188 reference cycles, where its slow tail is about 10 ps, and the transistor
       run judges exactly 30 paired cycles. The settling run steps at 12.5 ps, for 15 % fewer steps than at
       10 ps, because 15 ps spread the feedback delay past the 2 ps the bench accepts and 20 ps stopped on a
       time step too small. Another integration method and KLU gave nothing (design notes). The benches ahead
       of the lock runs were made cheaper.
     - Rows lock_steps and the lock rows at every corner, the CI wall time and the sum of cpu_s.
     - run: lock bench at tt, ss and ff; CI took 2,955 s on commit d49dbc6 and 2,803 s on eef7113
   * - L6
     - ``make`` stopped with an error after 30 minutes in a fresh clone, because ``signoff sim`` exits 1 while a
       row has no figure, so the lock plot was never drawn.
     - medium
     - ``make`` runs the lock bench once at tt outside signoff, prints its figures and draws the plot.
     - ``make`` in a fresh clone with an empty HOME.
     - run: about 23 minutes, exit 0
   * - M1
     - The ring, strike and corrector benches printed sigma_one_fin_mv from the module's constant, so duty_sigma
       could not fail if a seed's deck lost its offsets or the model ignored delvtrand.
     - medium
     - Each bench reads the sigma back from the seed decks it ran (each written offset over its draw, times the
       square root of its fins, least over every device) and fails when a device of a listed cell carries no
       offset. Before its runs it checks at one operating point that a written 15 mV offset moves one device's
       drain current by exp(dV gm/Id) within 0.5 % (design notes, Mismatch seeds).
     - pytest with a deck whose device carries +15 mV (known answer), one with delvtrand stripped, a missing
       cell and garbled, doubled and reversed offsets, all of which but the first must fail; the offset check in
       the ring, strike, acquisition and corrector benches.
     - run: pytest; ring, strike, acquisition and corrector benches at tt (1f3ca22, 1c23d75), 15 mV read back
       and the current ratio within 0.02 % of the expected one; every bench at tt, ss and ff in the margins run
       and CI
   * - M2
     - One divert lasts about 3 ns and divert_toggle was sampled every 4 ns, so a second divert 2.8 to 4 ns
       after the first could flip the toggle back before the next sample, and STRIKES did not move.
     - low
     - The limiter steps a two-stage Johnson count (divert_count, 00, 01, 11, 10) on each divert, so two diverts
       leave a changed value. The logic synchronises both bits and counts any change of them, so close strikes
       count once and never zero (design notes, Two-bit divert count).
     - Logic bench case close_diverts: two diverts 3 ns apart at 16 phases of the reference clock must count
       exactly one. The strike bench's row strike_toggle: the count steps forward exactly once for each divert
       at 8 phases of either polarity.
     - run: logic bench (2e3f477), 16 of 16 pairs counted one, 4 of them with no clock edge between the
       diverts; strike bench at tt (729b1f8), ss and ff (453d435); flow, lock, acquisition, model and ramp
       benches at tt
   * - M3
     - After a write of DIV or a recalibration the first search window opened 544 reference cycles (2.18 us)
       after vc_preset rose, about 1.2 time constants of the preset through the filter's 25 kOhm tap at ss
       (1.84 us with passives at 1.2). A lock voltage 0.13 V from mid-window moves that window by about one
       count, against 0.02 counts of slack in the ramp bench's prediction of the search. The model jumped vctrl
       to the preset, so no bench could see it.
     - low
     - PRESET_CYCLES is 4,096 (16.4 us), 7.8 time constants at ss with the pass gates, which leaves under
       0.003 counts in the first window at every corner with vctrl at a window end. The model relaxes vctrl
       and C1 to the preset through the tap's resistance (design notes, Preset time).
     - pytest of the relaxation (one time constant, a factor of two in it, a missing or garbled field), and the
       ramp bench's ratio_return case at each corner: a cold start at N = 14, lock at N = 18 and a return to
       N = 14 on the cold start's band, with a first window within 0.02 counts of the preset's count.
     - run: pytest (665 passed); ramp bench with 512 cycles at ss and tt on commit 6508542, failed with the first window
       0.102 and 0.029 counts low and the bands unchanged; with 4,096 at ss (eeebb76), tt and ff (6a0f029),
       passed
   * - M4
     - After 40 cycles of 3.5 ns UP pulses and then DN pulses, the DN comparator came within 5.2 mV of its trip
       point at ff on one seed, and no bench replayed the pulse train that the loop makes in a cold start.
     - medium
     - The seeds bench (the model bench until the CI run on b2680e0) takes the model's cold start from the
       preset at every ratio and temperature end, picks
       the train that brings each comparator nearest its trip point, and replays a window around that approach
       on the transistor pump, limiter and filter over ten mismatch seeds (design notes, Acquisition replay).
       Cold starts keep one sign until lock, so the margin was not thin, and the divert stays armed in
       acquisition.
     - Seeds bench rows acquisition_replay_margin (at least 15 mV at 3 sigma), acquisition_replay_diverts,
       acquisition_replay_seeds and acquisition_replay_steps at every corner; pytest of the train extraction,
       the choice of the worst train and the margin.
     - run: model bench at tt and ss (3dcc38a) and ff (4f79fac), 32.3, 23.0 and 26.8 mV, 0 diverts; with the
       32-fin comparator loads (outside signoff) 30.6, 31.2 and 28.7 mV, and the same in the seeds bench of the
       CI run on b2680e0
   * - M5
     - CI took 45 minutes (2,689 s) on 8 cores on f2aec8a, and its benches and faults used 222 CPU minutes,
       about 115 minutes on a machine of two cores against the 120 minutes that a CI run may take.
     - medium
     - The strike bench runs only its nominal strikes at doubled wire loads, where only strike_ratio_wire2x
       reads it, and ``make margins`` still runs its seeds there. The worst-seed ring runs and the acquisition
       replay form the seeds bench, so filter_resistor_doubled reruns only the model bench's nominal loop. The
       lock bench's settling run steps at up to 100 ps between edges, with guard nodes that hold the step short
       near each edge (design notes, Strike bench at doubled wire loads, Seed and replay runs in a bench of
       their own, and Guard nodes in the settling run). No row, corner, seed, strike phase or transistor cycle
       was dropped and no bound raised, and lock_steps fell from 152,000 to 117,000.
     - The CI wall time and the summed cpu_s of the benches and faults, every figure against the CI run on
       f235fbd, the faults' figures, and the step rows with the new seeds_steps.
     - run: CI on b2680e0, 1,565 s and 142 CPU minutes (2,052 s and 161 on f235fbd); every figure equal to
       f235fbd's but the lock bench's, which moved within its tolerances (step_ps by 1.1 ps at most against
       2 ps, residual_ps by 0.13 ps against 0.5, model_error_pct by 0.08 points against 0.5, power_mw not at
       all), and every fault caught with the same figures
   * - M6
     - loop.py, blocks.py and the model, ramp and jitter modes imported one another in a circle, the model was
       reached through sys.path inserts, and the benches held four duplications.
     - low
     - One deck-building core (``benches/core.py``) that imports no mode. The lock, model, seeds, jitter and
       ramp modes import it, and ``benches/loop.py`` is an entry that nothing imports. The benches and the model
       are packages, run as ``python3 -m benches.NAME`` from the root. Bias settling, the block measurement, the
       density check, the tests' fake rings, the logic and flow benches' run set-up and the SPICE number
       parsers each have one implementation (design notes, Bench structure).
     - ``duplicates`` over the tree (none of the four pairs), pytest, and every bench at tt with its figures
       and decks compared against the commit before.
     - run: pytest (877 passed); every bench but flow at tt on the merged change and on 6d12a3d, every figure
       and every deck equal (lock and strike at single wire loads); CI on b2680e0
