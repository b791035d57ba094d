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
   fastest frequency it expects, so its steps stay at 6.3 ps or less. Against 80 steps a period this moved the
   band frequencies by 0.04 % to 0.06 % (tt at 25 C and ss at 125 C, both end bands at both window ends).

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
   less three standard deviations over the seeds, for the worse comparator.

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
| filter     | 6       | 10    | 1                 | C1 50 pF, C2 1.2 pF, Ctap 0.2 pF | about 100 x 100 |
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
   by 0.8 ps at most. The settling run now steps at 12.5 ps at most, with gear.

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

Every run below was made on the cells of commit 352b207, which are those of commit 266c71e. The crossings bench
ran at commit 352b207 (``python3 benches/crossings.py NAME``), except for the reference buffer, which ran at
commit ae0fc44 (``python3 benches/crossings.py NAME --blocks refbuf``). CPU seconds are those that each bench
printed. The crossings bench took 145 s at ss_cold, 159 s at ff_hot_low, 180 s at ss_passives_low and 135 s at
ff_passives_high, and 10 s to 11 s more for each reference buffer run.

.. list-table::
   :header-rows: 1
   :widths: 10 9 22 24 20 7 14

   * - Crossing
     - Block
     - Figure
     - Measured
     - Needs
     - Met
     - Run
   * - ss_cold
     - filter
     - vctrl with vc_preset asserted
     - 332.5 mV (0.5000 vdd)
     - 0.5 vdd within 1 % of vdd
     - met
     - crossings bench, schematic
   * - ss_cold
     - chargepump
     - UP and DN at mid-window, worst UP/DN mismatch over the window, Ip R
     - 7.618 and 7.619 uA, +0.51 % at 0.200 V, 86.9 mV
     - mismatch below 5 %, Ip R within 5 % of 95 mV times vdd/0.7 (90.3 mV)
     - met
     - crossings bench, schematic
   * - ss_cold
     - pfd
     - Reset pulse
     - 61.9 ps
     - 40 to 80 ps
     - met
     - crossings bench, schematic
   * - ss_cold
     - divider
     - Toggle at 5.4 GHz, N = 18 (delays at 4.5 GHz)
     - 18 periods within 0.007 % (16.4 ps and 19.0 ps)
     - 18 clock periods between feedback edges
     - met
     - crossings bench, schematic
   * - ss_cold
     - limiter
     - Trip levels, nearer level beyond Ip Rs, diverts from one strike, hold, strike charge
     - +105.0 and -106.9 mV, 57.4 mV, 1 of each polarity, 2.30 ns, +2.90 and -1.80 fC
     - at least 25 mV beyond Ip Rs, exactly 1 divert, charge below 10 fC (plan: hold 2 ns)
     - met
     - crossings bench, schematic
   * - ss_cold
     - limiter
     - Diverts under acquisition trains, 10 seeds
     - 0
     - 0 (row acquisition_diverts)
     - met
     - acquisition bench, schematic, 245.6 s
   * - ss_cold
     - limiter
     - Strike ratio, diverts from one strike, false and missed trips, trip margin at 3 sigma over 10 seeds,
       toggle errors, longest trip delay, hold
     - 1.36 %, 1, 0 and 0, 13.3 mV (least seed 23.3 mV), 0, 22.6 ps, 2.24 to 2.33 ns
     - rows: at most 30 % (15 % stretch), at most 1, 0 and 0, at least 15 mV, 0 (plan: delay below 40 ps)
     - trip margin missed, the rest met (mended, see below)
     - strike bench, schematic, 604.5 s
   * - ss_cold
     - bias
     - Outputs 2 us after a 1 us ramp, against the operating point and 10 uA times vdd/0.7/res_scale
     - 7.913 uA, 0.00 % and -0.04 % (7.917 uA)
     - within 1 % and 5 %
     - met
     - crossings bench, schematic
   * - ss_cold
     - refbuf
     - Rise and fall, 10 % to 90 %
     - 8.8 and 7.4 ps
     - below 20 ps
     - met
     - crossings bench, schematic
   * - ss_cold
     - ring
     - Lowest and highest band at the window ends, overlap, end bands at mid-window (worst of 10 seeds), least
       tuning
     - 2.091 and 5.820 GHz, 73.7 %, 2.473 and 5.116 GHz, 12.9 %
     - rows: at most 3.0 and at least 4.5 GHz, at least 20 %, at most 3.0 and at least 4.5 GHz (plan: 11 %)
     - met
     - ring bench, schematic, 150.2 s
   * - ss_cold
     - loop
     - Bandwidth and peaking, N = 12 to 18 at -40 and 125 C, slips, pulse errors and settling after strikes
     - 4.32 to 5.10 MHz, 0.56 dB, 0, 0 and 0 ns
     - rows: 3 to 6 MHz, at most 1.5 dB, 0, 0, at most 400 ns
     - met
     - model bench, model, 232.5 s
   * - ff_hot_low
     - filter
     - vctrl with vc_preset asserted
     - 332.5 mV (0.5000 vdd)
     - 0.5 vdd within 1 % of vdd
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - chargepump
     - UP and DN at mid-window, worst UP/DN mismatch over the window, Ip R
     - 12.418 and 12.419 uA, +2.00 % at 0.200 V, 94.4 mV
     - mismatch below 5 %, Ip R within 5 % of 90.3 mV
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - pfd
     - Reset pulse
     - 55.5 ps
     - 40 to 80 ps
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - divider
     - Toggle at 5.4 GHz, N = 18 (delays at 4.5 GHz)
     - 18 periods within 0.009 % (13.5 ps and 15.6 ps)
     - 18 clock periods between feedback edges
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - limiter
     - Trip levels, nearer level beyond Ip Rs, diverts from one strike, hold, strike charge
     - +106.9 and -114.6 mV, 59.1 mV, 1 of each polarity, 2.20 ns, +3.35 and -2.58 fC
     - at least 25 mV beyond Ip Rs, exactly 1 divert, charge below 10 fC (plan: hold 2 ns)
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - limiter
     - Diverts under acquisition trains, 10 seeds
     - 0
     - 0 (row acquisition_diverts)
     - met
     - acquisition bench, schematic, 276.6 s
   * - ff_hot_low
     - limiter
     - Strike ratio, diverts from one strike, false and missed trips, trip margin at 3 sigma over 10 seeds,
       toggle errors, longest trip delay, hold
     - 1.66 %, 1, 0 and 0, 29.0 mV (least seed 37.3 mV), 0, 20.0 ps, 2.13 to 2.24 ns
     - rows: at most 30 % (15 % stretch), at most 1, 0 and 0, at least 15 mV, 0 (plan: delay below 40 ps)
     - met
     - strike bench, schematic, 597.1 s
   * - ff_hot_low
     - bias
     - Outputs 2 us after a 1 us ramp, against the operating point and the expected current
     - 11.917 uA, 0.00 % and +0.35 % (11.875 uA)
     - within 1 % and 5 %
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - refbuf
     - Rise and fall, 10 % to 90 %
     - 7.9 and 6.7 ps
     - below 20 ps
     - met
     - crossings bench, schematic
   * - ff_hot_low
     - ring
     - Window ends, overlap, end bands at mid-window, least tuning
     - 2.245 and 7.319 GHz, 56.4 %, 2.596 and 6.576 GHz, 11.1 %
     - as for ss_cold
     - met
     - ring bench, schematic, 143.2 s
   * - ff_hot_low
     - loop
     - Bandwidth, peaking and strike recovery, as for ss_cold
     - 4.92 to 5.54 MHz, 0.89 dB, 0, 0 and 5 ns
     - as for ss_cold
     - met
     - model bench, model, 274 s
   * - ss_passives_low
     - filter
     - vctrl with vc_preset asserted
     - 332.5 mV (0.5000 vdd)
     - 0.5 vdd within 1 % of vdd
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - chargepump
     - UP and DN at mid-window, worst UP/DN mismatch over the window, Ip R
     - 12.189 and 12.190 uA, -2.01 % at 0.466 V, 92.6 mV
     - mismatch below 5 %, Ip R within 5 % of 90.3 mV
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - pfd
     - Reset pulse
     - 63.0 ps
     - 40 to 80 ps
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - divider
     - Toggle at 5.4 GHz, N = 18 (delays at 4.5 GHz)
     - 18 periods within 0.009 % (17.8 ps and 21.7 ps)
     - 18 clock periods between feedback edges
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - limiter
     - Trip levels, nearer level beyond Ip Rs, diverts from one strike, hold, strike charge
     - +111.7 and -108.0 mV, 60.2 mV, 1 of each polarity, 1.58 ns, +4.91 and -3.63 fC
     - at least 25 mV beyond Ip Rs, exactly 1 divert, charge below 10 fC (plan: hold 2 ns)
     - met, hold short of the plan
     - crossings bench, schematic
   * - ss_passives_low
     - limiter
     - Diverts under acquisition trains, 10 seeds
     - 0
     - 0 (row acquisition_diverts)
     - met
     - acquisition bench, schematic, 311.7 s
   * - ss_passives_low
     - limiter
     - Strike ratio, diverts from one strike, false and missed trips, trip margin at 3 sigma over 10 seeds,
       toggle errors, longest trip delay, hold
     - 2.39 %, 1, 0 and 0, 14.0 mV (least seed 36.0 mV), 0, 28.4 ps, 1.52 to 1.60 ns
     - rows: at most 30 % (15 % stretch), at most 1, 0 and 0, at least 15 mV, 0 (plan: delay below 40 ps)
     - trip margin missed, the rest met (mended, see below)
     - strike bench, schematic, 542.5 s
   * - ss_passives_low
     - bias
     - Outputs 2 us after a 1 us ramp, against the operating point and the expected current
     - 11.895 uA, 0.07 % and +0.10 % (11.875 uA)
     - within 1 % and 5 %
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - refbuf
     - Rise and fall, 10 % to 90 %
     - 11.5 and 9.3 ps
     - below 20 ps
     - met
     - crossings bench, schematic
   * - ss_passives_low
     - ring
     - Window ends, overlap, end bands at mid-window, least tuning
     - 2.483 and 6.603 GHz, 68.6 %, 2.884 and 6.024 GHz, 10.9 %
     - as for ss_cold
     - rows met, tuning short of the plan's 11 %
     - ring bench, schematic, 132.5 s
   * - ss_passives_low
     - loop
     - Bandwidth, peaking and strike recovery
     - not measured: the bench stopped at its ring runs at -40 C
     - as for ss_cold
     - not run
     - model bench, 108 s until it stopped
   * - ff_passives_high
     - filter
     - vctrl with vc_preset asserted
     - 367.5 mV (0.5000 vdd)
     - 0.5 vdd within 1 % of vdd
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - chargepump
     - UP and DN at mid-window, worst UP/DN mismatch over the window, Ip R
     - 8.493 and 8.496 uA, +0.48 % at 0.221 V, 96.8 mV
     - mismatch below 5 %, Ip R within 5 % of 99.8 mV
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - pfd
     - Reset pulse
     - 58.3 ps
     - 40 to 80 ps
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - divider
     - Toggle at 5.4 GHz, N = 18 (delays at 4.5 GHz)
     - 18 periods within 0.009 % (11.1 ps and 13.2 ps)
     - 18 clock periods between feedback edges
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - limiter
     - Trip levels, nearer level beyond Ip Rs, diverts from one strike, hold, strike charge
     - +113.1 and -119.6 mV, 60.5 mV, 1 of each polarity, 3.43 ns, +2.31 and -1.06 fC
     - at least 25 mV beyond Ip Rs, exactly 1 divert, charge below 10 fC (plan: hold 2 ns)
     - met, hold longer than the plan
     - crossings bench, schematic
   * - ff_passives_high
     - limiter
     - Diverts under acquisition trains, 10 seeds
     - 0
     - 0 (row acquisition_diverts)
     - met
     - acquisition bench, schematic, 263.2 s
   * - ff_passives_high
     - limiter
     - Strike ratio, diverts from one strike, false and missed trips, trip margin at 3 sigma over 10 seeds,
       toggle errors, longest trip delay, hold
     - 1.07 %, 1, 0 and 0, 18.6 mV (least seed 27.6 mV), 0, 15.0 ps, 3.33 to 3.45 ns
     - rows: at most 30 % (15 % stretch), at most 1, 0 and 0, at least 15 mV, 0 (plan: delay below 40 ps)
     - met
     - strike bench, schematic, 659 s
   * - ff_passives_high
     - bias
     - Outputs 2 us after a 1 us ramp, against the operating point and the expected current
     - 8.756 uA, 0.00 % and +0.07 % (8.750 uA)
     - within 1 % and 5 %
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - refbuf
     - Rise and fall, 10 % to 90 %
     - 5.9 and 5.1 ps
     - below 20 ps
     - met
     - crossings bench, schematic
   * - ff_passives_high
     - ring
     - Window ends, overlap, end bands at mid-window, least tuning
     - not measured: the bench stopped at band 4
     - as for ss_cold
     - not run
     - ring bench, 40 s until it stopped
   * - ff_passives_high
     - loop
     - Bandwidth, peaking and strike recovery
     - 4.82 to 5.43 MHz, 0.52 dB, 0, 0 and 0 ns
     - as for ss_cold
     - met
     - model bench, model, 261.5 s

At tt, ss and ff the reference buffer's edges are 7.9 and 6.6 ps, 11.5 and 9.3 ps, and 5.9 and 5.1 ps (crossings
bench at commit ae0fc44). The other block figures at tt, from the same bench at commit 352b207, are UP and DN
of 9.858 uA, a worst mismatch of +0.84 %, a reset pulse of 56.5 ps, trip levels of +110.0 and -114.4 mV with
59.9 mV beyond Ip Rs, a hold of 2.29 ns and bias outputs of 10.006 uA.

Every block worked at every crossing where its bench ran to the end. One row was missed: the limiter's trip
margin at both slow crossings. A mend was tried (below) but is not in the design, and the table keeps the
figures of the cells of commit 352b207. The miss and the two benches that stopped are listed in the pending
list. The entries below give each failure.

Trip margin at the slow crossings
   The row strike_trip_margin (at least 15 mV) was missed at ss and -40 C, where the negative comparator gave
   13.3 mV, and at ss with passives 0.8, where the positive comparator gave 14.0 mV. No seed came near a false
   trip (the least seed margins were 23.3 mV and 36.0 mV), so the miss comes from the spread over the seeds.
   At ss with passives 0.8 one seed (seed 2) set it: its positive comparator tripped at 139 mV across Rs
   against about 100 mV at the others, which lifts the sigma. In that seed the pair's tail sits at 0.07 V to
   0.2 V and pos_out rises by only 2 mV to 3 mV for each mV across Rs, so the mismatch of the 16-fin PMOS load
   moves the trip point far. In one trial on that seed's deck alone, the load devices
   widened to 32 fins (with their mismatch scaled to match) brought the seed's margin from 82.6 mV to 51.9 mV.
   With the loads of both comparators (the PMOS pair of the positive one and the NMOS pair of the negative one)
   at 32 fins in place of 16, the strike bench gave trip margins of 19.4 mV at ss and -40 C and 27.8 mV at ss
   with passives 0.8, and 22.2 mV at tt, 23.2 mV at ss and 21.5 mV at ff, with every other row of the strike
   bench met (strike bench, schematic, single wire loads, commit 721e1db). The wider loads were not taken into
   the design, because they cost 1.4 mV to 2.6 mV of trip margin at the three locked corners and the
   acquisition, model and lock benches, the doubled-wire strike row and the two fast crossings were not run
   with them. The miss at the slow crossings stays on the pending list.

Ring bench stopped at ff, -40 C and passives 1.2
   The ring bench stopped on a time step too small on ring_en_b in the run of band 4 at the window bottom. The
   bench sizes that run from band 3 (1.96 GHz) and takes 8.9 ps steps. Runs with steps of up to 10.3 ps passed
   at this crossing, and up to 8.3 ps at the others, so no plain step limit explains it. The same deck with 6 ps
   steps ran and gave 2.05 GHz, so the ring oscillates there. The ring bench and the ring are not changed here,
   and the ring's rows at this crossing are not measured. Run again on commit 74be1bd, after the ring's divider
   and bias filter change, the bench stopped the same way in the run of band 1 at the window bottom.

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
