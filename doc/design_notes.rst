Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is now in the design.
Figures come from schematic simulation in ngspice on the ASAP7 BSIM-CMG models unless an entry says otherwise.

Bias
----

Reference transistor in triode
   The amplifier saturated and left a 20 mV error on the reference node, because the cascode bias sat too low
   for the reference transistor to stay in saturation. The cascode bias diode was lengthened and the mirrors
   were shortened.

Outputs moved with their port voltage
   The outputs moved by 1.6 % to 3.8 % over 0.2 V of port voltage, because the mirror outputs were not saturated
   at a 0.14 V to 0.18 V drain. The mirrors now run in weak inversion with more fins, under a tracking cascode
   bias, and move by under 0.7 % at the three corners.

Amplifier offset when hot
   The amplifier showed up to -5 mV of offset at 125 C, because its load diode did not match the mirror gate
   voltage. The load was resized.

Output mismatch
   Threshold mismatch gave 13.7 % sigma on each output. The outputs now have 32 fins each and the reference side
   128, which gives 11.0 % at the cost of a little more noise (2.06 to 2.20 pA per root hertz at 1 MHz).

Output mismatch in weak inversion
   At 32 fins in weak inversion each output still varied by 8 % to 10 % (100 seeds of the bias alone at tt),
   and the amplifier's 2-fin input pair added 6 % that every output shares. The mirrors now have 2 um gates,
   which hold gm/I at 17 to 29 per volt, with 256 fins on each output and 1024 on the reference, and the
   amplifier's pair and load have 64 and 24 fins. Over 200 seeds of the bias alone each output varies by
   1.8 % to 2.9 % at tt, ss and ff at both temperature ends. An output stays within 1 % of its current down to
   0.165 V to 0.23 V on its port, 10 mV to 25 mV lower than before, and the reference loop keeps 76 to 85
   degrees of phase margin.

Filter
------

Time step too small at the preset edge
   A transient stopped on a time step too small at the vc_preset edge, because the divider tap between the two
   transmission gates was a bare 0.15 fF node. The tap now carries 0.2 pF.

Preset time
   The preset charges C1 and C2 through the 25 kOhm tap of the filter's divider, with a time constant of
   1.28 us at tt and 1.84 us at ss (passives at 1.2). The pass gates lengthen it to 1.44 us at tt, 2.10 us at
   ss and 0.91 us at ff (slow decay of a transient of the filter cell alone, from 0.13 V either side of
   mid-supply, run outside the benches). The first search window after a write of DIV opened 2.18 us after
   vc_preset rose, but the model jumped vctrl to the preset, so no bench saw the difference. The model now
   relaxes vctrl and C1 through the tap's resistance, and the ramp bench's ratio_return case starts cold at
   N = 14, locks at N = 18 and writes N = 14 again.

   With 512 preset cycles the case failed at ss and tt (ramp bench, model, ``signoff sim`` on commit
   6508542). The bands came back (8, 13 and 8 at ss, 7, 11 and 7 at tt), but the first window after the return
   read 0.102 counts low at ss and 0.029 counts low at tt, against the 0.02 counts that the bench's prediction
   of the search allows. The locks at N = 18 lay only 12 mV and 8 mV below mid-window. A lock at a window end
   would have moved band 8's first window at ss by about 1.1 counts in the model and 1.5 with the pass gates,
   and band 8 (250.7 counts at N = 14 and 125 C) gives way to band 9 (263.9 counts) after a loss of about 1.7.

   PRESET_CYCLES is now 4,096 (16.4 us), so the first window opens 7.8 time constants after the preset at ss
   with the pass gates. With vctrl at a window end, a Kvco of 4.4 GHz/V and N = 12, that window is off by at
   most 0.0025 counts at ss and less at tt and ff. The case then passed at ss (commit eeebb76), tt and ff
   (commit 6a0f029), with the first window within 0.0001 counts of the preset's count and bands 8, 13 and 8,
   7, 11 and 7, and 6, 10 and 6. The ramp bench at ss took 249.6 CPU seconds against 240.1 on commit f2aec8a
   before the case. The logic bench ran 914,328 reference cycles against 850,328, because every search waits
   3,584 cycles longer, and took 107.4 CPU seconds against 94.0 (``make logic`` beside a ramp bench both times).

   With C1 at 56.2 pF (Bandwidth high in its window) the same transient gives 1.61 us at tt, 2.36 us at ss and
   1.02 us at ff, and with 58 pF it gave 1.66 us, 2.43 us and 1.05 us (filter cell of commit ec1e1e3, and the
   same with the values changed). The first window then opens 6.9 time constants after the preset at ss, and a
   lock at a window end moves it by at most 0.007 counts, so PRESET_CYCLES stays at 4,096. The ramp bench at ss
   read the first window after the return 0.00013 counts below the preset's count with 56.2 pF (commit 0ec4b6c)
   and 0.00017 counts below it with 58 pF (commit 2bb5ba0).

Bandwidth high in its window
   With R at 9.5 kOhm and C1 at 50 pF the nominal loop ran at 4.52 to 5.58 MHz over tt, ss and ff at both
   temperature ends (model bench, CI run on commit b2680e0), above the middle of the specification's 3 to
   6 MHz. With the ring's gain at its worst mismatch seed the loop reached 5.81 MHz at ss when each measured case
   kept its own seeds and 6.017 MHz when every case took the extremes of all measured cases, and 6.52 MHz and
   6.19 MHz at the two passive crossings (Crossings). The filter is now 8.45 kOhm and 56.2 pF, and C2 stays at
   1.2 pF. R C1 stays at 475 ns, so the zero stays at 335 kHz. The proportional gain falls with R, which scales
   the bandwidth by about 0.86 in the linear third-order loop, and the third pole moves from 14.3 MHz to
   16.0 MHz.

   The filter was changed rather than Ip or the ring's tuning gain. Ip sets the limiter's trip levels
   (2 Ip Rs either side) and so every trip margin, and the ring's gain per band sets its tuning range and the
   overlap of its bands. The filter values move neither. The crossings bench now holds Ip R to 84.5 mV, scaled
   with the supply, within 5 %, and has not been run with the new filter.

   The first values tried were 8.2 kOhm and 58 pF, which scale the bandwidth by about 0.835. They met every row
   at tt, ss and ff and at the four crossings, but the worst seed fell to 3.08 MHz at ss with passives 0.8 and
   3.11 MHz at ss and -40 C, against 5.47 MHz at most, so the loop sat 0.08 MHz from the lower limit and
   0.53 MHz from the upper one (Crossings). R was raised by 3 % and C1 lowered to keep R C1.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Nominal bandwidth (bandwidth_low, bandwidth_high, 3 to 6 MHz)
        - 3.913 to 4.525 MHz
        - 4.100 to 4.859 MHz
        - 4.172 to 4.366 MHz
      * - Nominal peaking (peaking, at most 1.5 dB)
        - 0.742 dB
        - 0.557 dB
        - 0.987 dB
      * - Worst seed, every case at the extremes of all cases (bandwidth_seed_low, bandwidth_seed_high)
        - 3.436 to 5.000 MHz
        - 3.548 to 5.262 MHz
        - 3.988 to 4.882 MHz
      * - Peaking at the worst seed (peaking_seed)
        - 0.815 dB
        - 0.614 dB
        - 1.021 dB
      * - Worst seed, each case at its own seeds (printed only)
        - 3.600 to 4.892 MHz, 0.788 dB
        - 3.728 to 5.065 MHz, 0.594 dB
        - 4.034 to 4.882 MHz, 1.013 dB
      * - Filter of 8.2 kOhm and 58 pF, nominal and worst seed under the same rule
        - 3.774 to 4.358 MHz, 3.317 to 4.814 MHz
        - 3.946 to 4.679 MHz, 3.415 to 5.071 MHz
        - 4.037 to 4.223 MHz, 3.861 to 4.718 MHz
      * - Filter of 9.5 kOhm and 50 pF, nominal (CI run on b2680e0) and worst seed under the per-case rule
        - 4.521 to 5.242 MHz, 4.150 to 5.670 MHz
        - 4.742 to 5.583 MHz, 4.319 to 5.805 MHz
        - 4.758 to 4.989 MHz, 4.595 to 5.603 MHz

   The bandwidths and peaking are model figures. The seeds bench takes the ring's gains at the seeds from the
   schematic. The figures of the new filter come from ``signoff sim`` of the model and seeds benches on commit
   ec1e1e3, and those of 8.2 kOhm from the model bench on commit fee431b and the seeds bench on commit 2bb5ba0.
   The bands chosen and the seeds' gain ratios are those of the old filter, because neither depends on it.

   A lower bandwidth passes more of the ring's noise, and the jitter estimate rose by 0.12 to 0.19 ps (jitter
   bench, model, estimate, ``signoff sim`` on commit ec1e1e3 at tt and ss and 0ec4b6c at ff, whose cells and
   benches are the same). It keeps at least 0.69 ps of margin at every corner, so the ring and its tuning
   converter keep their power. By source, at each corner's worst ratio, in ps rms:

   .. list-table::
      :header-rows: 1

      * - Source
        - tt (N = 12)
        - ss (N = 18)
        - ff (N = 12)
      * - ring stages, thermal
        - 2.10
        - 2.87
        - 1.67
      * - ring stages, flicker
        - 0.49
        - 0.53
        - 0.40
      * - ring tuning converter
        - 2.05
        - 2.50
        - 1.69
      * - bias, through the ring and the pump
        - 1.46
        - 0.98
        - 1.88
      * - filter resistor
        - 1.26
        - 1.58
        - 1.00
      * - charge pump
        - 0.40
        - 0.50
        - 0.33
      * - reference buffer
        - 0.31
        - 0.38
        - 0.21
      * - PFD and divider
        - 0.03
        - 0.07
        - 0.02
      * - total (jitter, at most 5 ps)
        - 3.58
        - 4.31
        - 3.24
      * - total with 8.2 kOhm and 58 pF
        - 3.62
        - 4.35
        - 3.29
      * - total with 9.5 kOhm and 50 pF (CI run on d49dbc6)
        - 3.43
        - 4.19
        - 3.05

   The 8.2 kOhm figures come from the jitter bench on commit 167ebc9 at ss and 2bb5ba0 at tt and ff. The bias
   share grew most (1.31 to 1.46 ps at tt, 1.68 to 1.88 ps at ff), because it lies below 300 kHz, where the
   loop now corrects less.

   The lock bench's residual is the slow tail of the closed-loop pole near the filter zero, whose amplitude grows
   as the bandwidth falls. At tt it rose from 10.03 ps to 12.01 ps, and from 10.66 ps to 12.83 ps with doubled
   wire loads, against 20 ps (lock bench, transistor run, schematic, ``signoff sim`` on commit ec1e1e3 at tt and
   0ec4b6c at ss and ff, against the CI run on b2680e0). With 8.2 kOhm it was 12.56 ps and 13.41 ps at tt
   (commit 167ebc9).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - tt, doubled wire loads
        - ss
        - ff
      * - residual_ps (lock_tt and lock_corners, at most 20 ps)
        - 12.01 (10.03)
        - 12.83 (10.66)
        - 11.16 (9.23)
        - 8.89 (6.61)
      * - settle_residual_ps
        - 14.69 (12.20)
        - 15.63 (13.11)
        - 13.63 (11.51)
        - 9.59 (7.98)
      * - step_ps (lock_step, at least 500 ps)
        - 591.7
        - 593.2
        - 589.2
        - 594.3
      * - model_error_pct (model_agreement, at most 20 %)
        - 2.24 (2.54)
        - 2.40 (2.72)
        - 1.47 (1.71)
        - 2.44 (2.75)
      * - power_mw (power, at most 12 mW at tt)
        - 1.028
        - 1.047
        - 0.804
        - 1.393
      * - Count errors, wrong signs, checked cycles
        - 0, 0, 10
        - 0, 0, 10
        - 0, 0, 10
        - 0, 0, 10
      * - Steps (lock_steps, at most 117,000)
        - 107,168
        - 107,751
        - 100,545
        - 108,353
      * - CPU seconds, settling run and bench
        - 316 and 1,131
        - 335 and 1,224
        - 343 and 1,034
        - 390 and 1,192

   The figures in parentheses are those of the 9.5 kOhm filter in the lock bench on commit 2c3ea3a (Whole loop,
   Guard nodes in the settling run), whose residual_ps and model_error_pct the CI run on b2680e0 repeated.
   residual_ps, the counts and signs and power_mw come from the whole schematic, and the other figures from the
   schematic front end with the behavioural oscillator and divider. The CPU seconds were taken beside other work
   on every core of the machine, against 177 s and 563 s for the settling run and the bench at tt in the CI run.
   The steps differ from that run's by under 1 %.

   The ramp bench met every row at ss, and ratio_return read its first window after the return 0.00013 counts
   below the preset's count, on bands 8, 13 and 8, with vctrl 113.2 mV from a window end at its closest (ramp
   bench, model and logic, ``signoff sim`` on commit 0ec4b6c). The logic bench passed all 17 cases with no
   unknown output after reset, with the same bands, lock times and slip timing as the run in the README, over
   952,290 reference cycles (``signoff sim`` on commit 0ec4b6c, with the new filter in its nominal values). The
   fault filter_resistor_doubled, now 16.9 kOhm, raised the model bench's greatest bandwidth at tt to
   9.003 MHz, and bandwidth_high failed (``signoff sim`` on a copy of commit ec1e1e3 with the patch applied,
   221 CPU seconds).

   The strike bench at tt met every row, with a strike ratio of 1.357 % and 1.323 % with doubled wire loads,
   against 1.351 % and 1.317 % in the report Margins with doubled wire loads, and 165.0 mV with the limiter
   removed (strike bench, schematic, ``signoff sim`` on commit 0ec4b6c). The limiter's trip levels and trip
   margin do not depend on the filter and were not run again at ss and ff.

Ring oscillator
---------------

Tuning range too narrow
   The first ring tuned only 2 % to 6 % either side of the band centre, because weak inverters left the current
   legs with little control of the delay. The inverters are now strong rvt devices with 96 fins, starved by dense
   40 nm legs, and the band bank uses long-gate MOS capacitors.

Drift with temperature
   With slvt inverters the frequency fell 10 % to 18 % from cold to hot at a fixed band and vctrl, because the
   swing depended on how far the thresholds overlapped. The rvt inverters bring the drift below 3 %.

Converter compressed at the window top
   The vctrl-to-current converter lost gain near 0.7 vdd, because the enable switch in its drain path went into
   triode. The switch now sits in the common return and the converter diodes are slvt.

Converter temperature term
   The converter alone added 4 % to 7 % of drift. A copy of the converter biased at the window bottom is now
   subtracted from it.

Low tuning at ss and 125 C
   Sparse legs shared their drain charge with the stage and cut the tuning at the slow corner. The legs were
   made dense.

Bias port too low
   A 1-fin lvt diode at ib_ring left 0.16 V on the port at ss and cost 4 % of current. The diode is slvt now.

Operating point with clamped phases
   With one or two phases clamped by ring_en, the operating point failed on the MOS capacitors tied at both
   ends. ring_en now clamps all three phases.

Time step too small at ring_en
   A transient with steps of 18 ps or more stopped on ring_en_b. The ring bench takes 50 steps a period of the
   fastest frequency it expects, and never more than 6.75 ps (see Ring bench stopped at ff, -40 C and passives
   1.2). Against 80 steps a period this moved the band frequencies by 0.04 % to 0.06 % (tt at 25 C and ss at
   125 C, both end bands at both window ends).

Bias copy mismatch
   The single-fin PMOS diode, PMOS mirror and NMOS diode that copy ib_ring into the fixed legs gave the legs
   4.7 % to 12 % current sigma on the PMOS side and 8.6 % to 21 % on the NMOS side (200 seeds of the copy alone
   from an ideal 10 uA, tt, ss and ff at both temperature ends), because each leg multiplies their threshold
   mismatch 47 times. The copy devices now have 2 um gates with 36, 72 and 64 fins at the legs' current
   density, and the NMOS side runs at 20 uA. The legs then vary by 1.0 % to 2.4 % and 1.4 % to 3.3 %. Over 10
   seeds on the ring and the bias, band 0 at mid-window reads up to 2.8 % above its nominal value and band 15
   up to 1.5 % below (ring bench at tt, ss and ff at both temperature ends).

Bias noise bypassed the low-pass
   The 60 kHz low-pass sat on vbp, ahead of the PMOS mirror and NMOS diode that make vbn, so their noise
   reached the NMOS legs through a 1 MHz filter only. vbn now has its own 1.2 MOhm and 2.2 pF low-pass after
   the NMOS diode, and the mirror takes its gate from the PMOS diode ahead of the vbp filter. Both corners are
   60 kHz, and 94 kHz with both passives at 0.8. Once the ring runs, the legs' gate current moves vbn by about
   1.4 mV through the larger resistor (lock bench at tt, band 11). The ring bench starts from the held
   operating point, so by the legs' gm/I its band frequencies can read up to about 0.7 % low, an estimate that
   is small beside the margins of the band rows.

Window divider noise
   The divider that biases the converter's replica (700 kOhm over 300 kOhm) carried no capacitor, so the
   thermal noise of its 210 kOhm, about 59 nV per root hertz, reached the tuning current as noise on vctrl
   would, five times that of the loop filter's resistor. Near 4.5 GHz the tuning nets gave -75.6, -73.7 and
   -77.7 dBc/Hz at 1 MHz at tt, ss and ff, against -85.4, -83.0 and -87.1 dBc/Hz from the stages' own thermal
   noise, and the two divider resistors made 73 % of the shared nets' frequency noise at 1 MHz at tt (ring
   phase noise estimate, schematic, bands 11, 13 and 10). The loop passes this noise above its bandwidth, and
   the first jitter estimate at tt gave 7.0 ps to 7.2 ps rms over the four ratios, 6.0 ps to 6.3 ps of it from
   the converter. The divider is now 7 kOhm and 3 kOhm and draws 70 uA (49 uW), which spends power rather than
   the 2.2 pF a capacitor on window_low would need for a 340 kHz corner. The converter's phase noise at 1 MHz
   fell to -85.6 dBc/Hz at tt, level with the stage devices (ring noise estimate at tt and 4.53 GHz,
   schematic), and the band frequencies moved by 0.2 % or less (ring bench at tt at both temperature ends).

Pull-off leakage at 125 C
   The pull-off devices sat on the filtered nodes, and at 125 C their leakage through 1.2 MOhm moved vbp by
   8 mV and vbn by 3 mV (operating point at tt, ss and ff), which took several percent off the legs' current.
   The pull-offs now act on the diode nodes, and vbp and vbn are within 1 mV of the diodes at every corner.

Slow start of the bias filters
   Charged from the rails through their 2.6 us time constant (3.8 us at ss), the filters left the legs 2.4 %
   to 5.2 % short of their current 16 us after enable at ss. Transmission gates across both filter resistors
   are now closed while ring_en is low and open as two 1 us RC timers run out after it rises. The legs are then
   within 0.1 % of their current 2.8 us after enable at worst, at tt, ss and ff at both temperature ends. Both
   figures come from a deck of the bias chain alone, with the stage inverters left out and the leg drains held
   0.2 V from the rails, which leaves out the ring's coupling into the bias nodes.

Bias filter resistor noise
   With the window divider mended, the thermal noise of the 1.2 MOhm resistors in the bias low-passes set the
   ring's phase noise at 1 MHz at ff, -77.5 dBc/Hz against -86.9 dBc/Hz from the converter, and the vbn
   resistor alone made 58 % of the shared nets' frequency noise (ring noise estimate at ff and 4.52 GHz,
   schematic). Above its corner a low-pass passes the resistor's noise in proportion to 1/(R C^2), so both
   capacitors are now 4.4 pF, and the bias share at 1 MHz fell to -83.4 dBc/Hz. At the old 1 us timers the
   gates opened before the larger capacitors had followed the diodes, and vbn was still 1.1 mV short at tt
   16 us after enable. The bypass gates now have 4 fins and the timers 2 us, and vbp and vbn are within
   0.06 mV of their final levels 16 us after enable at tt, ss and ff (deck of the ring with its phases held
   and the bias block).

Operating point at ss and -40 C
   The ring bench's operating point failed at ss and -40 C for band 9 at the window bottom and for 2 of 40
   seed decks at the end bands, with a time step too small on ring_en_b after gmin and source stepping. Every
   ring bench deck now shunts each node with 1 pS. The operating point then converged for all 48 band and
   window points at tt, ss and ff at both temperature ends, and for 20 seeds at both end bands at every corner
   and temperature end but tt at 125 C.

Operating point of the model bench's ring decks
   With every wire load doubled, the model bench stopped at ss on the ring deck for band 11 at 362.9 mV and
   -40 C, with a time step too small on ring_en_b after source stepping. The same deck failed at wire_scale 1,
   and at 0.20 V it failed for bands 0, 3, 6, 9, 12 and 15 (a grid of 6 bands and 6 control voltages run
   outside the bench). The model bench had passed only because band search never landed there. Every
   ring deck of the loop benches now shunts each node with 10 pS instead of 1 pS, and the whole grid then
   converged. The shunt carries 7 pA at most.

Phase-frequency detector and divider
------------------------------------

Reset pulse spread
   A reset delay made of an inverter chain spread 1.8 times over corners (42.9 ps to 78.2 ps). The delay is now a
   resistor of the filter's kind into the gates of two reset drivers, and the flip-flops are larger. The reset
   pulse is 47.9 ps at ff, 56.2 ps at tt and 69.5 ps at ss.

Offset from the reset AND
   Taking the reset from the flip-flops' internal nodes gave a 0.35 ps offset and a slope of 1.02. The reset
   NAND now reads the up and dn outputs, which gives a slope of 0.994 and 0.005 ps of offset at tt.

Singular matrix on the delay capacitor
   A MOS capacitor with drain, source and body tied left a singular matrix at the operating point. The delay
   now loads the gates of the reset drivers instead.

UP ended with the reference
   A clocked precharge on up_b and dn_b ended UP when the reference fell, so errors over half a period were
   lost. Weak keepers replace the precharge.

Reference buffer too slow with doubled wires
   A 3-fin output stage gave 19.4 ps edges at ss with wire loads doubled. The output stage has 4 fins.

Charge pump and limiter
-----------------------

Static phase offset and lost charge
   The first pump gave 20 ps of static phase offset at tt (24 ps at ss) and only 45 % to 70 % of its charge for
   pulses under 100 ps, so the loop gain near lock was halved. Its steering switches were driven to the rails
   and sat in triode, so the steering nodes followed pump_out, which swings up to Ip*Rs (50 mV) across the
   limiter's sense resistor during a pulse. Each steering node carries about 13 fF, mostly the junction of the
   256-fin source, and that charge went to vhold instead of vctrl. The switch gates now turn on to bias levels
   one gate-source voltage inside the rails, so the conducting switch is saturated and holds its node still.
   The out and hold gates are driven from matched phases, and the switches have 64 fins to keep their
   threshold mismatch from moving the node. The offset is now within 1.1 ps at tt, ss and tt with doubled
   wires, and the gain is 2.49 nA per ps at tt against 2.5 expected.

Mismatch seeds started from neutral
   The limiter's comparator inputs are AC coupled with a 50 ns memory, and the mismatch seeds started from a
   neutral state, which understated a steady phase error's shift of the trip point by about 12.5 mV. The
   strike bench now preloads the inputs at the steady state of a 1 ns error before each seed.

Trip levels on a separate bias output
   The 2*Ip replica that sets both trip levels was mirrored from ib_lim, while the pump runs from ib_cp, and
   each bias output varies by about 11 % sigma. The trip points therefore did not follow the pump current. Over
   the strike bench's ten mismatch seeds the trip margin was -1.3 mV at tt, although the worst single seed kept
   20 mV (strike bench, schematic, commit 3c141cb). The replica source is now a copy of the pump's UP source on
   ib_cp, twice as wide, and the margin is 24.3 mV at tt, 26.6 mV at ss and 21.1 mV at ff, and 27.2 mV,
   28.8 mV and 24.7 mV with doubled wire loads (strike bench, schematic, commit 40d2005 at tt and ss, 4a5bbb6
   at ff).

   The trip margin is taken for each seed and comparator as the trip point, read off a slow current ramp into
   pump_out at the comparator output, less the greatest sense voltage in a 1 ns pump pulse of the same sign.
   The inputs start each seed at the steady state of a 1 ns error of the other sign. The figure is the mean
   less three standard deviations over the seeds, for the worse comparator. Each ramp now runs in a
   transient of its own (Trip readings behind a divert).

Comparator memory under acquisition trains
   The comparator inputs are AC coupled with a 50 ns time constant, so after a long run of UP pulses the
   negative trip point sits nearer by the mean drop across Rs, up to Ip*Rs. The acquisition bench starts from
   the steady state of 3.0 ns UP pulses, grows them to 3.4 ns and reverses to DN pulses as fast as the
   feedback edges allow. Before the replica change the cells gave no divert over ten seeds at ss and ff
   (acquisition bench, schematic, commit 3c141cb, five growing UP and three growing DN cycles), nor at tt with
   nine growing UP and four growing DN cycles. Seed 8 at ff carried DN pulses of up to 85 mV across Rs without
   a trip. The trip points therefore stay AC coupled. With the replica on ib_cp the case gives no divert at
   tt, ss and ff, nor at tt with doubled wire loads (acquisition bench, schematic, commit 40d2005, three
   growing UP and two growing DN cycles). Note that a train of higher mean duty, such as a PFD held
   in UP for many cycles, moves the trip point further than this case does. A DC-coupled comparator with its
   levels buffered from lim was simulated as well and lost part of its trip level at the window ends, where
   the buffer and the replica source run out of headroom at 0.7 V.

Thresholds read after the switches moved
   The trip thresholds were read where divert crossed half of vdd, by which time the divert switches had begun
   to move lim and kick the sense voltage. They are now read where divert passes a tenth of vdd, and the
   seeds read them at the comparator outputs. At tt the thresholds read +106.5 mV and -110.7 mV against
   +104.3 mV and -109.4 mV before (strike bench, schematic, commits 3c141cb and 48fb045).

Ramps behind a long hold
   At seed 3 the hold timer, whose small discharge current varies widely with mismatch, kept divert high for
   more than 3.8 ns after a strike, and a ramp placed after the strike started with divert still high. The seeds' ramps are now read at the comparator outputs, which a held divert does not hide. At
   ff the divert edge then kicked the positive comparator's output back across half of vdd at two seeds, so
   the first crossing is taken as the trip.

Strike charge from a current integral
   The charge a strike leaves on the filter was first taken from a current integral. It is now taken from the
   voltages on C1 and C2 at the end of the run, and agrees with the integral within 0.004 fC.

Run time of the strike and acquisition benches
   Most steps of both benches were spent at PWL breakpoints, because ngspice cuts the time step to a tenth of
   the gap at each breakpoint and then at most doubles it. The reference clock's flat points, 2.5 ps apart
   for 100 ps after each rising edge, took about 170 steps an edge. They are now 10 ps apart, which still
   holds the step at 4 ps or less there, and every deck sets a charge tolerance of 0.1 fC so that the step
   control also watches the bias and PFD nodes. With flat points 5 ps apart and the default tolerance one
   acquisition seed at tt stopped on a time step too small at ib_cp. A maximum step of 20 ps stopped a strike
   seed after 82 ps with either tolerance, so the maximum step stays at 10 ps. The acquisition runs now end
   0.5 ns after the reference edge that ends the last DN pulse, where they ran a whole period past it, and the
   ip run stops before the first edge. The train keeps its 8 cycles and 10 seeds. Run side by side on a
   shared machine with ``signoff sim`` at tt (schematic), the acquisition bench took 144.9 CPU s on commit
   ac3e6fa against 220.1 CPU s before (benches of commit 8915fe7), and the strike bench at wire_scale 2 took
   387.3 CPU s against 478.6 CPU s. At wire_scale 1 it took 523.0 CPU s on ac3e6fa, against 736 CPU s in
   CI's run of 8915fe7 under full load. Steps fell from 59,236 to 38,498 and from 119,328 to 101,190. Every figure
   of the strike bench at tt moved by less than 0.8 %, the trip margin by 0.18 mV, and the counts are equal.

Strike bench at doubled wire loads
   In CI the strike bench runs at tt, ss and ff with the wire loads as drawn and again with them doubled, and
   with doubled wire loads only the row strike_ratio_wire2x is judged. There the bench runs the operating
   points, the two reference runs and the 32 strike runs at 8 phases and both polarities with the limiter in
   place and removed. It leaves out the ten mismatch seeds, the offset check that only they need and the two
   threshold ramps, and says so in its log. These took 120.6 of the 236.4 CPU seconds at tt with doubled wire
   loads in the CI run on commit f235fbd, 117.9 of them in the seeds. The greatest divert count of the nominal
   strikes is then printed as nominal_diverts_max, because diverts_max also covers the seeds. With the wire
   loads as drawn every part runs as before.

   The choice is the entry doubled_wire_seeds of the configuration's [vars], "skip" by default, which the
   strike command passes to the bench. Any value other than "skip" or "run" stops the bench with an error.
   ``make margins`` sets it to "run" with ``-D doubled_wire_seeds=run``, so that its doubled-wire runs still
   give the trip margin, the false and missed trips and the trip levels for the margins report. Note that
   ``signoff sim --at wire_scale=2`` judges every row at that point and shows the seed rows as not measured,
   while a whole run judges only strike_ratio_wire2x there.

   .. list-table::
      :header-rows: 1

      * - Run (tt, schematic)
        - Wire scale
        - Steps
        - CPU s
        - CI run on f235fbd
      * - ``signoff sim --at wire_scale=2``, commit 1e23bf9, alone
        - 2
        - 49,337
        - 108.3
        - 101,181 steps, 236.4 s
      * - ``signoff sim --corner tt``, commit 1e23bf9, both runs side by side
        - 1 and 2
        - 100,864 and 49,337
        - 245.4 and 125.9
        - 100,864 steps, 238.7 s, and as above
      * - ``signoff sim --at wire_scale=1.0``, commit 69688fc, alone
        - 1
        - 100,864
        - 239.7
        - 100,864 steps, 238.7 s
      * - ``make build/margins/strike-tt-w2/done``, commit b81bba6
        - 2
        - 101,181
        - 244.4
        - 101,181 steps, 236.4 s

   Every figure that the runs printed, apart from cpu_s and the steps of the shortened run, equals the CI run's
   at the same corner, and every deck that ran matches that run's deck except for the run folder. The margins
   run printed all 29 figures of the CI run, the trip margin of 24.93 mV among them. The two runs of
   ``signoff sim --corner tt`` shared the machine, which is why the shortened run took 125.9 CPU seconds there.
   Commit 69688fc returns the thresholds to the block bench in volts by polarity again, as before 1e23bf9, and
   its run at tt repeats every figure.

Two-bit divert count
   The limiter first flipped a single toggle once per divert, and the logic sampled it every 4 ns. A divert
   lasts about 3 ns, so a second divert 2.8 to 4 ns after the first could flip the toggle back before the next
   sample, with a probability of (4 - gap)/4, and STRIKES did not move although the description of the logic
   said that such strikes count once. The toggle is now a two-stage Johnson counter in the same master-slave latch style,
   clocked by divert and the hold timer, whose outputs divert_count0 and divert_count1 step through the Gray
   sequence 00, 01, 11, 10. Each divert changes exactly one bit, and two diverts between samples move the
   count by two steps, which the logic still sees as a change. The logic synchronises each bit in two flops
   and keeps its rule that a change within two cycles of a counted one is the same strike. The second stage
   takes the first bit from its own inverter on the first stage's stored node, so that the opening of its
   master does not disturb the output that runs to the logic.

   A short transient on the strike bench's deck at tt with a +1 mA strike and a -1 mA strike after it
   (schematic, commit 729b1f8, outside signoff) gave a first divert from 1.02 ns to 4.19 ns. With the second
   strike 3.6 ns or 3.25 ns after the first, a second divert began 0.43 ns or 83 ps after the first ended and
   the count stepped twice. At 3.2 ns the second divert began 30 ps after the first ended, before the
   reopened masters had taken their new inputs, and the count stepped once. At 3.0 ns the second strike came
   during the first divert, which then lasted to 7.1 ns, and one divert stepped the count once. No gap left
   the count where it started.

   The strike bench's row strike_toggle now counts the strikes after which the count did not step forward
   exactly once for each divert. At tt it was 0 with wire loads single and doubled, and the other figures
   stayed close to those of the toggle (trip delay 19.2 ps and 20.4 ps, trip margin 23.8 mV and 26.7 mV,
   hold 2.21 ns to 2.35 ns; strike bench, schematic, commit 729b1f8, 100,863 steps and 522 CPU s). The
   acquisition bench gave no divert over its 10 seeds at tt (schematic, commit 2e3f477, 38,495 steps and
   184 CPU s). The logic bench's case close_diverts strikes the nominal model twice, 3 ns apart, at 16 phases of the
   reference clock. Each pair gave two diverts and counted exactly 1, and in 4 of the pairs no rising edge
   fell between the two diverts, which a single toggle would have counted as 0 (logic bench, model and
   logic, commit 2e3f477, 17 of 17 cases passed, 125 CPU s).

   The other benches that the change reaches met their rows at tt, each run once with ``signoff sim``. The
   model bench gave bandwidths of 4.52 MHz to 5.24 MHz, peaking of 0.69 dB and no slip or pulse error after
   the strikes (model, commit 9fe64e2, 42,307 steps, 174 CPU s). The flow bench gave setup slacks of 1.138 ns
   and 1.160 ns and hold slacks of 0.063 ns and 0.020 ns at slow and fast, with 1,196 cells and no violation
   (layout of the logic, commit 36180ad, 426 CPU s). The lock bench gave a residual of 10.05 ps (10.63 ps with
   doubled wire loads), no count or sign error and 1.03 mW (schematic, commit c10ace5, 138,720 steps and
   930 CPU s). The ramp bench, whose cases drive the logic through the same harness as the logic bench, passed
   its 7 cases with no slip (model and logic, commit 35527e9, 46,220 steps and 315 CPU s). The acquisition,
   model, ramp and lock benches were not run at ss or ff, and the crossings bench was not run, because its
   limiter part does not read the count.

   The strike bench also ran at ss and ff (schematic, commit 453d435, 405 and 426 CPU s at single wire loads).
   strike_toggle was 0 at both corners and both wire loads. The longest trip delay at ss was 27.2 ps (28.8 ps
   with doubled wire loads), against 27.0 ps and 28.6 ps with the toggle, because divert and divert_b now
   drive two more master gates. At ff the trip margin at 3 sigma fell from 23.2 mV to 18.6 mV (limit 15 mV)
   while the least seed margin stayed 32.1 mV. The seeds part of the bench was run again at ff on the limiter
   of commit 09cb37f, outside signoff. Nine of the ten seeds gave the same margins within 0.1 mV. At seed 8
   the negative margin grew from 47.5 mV to 59.9 mV, which widens the spread over the seeds. In that seed the
   negative ramp starts while the divert of the positive ramp is still held, which ends 75 ps before the
   negative trip, and the trip point read off the ramp moved from 121.5 mV to 133.9 mV as the trip came 36 ps
   later. The comparator's devices and offsets are the same in both runs, so the move is taken to lie in
   the bench's reading just after the release rather than in the comparator.

Limiter operating point at ff
   With the 32-fin comparator loads and the two-bit count together, the vdd sweep that gives the strike
   bench's operating point failed at ff in 1 mV and 0.5 mV steps, at 0.28 V with a time step too small on
   ib_cp, and the 2 mV sweep ended at 0.734 V, one step short of 0.735 V. The bench stopped there in the
   strike, acquisition and model benches at ff (margins run on commit 3207c76). Each change alone had
   passed at ff. The sweep step is now rounded so that a whole number of steps reaches vdd, and a sweep that
   stops short is followed by the next one in the list, as a failed one already was. In the margins run on
   commit f2e80d9 the 2 mV sweep still stopped one point short at ff (0.733 V), because ngspice adds the
   rounded step 368 times and passes vdd by a few nanovolts, and the sweep in 1 mV steps with 10 MOhm shunts
   gave the operating point.

Trip readings behind a divert
   The seeds of the strike bench read both trip points in the run that held the seed's pulses and strikes,
   the negative ramp one period after the positive one. Where the hold passed about 2.6 ns, the negative
   comparator reached its trip point about 0.3 ns after the positive ramp's divert ended, or while it was
   still high, so the reading took the kick of lim and the inputs at the release. At seed 8 at ff a 36 ps
   move of the release moved the negative trip point by 12 mV (Two-bit divert count). Each ramp also left
   several mV of memory on the coupled inputs for the next one, and the strikes left theirs. The acquisition
   replay read its trip points in the same way after its first window.

   Both benches now read each trip point on a ramp in a transient of its own. The ramp starts 0.1 ns after
   the pump is enabled, as the threshold ramps do, and the order of the ramps cannot change what either
   reads. The strike bench starts each ramp from the seed run's preload (the steady state of a 1 ns error
   of the other sign), and the replay starts its ramps from rest, because it reads the trip point at the
   comparator inputs. A bench fails when divert is above half of vdd at any time in the 1 ns before a
   reading. ``make ramp-order CORNER=ff SEED=8`` reads one seed with the ramps in both orders, in their own
   transients and, for comparison, in one run behind the strikes as before.

   .. list-table::
      :header-rows: 1

      * - Seed 8 at ff, trip point across Rs
        - Positive ramp first
        - Negative ramp first
      * - Positive comparator, own transient
        - +102.07 mV
        - +102.07 mV
      * - Negative comparator, own transient
        - -107.94 mV
        - -107.94 mV
      * - Positive comparator, one run behind the strikes
        - +106.77 mV
        - +107.70 mV, divert high within 1 ns before it
      * - Negative comparator, one run behind the strikes
        - -114.91 mV, divert high within 1 ns before it
        - -116.30 mV

   The readings come from ``make ramp-order`` on commit 7e50fd0 (schematic, 12,530 steps, 93 CPU s). In
   their own transients both orders give the same trip points. In one run the second reading of each order
   followed a divert and was refused, and the trip points sat 4.7 to 8.4 mV further out than in their own
   transients, because the preload had decayed by the time of the old ramps, 24 to 32 ns into the run.

   The trip margin at 3 sigma fell at every corner, the positive comparator's most (strike bench, schematic,
   ``signoff sim ... strike -j 1 --at wire_scale=1.0``, commit 7e50fd0; before, the margins run on f2e80d9
   and, at ff, a run on 852a0cf that gave the same figures):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trip margin before
        - Trip margin now
        - Least seed margin now
        - Steps before
        - Steps now
      * - tt
        - 22.42 mV
        - 18.79 mV
        - 25.66 mV
        - 100,864
        - 103,970
      * - ss
        - 23.40 mV
        - 20.70 mV
        - 25.79 mV
        - 98,499
        - 101,520
      * - ff
        - 22.10 mV
        - 17.15 mV
        - 26.63 mV
        - 102,842
        - 106,000

   The old readings came after the preload had decayed to 0.39 (ff) to 0.70 (ss) of its start, while the new
   ones see 0.94 to 0.97 of it. The pulses are read 5 to 8 ns into the seed run, where 0.77 to 0.93 of the
   preload is left, so the new margin errs about 1 mV small against the pulses' own memory, towards the steady
   state that the row describes. The seed run now ends with the count window of the second strike, and with
   the two ramp runs a seed takes about 310 steps (3 %) more, about 7 CPU seconds a corner at the bench's
   2.4 ms a step. The replay's first window no longer carries the ramps. At ff the replay gave 29.41 mV
   against 28.74 mV before, in 82,292 steps against 89,718, because the first window of seed 1 no longer
   needed its retry at shorter steps (seeds bench, commit 7e50fd0 against 852a0cf, schematic).

Acquisition replay
------------------

The seeds bench replays the loop's own cold starts on the transistor pump, limiter and filter. At each corner
it runs the edge-by-edge model from the moment the loop closes, with vctrl and C1 at the preset and the band
that band search chose, for N = 12, 14, 16 and 18 at -40 C, 125 C and the corner's own temperature. The PFD
runs through the search with the pump off, so when the loop closes it already gives pulses of the sign of the
ring's frequency error at the preset, of any width up to a period. Each cold start therefore opens with a
pulse of that sign at one of 16 widths from 0 to 3.75 ns. It runs until 100 cycles in a row keep every
feedback lag within 20 ps, and fails if it slips a cycle or has not locked in 2,000 reference cycles. The
feedback lag of each cycle is the train, in the form that the strike bench's deck takes as fb_delays.

Band search leaves the ring at the preset within about half a band step of its target, while the measured
bands put it wherever they fall at the corner. At -40 C and 125 C each ratio therefore also starts with the
chosen band's table scaled so that the ring runs half a band step above and below its target at the preset.
The band step is the chosen band's distance to the neighbour that band search counted, 4.1 % to 7.9 % at tt,
ss and ff. A corner runs 384 cold starts, or 448 at tt, where 25 C is a temperature of its own.

Choice of the trains
   Each train is scored for each comparator on its own. The sense voltage follows the pump current through
   Rs with a first-order rise, and dips further for 50 ps at the end of every DN pulse, as the reference edge
   sets UP and the PFD resets. The coupling's memory follows the sense voltage with the time constant of the
   limiter's couplers (50 ns at tt, 72 ns at ss and 32 ns at ff, with the corners' passives). A comparator's
   input is the sense voltage less the memory, and its margin in a train is the least distance of that input
   to its own trip level, which the bench measures at the corner. The rise and the dip are measured at the
   corner on one 1 ns DN pulse of the nominal deck before the trains are scored.

   The three trains of least margin are replayed for each comparator. Each pick takes the least margin among
   the trains left. Margins within 0.5 mV of it count as equal, and the widest pulse and then the longest run
   of one sign decide among them.

   The loop pulls in with little or no overshoot. A train keeps the sign of its first pulse while the
   pulses shrink from the starting width to the lag that the frequency error leaves, and then decays over
   some hundred cycles. Where the first pulses are wide and the frequency error small, the charge they leave
   on the filter carries the frequency past its target, and the train reverses once. A comparator then comes
   nearest either at a wide first pulse of its own sign, before the memory has taken any of it up, or a few
   cycles after a reversal into its own sign, where pulses of 0.15 ns to 0.2 ns already reach the full Ip*Rs
   and the dip, and the memory of the run before still adds to them.

Replay on transistors
   For each chosen train the deck replays the 2 cycles before its comparator's nearest approach and that
   cycle, in a run of its own, after one aligned cycle that resets the PFD. The run ends 0.5 ns after the
   pulse of the nearest cycle. A DC current through Rs, from the operating point to 10 ps, starts the coupling
   at the model's memory at the window's start. Where a window opens on a DN pulse wider than 2.44 ns, the
   feedback edge moves to it as fast as its 1.5 ns high time allows while the pump is still off, and cp_en
   rises 0.15 ns after the reference edge that precedes the window, as the sequencer closes the loop. A window
   whose feedback delays all lie within 2 ps of one already listed, with its memory within 1 nA, is run once
   and stands for both trains. A slow current ramp of each polarity into pump_out, in a transient of its own
   from rest, reads each comparator's trip point at its output, as in the strike bench's seeds.

   The margin is read at the comparator inputs, the pump-side gate less the lim-side gate, and not across
   Rs, so that it holds the memory and the ripple of lim with vctrl. For each seed and comparator it is the
   input at the first trip on the ramp less the greatest input over every window, whichever comparator the
   window was chosen for. Each comparator's figure is the mean less three standard deviations over the strike
   bench's 10 seeds (acquisition_replay_margin_pos_mv and acquisition_replay_margin_neg_mv), and the row
   acquisition_replay_margin takes the worse of the two. The 100 fF couplers lose a few percent to the gates,
   so a margin at the inputs is a little smaller than the same margin across Rs.

Results
   The figures below come from the seeds bench (``signoff sim signoff/rowvane.toml seeds --corner tt -j 1``
   and ss and ff alike) on commit dbc4ff0. The trains are from the model with the corner's measured blocks, and the
   margins are from the schematic. Every cold start locked without a slip.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Rise of the sense voltage, dip at a DN pulse's end
        - 50.9 ps, 13.5 mV
        - 58.8 ps, 7.9 mV
        - 43.7 ps, 17.4 mV
      * - Cold starts
        - 448
        - 384
        - 384
      * - Positive comparator's trains (cycle, model margin)
        - reversal of N = 16 at 25 C from 3.75, 3.50 and 3.25 ns (30, 31, 32, 55.0 to 56.6 mV)
        - first pulse of N = 18 at 125 C and -40 C and N = 16 at 125 C, ring 3.0 % to 3.5 % slow (0, 55.6 mV)
        - first pulse of N = 16 at 125 C, as measured and 3.4 % slow, and N = 14 at 125 C, 2.6 % slow (0,
          64.1 mV)
      * - Negative comparator's trains (cycle, model margin)
        - reversals of N = 12 at 125 C and N = 18 at -40 C from 3.75 ns (40 and 39, 54.4 mV), first pulse of
          N = 18 at 125 C from 1.00 ns, ring 3.5 % fast (0, 55.4 mV)
        - reversals of N = 12 at 125 C from 3.75 and 3.50 ns and N = 18 at -40 C from 3.75 ns (33, 35, 31,
          56.6 to 57.8 mV)
        - reversal of N = 16 at 125 C from 3.75, 3.50 and 3.25 ns (31, 31, 32, 51.8 to 53.0 mV)
      * - Windows run a seed
        - 6
        - 5
        - 4
      * - Positive comparator at 3 sigma, least seed
        - 24.62 mV, 32.00 mV
        - 32.99 mV, 37.78 mV
        - 30.97 mV, 39.26 mV
      * - Negative comparator at 3 sigma, least seed
        - 34.44 mV, 43.74 mV
        - 39.21 mV, 46.80 mV
        - 27.56 mV, 38.12 mV
      * - Trip margin at 3 sigma (row acquisition_replay_margin, at least 15 mV)
        - 24.62 mV
        - 32.99 mV
        - 27.56 mV
      * - Diverts over 10 seeds
        - 0
        - 0
        - 0
      * - Steps of the replay
        - 105,517
        - 82,415
        - 77,701
      * - CPU of the replay, of the whole bench, and of the model's cold starts
        - 406 s, 679 s, 17.5 s
        - 307 s, 522 s, 17.9 s
        - 310 s, 539 s, 10.9 s

   The CPU figures come from runs side by side with others on a shared machine. At ss the positive trains
   of N = 18 at 125 C and N = 16 at 125 C share one window, and at ff all three positive trains do. The nearest
   seed keeps 32.0 mV at tt, so no train that the loop makes came within 15 mV at 3 sigma. The positive
   comparator sets the figure at tt and ss and the negative one at ff.

DN pulse ends on transistors
   The model put the negative comparator's nearest approach at ff 42 cycles into the train, where DN pulses
   of 0.34 ns come with almost no memory left of the UP run, and gave it more margin than the positive
   comparator's 67.5 mV. On transistors it kept 37.2 to 58.8 mV. At the end of each DN pulse, as the
   reference edge sets UP and the PFD resets, the sense voltage overshoots its -54.5 mV plateau to -71.7 mV
   for about 50 ps (seed 2, ff), and the comparator input rises from its rest of -113 mV to -44 mV, 40 mV
   short of its trip point. The model, whose pump current is a step, did not see this. The bench now adds the
   dip that it measures at the corner (One train for both comparators).

One train for both comparators
   The replay first took one train, the one with the least model margin of either comparator, and windows
   around both comparators' nearest approaches in it. At ff the positive comparator chose the train, and the
   negative comparator's figure came from DN pulses that the model ranked well clear of its trip level. The
   model's rise of 0.25 ns was an estimate of Rs against the capacitance on pump_out, and let a DN pulse of
   0.34 ns reach only 74 % of Ip*Rs, while on transistors it reached its plateau. The model also left out the
   dip at each DN pulse's end. Cold starts ran only from the ring as the measured bands left it.

   Each comparator now has its own three trains, scored with the rise and the dip measured at the corner, and
   the cold starts include the band-search residue at the temperature ends. The measured rise is 44 ps to
   59 ps, a fifth of the old estimate, so narrow pulses after a reversal now rank as they behave on
   transistors. At ff the negative comparator's trains are the reversal of N = 16 at 125 C from 3.25 ns to
   3.75 ns, at cycles 31 and 32, where DN pulses of 0.16 ns to 0.17 ns meet the memory of the UP run, and at tt
   the positive comparator's are the reversal of N = 16 at 25 C into UP pulses, at cycles 30 to 32. The
   worse comparator's figure is now 24.62 mV at tt, 32.99 mV at ss and 27.56 mV at ff, against 30.61 mV,
   31.31 mV and 28.74 mV with one train (margins run on f2e80d9) and 29.41 mV at ff once the ramps had
   transients of their own (Trip readings behind a divert).

Window length
   The first replay took the 12 cycles before the nearest approach and 4 after it, cycles 0 to 19 at tt in
   21 deck cycles, which held both comparators' nearest approaches in one run. It took about 12,000 steps
   and 43 to 58 CPU seconds a seed at tt, near 8 CPU minutes a corner, and was stopped after four seeds. The
   model's memory at the window's start now stands in for the cycles before it. Over those four seeds the
   positive comparator's margins were 51.9, 60.3, 52.7 and 39.0 mV in the long window and 51.8, 59.6, 51.8
   and 38.8 mV with 3 cycles before and 2 after (model bench, schematic, tt, the long window on 09cb37f with
   the replay added in the working tree, the short one on 43623ef).

Window lead and tail
   With each comparator's three trains at ff, windows of 3 cycles before the nearest approach and 2 after it,
   each run to the end of the feedback's return, took 208,494 steps. A script outside the benches replayed
   the same trains with other windows, on the replay of dbc4ff0 before its stop times were rounded to a whole
   picosecond, with the window lengths set by the script (schematic, ff). With no cycle after the nearest
   approach and the run ended 0.5 ns after its pulse, the three positive windows fell within 2 ps of each
   other and ran as one, and the replay took 94,144 steps. The positive and negative figures moved from
   30.83 mV and 27.70 mV to 30.97 mV and 27.85 mV, and no seed by more than 0.3 mV. One cycle before the
   nearest approach in place of three lowered the negative comparator's margin of a seed by 0.3 mV to 0.7 mV
   over the seven seeds run, so that was not taken.

   Two cycles before the nearest approach in place of three were compared on the seeds bench at every corner,
   on dbc4ff0 against its benches with LEAD_CYCLES at 3, at ff also before the stop times were rounded
   (schematic). The positive figure moved from 24.75 mV to 24.62 mV at tt, and the negative one from
   27.85 mV to 27.56 mV at ff and from 39.28 mV to 39.21 mV at ss. No other figure moved by more than
   0.01 mV, and no seed by more than 0.3 mV. The steps fell from 132,089 to 105,517 at tt, from 97,804 to
   82,415 at ss and from 94,144 to 77,701 at ff. The replay now runs 2 cycles before the nearest approach and
   ends 0.5 ns after its pulse.

Comparator loads of 32 fins
   The comparators' loads (Npos_diode, Npos_load, Nneg_diode, Nneg_load) were also tried at 32 fins in
   place of 16 (model bench, schematic, commit 4f79fac with the cell changed in the working tree). The worst
   trains and windows were the same. The trip margin at 3 sigma was 30.6 mV at tt, 31.2 mV at ss and 28.7 mV
   at ff, against 32.3, 23.0 and 26.8 mV with 16 fins, with no divert. The cell now has 32 fins.

Replay steps with six trains
   With each comparator's three trains the replay takes 105,517 steps at tt, 82,415 at ss and 77,701 at ff,
   against 78,219, 75,741 and 89,718 with one train (margins run on f2e80d9), 265,633 against 243,678 over the
   three corners. tt runs six windows of its own, where ss and ff share windows between trains, and at ff the
   first window of seed 1 no longer needs its retry at shorter steps. The bound of acquisition_replay_steps is
   now 114,000, 8 % above tt's count. At the CI run's rate of about 3.5 ms a step the replay adds about 80 CPU
   seconds over the corners. The model's cold starts now stop 100 cycles after lock, so they take 11 s to
   18 s a corner for 384 to 448 trains, where 128 trains took 42 s at ff before (seeds bench, 852a0cf).

What was not run
   The replay ran at tt, ss and ff with the wire loads as drawn. It was not run with doubled wire loads, at
   the crossings of the corners or at other supplies. The rise and the dip are measured on the nominal deck,
   while seed 2 at ff dipped 20.4 mV against the nominal 17.4 mV. The sense voltage also dips by about 20 mV
   at the start of each UP pulse (seed 2, ff), which the model's score leaves out. That dip moves the sense
   voltage towards the negative comparator's level and would matter after a long run of UP pulses, whose
   memory adds to it. The replayed windows hold it on transistors, but the trains were not ranked with it.

Wire loads of pump_out, lim, vhold and vctrl
--------------------------------------------

The cells give pump_out, lim, vhold and vctrl 2 fF each, times wire_scale. No block is drawn, so this load was
checked against a floorplan sketch of the pump, limiter and filter built from their netlists. It is an estimate
on paper, and no layout or extraction was made for it.

The sketch rests on these assumptions:

- Every device is drawn in rows 0.27 um high with 4 fins a finger (fin pitch 27 nm), one gate pitch of 54 nm a
  finger for each 20 nm of gate length, and two gate pitches of diffusion break, and routing doubles that area.
- Large capacitors are MOS capacitors of about 5 fF/um2. The four 100 fF comparator couplers float, so they
  are metal capacitors of about 2 fF/um2. The limiter's resistors take about 50 um2 in all.
- A local wire carries 0.15 fF/um (0.1 to 0.2 fF/um), and a net's length is the half perimeter of the box
  around its pins.
- The pump and the limiter sit side by side with their switch rows facing each other. C2 and Rzero sit at the
  corner of the filter nearest the limiter, and the ring's vctrl converter is placed beside them.

The capacitors set the size of every block:

+------------+---------+-------+-------------------+----------------------------------+-----------------+
| Block      | Devices | Fins  | Device area (um2) | Capacitors                       | Size (um)       |
+============+=========+=======+===================+==================================+=================+
| chargepump | 49      | 2,478 | 48                | 4.4 pF (servo, levels, gates)    | about 30 x 30   |
+------------+---------+-------+-------------------+----------------------------------+-----------------+
| limiter    | 69      | 3,400 | 66                | C_hold 2 pF, couplers 4 x 100 fF | about 27 x 27   |
+------------+---------+-------+-------------------+----------------------------------+-----------------+
| filter     | 6       | 10    | 1                 | C1 56 pF, C2 1.2 pF, Ctap 0.2 pF | about 106 x 106 |
+------------+---------+-------+-------------------+----------------------------------+-----------------+

The four nets then come out as follows:

+----------+------------------------------------------------------------------------+-------------+------------------+
| Net      | Pins                                                                   | Length (um) | Wire load (fF)   |
+==========+========================================================================+=============+==================+
| pump_out | two 64-fin out switches, Rs, two couplers                              | about 12    | 1.8 (1.2 to 2.4) |
+----------+------------------------------------------------------------------------+-------------+------------------+
| lim      | Rs, four 24-fin switches, two couplers                                 | about 10    | 1.5 (1.0 to 2.0) |
+----------+------------------------------------------------------------------------+-------------+------------------+
| vhold    | two 64-fin hold switches and the servo gate in the pump, two divert    | about 30    | 4.5 (3.0 to 6.0) |
|          | switches and four buffer devices, C_hold                               |             |                  |
+----------+------------------------------------------------------------------------+-------------+------------------+
| vctrl    | two pass switches and two 64-fin buffer gates, C2 and Rzero, the       | about 40    | 6 (4 to 8)       |
|          | preset gates, the ring's 640-fin converter gate                        |             |                  |
+----------+------------------------------------------------------------------------+-------------+------------------+

For pump_out and lim, 2 fF matches the sketch, and wire_scale 2 (4 fF) covers about twice the sketched length
at 0.15 fF/um. These are the nets that a strike charges before the comparators trip, so they are the ones whose
load moves the trip delay and the charge that passes the limiter.

For vhold and vctrl, 2 fF is short of the sketch, and wire_scale 2 about meets vhold's estimate but not the upper
end of vctrl's. Both nodes are held by large capacitors (C_hold 2 pF, C2 1.2 pF), so a few femtofarads more is
0.2 % to 0.5 % of their load. The loop figures that move in the margins report's doubled-load runs, such as the
bandwidth at ff, move with every net of the ring as well, so they do not single out these two. Route vctrl away
from the ring phases, because coupling into it matters far more than its load to ground.

Two loads that layout would add are not covered by wire_scale 2:

- The bottom plates of the four comparator couplers. A metal capacitor puts a few percent of its value on its
  lower plate (an assumed 2 % to 5 %, so 2 fF to 5 fF a coupler), which lands on pump_out and lim and is as
  large as their whole wire load. The ideal capacitors in the cells carry none. Place the lower plates on the
  comparator side to keep them off pump_out and lim.
- Local nets that cross the limiter. divert reaches ten gates and drains, divert_b six and nref seven, spread
  over most of the block, so their wires are several microns long, not the 1 um that 0.15 fF stands for. divert
  drives the switch gates, so its load moves the trip delay directly.

Duty-cycle corrector
--------------------

Windup from a stopped clock
   With a static clock at the operating point the integrator's amplifier ran to its rail, and the duty was
   still 32 % 200 ns after the clock started (ss, 3.0 GHz, 65 % input). The amplifier slewed back across a
   2 pF Miller capacitor on about 10 uA. The capacitor is now 0.7 pF, and recovery takes 90 ns.

Ringing of the duty loop
   With 0.7 pF and 12 kOhm the duty overshot 33 % of a step at tt and 4.5 GHz, because the Miller resistor sat
   below 1/gm of the second stage and left a right-half-plane zero near crossover. 14 kOhm brings the
   overshoot to 13 %.

Corrector bench time
   The nominal 4.5 GHz runs start from the 3.0 GHz end state of the same input duty, with vc and the Miller
   node moved toward half supply to two thirds of their distance from it, because the adjuster's correction
   is a delay and scales with the period. That start lies within about 1 % duty of the end, against about
   15 % from dcc_en rising, so these runs settle for 24 ns in place of 45 ns. Every run saves only the
   vectors that it writes. At tt the schematic bench took 277,524 steps on 8915fe7 and 266,044 on ffa1619,
   with every printed figure unchanged. Run side by side with `signoff sim` at tt on one machine, the bench
   of 8915fe7 took 672.3 CPU seconds and that of ffa1619 took 613.6 (the CI run on 8915fe7 took 689.5
   under full load). The seed runs keep their 24 ns and 10 ns, because several seeds at ss still run on
   once with them, and the step size is already at 50 a period.

Duty still moving with doubled wire loads
   With every wire load doubled the corrector bench stopped at ss and ff on 26aa748, because the spine duty of
   one case still moved by more than the bench's 0.05 % between its last three 3 ns windows after one
   continuation. At ss it was seed 1 at 4.5 GHz and 35 % input (50.478, 50.412 and 50.392 %), and at ff seed 4 at
   3.0 GHz and 35 % input (49.291, 49.181 and 49.203 %). Both failures were reproduced on 09cb37f, and the
   waveforms of vc, the Miller node, pair_out and the spine were read over the whole run. The two failures have
   different causes, and neither is a limit cycle of the loop.

   At ff the loop had settled. vc reached 0.438 V within 6 ns, and its mean then stayed within 0.3 mV from window
   to window. The duty of single periods moved between 49.05 % and 49.55 % in a sawtooth that repeated about
   every seven periods, and even ck_in, which is driven from an ideal pulse, showed periods from 332.9 to
   333.8 ps. The spine edges were placed by the integration, not by the circuit. The continuation deck of that
   case gave the windows below when it was run again with other settings (the bench's own duty measure).

   =================================  ======  ===========================  ======
   Steps a period, method, options    Steps   Last three windows (%)       Spread
   =================================  ======  ===========================  ======
   50, trap (the failed run)          6,208   49.291, 49.181, 49.203       0.110
   50, trap, trtol=5                  6,361   49.200, 49.213, 49.212       0.014
   50, trap, trtol=3                  6,543   49.336 in all three          0
   50, trap, reltol=1e-4              7,731   49.285 in all three          0
   100, trap                          11,096  49.234 in all three          0
   200, trap, trtol=1, reltol=1e-4    21,887  49.253 in all three          0
   =================================  ======  ===========================  ======

   The bench then ran trap with trtol=3. It cost 5 % more steps in that run, and its duty lay 0.08 % above the
   run at 200 steps a period, where the defaults wandered from 0.07 % below it to 0.04 % above. The bench now
   steps on a fixed grid instead (Hunting of the duty loop on the step pattern).

   At ss the loop is slow, and every run at 4.5 GHz and 35 % input began with a kick. A run ends one source edge
   before the long low phase of ck_in ends, and with doubled wire loads at ss the spine had not fallen yet
   (0.627 V at the end of the run). The next run's operating point held only the six slow nodes of the loop, so
   it put the spine low. The filter node fell by 10 mV in the first period, pair_out and the Miller node fell by
   about 6 mV, and the duty rose from 50.44 % to 50.67 % and took about 15 ns to come back, so the continuation
   ended while still falling. Without a kick the loop approaches its end slowly, with one small overshoot and no
   ringing. At 3.0 GHz, seed 1 moved the duty from 46.95 % to 50.40 % in about 35 ns, with an overshoot of 0.17 %
   and a tail of about 6 ns, near the 9.8 ns of Rmiller and Cmiller. That tail is why some seeds at ss need a
   continuation at both wire loads.

   Every run now starts from all 19 nodes of the corrector and the spine at the end of the run before it, so a
   continuation or a start guided by an earlier run begins without a kick. A continuation settles for half as
   long as the run it continues, because it starts within about 0.1 % duty of its end. In the doubled-wire run at
   ss, each of the 11 continuations moved by at most 0.016 % from its first window to its last. The circuit, the
   0.05 % bound, the windows and the bench's rows are unchanged.

   The six runs below are ``signoff sim`` of the corrector bench on 9f1074c, one at a time, and the bench is the
   same on 0f225cb. The figures come from the schematic, and duty_min and duty_max are in percent. The steps on
   26aa748 come from the margins report (Margins with doubled wire loads, corrector bench), where the
   doubled-wire runs at ss and ff gave no figures.

   ======  ==========  ========  ========  =======  =============  =====  ==============
   Corner  Wire loads  duty_min  duty_max  Steps    Continuations  CPU s  Steps, 26aa748
   ======  ==========  ========  ========  =======  =============  =====  ==============
   tt      single      49.153    50.464    271,807  0              402.1  277,524
   tt      doubled     stopped   stopped   none     1              none   277,524
   ss      single      49.151    50.486    291,106  6              413.6  326,575
   ss      doubled     49.160    50.463    310,392  11             476.5  stopped
   ff      single      49.206    50.507    284,425  1              445.0  279,517
   ff      doubled     49.219    50.517    279,681  0              410.6  stopped
   ======  ==========  ========  ========  =======  =============  =====  ==============

Hunting of the duty loop on the step pattern
   The run at tt with doubled wire loads on 9f1074c stopped on the nominal case at 3.0 GHz and 65 % input
   (49.906, 49.995 and 49.973 % after its continuation). Two other integrations of the whole bench stopped on the
   nominal case at 3.0 GHz and 35 % input, trap with trtol=1 at 40 steps a period on 83f0401 (49.984, 50.068 and
   50.104 %) and gear at 50 steps a period on 80f309e (49.929, 49.914 and 50.099 %). Under gear the spine high
   time stayed at 167.5 ps for about six periods and dipped to 165.3 ps in a cycle of about 11 periods (270 MHz),
   and pair_out followed with 3.45 mV peak to peak. Single wire loads on the adjuster's stage, starve and driver
   nodes stopped that cycle, and single loads on the amplifier and filter did not.

   The cycle is an artefact of the step control, not a mode of the loop. The continuation deck of the failed case
   was run again alone with other steps and options. The spread is that of the bench's last three 3 ns windows,
   and vc is its mean over the last 9 ns.

   ==================================  ======  ========================  ================  =======  ======
   Steps a period, method, options     Steps   Last three windows (%)    Spine high (ps)   vc (mV)  Spread
   ==================================  ======  ========================  ================  =======  ======
   50, trap, trtol=3 (the failed run)  6,243   49.906, 49.995, 49.973    164.48 to 167.64  266.73   0.089
   200, trap                           20,148  49.958 in all three       166.52 to 166.53  269.00   0
   400, trap                           39,148  49.959 in all three       166.53            268.98   0
   200, gear                           20,148  49.955 in all three       166.52            269.06   0
   100, trap, trtol=3                  10,648  49.951 in all three       166.50            269.07   0
   70, trap, trtol=3                   7,703   49.960, 49.961, 49.961    166.53 to 166.54  269.19   0.001
   50, trap, trtol=3, chgtol=1e-16     10,495  49.969, 49.973, 49.951    166.31 to 166.69  268.82   0.022
   50, trap, trtol=3, xmu=0.4          6,028   50.048 in all three       166.83            267.96   0
   50, trap, trtol=1000                5,804   49.886 in all three       166.29            267.10   0
   ==================================  ======  ========================  ================  =======  ======

   At 200 and 400 steps a period, under trap and under gear, every spine high time of the last 12 ns is the same
   within 0.01 ps and the duty within 0.004 %. A mode of the loop would have kept its amplitude and frequency as
   the step shrank. The 2.95 mV that pair_out still moves in those runs repeats in every clock period.

   With vc held by an ideal source at its mean, the deck at 50 steps a period gave the same spine high time in
   every period, so the cycle needs the loop. Holding vc at other values showed why. The runs below are 12 ns
   long, and the duty is that of the last 3 ns.

   =======  =====================  ========================  =============
   vc (mV)  50, trap, trtol=3 (%)  50, trap, trtol=1000 (%)  200, trap (%)
   =======  =====================  ========================  =============
   266.5    49.778                 49.687                    49.280
   267.0    49.883                 49.793
   267.5    50.334                 49.898
   268.0    50.097                 50.010                    49.638
   268.5    50.206                 50.119
   269.0    50.318                 50.233
   269.5    50.437                 50.350                    49.996
   =======  =====================  ========================  =============

   Under the truncation-error control the step pattern changes with vc. These runs took 2,277 steps below 267.5 mV
   and 2,312 from it, and the duty jumps by 0.45 % at 267.5 mV and falls back by 0.24 % at 268.0 mV. The failed case
   needed a duty between 49.88 % and 50.33 %, which no vc gave, so its integrator hunted across the jump at a rate
   set by its own gain. Doubling the adjuster's wire loads most likely only moved such a jump to where this case
   settles, and gear and trtol=1 put other jumps under other cases. With trtol=1000 every step is 1/50 of a period
   apart from the source breakpoints, every vc takes 2,205 steps, and the duty is a straight line of 0.22 % per mV.
   ck_in, whose periods ran from 333.05 to 333.62 ps in the failed run, holds 333.33 ps in every period on the fixed
   step. The xmu=0.4 damping settled this deck but left the 35 % deck of 80f309e hunting (50.076, 49.926 and
   50.169 %). Finer steps or a lower chgtol cost 23 % to 71 % more steps, which the bound of 330,000 steps a corner
   does not allow at ss.

   The held-vc duty on the fixed step lies 0.35 % to 0.41 % above that at 200 steps. The loop removes that error of
   the adjuster, because its average sees the same simulated spine. What is left is the error of the spine edges
   themselves. The fixed step reads 49.886 % on this deck and 49.896 % on the 35 % deck, 0.07 % and 0.08 % below the
   runs at 200 steps (49.958 % and 49.973 %). Up to 0.05 % of that comes from reading crossings by linear
   interpolation between points 1/50 of a period apart (the run at 200 steps read 49.907 % from every fourth point).
   The trtol=3 of 0f225cb read 0.08 % above the finest run at ff, so the error is no larger than before, and it is
   small against the rows (48 % to 52 %).

   The bench now runs trap with trtol=1000 at 50 steps a period. The circuit, the 0.05 % bound, the windows and
   the rows are unchanged. The runs below are ``signoff sim`` of the corrector bench on 0052f44, one at a time.
   The figures come from the schematic, and duty_min and duty_max are in percent.

   ======  ==========  ========  ========  =======  =============  =====  ==============
   Corner  Wire loads  duty_min  duty_max  Steps    Continuations  CPU s  Steps, 9f1074c
   ======  ==========  ========  ========  =======  =============  =====  ==============
   tt      single      49.146    50.447    266,044  0              395.1  271,807
   tt      doubled     49.142    50.474    266,044  0              356.5  stopped
   ss      single      49.150    50.486    291,106  6              378.5  291,106
   ss      doubled     49.157    50.466    310,365  11             416.1  310,392
   ff      single      49.160    50.447    266,044  0              354.9  284,425
   ff      doubled     49.152    50.454    266,044  0              379.7  279,681
   ======  ==========  ========  ========  =======  =============  =====  ==============

   Every run met its rows. At tt and ff every run took 266,044 steps, fewer than with trtol=3, and needed no
   continuation. The runs at ss took about the same steps as on 9f1074c and gave the same figures within 0.003 %.
   They still need their continuations, because the loop is slow at ss (Duty still moving with doubled wire
   loads).

Whole loop
----------

Operating point of the whole deck
   The operating point of the whole transistor loop found no solution, because the flip-flops of the PFD and
   the divider hold state. The lock bench first runs the digital blocks alone with the divider clock held and
   the PFD pulsed into its idle state, and gives their end levels to the whole deck as initial conditions. Every
   deck skips gmin stepping, which never converged with flip-flops in the deck, and goes to source stepping.
   At ff the front end's operating point still failed in both gmin and source stepping, and the limiter's
   toggle latch could come out half way. The BSIM-CMG devices have no Newton limiting. The lock bench now sweeps
   vdd up from zero in 1 mV steps over the front end, uses the top of that sweep as a nodeset, and takes the
   limiter's latch levels from it.

Ring started at rest
   The ring's fixed-leg bias settles through a low-pass of several microseconds, so a ring enabled in the deck
   would start late and slowly. The whole deck holds ring_en high from the start and clamps the three phases
   with initial conditions to start it at once.

Time step too small in the settling run
   The settling run stopped on a time step too small after a few hundred nanoseconds at steps of 10 ps, and
   within the first nanosecond at 20 ps or more or at ff. ngspice's default charge tolerance of 10 fC is larger
   than the whole charge of a front-end node, so the step control never looked at those nodes, and the
   trapezoidal rule rang on the PFD's reset nodes. The settling run sets a charge tolerance of 0.1 fC,
   integrates with gear and keeps steps of 10 ps at most.

Limiter latch started half way
   The operating point left the limiter's toggle flip-flop at its metastable point, about 0.35 V on every
   node, and the transient then failed as the latch resolved. The latch levels now come from the top of the
   front end's vdd sweep.

Behavioural feedback edge
   The behavioural oscillator's output, a hyperbolic tangent of its phase, switched the PFD within one time
   step and the run failed there. The oscillator model now ends in a two-inverter buffer of transistors, as
   the divider does.

Transistor ring faster than its fit
   The transistor run drifted by 1 ps to 1.6 ps a reference cycle, because the ring sped up by about 60 ppm
   every 10 ns. Its operating point is found with the ring held still, and once the ring runs, the gate current
   of the fixed legs changes and the bias low-passes (2.6 us on both vbp and vbn) move by
   up to 0.7 mV. The lock bench now finds their running level first, with short runs that each move the start
   level by the time constant times the drift, and starts every ring deck there. The ring then holds its
   frequency within 10 ppm over 60 ns. Its check point is also taken on the whole ring path with the divider.
   The ring bench still starts from the held-still operating point, so its band frequencies can read about
   0.3 % low (11.7 MHz at 4.5 GHz at tt), which is small beside the margins of the range rows.

Bias start that never converged
   Once vbn had its own 2.6 us low-pass, the lock bench stopped at tt because the bias low-passes still drifted
   after five runs. The moves it predicts for a 2.6 us node scatter by 20 uV to 30 uV from run to run, which is
   as large as the 20 uV tolerance it waited for. The tolerance is now 50 uV. A start that far off moves by
   about 2.5 uV over the 128 ns transistor run.

Ring frequency shifted with the time step
   The ring's frequency moved by about 0.1 % between steps of 2 ps and 5 ps, which is as much as the whole
   phase budget over 30 reference cycles. Every ring deck of the lock bench, the tuning fit among them, runs
   with the same 4 ps step as the transistor run.

Sign check with nothing to check
   With the offset-free pump the loop settled to under 1 ps, and the transistor run's first ten cycles carried
   no phase error above the 1 ps threshold of the sign check, so the check passed without looking at a cycle.
   The transistor run now starts beyond the settled phase, and the row lock_sign_checked requires at least
   eight checked cycles. The start was 10 ps beyond it while the settling run lasted 1 us, and is 5 ps beyond
   it since the settling run was shortened to 752 ns, which leaves about 10 ps of its slow tail at tt and ss.

Lock bench set the length of CI
   A lock bench at tt took 1,442 CPU seconds: about 150 s of ring, bias and front-end runs, 619 s for the
   settling run (121,261 steps over 1 us), 32 s for the first-feedback run and 664 s for the transistor run
   (33,051 steps over 32 reference cycles). The settling run's phase error fell from -593 ps to -47 ps in
   82 ns and overshot to +51 ps at 160 ns, and then decayed with a time constant near 380 ns at tt and longer
   at ss (27 ps at 400 ns, 11 ps at 720 ns, 5.4 ps at 960 ns at tt). The tail is the closed-loop pole near
   the filter zero (R C1 is 475 ns at tt), which returns the charge that the step left on C1, and it, not the
   fast response, sets how long the run must be. Its length
   now follows the transistor run's residual, which is about the tail 40 ns after the handover plus what is
   left of the kick. The settling run lasts 188 reference cycles (752 ns), the transistor run stops at the
   30 reference edges that the rows need (ten checked, twenty judged), and the kick is 5 ps. The residual is
   then 11.1 ps at tt, 11.5 ps at ss and 3.3 ps at ff, and the bench takes 159,585 steps at tt against
   182,638 before.

Longer steps in the settling run
   Four steps in five of the settling run are quiet steps at its 10 ps maximum, so a longer maximum step was
   tried on a 40 ns piece of the tt deck (5,016 steps at 10 ps). At 20, 25 and 50 ps the run stopped on a
   time step too small, at the first or the third feedback edge. With reltol 3e-4 it stopped at the first
   falling feedback edge at 50 ps and within the first 0.3 ns at 25 ps. Each time the step fell to about 1e-22 s, as when Newton fails at every step size after a
   diverged solve, which the BSIM-CMG devices without Newton limiting allow. Tighter control ran, but spent
   more steps at the edges than it saved between them: reltol 1e-4 took 4,507 steps at 50 ps and 4,281 at
   100 ps, and backward Euler (maxord 1) took 6,298 and 6,080. reltol 1e-4 with trtol 70, which restores
   the step control's tolerance, stopped again. KLU took 3 % less CPU time than the default solver. The
   settling decks of the CI run on commit 8915fe7, rerun alone at a 15 ps maximum, ran the whole 752 ns at
   tt, ss, ff and tt with doubled wires in a quarter fewer steps, within 1.2 ps of the 10 ps track, but the
   lock bench at tt then stopped in divider_delay, because the delays from the behavioural divider's cycles
   to the feedback edges spread by 2.36 ps, past the 2 ps it accepts (1.31 ps at 10 ps). At 12.5 ps the four
   decks took 77,432, 73,606, 82,018 and 78,160 steps (91,564, 87,288, 95,825 and 92,158 at 10 ps), the
   spreads were 1.78, 1.61, 1.34 and 1.76 ps, the mean delays moved by 0.06 ps at most and the phase track
   by 0.8 ps at most. The settling run then stepped at 12.5 ps at most, with gear, until the guard nodes of
   the next entry.

Guard nodes in the settling run
   At its 12.5 ps cap the settling run took about 412 steps a reference cycle at tt, of which about 320 were
   quiet steps at the cap between edges, where only the filter and the behavioural phase move. A larger cap
   alone could not be used. On the tt settling deck of the CI run on commit f235fbd, a 100 ps cap stopped on a
   time step too small at 0.9 ns, where one step reached the first feedback edge, a 50 ps cap stopped at the
   same edge, and a 25 ps cap stopped at 0.15 ns. The operating point leaves the limiter's count latch at its
   metastable level (about 0.34 V), and with steps above 20 ps the latch rang from step to step as it resolved
   instead of settling within 100 ps.

   The run now steps at up to 100 ps and holds the step short only near the edges, with guard nodes that load
   nothing. Each guard node is driven by a behavioural voltage source and has 1 aF to ground. It ripples by up
   to 1e4 V within a window and stays flat outside it. The step control follows the ripple's charge with steps
   of a few picoseconds inside the window and lets the step grow again after it. The oscillator's guards open
   on the divider's phase, at 80 ps from about 100 ps before each whole and half cycle to 40 ps after it, and
   at 160 ps from about 300 ps before. The reference guard opens on time, at 80 ps from 40 ps before each
   reference edge to 120 ps after it, and over the first 200 ps of the run. Each guard has three nodes whose
   ripples are a third of a period apart, so one of them is always steep.

   Other guards failed first on the settling decks of the CI run on commit f235fbd, each rerun alone outside
   the bench:

   - One node with ripples at 100 ps and 161.8 ps within about 200 ps of each feedback edge ran the tt deck in
     39,758 steps, but stopped the ss deck at 59 ns and the ff deck at 21 ns, where steps of 37 ps and 54 ps
     still reached a feedback edge. With a ripple at 100 ps alone it had stopped the tt deck at 21 ns, because
     each 100 ps step met the ripple at the same point, and a ripple at 170 ps let a 15 ps step through in the
     first 50 ps, where the run stopped.
   - One node with a second, slower ripple (250 ps and 404.5 ps) that opens 400 ps ahead ran the ss deck, but
     stopped the ff deck at 19 ns, 61 ns and 65 ns with faster ripples of 130 ps, 100 ps and 70 ps near the
     edge. Each stop came on steps of 11 ps to 15 ps within 40 ps of a feedback edge, because the step grows
     wherever the third derivative of the node's ripple passes through zero.

   The guards now in the bench ran the same ss and ff decks in 42,249 and 49,675 steps, with delay spreads of
   0.45 ps and 0.40 ps (1.58 ps and 1.31 ps at the 12.5 ps cap).

   The lock bench with the guards (``signoff sim`` on commit 2c3ea3a, ss and ff with ``--at wire_scale=1.0``,
   their own value) gave the figures below, against those of the CI run on commit f235fbd. Every figure comes
   from the schematic front end with the behavioural oscillator and divider, apart from residual_ps,
   count_errors, wrong_sign_cycles, sign_checked_cycles and power_mw, which come from the whole schematic. The
   CPU seconds of the CI run were taken with eight benches running side by side, and those of commit 2c3ea3a
   with two of this bench beside the runs of other work.

   =========================  =================  =================  =================  =================
   Figure, f235fbd / 2c3ea3a  tt                 ss                 ff                 tt, doubled wires
   =========================  =================  =================  =================  =================
   Settling run steps         77,486 / 45,604    73,633 / 42,283    81,990 / 49,634    78,139 / 46,191
   settle_cpu_s               248.0 / 161.3      214.1 / 152.6      267.2 / 183.5      247.1 / 166.7
   Bench steps                138,758 / 106,876  131,783 / 100,433  140,367 / 108,011  139,462 / 107,514
   Bench cpu_s                629.5 / 507.8      582.7 / 482.1      650.2 / 544.1      606.7 / 513.6
   step_ps                    592.8 / 591.7      590.2 / 589.2      595.2 / 594.4      594.5 / 593.2
   settle_residual_ps         12.39 / 12.20      11.43 / 11.51      8.02 / 7.98        13.09 / 13.11
   model_error_pct            2.60 / 2.54        1.79 / 1.71        2.78 / 2.75        2.72 / 2.72
   residual_ps                10.06 / 10.03      9.36 / 9.23        6.63 / 6.61        10.67 / 10.66
   power_mw                   1.028 / 1.028      0.804 / 0.804      1.393 / 1.393      1.047 / 1.047
   =========================  =================  =================  =================  =================

   kvco_ghz_per_v did not move, and every run had no count error, no wrong sign and ten checked cycles. The
   tolerances held were 2 ps on step_ps, 0.5 ps on settle_residual_ps and residual_ps, 0.5 points on
   model_error_pct and 0.5 % on power_mw. step_ps moved most, by 0.8 ps to 1.3 ps, as the first feedback edge
   now comes from steps of a few picoseconds. Only the lock bench was run. The other benches do not use the
   settling run, and CI was not run on commit 2c3ea3a. Over the four runs the settling runs took 183,712 steps
   against 311,248 (59 %) and 664 CPU seconds against 976, and the lock bench 2,048 CPU seconds against 2,469.

CI over its 60 minutes
   The CI run on commit 8915fe7 took 70 min 27 s. signoff starts the runs in the order of the limit rows, so
   the four lock runs started 18 to 28 minutes in, after the strike, jitter and corrector runs, and the fault
   check then ran the model and acquisition benches twice in a row. Every bench ahead of the lock runs was made
   cheaper without a change in what it measures (see each bench's entry), and the settling run steps at
   12.5 ps. The CI run on commit d49dbc6 took 49 min 15 s, and its benches used 15,095 CPU seconds against
   19,751. The CI run on commit eef7113, with the jitter bench's failed operating points cut short, took
   46 min 43 s and 13,455 CPU seconds.

Model bench
-----------

Model bench set its share of CI
   The model bench took 362.2 CPU seconds at tt (``signoff sim`` on commit c3522ce), 270 s of them in 72 short
   ring runs that ran on average 28 % past the last edge they timed. The ring and divider runs now halt at that
   edge with ngspice stop conditions, and every ring run but the first at a temperature starts Newton from the
   first one's operating point instead of source stepping. The divider run settles for two clock periods instead
   of 16, as its delays repeat from the second clock edge on, takes its buffer delay over one whole divider cycle,
   and steps at one fiftieth of the clock period instead of one fortieth. The PFD's four pairs of edges come 1 ns
   apart instead of a reference period. The bench then took 253.1 CPU seconds (``signoff sim`` at tt on commit
   67ed74a, run beside the one on c3522ce), with 43,867 steps against 56,959. The bands did not change, the worst
   bandwidths moved by 0.0002 MHz, and the bandwidth at a single ratio moved by up to 0.04 % at tt and 0.15 % at
   ss, because a Newton start from another operating point leaves the ring's bias nodes up to 40 uV away and moves
   its frequency by up to 1.4e-4. The finer step moved the divider's delays by 0.075 ps and 0.058 ps.

Bandwidth at the worst mismatch seed
   The band rows took the ring over ten mismatch seeds, but the bandwidth and peaking rows took the nominal ring
   only. A seed moves the loop's gain in two ways. Its offsets change the ring's gain at a given vctrl, and its
   frequency shift moves the lock along the tuning curve, or into the next band where band search chooses
   another one. The model bench now measures both at the ring bench's seeds, with the same offsets on the ring
   and bias cells, for the ratio and temperature of the nominal loop's least bandwidth, greatest bandwidth and
   greatest peaking (``benches/seed_gain.py``).

   In each of these cases the nominal ring and every seed run twice on the tuning path. The first run sits at
   the nominal lock. A seed's frequency there over the nominal one scales the mid-window frequency of every band,
   because most of the shift comes from the bias copy that all bands share, and band search is replayed on those
   frequencies. If the search keeps the band, the second run is placed so that the two points straddle the
   seed's predicted lock at least 20 mV apart. If it takes another band, that band is run nominal at the window
   ends and the seed is run twice around the lock that those points predict. The seed's gain is the slope
   between its two points, and its ratio is taken against the nominal ring's slope found the same way. The
   nominal slope differed from the model's own gain at the lock by up to 1.4 % (3.108 against 3.153 GHz/V at
   tt, N = 14 at 125 C), because the two points can centre up to 10 mV to one side of the lock, where the gain
   is not the same. A ratio against the model's gain would have carried that error.

   The model then runs every ratio and temperature with the chosen band's table scaled about the lock by the
   highest and by the lowest ratio, so that the lock stays where it was. The model takes the pump, limiter and
   filter at mid-window, so the gain at the lock is all that the seed changes there. A case that sets a nominal
   extreme takes the highest and lowest ratio of its own seeds, and every other case takes those of all the
   measured cases. Peaking is taken at both ratios. In this loop it rose at the lowest ratio and fell at the
   highest, but a third-order loop can peak more at either end.

   The first form applied the highest and lowest ratio of all measured cases to every case, and gave 6.017 MHz
   at ss (N = 14 at -40 C) against 6 MHz (model bench on commit 73e1d5c). That ratio, +7.43 %, came from seed 6
   at N = 14 and 125 C, which moved from band 8 to band 9 and locked 46 mV lower, where the curve is steeper.
   At N = 14 and -40 C the nominal lock sits 15 mV below mid-window, so a fast seed moves it into the band below,
   and the ten seeds raised the gain there by 3.79 % at most. Each measured case now keeps its own seeds.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Cases measured (least bandwidth and peaking, greatest bandwidth)
        - N = 14 at 125 C, N = 12 at -40 C
        - N = 14 at 125 C, N = 14 at -40 C
        - N = 16 at 125 C, N = 12 at -40 C
      * - Highest gain ratio against the nominal ring
        - +9.41 % (seed 10, N = 14 at 125 C, band 6 to 7)
        - +7.43 % (seed 6, N = 14 at 125 C, band 8 to 9)
        - +11.53 % (seed 8, N = 12 at -40 C, band 3 to 4)
      * - Lowest gain ratio
        - -11.49 % (seed 5, N = 12 at -40 C, band 4 to 3)
        - -12.11 % (seed 5, N = 14 at -40 C, band 9 to 8)
        - -4.42 % (seed 5, N = 12 at -40 C, band kept)
      * - Seed runs that moved band
        - 6 of 20
        - 4 of 20
        - 5 of 20
      * - Bandwidth at the seeds' gains (bandwidth_seed_low and bandwidth_seed_high, 3 to 6 MHz)
        - 4.150 MHz (N = 12, 125 C) to 5.670 MHz (N = 14, -40 C)
        - 4.319 MHz (N = 18, 125 C) to 5.805 MHz (N = 14, -40 C)
        - 4.595 MHz (N = 16, -40 C) to 5.603 MHz (N = 12, -40 C)
      * - Greatest peaking (peaking_seed, at most 1.5 dB)
        - 0.732 dB (N = 12, 125 C)
        - 0.555 dB (N = 18, 125 C)
        - 0.939 dB (N = 16, -40 C)
      * - Nominal bandwidth and peaking, for comparison
        - 4.521 to 5.242 MHz, 0.690 dB
        - 4.742 to 5.583 MHz, 0.522 dB
        - 4.758 to 4.989 MHz, 0.915 dB
      * - Steps and CPU seconds of the seed runs (seed_gain_steps, at most 32,000)
        - 29,020 and 96.9 s
        - 25,104 and 88.9 s
        - 26,285 and 89.0 s
      * - Run
        - b53f800
        - e7adcc3
        - b53f800

   Every figure comes from ``signoff sim`` of the model bench. Bandwidth and peaking are model figures on gains
   measured on the schematic. The bench code is the same on e7adcc3 and b53f800, which only set the step bound
   (40,000 on e7adcc3). The seed runs are counted in their own figure, seed_steps, so model_steps is unchanged,
   and their CPU time is added to the bench's cpu_s, which came to 258.3, 218.0 and 216.1 s. There were 55, 52
   and 52 seed runs of about 500 steps each, 1.6 s to 1.8 s of CPU time a run with the machine's other cores
   busy. Most of the largest ratios came from seeds that moved band, but seed 4 also raised the gain by 7.47 %
   at tt and 10.78 % at ff on its nominal band. The seeds were not run with doubled wire loads or at the
   crossings.

Worst seed met at ss only under the per-case rule
   With the filter of 9.5 kOhm and 50 pF, bandwidth_seed_high was met at ss only because each measured case kept
   its own seeds (5.805 MHz against 6.017 MHz under the first form). The per-case rule assumes that a large gain
   ratio stays with the case in which it was measured. The largest ratios come from seeds that move the lock
   into another band or onto a steeper part of the curve, and any case whose lock lies near a band edge can do
   the same. The three rows now take the first form again, with every case at the highest and at the lowest
   ratio of all measured cases, and the filter was changed so that the loop meets them (Filter, Bandwidth high
   in its window).

   The per-case figures are still printed, as bw_seed_case_min_mhz, bw_seed_case_max_mhz and
   peaking_seed_case_max_db with their ratio and temperature, and gate nothing. The model runs once for each case
   and gain that either rule asks for. Against one rule this adds the two runs of the measured cases at their own
   gains, 26 runs in place of 24 at tt and 18 in place of 16 at ss and ff, which costs about 0.8 CPU seconds a
   corner (seed_model_cpu_s of 10.2, 7.2 and 7.3 s on commit ec1e1e3).

Seed and replay runs in a bench of their own
   The worst-seed ring runs and the acquisition replay made the model bench the costliest of the short benches,
   with 996 CPU seconds over tt, ss and ff in the CI run on f235fbd against 280 s before them. The fault
   filter_resistor_doubled reruns the model bench at every corner, so it took 936 s, and the faults' wall time
   followed its ss and ff runs one after the other (661 of 664 s). Both sets of runs now form the seeds bench
   (``python3 -m benches.loop seeds``), which measures the blocks, searches the bands and runs the nominal model
   as the model bench does, and then runs the seeds and the replay. The model bench keeps the nominal loop and the
   strikes. At tt on the benches of commit 3bb13a1 (``signoff sim``, both benches side by side), the model bench
   took 87.4 CPU seconds and the seeds bench 328.4 s, against 335.6 s for the model bench in the CI run, and every
   figure of both benches equals that run's to the last printed digit. Over the three corners the seeds bench
   adds about 80 s a corner of block runs, and a rerun of the model bench costs about 250 s a corner less.

Jitter bench
------------

Edge noise held at a rail
   The edge-noise decks hold a block's switching node with a slow integrator, so that the output sits at half
   the supply. With a linear drive the reference buffer's operating point settled with its input several volts
   below ground, where the input gates conducted the integrator's whole current, and for inverting blocks the
   drive ran to the rail that kept the output there. The drive is now a tanh of the integrator's state, which
   stays between the rails, the integrator's sign follows the block's inversion, and a deck whose output is
   not within 1 mV of half the supply is refused.

Dynamic nodes without a DC level
   With ref held at its threshold the PFD's up_arm node disarms as ref rises, so no level of ref put up at half
   the supply, and the divider's retime_q has no pull-up while ck_div is high. The PFD and divider decks now hold
   the node that drives the output inverter (up_b, retime_q) with the block idle. The devices that switch that
   node in an edge are then off, so their noise is left out of the estimate.

Edge decks without an operating point
   With the whole PFD as its load, the reference buffer's deck found no operating point at ss, because ref at
   half the supply leaves the PFD's flops undecided, and with the pump and bias as its load the PFD's deck
   found none at ff. Each edge deck now loads its block with copies of the next stage's input devices. The
   flops of the PFD and the divider still left some operating points singular with 1 TOhm node shunts (the
   divider at tt, both at ff), so the bench tries 1 GOhm and then 100 MOhm. At ff with 1 GOhm the PFD settled
   with its DN latch half way and gave 57 mV rms at up against 3.2 mV when idle, so its deck parks dn low
   through 10 kOhm, as the lock bench's front end does, and gives the idle levels as nodesets.

Integrated jitter over the limit
   The first jitter estimate was 7.16 ps rms at tt (N = 14), 8.83 ps at ss (N = 12) and 5.90 ps at ff
   (N = 14) against 5 ps (jitter bench, model, commits 2fc299b and f35bcf9). The ring's tuning converter gave
   6.27, 7.99 and 4.62 ps of it, the bias 2.41, 1.94 and 3.10 ps and the ring's own thermal noise 2.01, 2.67
   and 1.59 ps. The tuning share was the thermal noise of the replica's divider (see Window divider noise),
   whose two resistors made about 90 % of the shared nets' frequency noise at 5 MHz at tt. The bias share lies
   below 300 kHz and came from the 1.2 MOhm resistors of the vbn and vbp low-passes, which made about 75 % and
   10 % of that noise at 100 kHz (see Bias filter resistor noise). With the divider at 7 kOhm over 3 kOhm and
   the low-passes at 4.4 pF the estimate is 3.42 ps at tt, 4.19 ps at ss and 3.04 ps at ff (jitter bench,
   model, signoff sim on commit e5fc82a), and the row is met.

CPU time of the bench
   The bench ran ahead of the lock runs and took 645 CPU seconds and 109,579 steps at tt. Its model runs phase
   steps only, which never bring the pump's pulses across Rs near the limiter's trip levels, so it now runs
   without the limiter and the limiter's six runs are left out. Each ratio starts its bias low-passes from the
   levels of the ratio before, in 8 ns settling runs in place of 12 ns, and the held .noise decks start from the
   held operating point through nodesets. The bench then took 541 CPU seconds and 95,233 steps at tt
   (signoff sim on commit 9ee5226, run beside the unchanged bench, which took the 645 s). The printed figures
   moved by 0.0002 ps at most, but single sources of other ratios moved by up to 1.7 %, because the kick
   phases and the time step of the sensitivity runs follow the settling run's period. At ss and ff the bench
   took 93,288 and 93,705 steps and estimated 4.19 ps (N = 18) and 3.04 ps (N = 12) from the model (signoff
   sim on the same commit), so its rows are met there. The ISF transients keep their 24 kicks two cycles
   apart, because leaving out the last 0.14 cycle after each kick moved the ISF's rms by 1.8 % and its DC
   value by 2 % at N = 14 (refit of the kicked transient of the CI run on commit 8915fe7 at tt).

Failed operating points counted nowhere
   The divider's edge noise deck finds no operating point with 1 TOhm or 1 GOhm node shunts at tt, and ngspice
   then tried a transient operating point that took 62 s and 128 s before it failed too. Those runs were
   left out of cpu_s. Every ngspice run, failed ones included, is now counted, and only the last shunt of an
   edge deck is allowed the transient operating point. At tt the bench then took 399.7 CPU seconds against
   585.5 with the failed runs counted, and at ff 422.4 against 469.9, with every figure unchanged
   (signoff sim at tt and ff on commit 412eda7).

Logic layout
------------

Hold at the fast corner
   With the slow corner alone, which is how the platform runs by default, repair left the worst hold slack at
   the fast corner at -5.4 ps, while the slow corner had 17.6 ps (flow.py on commit 92a3997's flow with CORNERS
   set to slow, outside signoff). The failing path was the removal check of rst_n at a window counter flop,
   whose 0 ns minimum input delay meets the clock tree's latency, and the hold buffers sized at the slow corner
   were 11 ps each at the fast one. Repair now runs at both corners with a 20 ps hold margin, and the worst hold
   slack is 64 ps at slow and 20 ps at fast (flow bench in the CI run on commit 2d616b2). The same slip is kept
   as the fault flow_fast_corner_dropped.

The flow otherwise ran to the end on its first settings. In the CI run on 2d616b2 detailed routing took 4
iterations to reach no violation, from 201 after the first, and held 243 of the flow bench's 445 CPU seconds.
Global and detailed routing each spend about 37 s on pin access. A core at 30 % utilisation and a placement
density of 0.45 cut the bench to 364 CPU seconds for a third more core area (flow.py on commit 92a3997's flow,
outside signoff), which was not taken.

Mismatch seeds
--------------

The ring, strike, acquisition and corrector benches run 10 fixed mismatch seeds. For each seed
``benches/mismatch.py`` writes delvtrand on every device of the bench's listed cells into a copy of the netlist,
which the seed's decks include. The offset is a standard normal draw, fixed by the seed and the device's name
(cell.device), times 15 mV over the square root of the device's fins (nfin times nf times m).

sigma_one_fin_mv is read back from the decks that ran, not taken from the module's constant. After its seed
runs, the bench reads each seed's decks from disk with every included file in place of its ``.include`` line.
Each device of a listed cell gives its own sigma at one fin, the written delvtrand over the device's draw times
the square root of its fins, and the figure is the least of these over every device and seed deck. The bench
stops with an error when a seed has no deck, when a listed cell is missing, defined twice or without devices,
when a device carries no delvtrand or a value that is not a number, when a device gives a sigma that is not
positive, or when the sigmas spread by more than 1e-4 of the least. The offsets are written with seven
significant digits, so the sigmas of a sound deck agree within about 1e-6.

Before its own runs, each bench checks that the model applies a written offset. It takes one device's card from
its netlist and runs two operating points at the corner: the device alone with gate and drain at half the
supply and source and bulk on its own rail, first without delvtrand and then with +15 mV written. A positive
delvtrand lowers the threshold's magnitude in the kit's BSIM-CMG (the model's vth output moved by 15.0 mV toward
zero on nmos_lvt and pmos_lvt at tt), so the drain current must grow by exp(15 mV times gm/Id) within 0.5 %, or
the bench fails. gm/Id is the mean of the two operating points, because ln(Id) is the integral of gm/Id over
the shift. With ±15 mV on the three check devices at tt, ss and ff, each at -40 and 125 C, the mean came within
0.06 % of the model, while gm/Id at the nominal point alone was up to 2.0 % out (ngspice on the kit's model
cards outside signoff). The weak-inversion factor exp(-dV/(n Ut)) was not used, because the devices run in
moderate inversion at half the supply, with gm/Id of 6 to 21 per volt, and the model gives no n. A model that
ignored delvtrand gives a ratio of 1 against 1.09 to 1.35 expected. An offset of half the size misses by 4 % or
more, and one of twice the size or of the other sign by 9 % or more.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cells offset
     - Seed decks read back
     - Device of the offset check
   * - ring
     - ring, bias
     - ``seed01_*.sp`` to ``seed10_*.sp`` (both end bands)
     - ring.nfixed_p1, pmos_slvt, 47 fins
   * - strike
     - chargepump, limiter, pfd, bias
     - ``seed1/seed1.sp`` to ``seed10/seed10.sp``
     - limiter.npos_pump, nmos_slvt, 48 fins
   * - acquisition
     - chargepump, limiter, pfd, bias
     - ``acquisition1/acquisition1.sp`` to ``acquisition10/acquisition10.sp``
     - limiter.npos_pump, nmos_slvt, 48 fins
   * - dcc
     - dcc, bias
     - ``seed01_*.sp`` to ``seed10_*.sp`` (both frequencies and duties)
     - dcc.nin_average, pmos_lvt, 96 fins

Each bench prints the check as offset_ratio_expected and offset_ratio_measured, which carry no row. The two
operating points add no time steps, so the steps rows are unchanged.

The runs below were made with ``signoff sim`` at tt, one bench at a time (``-j 1``). The ring runs are on commit
1f3ca22 and the others on commit 1c23d75, which adds to it only the check that the offset deck that ran carries
+15 mV. Every figure comes from the schematic. sigma_one_fin_mv read 15 mV in every run. The steps of the strike
bench at wire_scale 2, the acquisition bench and the corrector bench equal those given under Run time of the
strike and acquisition benches and Corrector bench time, and the other figures lie within the ranges of the
results table (Rowvane, Results). The two operating points took 0.02 to 0.03 CPU seconds of ngspice in each run,
which cpu_s includes. The read-back took 0.09 to 0.18 s of Python CPU a run (strike 0.09 s, corrector 0.16 s, ring
0.18 s), which cpu_s does not count. The benches were not run at ss and ff.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Devices read back
     - offset_ratio_expected
     - offset_ratio_measured
     - steps
     - cpu_s
   * - ring
     - tt, -40 C
     - 1,620 in 20 decks
     - 1.19140
     - 1.19119
     - 21,785
     - 145.7
   * - ring
     - tt, 125 C
     - 1,620 in 20 decks
     - 1.10798
     - 1.10794
     - 21,695
     - 106.7
   * - strike
     - tt
     - 1,640 in 10 decks
     - 1.12486
     - 1.12471
     - 100,885
     - 402.1
   * - strike
     - tt, wire_scale 2
     - 1,640 in 10 decks
     - 1.12486
     - 1.12471
     - 101,190
     - 442.7
   * - acquisition
     - tt
     - 1,640 in 10 decks
     - 1.12486
     - 1.12471
     - 38,498
     - 134.0
   * - dcc
     - tt
     - 1,680 in 40 decks
     - 1.22086
     - 1.22066
     - 266,044
     - 440.5

Read-back sigma a few parts in ten million below its limit
   A first read-back of the ring and bias netlists written for seeds 1 and 2 (outside a bench) gave
   14.999993 mV against duty_sigma's 15 mV, because each written offset is rounded to seven digits and the
   least of 324 sigmas fell on one rounded down. The figure is now rounded to six digits, one fewer than the
   offsets carry, and reads 15 mV.

Crossings
---------

The locked corners pair slow devices with heat, low supply and high passives, and fast devices with cold, high
supply and low passives. The crossings below take other ends of the same ranges, so that a block that works only
when its process, temperature and passives move together is found. You can run every block's shortest bench at
each crossing with ``make crossings``, outside CI. It runs the crossings bench (``benches/crossings.py``) and
then the ring, acquisition, strike and model benches under ``signoff sim`` with the crossing's conditions. Each
run is a target of its own, so ``make -j 8 crossings`` runs eight at a time. Every run goes to the end, and the
target fails at the end if any bench failed or missed a figure, naming its log. The strike bench runs with single
wire loads only, so its doubled-wire row is judged there at single loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_scale and cap_scale
     - signoff sim conditions
   * - ss_cold
     - ss
     - 0.665 V
     - -40 C
     - 1.2
     - ``--corner ss --at temp=-40``
   * - ff_hot_low
     - ff
     - 0.665 V
     - 125 C
     - 0.8
     - ``--corner ff --at temp=125 --at vdd=0.665``
   * - ss_passives_low
     - ss
     - 0.665 V
     - 125 C
     - 0.8
     - ``--corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8``
   * - ff_passives_high
     - ff
     - 0.735 V
     - -40 C
     - 1.2
     - ``--corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2``

The crossings bench measures the pump, PFD, divider, limiter and filter with the same methods of
``benches/blocks.py`` that the model bench uses, and adds four short checks of its own. The divider is driven at
5.4 GHz with N = 18 and must give exactly 18 clock periods between feedback edges. The bias is started from a
supply that ramps from zero in 1 us, and each output must be within 1 % of its operating point 2 us after the
ramp ends. The reference buffer drives the PFD from a 250 MHz clock with 20 ps edges through 1 kOhm, and its
10 % to 90 % edges are timed. vctrl is read with vc_preset asserted. Where the plan gives a value without a
tolerance, the bench holds the figure to the tolerance that the Needs column states. The rows of the ring,
acquisition, strike and model benches are judged by signoff itself.

Every run below was made on commit 0ff32b2 with ``make -j 7 crossings``, each run under ``signoff sim`` on one
core. The cells are those of the final design of this list's runs, with the 32-fin comparator loads, the
two-bit divert count and the ring bench's 6.75 ps step cap. CPU seconds are those each bench printed. The
figures of the locked corners are in the README and in the report Margins with doubled wire loads.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50 12 14

   * - Crossing
     - Bench
     - Figures
     - Rows
     - CPU s
   * - ss_cold
     - crossings
     - vctrl at preset 0.5000 vdd, Ip 7.618 and 7.619 uA, mismatch +0.51 %, Ip R 86.9 mV, reset pulse 61.9 ps,
       divider exactly 18 periods, trip levels +104.3 and -109.6 mV (56.8 mV beyond Ip Rs), one divert each
       polarity, hold 2.31 ns, +2.77 and -1.95 fC, bias 7.913 uA settled, reference edges 8.8 and 7.4 ps
     - every figure met
     - 78.6
   * - ss_cold
     - ring
     - 2.088 to 5.812 GHz, overlap 73.6 %, band 0 at most 2.469 GHz and band 15 at least 5.107 GHz over 10
       seeds, 22,701 steps
     - all met
     - 92.9
   * - ss_cold
     - acquisition
     - 0 diverts over 10 seeds
     - all met
     - 123.9
   * - ss_cold
     - strike
     - ratio 1.28 %, 1 divert, 0 false and 0 missed trips, trip margin 19.3 mV, 0 count errors
     - all met
     - 342.2
   * - ss_cold
     - model
     - bandwidth 4.32 to 5.10 MHz, peaking 0.56 dB, at the worst seed 3.93 to 5.31 MHz and 0.59 dB, replay
       margin 27.7 mV with 0 diverts, no slip or pulse error after a strike
     - all met
     - 466.3
   * - ff_hot_low
     - crossings
     - vctrl at preset 0.5000 vdd, Ip 12.418 and 12.419 uA, mismatch +2.00 %, Ip R 94.4 mV, reset pulse 55.4 ps,
       divider exactly 18 periods, trip levels +102.7 and -119.9 mV (54.9 mV beyond Ip Rs), one divert each
       polarity, hold 2.21 ns, +3.12 and -2.86 fC, bias 11.917 uA settled, reference edges 8.0 and 6.7 ps
     - every figure met
     - 67.5
   * - ff_hot_low
     - ring
     - 2.241 to 7.307 GHz, overlap 56.4 %, band 0 at most 2.591 GHz and band 15 at least 6.562 GHz over 10
       seeds, 22,247 steps
     - all met
     - 82.3
   * - ff_hot_low
     - acquisition
     - 0 diverts over 10 seeds
     - all met
     - 116.5
   * - ff_hot_low
     - strike
     - ratio 1.54 %, 1 divert, 0 false and 0 missed trips, trip margin 15.5 mV, 0 count errors
     - all met
     - 349.8
   * - ff_hot_low
     - model
     - bandwidth 4.92 to 5.53 MHz, peaking 0.89 dB, at the worst seed 4.24 to 5.999 MHz and 1.00 dB, replay
       margin 39.6 mV with 0 diverts, settling 4 ns after a strike
     - all met
     - 435.2
   * - ss_passives_low
     - crossings
     - vctrl at preset 0.5000 vdd, Ip 12.189 and 12.190 uA, mismatch -2.01 %, Ip R 92.6 mV, reset pulse 63.0 ps,
       divider exactly 18 periods, trip levels +106.1 and -115.2 mV (58.3 mV beyond Ip Rs), one divert each
       polarity, hold 1.59 ns, +4.10 and -3.98 fC, bias 11.895 uA settled, reference edges 11.6 and 9.3 ps
     - every figure met
     - 61.9
   * - ss_passives_low
     - ring
     - 2.477 to 6.591 GHz, overlap 68.6 %, band 0 at most 2.875 GHz and band 15 at least 6.006 GHz over 10
       seeds, 21,708 steps
     - all met
     - 77.6
   * - ss_passives_low
     - acquisition
     - 0 diverts over 10 seeds
     - all met
     - 121.5
   * - ss_passives_low
     - strike
     - ratio 2.06 %, 1 divert, 0 false and 0 missed trips, trip margin 27.9 mV, 0 count errors
     - all met
     - 355.7
   * - ss_passives_low
     - model
     - bandwidth 4.24 to 5.32 MHz, peaking 1.00 dB, at the worst seed 3.84 to 6.52 MHz and 1.07 dB, replay
       margin 18.8 mV with 0 diverts, settling 5.5 ns after a strike
     - bandwidth_seed_high missed, the rest met
     - 440.9
   * - ff_passives_high
     - crossings
     - vctrl at preset 0.5000 vdd, Ip 8.493 and 8.496 uA, mismatch +0.48 %, Ip R 96.8 mV, reset pulse 58.3 ps,
       divider exactly 18 periods, trip levels +111.4 and -122.0 mV (58.8 mV beyond Ip Rs), one divert each
       polarity, hold 3.43 ns, +2.28 and -1.20 fC, bias 8.756 uA settled, reference edges 5.9 and 5.1 ps
     - every figure met
     - 87.3
   * - ff_passives_high
     - ring
     - 1.693 to 6.296 GHz, overlap 62.0 %, band 0 at most 2.060 GHz and band 15 at least 5.416 GHz over 10
       seeds, 24,744 steps
     - all met
     - 120.0
   * - ff_passives_high
     - acquisition
     - 0 diverts over 10 seeds
     - all met
     - 140.1
   * - ff_passives_high
     - strike
     - ratio 1.06 %, 1 divert, 0 false and 0 missed trips, trip margin 18.4 mV, 0 count errors
     - all met
     - 359.2
   * - ff_passives_high
     - model
     - bandwidth 4.81 to 5.43 MHz, peaking 0.52 dB, at the worst seed 4.12 to 6.19 MHz and 0.57 dB, replay
       margin 26.0 mV with 0 diverts, no slip or pulse error after a strike
     - bandwidth_seed_high missed, the rest met
     - 480.3

Every block worked at every crossing, and every run went to the end. The trip margin is met at both slow
crossings now that the comparator loads have 32 fins, and the ring bench runs at ff with passives 1.2 since its
step cap. One row was missed: bandwidth_seed_high, the loop's bandwidth at the ring's worst mismatch seed, at
both crossings with passives at the opposite end from the devices. The nominal loop stays within 4.24 to
5.53 MHz at every crossing. The entries below give each failure. The seeds bench met that row at all four
crossings once the filter was changed, as the first entry gives.

Bandwidth at the worst mismatch seed at the passive crossings
   At ss with passives 0.8 the worst seed raised the loop's bandwidth to 6.52 MHz against the nominal 5.32 MHz,
   and at ff with passives 1.2 to 6.19 MHz against 5.43 MHz (row bandwidth_seed_high, at most 6 MHz, model
   bench on commit 0ff32b2). At ff with 125 C and 0.665 V it gave 5.999 MHz. The nominal loop sits between
   4.24 and 5.58 MHz at every corner and crossing, above the middle of the 3 to 6 MHz window, and a seed that
   moves the ring to a steeper part of its band, or to another band, raises the greatest bandwidth by up to 23 %. A loop
   gain about a tenth lower (a smaller pump current or filter resistor) would centre the nominal loop at about
   4.1 to 5.0 MHz and keep every seed within the window. That change moves the pump, the filter, the jitter and
   every loop figure.

   The filter is now 8.45 kOhm and 56.2 pF (Filter, Bandwidth high in its window), and the rows take every case
   at the highest and lowest gain ratio of all measured cases (Model bench, Worst seed met at ss only under the
   per-case rule). The seeds bench then met every row at all four crossings. The table gives the figures of the
   rows beside those of each case at its own seeds and those of the nominal loop. Every figure comes from the
   model, with the ring's gains at the seeds measured on the schematic, in ``signoff sim`` of the seeds bench on
   commit ec1e1e3, one run at a time on one core beside other work.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Worst seed, every case at the extremes of all cases
        - Worst seed, each case at its own seeds
        - Nominal loop
        - Gain ratios of the seeds
        - CPU s
      * - ss_cold
        - 3.231 to 4.791 MHz, 0.655 dB
        - 3.393 to 4.610 MHz, 0.633 dB
        - 3.730 to 4.421 MHz, 0.593 dB
        - -12.11 % to +7.43 %
        - 489
      * - ff_hot_low
        - 3.661 to 5.274 MHz, 1.091 dB
        - 3.734 to 5.215 MHz, 1.075 dB
        - 4.305 to 4.824 MHz, 0.964 dB
        - -15.11 % to +8.92 %
        - 555
      * - ss_passives_low
        - 3.177 to 5.670 MHz, 1.220 dB
        - 3.398 to 5.657 MHz, 1.157 dB
        - 3.737 to 4.648 MHz, 1.074 dB
        - -15.64 % to +20.88 %
        - 472
      * - ff_passives_high
        - 3.400 to 5.423 MHz, 0.632 dB
        - 3.556 to 5.423 MHz, 0.613 dB
        - 4.164 to 4.720 MHz, 0.551 dB
        - -16.57 % to +13.33 %
        - 496

   The first filter tried, 8.2 kOhm and 58 pF, met the rows at the same crossings too, at 3.082 to 5.471 MHz
   (ss_passives_low), 3.274 to 5.228 MHz (ff_passives_high), 3.112 to 4.613 MHz (ss_cold) and 3.548 to
   5.092 MHz (ff_hot_low) under the same rule (seeds bench on commit 2bb5ba0). Its lowest figure lay 0.08 MHz
   above the limit against 0.53 MHz below the upper one, which is why R was raised.

   The acquisition replay was met at every crossing with both filters, with no divert. Its margin at 3 sigma
   at ss_passives_low was 17.1 mV with 8.45 kOhm and 15.0 mV with 8.2 kOhm, against 18.8 mV with 9.5 kOhm
   (seeds bench on commit 852a0cf, which gave 3.84 to 6.52 MHz there under the per-case rule). The worst
   cold-start train (N = 18 at 125 C, widest pulse 3.68 ns) and its model margin did not move, nor did the
   replay windows with 8.45 kOhm (cycles 0 to 3 and 10 to 15, the second one cycle later with 8.2 kOhm), and
   the least single seed kept 39.7 mV to 39.9 mV in all three runs. The 3-sigma figure fell because seed 8's positive margin rose from 58.9 mV to
   70.6 mV (74.2 mV with 8.2 kOhm) while the other seeds moved by a few mV, which widened the spread of the
   ten. Why seed 8 moves that far has not been traced.

Trip margin at the slow crossings
   The loads of both comparators (the PMOS mirror of the positive one and the NMOS mirror of the negative one)
   have 32 fins. At ss the comparator's tail sits at 0.07 V to 0.2 V, and its output moves by only 2 mV to
   3 mV for each mV across Rs, so the threshold mismatch of the loads moves the trip point far. With twice the
   fins their threshold sigma falls by the square root of two, and strike_trip_margin is met at every locked
   corner and at all four crossings.

   The trip margins below are mean less 3 sigma over the ten seeds, for the worse comparator, with the least
   single-seed margin beside them. They come from the strike bench (schematic) on commit c2b5446, at single
   wire loads unless stated. The 16-fin figures come from the strike bench on commit 352b207 at the crossings
   and from the CI run on d49dbc6 at tt, ss and ff.

   .. list-table::
      :header-rows: 1

      * - Corner or crossing
        - Trip margin, 32 fins
        - Worse comparator
        - Least seed
        - Trip margin, 16 fins
        - CPU seconds
      * - tt
        - 22.2 mV, 24.9 mV with doubled wire loads
        - positive
        - 28.9 mV
        - 23.2 to 25.9 mV over tt, ss and ff
        - 358 and 399
      * - ss
        - 23.3 mV, 25.5 mV with doubled wire loads
        - positive
        - 28.4 mV
        - as above
        - 353 and 342
      * - ff
        - 22.1 mV, 24.8 mV with doubled wire loads
        - positive
        - 31.0 mV
        - as above
        - 391 and 366
      * - ss_cold
        - 19.3 mV
        - positive (negative 20.1 mV)
        - 27.0 mV
        - 13.3 mV
        - 296
      * - ff_hot_low
        - 15.6 mV
        - positive
        - 29.3 mV
        - 29.0 mV
        - 438
      * - ss_passives_low
        - 27.9 mV
        - positive
        - 32.8 mV
        - 14.0 mV
        - 434
      * - ff_passives_high
        - 18.4 mV
        - positive
        - 27.3 mV
        - 18.6 mV
        - 463

   Every other row of the strike bench was met in each of these runs, with no false or missed trip, one divert for
   each strike and strike ratios of 1.05 % to 2.05 %. The wider loads add capacitance on the mirrors, so the
   longest trip delay at ss grew from 27.0 ps to 28.7 ps, and from 28.6 ps to 30.8 ps with doubled wire loads,
   against the plan's 40 ps (16-fin figures from the report Margins with doubled wire loads). The acquisition
   bench gave no divert over its ten seeds at tt, ss and ff (156, 174 and 135 CPU seconds). The model bench met
   its rows at tt, ss and ff, with bandwidths of 4.52 to 5.58 MHz, peaking of 0.92 dB at most, and no slip, pulse
   error or settling time after a strike (163, 121 and 133 CPU seconds). The lock bench at tt gave a residual of
   10.03 ps over its last 20 transistor cycles, 2.59 % between the model and the settling run, 1.03 mW and no
   count or sign error (855 CPU seconds), and 10.66 ps, 2.77 % and 1.05 mW with doubled wire loads (905 CPU
   seconds). The two lock runs were made one after the other, each with one wire load given. All of these ran on
   commit c2b5446 under ``signoff sim`` on one core, one run at a time. The ring and corrector benches do not
   contain the limiter and were not run again. The ramp and jitter benches and the acquisition and model benches
   at the crossings were not run with the wider loads.

   The wider loads cost most at ff, 125 C and 0.665 V, where the margin fell from 29.0 mV to 15.6 mV, 0.6 mV
   above the limit. Seeds 2 and 4 give the positive comparator's widest and narrowest margins at every corner
   and crossing above, but the seeds' spread there is 10.0 mV against 4.8 mV to 6.7 mV elsewhere, so the same
   offsets move the trip point 1.5 to 2 times as far at this crossing (seed 2 at 64.7 mV and seed 4 at 29.3 mV,
   against a mean of 45.7 mV). Without seed 2 the margin would be 19.8 mV, and without seed 4 21.4 mV. The
   cause has not been traced.

   On the 16-fin loads of commit 352b207 the row was missed at ss and -40 C (negative comparator, 13.3 mV) and at
   ss with passives 0.8 (positive comparator, 14.0 mV). No seed came near a false trip there (least seed
   margins of 23.3 mV and 36.0 mV), so the miss came from the spread over the seeds. At ss with passives 0.8
   seed 2 set the sigma, because its positive comparator tripped at 139 mV across Rs against about 100 mV at
   the other seeds. On that seed's deck alone the 32-fin loads brought its margin from 82.6 mV to 51.9 mV, and
   the strike bench on commit 721e1db, which held the same loads, gave 19.4 mV and 27.8 mV at the two slow
   crossings.

Ring bench stopped at ff, -40 C and passives 1.2
   The ring bench stopped on a time step too small in the run of band 4 at the window bottom on commit 352b207,
   and of band 1 on commit 74be1bd. The log names ring_en_b only because it is the first node of the deck:
   ngspice reports the first node that fails its convergence test, and with ring_en_b held by a source the same
   run named ring_en, and a deck with the corrector placed first named ib_dcc. The ring is not at fault.

   The bench took 50 steps a period of the fastest frequency it expected, 1.15 times the band below. At this
   crossing that gave 8.0 ps to 10.3 ps in bands 1 to 6 at the window bottom, which run at 1.77 GHz to 2.28 GHz,
   and 9.6 ps in the seed runs of band 0. In the failed run of band 1 the step control took the step below its
   bound at only 7 of 176 points after the start, never below 6.1 ps, and the step sat at its bound of 10.3 ps
   through the edges of the ring buffer and the corrector, which switch in a few ps. At ff and -40 C a Newton
   step across those edges can fail at such a step, and ngspice then retries a step an eighth as long from the
   failed iterate, which the BSIM-CMG devices take as their starting point. Every retry failed, down to
   1e-23 s. Started from the last accepted point instead, the same time point converged with a step of 1.28 ps
   and of 5 ps, and the run reached its stop time (ngspice's shared library, outside the bench).

   The stops follow the step. Over decks of every band at both window ends, 3.8 ns long, runs stopped in 4, 16, 18
   and 22 of 32 at 8, 9, 10 and 11 ps at this crossing, and in 7, 23 and 18 of 32 at 8, 9 and 10 ps at ff and
   -40 C. None stopped at 6.25 ps and 7 ps at this crossing, none at 7 ps at ff and -40 C, and none of the 32
   decks at the window bottom and middle at 6.75 ps and 7.25 ps there. At tt and -40 C 4 of 32 stopped at 10 ps,
   and at ss and -40 C none up to 10 ps. With the corrector replaced by a capacitor the decks at this crossing
   first stopped at 10 ps, so the corrector's lightly loaded stages bring the failures down to 8 ps. The shunts
   are not the cause: at 10 pS and 100 pS the deck of band 1 still stopped at other steps.

   Every step of the ring bench is now 6.75 ps at most, close to the corrector bench's own 6.7 ps at 3.0 GHz.
   The cap costs steps in the slow bands, so it could not be 6.25 ps: the bench then met every row at this
   crossing but took 25,718 steps against ring_steps' 25,000. With the cap the bench ran to the end at this
   crossing and met every row (``signoff sim`` at ff, -40 C, passives 1.2, commit ac3388f, 116 CPU seconds):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Measured
        - Row
      * - Lowest band at the window bottom
        - 1.693 GHz
        - at most 3.0 GHz
      * - Highest band at the window top
        - 6.296 GHz
        - at least 4.5 GHz
      * - Least overlap of adjacent bands
        - 62.0 %
        - at least 20 %
      * - Band 0 at mid-window, worst of the nominal run and 10 seeds
        - 2.060 GHz (nominal 1.978 GHz)
        - at most 3.0 GHz
      * - Band 15 at mid-window, worst of the nominal run and 10 seeds
        - 5.416 GHz (nominal 5.554 GHz)
        - at least 4.5 GHz
      * - Least tuning either side of a band centre
        - 13.8 %
        - none (plan: 11 %)
      * - Accepted steps
        - 24,744
        - at most 25,000

   The bench with the cap also met every row at tt, ss and ff at both temperature ends and at the other three
   crossings (``signoff sim`` on commit ac3388f). The most steps at one temperature were 22,283 at tt, 22,701 at
   ss, 22,357 at ff, 22,701 at ss and -40 C, 22,247 at ff, 125 C and 0.665 V, and 21,708 at ss with passives 0.8,
   and the bench printed 275, 239, 180, 115, 100 and 106 CPU seconds. At tt the capped runs moved band 0 at
   mid-window by 0.5 MHz at most and left every other frequency as it was. The ramp bench sizes its ring runs by
   the same rule, and 4, 3 and 2 of them took the cap at tt, ss and ff. It met its rows there with 46,251, 41,754
   and 43,559 steps against ramp_steps' 63,000, and vctrl came within 102.3, 113.2 and 127.4 mV of a window end
   (``signoff sim`` on commit ac3388f, 271, 258 and 307 CPU seconds). The model bench was not run, because no cell
   changed and its ring decks keep their fixed 4 ps steps.

Model bench stopped at ss with passives 0.8
   At -40 C the operating point of the ring deck for band 1 at 0.466 V (the window top) failed after source
   stepping, with a singular matrix at the band capacitor of phase 3, and the model bench stopped there. The same
   deck ran with 10 GOhm shunts in place of 1 TOhm and gave 3.42 GHz. It also ran with the operating point
   skipped, but the ring had not settled in that run. Once every ring deck of the loop benches was shunted with
   10 pS (see Operating point of the model bench's ring decks), the model bench ran at this crossing and met its
   rows: bandwidth 4.24 to 5.33 MHz, peaking 1.00 dB at most, no slip or pulse error after a strike, settling in
   6.5 ns (``signoff sim`` at ss, 125 C, passives 0.8, commit 74be1bd).

Ring tuning at ss with passives 0.8
   The narrowest band tunes 10.9 % either side of its centre across the window at 125 C, against the plan's 11 %.
   No row holds tuning. The bands lie about 6.7 % apart at the window bottom, so band search leaves the target
   within about 3.3 % of a band centre, and with the plan's 4 % of drift that stays inside 10.9 %.

Limiter hold with the passives
   The divert latch's hold follows the passives against the devices. It is 1.58 ns at ss with passives 0.8 and
   3.43 ns at ff with passives 1.2, against 2 ns in the plan and 2.20 ns to 2.30 ns at the other crossings and
   at tt. In both cases one strike still gave one divert, and the charge left on the filter stayed below 5 fC.
   The short hold leaves the largest charge of the crossings (4.91 fC), and the long one keeps the loop open for
   most of a reference period.

Reference buffer deck stopped on a time step too small
   The first deck of the reference buffer carried the pump behind the PFD, and stopped at ff, -40 C and passives
   1.2 on the pump's held output. Without the pump it stopped at four of the seven corners, at the start of the
   last falling edge or at the last time point, with 1 ps steps and a print step of 2 ps or 1 ps. The pump loads
   only the PFD's outputs, so the deck leaves it out, and the steps are 0.9 ps, which ran at all seven corners.
   Against 0.9 ps, 2 ps steps moved the edges by 0.35 ps at most.

Bench structure
---------------

The benches and the loop model are two Python packages, ``benches`` and ``model``, and every script runs as a
module from the project's root, for example ``python3 -m benches.loop lock --corner tt``. The root is then on
the import path, so no script adds a folder to it. The imports form layers, and a module imports only from its
own layer and the layers above it, without a circle.

.. list-table::
   :header-rows: 1

   * - Layer
     - Modules
     - Contents
   * - Model
     - ``model.pll``, ``model.analysis``, ``model.loopfilter``
     - the edge-by-edge model, its step and strike analysis, and the linear loop
   * - Runs and waveforms
     - ``spice``, ``wave``, ``mismatch``
     - ngspice runs and tables, SPICE numbers, edge crossings and the mismatch seeds
   * - Core
     - ``core``
     - the placed blocks and ties of a deck, its assembly and initial levels, the ``Loop`` runs (band search,
       tuning sweep, bias settling, settling run, transistor run), the corner files and ``BenchError``
   * - Block benches
     - ``blocks``, ``noise``, ``strike``
     - the pump, PFD, divider, limiter, filter and ring measurements that set the model's parameters
   * - Modes
     - ``lock_mode``, ``model_mode``, ``jitter_mode``, ``ramp_mode``, ``replay``, ``seed_gain``, ``ring_noise``
     - the lock, model, seeds, jitter and ramp benches and the runs they share, built from the core and the
       block benches (the model and seeds benches both live in ``model_mode``)
   * - Entry
     - ``loop``
     - argument parsing and the choice of mode

The entry is imported by no module, and no mode imports another inside a function. The jitter bench takes its
block measurements and band search from the model bench, without the limiter, so both measure the blocks in
one way. The transistor benches of single blocks (``ring``, ``strike``, ``dcc``) and the logic and flow benches
stand beside the modes with their own entries. The core takes the copy of the divider's input stage from the
ring bench, which imports nothing of the loop benches.

The ring's bias low-passes are settled by one method of the core for the lock bench and the ring's noise bench.
The lock bench carries the computed levels from run to run, and the noise bench starts each run from the levels
that the previous run's deck held, which its ``.ic`` line rounds to 1 uV. Keep each bench's way, because the two
give different ``.ic`` lines in the last digit and so different decks.

The cocotb runner hands the simulator its own import path, and cocotb adds the test folder to it, so the logic
and ramp benches name their cases as ``benches.logic_cases`` and ``benches.ramp_cases``, which import the model
as ``model.pll``.
