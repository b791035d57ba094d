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
   settling run keeps its 10 ps maximum step and gear.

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
   The jitter estimate is 7.16 ps rms at tt (N = 14), 8.83 ps at ss (N = 12) and 5.90 ps at ff (N = 14)
   against 5 ps (jitter bench, model, commits 2fc299b and f35bcf9). The ring's tuning converter gives 6.27,
   7.99 and 4.62 ps of it, the bias 2.41, 1.94 and 3.10 ps and the ring's own thermal noise 2.01, 2.67 and
   1.59 ps. The tuning share is the thermal noise of the replica's divider (see Tuning converter noise), whose
   two resistors make about 90 % of the shared nets' frequency noise at 5 MHz at tt. The bias share lies below
   300 kHz and comes from the 1.2 MOhm resistors of the vbn and vbp low-passes, which make about 75 % and 10 %
   of that noise at 100 kHz. Scaled from the same runs, a divider of 7 kOhm over 3 kOhm, which draws 70 uA
   (49 uW at tt), would leave 3.99, 4.50 and 4.00 ps, and 70 kOhm over 30 kOhm 4.38, 5.05 and 4.21 ps. The
   ring cell has not been changed, so the row stays open.
