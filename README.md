# Rowvane

Rowvane is the core clock IP of a many-core accelerator. It is a radiation-hardened integer-N charge-pump PLL
that multiplies a 250 MHz reference by 12, 14, 16 or 18 to give 3.0 to 4.5 GHz, on the ASAP7 predictive 7 nm
FinFET PDK at 0.7 V ±5 % and −40 to 125 °C. A strike limiter between the charge pump and the loop filter keeps
a particle strike on the pump output from reaching the control voltage, and a duty-cycle corrector drives the
clock spine. Every analog block is hand-written SPICE on the PDK's BSIM-CMG models.

```
 ref_in ─► refbuf ─► PFD ─up/dn─► charge pump ─pump_out─► limiter ─vctrl─► ring VCO ─► ring buffer ─┬─► DCC ─► clk_spine (50 fF)
                      ▲                 ▲ vhold ◄───────────┘ │             ▲ band[3:0]           │
                      └── fb ◄── divider ◄───────────────────┼─────────────┼─────────────────────┘
                                 │ div_sel[1:0]              │  filter (R, C1, C2) on vctrl
                                 └─ fb_slow                  └─ divert_count[1:0]
 bias (current reference) feeds the pump, limiter, ring (through a low-pass) and DCC
```

## Results

Every figure below names the run that made it. Rows that the present filter (8.45 kΩ, 56.2 pF), the per-comparator
replay or the trip readings on ramps in transients of their own moved come from the runs they name. The others come
from the CI run on commit b2680e0, whose cells differ only in the filter. The margins row names its own runs.
"Schematic" means ngspice on the hand-written cells with junction areas and wire loads. "Model" means the
edge-by-edge model with its parameters measured on the schematic at that corner by the same bench. The lock figures
come from the two-run form of the lock bench described below. Rows that are not met yet are listed in
`signoff/pending` with their reasons.

| Figure | Limit | Result | Corners | Run | From |
| --- | --- | --- | --- | --- | --- |
| Lowest band at the window bottom | at most 3.0 GHz | 2.09 to 2.33 GHz | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Highest band at the window top | at least 4.5 GHz | 5.78 to 8.00 GHz | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Overlap of adjacent bands | at least 20 % of band width | 56.8 % or more | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Band 0 at mid-window, worst of the nominal run and 10 mismatch seeds | at most 3.0 GHz | 2.71 GHz or less | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Band 15 at mid-window, worst of the nominal run and 10 mismatch seeds | at least 4.5 GHz | 5.11 GHz or more | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Closed-loop bandwidth, N = 12 to 18, at the vctrl band search leaves, limiter in place | 3 to 6 MHz | 3.91 to 4.86 MHz | tt, ss, ff at −40 and 125 °C (tt also at 25 °C) | model bench, `signoff sim` on commit ec1e1e3 | model |
| Closed-loop peaking, as above | at most 1.5 dB | 0.99 dB or less | as above | model bench, `signoff sim` on commit ec1e1e3 | model |
| Closed-loop bandwidth with the ring's gain at its worst of 10 mismatch seeds | 3 to 6 MHz | 3.44 to 5.26 MHz | tt, ss, ff at −40 and 125 °C (tt also at 25 °C) | seeds bench, `signoff sim` on commit ec1e1e3 | model, ring gains from the schematic |
| Closed-loop peaking, as above | at most 1.5 dB | 1.02 dB or less | as above | seeds bench, `signoff sim` on commit ec1e1e3 | model, ring gains from the schematic |
| Strike disturbance, limiter in against removed | at most 30 % (15 % stretch) | 1.30 to 1.53 % | tt, ss, ff, wire loads single and doubled | strike bench, CI run on commit 2f44d42 | schematic |
| Diverts from one strike | at most 1 | 1 | tt, ss, ff (doubled wire loads in `make margins`) | strike bench | schematic |
| Charge a strike leaves on the filter | none set | 2.8 to 3.2 fC | tt, ss, ff | strike bench, CI run on commit 2f44d42 | schematic |
| False and missed trips over 10 mismatch seeds | 0 | 0 and 0 | tt, ss, ff (doubled wire loads in `make margins`) | strike bench | schematic |
| Trip margin at 3 sigma over 10 seeds, 1 ns pulse | at least 15 mV | 17.1 to 20.7 mV | tt, ss, ff | strike bench, CI run on commit 2f44d42 | schematic |
| Diverts in an acquisition-like pulse train over 10 seeds | 0 | 0 | tt, ss, ff | acquisition bench | schematic |
| Trip margin at 3 sigma over 10 seeds in the model's worst cold-start trains | at least 15 mV | 25.4 to 33.0 mV, no divert | tt, ss, ff | seeds bench, CI run on commit 2f44d42, each comparator's three trains | train from the model, replayed on the schematic |
| Slips, missing or extra pulses after ±1 mA strikes at 8 phases, N = 12 to 18 | 0 | 0 and 0 | tt, ss, ff | model bench | model |
| Time for vctrl to return within 1 % after a strike | at most 400 ns | 0 ns (vctrl moves 3.0 mV at most, inside the 1 % band) | tt, ss, ff | model bench | model |
| Cycle slips through a 1 ms ramp, −40 to 125 °C and back, band frozen, N = 12 and 18 | 0 | 0 and 0 | tt, ss, ff | ramp bench | model and logic |
| Failed cocotb tests of the logic around the corner's model | 0 of at least 4 | 0 of 7 | tt, ss, ff | ramp bench | model and logic |
| Greatest phase error over the last 20 transistor cycles | at most 20 ps | 12.01 ps at tt, 8.89 to 12.01 ps over tt, ss and ff, 12.83 ps at tt with doubled wire loads | tt, ss, ff | lock bench, transistor run, `signoff sim` on commit ec1e1e3 at tt and 0ec4b6c at ss and ff | schematic |
| Phase error at the start of the settling run | at least 500 ps | 589 to 594 ps | tt, ss, ff | lock bench, settling run | schematic front end, behavioural oscillator and divider |
| Reference cycles on transistors | at least 30 | 30 | tt, ss, ff | lock bench, transistor run | schematic |
| Wrong ring counts and wrong correction signs in the first ten cycles | 0 | 0 and 0, all ten cycles checked | tt, ss, ff | lock bench, transistor run | schematic |
| Phase-step response, model against the settling run | within 20 % of the step | 1.47 to 2.44 % | tt, ss, ff | lock bench, `signoff sim` on commit ec1e1e3 at tt and 0ec4b6c at ss and ff | model against schematic front end |
| Power in lock, corrector and spine buffer included | at most 12 mW | 1.03 mW | tt | lock bench, transistor run | schematic |
| Failed tests of the logic's self-checking bench | 0 of at least 5 | 0 of 17 | one run | logic bench | logic and model |
| Outputs unknown after reset in Icarus | 0 | 0 | one run | logic bench | logic |
| Integrated jitter 100 kHz to 125 MHz, worst of N = 12 to 18 | at most 5 ps rms | 3.58 ps at tt, 4.31 ps at ss, 3.24 ps at ff | tt, ss, ff | jitter bench, `signoff sim` on commit ec1e1e3 at tt and ss and 0ec4b6c at ff | model, estimate from .noise and the ring's impulse sensitivity |
| Spine duty, worst of the nominal run and 10 mismatch seeds, 35 % and 65 % input at 3.0 and 4.5 GHz | 50 ±2 % | 49.15 to 50.49 % | tt, ss, ff | corrector bench | schematic |
| Margins with every wire load doubled | each row's limit | none crosses its limit; largest loss of a loop figure in the worst-seed bandwidth at ff, 1.60 to 1.07 MHz of margin; limiter trip delay 28.8 to 30.9 ps at ss against 40 | tt, ss, ff | `make margins`, 36 `signoff sim` runs listed in `doc/margins.rst`, with the filter of 9.5 kΩ and 50 pF | schematic, model for model rows |
| Violations after detailed routing, DRC and antenna | 0 | 0 | slow and fast libraries | flow bench | layout of the logic |
| Clock period timed | at most 4.0 ns | 4.0 ns | slow and fast libraries | flow bench | layout of the logic |
| On-chip derate, early and late | at least 5 % | 5 % | slow and fast libraries | flow bench | layout of the logic |
| Worst setup slack after routing | at least 0 | 1.138 ns slow, 1.160 ns fast | slow and fast libraries | flow bench | layout of the logic |
| Worst hold slack after routing | at least 0 | 0.063 ns slow, 0.020 ns fast | slow and fast libraries | flow bench | layout of the logic |

![Lock transient at tt](doc/lock_transient.png)

The plot shows both runs of the lock bench at tt in the CI run on d49dbc6, whose filter was 9.5 kΩ and 50 pF, with
the model's track over the settling run, drawn by `benches/plot_lock.py` from that run's folder.

Block figures from the CI run on commit b2680e0:

| Figure | tt | ss | ff | Bench | From |
| --- | --- | --- | --- | --- | --- |
| Band chosen for 4.5 GHz | 11 | 13 | 10 | lock, band search at mid-window | schematic |
| Kvco of that band at its lock voltage | 4.39 GHz/V | 4.30 GHz/V | 4.40 GHz/V | lock, tuning fit | schematic |
| Bands chosen for N = 12, 14, 16, 18 at −40 °C | 4, 7, 9, 11 | 5, 9, 11, 13 | 3, 6, 8, 10 | model | schematic |
| Bands chosen for N = 12, 14, 16, 18 at 125 °C | 3, 6, 9, 11 | 5, 8, 11, 13 | 3, 6, 8, 10 | model | schematic |
| Ip, bias current into the pump | 10.02 µA | 7.97 µA | 13.15 µA | strike | schematic |
| Comparator trip levels across Rs | +108 / −117 mV | +105 / −119 mV | +114 / −123 mV | strike | schematic |
| Longest trip delay | 20.5 ps | 28.8 ps | 15.3 ps | strike | schematic |
| PFD reset pulse | 56.9 ps | 69.8 ps | 48.1 ps | lock, block bench | schematic |
| Model's CPU seconds against the settling run's, same 188-cycle step | 0.003 s against 177 s | 0.003 s against 160 s | 0.003 s against 198 s | lock | model, schematic |
| Closest approach of vctrl to a window end in the ramps | 102 mV | 113 mV | 127 mV | ramp | model |

## Getting started

You need ngspice 45 with OSDI, the ASAP7 PDK in `$PDK_ROOT/asap7`, Python 3.11 with venv, GNU make and the
`signoff` command, which judges every figure against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

| Command | What it does |
| --- | --- |
| `make` | installs the Python packages in `build/venv`, runs the lock bench at tt once and writes `doc/lock_transient.png` |
| `make test` | runs pytest, then `signoff run signoff/rowvane.toml` on every bench and corner |
| `make model`, `make seeds`, `make ramp` | the model, seeds or ramp bench at one corner outside signoff (`CORNER=tt` by default) |
| `make logic` | the logic's Icarus reset test and its cocotb cases around the model |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow/`, timed at slow and fast, and `doc/logic_layout.png` |
| `make ring`, `make strike`, `make dcc` | one bench at one corner under signoff (`CORNER=tt` by default) |
| `make jitter` | the jitter estimate at one corner outside signoff |
| `make ramp-order` | one mismatch seed's trip points with the strike bench's ramps in both orders, outside signoff (`SEED=8` by default) |
| `make margins` | every transistor bench and the model and seeds benches at tt, ss and ff with wire loads single and doubled, and `doc/margins.rst` from them |
| `make crossings` | each block's shortest bench at four crossings of the corners, outside CI |
| `make slice` | times a 40 ns slice of the whole transistor deck (`CORNER=ss` for another corner) |

The benches and the model are the Python packages `benches` and `model`, so you run a script in `benches/`
as a module from the project's root, for example `python3 -m benches.ring_noise --corner tt`.

`.ci/run` in a fresh clone with ../shared beside it and an empty HOME took 26 minutes (1,565 s, the Python
packages' installation and pytest included) on 8 cores on commit b2680e0, with no other work on the machine,
and ended in `SIGNOFF PASS`. Every row of signoff's own is met, and the items on `signoff/pending` are parts of
the specification not built yet or a row missed outside CI at the crossings of the corners. The spec check took
1,279 s and the four faults 240 s. The benches used 7,620 CPU seconds and the faults 878 more, 142 CPU minutes
in all, against 161 on f235fbd.

| Bench or fault | CPU on f235fbd | CPU on b2680e0 |
| --- | --- | --- |
| lock | 2,469 s | 2,201 s |
| strike | 1,460 s | 1,071 s |
| model | 996 s | 258 s |
| seeds | | 958 s |
| corrector | 802 s | 822 s |
| ramp | 662 s | 655 s |
| jitter | 602 s | 588 s |
| ring | 406 s | 420 s |
| acquisition | 342 s | 292 s |
| flow | 307 s | 282 s |
| logic | 80 s | 74 s |
| filter_resistor_doubled | 936 s | 272 s |
| limiter_replica_at_ip | 278 s | 294 s |
| flow_fast_corner_dropped | 231 s | 237 s |
| logic_farther_band | 68 s | 76 s |

Three changes brought the sum down. The strike bench runs only its nominal strikes at doubled wire loads,
where only strike_ratio_wire2x reads it. The worst-seed ring runs and the acquisition replay moved from the model
bench to the seeds bench, so the fault filter_resistor_doubled reruns only the nominal loop. The lock bench's
settling run steps at up to 100 ps between edges (design notes, Strike bench at doubled wire loads, Seed and
replay runs in a bench of their own, and Guard nodes in the settling run). On two cores the 142 CPU minutes take
about 71 minutes, against the 120 minutes that a CI run may take. The CPU time moves by about a sixth with the
load on the machine. The CI runs on 2d616b2 and 068a7e2 gave equal figures in 195 and 167 CPU minutes, and a
second run on cdd072c, whose strike bench differs from b2680e0's only in the order of its code, printed every
figure and step count of b2680e0's in 1,682 s and 150 CPU minutes.
signoff starts the runs in the order of the limit rows, eight at a time. The four lock runs start after the
ring, model, strike, ramp, jitter and corrector runs, and the seeds bench, whose rows come last in the project's
configuration, ended the spec check with its run at ff.

## Lock bench

A 40 ns slice of the whole transistor deck at tt took 11,400 accepted steps and 175 CPU seconds (`make slice`,
4 ps steps). The 0.8 µs that the loop needs to settle and then hold 30 cycles would take about an hour a
corner, so the lock bench uses two runs.

1. The band is chosen at mid-window as band search does, and the chosen band's tuning curve is fitted from a
   slow vctrl ramp on the transistor ring, buffer and corrector. One check point on the whole ring path with
   the divider anchors the fit, and the control voltage for 4.5 GHz is preset from it. The ring's bias
   low-passes start at the level the running ring holds them at.
2. The model's block benches (`benches/blocks.py`) measure the front end at the same corner: the pump's UP
   and DN currents across the window, the PFD's reset pulse, and the limiter's trip levels, hold and strike
   charge. R, C1 and C2 are read from the filter cell with the corner's scales.
3. The settling run has the reference buffer, PFD, pump, limiter, filter and bias as transistors, and a
   behavioural oscillator and divider fitted at the same corner. It starts from the preset band and vctrl with
   a phase error of 600 ps at the reference source and runs for 188 reference cycles (752 ns). Its first phase
   error at the PFD is step_ps.
4. The model runs from the settling run's start and is compared with it (below).
5. The transistor run starts every block from the settling run's end state, 5 ps beyond its end phase so
   that there is a correction to check, and stops after 30 reference edges, each paired with its feedback
   edge (transistor_cycles). In its first ten cycles the ring must give exactly N cycles between feedback
   edges and the UP−DN pulse difference must have the sign of the phase error. residual_ps is the greatest
   phase error over its last 20 cycles, and power_mw is the mean supply power over them.

`make` runs the lock bench once at tt outside signoff (`python3 -m benches.loop lock --corner tt --folder
build/lock/tt`, from the project's root), prints its figures and draws `doc/lock_transient.png` from that run. From a fresh clone it
took 23 minutes (1,366 s, the Python packages' installation included) on a machine shared with other jobs,
and exited 0. `signoff sim signoff/rowvane.toml lock --corner tt` runs the doubled-wire variant as well, on a
second core.

### Comparison with the model

The edge-by-edge model starts from the settling run's own start. It has the same band, the preset vctrl on
vctrl and on C1, and the settling run's first phase error as its phase step. The model's limiter holds vhold
at vctrl, as the preset leaves it. Its tuning is the cubic that the behavioural oscillator uses, given as a
table of that band at the corner's temperature. Its front end is what step 2 measured, with UP and DN taken at
the preset vctrl. Its divider delay is that of the behavioural divider, measured in the settling run from
each whole cycle of the oscillator's phase to the feedback edge that follows it.

At every reference edge of the settling run, the phase error (feedback minus reference) of the model is
compared with that of the settling run. model_error_pct is the greatest difference over the whole run, of
either sign, as a percentage of step_ps. The specification's limit is 20 % at every corner. The bench also
prints the model's CPU seconds (model_cpu_s) beside the settling run's (settle_cpu_s), and writes the model's
track to `model.txt` in the run folder, which the plot draws over the settling run.

| Corner | model_error_pct | model_cpu_s | settle_cpu_s |
| --- | --- | --- | --- |
| tt | 2.54 % | 0.003 | 177 |
| ss | 1.71 % | 0.003 | 160 |
| ff | 2.75 % | 0.003 | 198 |

The figures come from the model and the settling run (schematic front end, behavioural oscillator and
divider) of the CI run on b2680e0. Before the settling run's guard nodes, the CI run on f235fbd gave 2.60, 1.79
and 2.78 %. The model recovers from the step slightly sooner than the settling
run, and its tail after the overshoot lies a few picoseconds above the run's.

### Run lengths

The settling run's phase error (schematic front end, behavioural oscillator and divider), from 1 µs runs at tt
and ss before the bench was shortened and from a 752 ns run at ff:

| Time | tt | ss | ff |
| --- | --- | --- | --- |
| start | −593 ps | −590 ps | −595 ps |
| 82 ns | −47 ps | −60 ps | −28 ps |
| 162 ns | +51 ps | +46 ps | +64 ps |
| 402 ns | +27 ps | +20 ps | +28 ps |
| 562 ns | +17.5 ps | +14.4 ps | +13.8 ps |
| 722 ns | +11.2 ps | +10.6 ps | +6.1 ps |
| 962 ns | +5.4 ps | +6.6 ps | |

The error overshoots after about 80 ns and then decays with a time constant near 380 ns at tt and about
500 ns at ss, as the charge that the step left on C1 is returned. The residual of the transistor run is about
that tail 40 ns after the handover, where its judged cycles begin, plus what is left of the kick. The bench is
shortened as follows.

| Choice | Before | After | Reason |
| --- | --- | --- | --- |
| Settling run | 1 µs | 188 reference cycles (752 ns) | leaves about 10 ps of tail at tt and ss, so the residual stays near 11 ps to 12 ps against 20 |
| Transistor run | 32 cycles, 33 paired edges | 30 paired edges | ten checked and twenty judged are all the rows need |
| Kick of the transistor run | 10 ps | 5 ps | the tail alone now carries 5 ps to 10 ps into the checked cycles |
| Settling run step | 10 ps, gear, chgtol 0.1 fC | up to 100 ps between edges and a few picoseconds near each reference and feedback edge, gear, chgtol 0.1 fC | 50 % fewer steps than at 10 ps; a plain cap of 15 ps spread the feedback delay past the 2 ps the bench accepts, and 20 ps and more stopped on a time step too small, so guard nodes that load nothing hold the step short near the edges (design notes) |
| Transistor run step | 4 ps | unchanged | 55 steps a ring cycle, and the tuning fit runs at the same step |

Before the change the bench took 182,638 steps and 1,442 CPU seconds at tt (`signoff sim`, 1 µs settling
run of 121,261 steps and 619 s, transistor run of 33,051 steps and 664 s). In the CI run on d49dbc6 it took
138,709 steps and 1,289 CPU seconds at tt (settling run 493 s, transistor run 573 s), 131,758 steps at ss and
140,397 at ff. With the guard nodes it took 106,876 steps and 563 CPU seconds at tt in the CI run on b2680e0
(settling run of 45,604 steps and 177 s, transistor run 283 s), 100,433 steps at ss and 108,011 at ff. The
bound of lock_steps lies 8 % above the most steps of a run.

Each bench prints its accepted time steps and CPU seconds, and rows of the project's configuration bound the
steps. The bounds restate the CPU budget of the plan from measured runs. The figures below come from the CI
run on b2680e0, with eight runs side by side.

| Bench | Runs a corner | Steps bound | Steps measured | CPU measured |
| --- | --- | --- | --- | --- |
| ring | one at each temperature end | 25,000 | 22,005 to 22,701 | 61 to 78 s |
| strike | one, and a second with doubled wire loads on the nominal strikes alone | 112,000 | 98,499 to 102,842, and 48,144 to 50,109 with doubled wire loads | 233 to 256 s, and 108 to 123 s |
| acquisition | one | 43,000 | 37,187 to 39,760 | 89 to 107 s |
| model | one | 46,000 | 31,502 to 42,302 | 79 to 99 s |
| seeds, block runs and band tables | one | 46,000 | 31,502 to 42,302 | 295 to 331 s for the whole bench |
| seeds, ring runs at the mismatch seeds | | 32,000 | 25,104 to 29,020 | |
| seeds, acquisition replay | | 97,000 | 75,741 to 89,718 | |
| ramp | one | 63,000 | 41,752 to 46,246 | 185 to 263 s |
| jitter | one | 98,000 | 85,301 to 87,242 | 177 to 220 s |
| dcc | one, 44 runs and up to 8 continuations | 330,000 | 266,044 to 291,106 | 257 to 288 s |
| lock | one, and a second with doubled wire loads at tt | 117,000 | 100,433 to 108,011 | 521 to 570 s |
| logic | one, at no corner | none | none | 74 s |
| flow | one, at no corner | none | none | 282 s |

## Model and ramp benches

The edge-by-edge model (`model/pll.py`) steps from edge to edge of the reference and feedback clocks. Between
edges it integrates the filter exactly for the pump's piecewise-constant current and advances the ring's
phase from its tuning table, f(band, vctrl, temperature). It holds the tri-state PFD with its reset pulse,
separate UP and DN currents, the divider's delay, and the limiter with its trip levels, the 50 ns memory of its
coupled comparator inputs, its 2 ns hold and the charge a strike leaves on the filter. A locked reference
cycle costs about 20 µs of CPU. Each bench measures the parameters it needs with the block benches of
`benches/blocks.py` at its own corner, and the benches share nothing.

The model bench (`make model CORNER=ss`) measures the pump, PFD, divider, limiter and filter, finds the band
that band search chooses for each ratio at −40 and 125 °C, measures that band's tuning around its lock
voltage, and takes the bandwidth and peaking from the model's response to a small phase step. It then strikes
the locked model with ±1 mA at 8 phases of the reference for every ratio at the corner's temperature. The
edge-by-edge model matches the closed-form third-order loop without the plan's 2 ns sampling delay (4.31 MHz
against 4.29 MHz in pytest), because C2 settles through R in about 11 ns.

The seeds bench (`make seeds CORNER=ss`) measures the same blocks and bands and runs the same nominal model,
and then takes the loop to the mismatch seeds. It runs the ring at the ring bench's ten mismatch seeds, where
the nominal loop has its least and greatest bandwidth and its greatest peaking, and measures the ring's gain at
each seed's lock. Every ratio and temperature end is then run at the highest and at the lowest gain ratio found
over all these seeds and cases (rows bandwidth_seed_low, bandwidth_seed_high and peaking_seed, design notes,
Bandwidth at the worst mismatch seed). The same figures with each measured case at its own seeds alone are
printed beside them as bw_seed_case_min_mhz, bw_seed_case_max_mhz and peaking_seed_case_max_db, without
rows. It then takes the model's cold start from
the preset at every ratio and temperature, and at the temperature ends also with the ring half a band step
either side of its target, as band search may leave it. A 1 ns DN pulse on the transistor deck gives the rise
of the voltage across Rs and its dip at the pulse's end, which the model's score of each train takes in. The
bench picks the three trains that bring each limiter comparator nearest its trip point, scored for that
comparator alone, and replays a window around each approach on the transistor pump, limiter and filter over ten
mismatch seeds, running a window once where trains share it. It prints the trip margin at 3 sigma of each
comparator (acquisition_replay_margin_pos_mv and acquisition_replay_margin_neg_mv) and the trains chosen for
each. The worse comparator's margin must be at least 15 mV, with no divert (rows acquisition_replay_margin and
acquisition_replay_diverts, design notes, Acquisition replay). These runs have a bench of their own so that a
fault aimed at the model bench reruns only the nominal loop.

The ramp bench (`make ramp CORNER=ff`) measures the bands that the logic's search visits at −40 and 125 °C and
the chosen bands at −40, 25 and 125 °C, and runs the SystemVerilog logic in Icarus under cocotb, closed around
that corner's model through `benches/harness.py`. Its seven cases are cold starts to lock at N = 12 and 18,
the −40 to 125 °C ramp in 1 ms each way at both ratios, with the band searched at the starting temperature and
then frozen, and a change of ratio and back at the corner's temperature. A ramp case fails on any cycle slip of
the model or loss of lock in the logic. The ratio case (ratio_return) starts cold at N = 14, locks at N = 18 and
writes N = 14 again. It fails unless the loop locks again on the band of the cold start and the first search
window after the return lies within 0.02 counts of the count of a ring held at the preset, which the bench's
prediction of the search assumes.

Two faults are planted in the circuits. `filter_resistor_doubled` writes the filter's series resistor as
16.9 kΩ, twice its value, and the model bench's bandwidth_high catches it (9.00 MHz at tt, `signoff sim` on a
copy of commit ec1e1e3 with the patch applied, and 9.50, 8.54 and 10.47 MHz at tt, ss and ff in the CI run on
b2680e0, when 9.5 kΩ was doubled to 19 kΩ). The model bench holds the nominal loop alone, so the fault's three runs took 272 CPU seconds. `limiter_replica_at_ip` draws the limiter's trip-level replica source with the UP source's 256 fins,
so it carries Ip instead of 2·Ip and both trip levels fall to about Ip·Rs. The acquisition bench catches it
through acquisition_diverts, with 10, 9 and 10 diverts at tt, ss and ff in the same run, out of 10 mismatch
seeds, against none allowed.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate
from simulated sensitivities and device noise. No noise transient is run. The jitter bench (`make jitter
CORNER=ss`) finds each ratio's band and lock voltage as the model bench does, and then:

1. measures the ring's impulse sensitivity function from 24 charge kicks of 1 fC into ph1 in one transient at
   200 steps a cycle, and runs `.noise` with the three phases held at 16 points of the cycle. Each stage
   device's white and flicker current noise is weighted by the ISF, and the three stages are taken as alike
   (`benches/ring_noise.py`);
2. treats the noise of the bias and of the tuning converter, which moves vbp, vbn, vcp and vcn of all three
   stages together, as frequency modulation, from the ring's measured df/dV of each net and one `.noise` of
   their weighted sum;
3. runs `.noise` of the pump (UP and DN on, weighted by the reset pulse's share of the period, and off), of the
   filter's vctrl node with the pump side open, and of the reference buffer, PFD and divider held at their
   switching points, whose output noise over the slew rate gives each edge's timing noise;
4. shapes each source with the linear third-order loop built from the measured Ip, R, C1, C2, Kvco and
   divider delay, and integrates from 100 kHz to 125 MHz. The linear loop's bandwidth agrees with the
   edge-by-edge model's within 0.8 % (row jitter_bandwidth_agreement).

Jitter by source at the worst ratio, in ps rms (jitter bench, model, estimate, `signoff sim` on commit ec1e1e3 at
tt and ss and on commit 0ec4b6c at ff, whose cells and benches are the same):

| Source | tt (N = 12) | ss (N = 18) | ff (N = 12) |
| --- | --- | --- | --- |
| ring stages, thermal | 2.10 | 2.87 | 1.67 |
| ring stages, flicker | 0.49 | 0.53 | 0.40 |
| ring tuning converter | 2.05 | 2.50 | 1.69 |
| bias, through the ring and the pump | 1.46 | 0.98 | 1.88 |
| filter resistor | 1.26 | 1.58 | 1.00 |
| charge pump | 0.40 | 0.50 | 0.33 |
| reference buffer | 0.31 | 0.38 | 0.21 |
| PFD and divider | 0.03 | 0.07 | 0.02 |
| total | 3.58 | 4.31 | 3.24 |

The first estimate was 7.2 ps at tt and 8.8 ps at ss, set by the thermal noise of the tuning converter's
window divider, which the legs saw unfiltered. The divider now draws 70 µA, and the ring's bias low-passes
have twice their capacitance (design notes, Window divider noise and Bias filter resistor noise).

![Phase noise by source at tt](doc/phase_noise.png)

The plot is drawn by `benches/plot_noise.py` from the jitter bench's folder at tt in the CI run on commit d49dbc6,
with the filter of 9.5 kΩ and 50 pF.

## Corrector bench

The corrector bench (`make dcc CORNER=ss`) drives ck_in through 1 kΩ with 10 ps edges into the ring buffer
cell, and the real bias block feeds ib_dcc. clk_spine carries the spine's 50 fF. The bench runs 35 % and 65 %
input duty at 3.0 and 4.5 GHz with nominal devices and over 10 fixed mismatch seeds on the corrector and the
bias (delvtrand, 15 mV at one fin divided by the square root of the fin count). A short first run measures the
duty at ck_in and sets the source so that ck_in sees 35 % or 65 % within 0.2 %. Each seed starts from the
nominal case's settled state. Its duty is read over the last of three 3 ns windows, which must agree within
0.05 %, and a run that has not settled runs on once from its whole end state. The bench steps on a fixed grid
of 50 points a period, because the step control otherwise changed its pattern with vc and the loop hunted
across the jump. The duty is the share of each period that clk_spine spends above half the supply.

The ring, strike, acquisition and corrector benches read their mismatch sigma back from the seed decks they
ran, and fail when a device of a seeded cell carries no offset. Before the seeds, each checks at one operating
point that a written 15 mV offset moves one device's drain current by exp(dV gm/Id) within 0.5 %.

## Margins and crossings

No analog block is drawn on ASAP7, so the layout step is stood for by doubling every wire load (wire_scale 2).
`make -j 8 margins` runs every transistor bench and the model and seeds benches at tt, ss and ff with both
loads (42 `signoff sim` runs) and writes `doc/margins.rst`. The strike bench runs its mismatch seeds with both
loads there, through `-D doubled_wire_seeds=run`. Every run of the present report was made on commit f2e80d9,
when the model bench still held the seed runs and the acquisition replay (36 runs, about 40 minutes on 8 cores),
and every row is met with doubled wires. Apart from the step counts, the largest
share lost is in the worst-seed bandwidth at ff (1.60 MHz of margin to 1.07 MHz) and in bandwidth_high at ff
(1.01 MHz to 0.69 MHz), because band search picks band 9 in place of 8 for N = 16 at −40 °C. Among the
limiter's own figures the trip delay loses most, 28.8 ps to 30.9 ps at ss against the plan's 40 ps, while the
trip margin at 3 sigma grows by 2.1 to 2.5 mV at every corner. The corrector settles with doubled wires at
every corner now that its bench steps on a fixed grid (design notes, Hunting of the duty loop on the step
pattern). The report predates the filter of 8.45 kΩ and 56.2 pF, with which only the lock bench at tt has
been run with doubled wires.

`make -j 7 crossings` runs each block's shortest bench outside CI at four crossings of the corners: ss at
−40 °C, ff at 125 °C and 0.665 V, ss with passives at 0.8 and ff with passives at 1.2. The results are in the
design notes (Crossings). On commit 0ff32b2 every bench ran to the end at every crossing, and every block
worked. The trip margin at 3 sigma was 15.5 to 27.9 mV against 15 mV. One row was missed: at the two crossings
with passives at the opposite end from the devices, the loop's bandwidth at the ring's worst mismatch seed was
6.52 MHz (ss, passives 0.8) and 6.19 MHz (ff, passives 1.2) against 6 MHz, while the nominal loop gave 5.32 and
5.43 MHz. With the filter at 8.45 kΩ and 56.2 pF the seeds bench met every row at all four crossings on commit
ec1e1e3, with the worst seed at 3.18 to 5.67 MHz when every case takes the extreme gain ratios of all measured
cases. The other benches have not been run at the crossings with that filter.

## Logic

The control logic in `rtl/` is synthesisable SystemVerilog on the reference clock (ref_clk), with an
asynchronous active-low reset (rst_n). Every flop is reset and every output is driven from a flop, except
prdata, which is decoded from the registers.

| Module | Contents |
| --- | --- |
| `rowvane_logic` | top level |
| `rowvane_synchroniser` | two-flop synchroniser, whose first flop takes either clock edge |
| `rowvane_monitor` | count of fb_slow rising edges over each window, and the phase check |
| `rowvane_sequencer` | start-up sequence, band search, lock watch and the sticky status bits |
| `rowvane_strikes` | saturating strike counter |
| `rowvane_registers` | APB register block |

### Operation

When you set enable, the sequencer raises ring_en and dcc_en and waits 4,000 cycles (16 µs) for the bias
and the ring's bias filter. It then holds vctrl at mid-window for 4,096 cycles (vc_preset high, cp_en low),
searches the band with vctrl still held, and closes the loop (vc_preset low, cp_en high). Clearing enable
returns every output but div_sel and band to its reset level.

Each search step waits 32 cycles after the band changes and then counts fb_slow rising edges over 4,096
cycles. A count of 256 means that the ring runs at exactly N times the reference, and one count is 0.39 % of
frequency. Band 0 is the slowest. A binary search from band 8 down to bit 0 keeps each trial band whose count
is at most 256. By then the last band kept (b) and the band above it have both been counted, and the loop is
closed on b + 1 when the two counts add up to less than 512, that is, when b + 1 lies nearer the target.
Where no trial was kept, band 0 is counted in a fifth window. If the band chosen is band 0 or 15 and its count
misses 256 by more than 16 (6.25 %), cal_fail is set and the loop is closed on that end band all the same.

A write to DIV or a rising enable starts a search, and a write to DIV during a search starts it again from
the preset. With the loop closed, windows run back to back. locked is set after four windows in a row within
256 ± 1 in which the phase check stayed steady. The phase check records the reference cycle, modulo 16, in
which fb_slow rises, and any change of it is a cycle slip. Once locked, a slip or a window outside 256 ± 2
clears locked and sets lost_lock at once. The lock watch goes on, so locked can return, while lost_lock stays
set until you clear it. After a loss of lock the sequencer searches again only if auto_recal is set and
cal_fail is clear, so by default the band stays frozen.

fb_slow is sampled first on the falling edge of ref_clk, because in lock it moves near the rising edge.

The limiter counts its diverts in a two-bit Gray code on divert_count (00, 01, 11, 10 as bits 1 and 0), so
each divert changes exactly one bit. Each bit passes two rising-edge flops of its own. While locked, a strike
is counted when the synchronised count differs from its value one cycle earlier, and a change within two
cycles after a counted one is taken as the same strike. Strikes less than two cycles apart therefore count
once, strikes two to three cycles apart count once or twice with their phase, and strikes three or more cycles
apart count once each. One divert lasts about 3 ns, so at most two fall between two samples. Two of them move
the count by two steps and still change it, so a close pair is never lost. Diverts while the loop is not locked,
as in acquisition, are not counted. The count has no reset of its own, and its level at power-up is not
counted because the loop is not locked then.

Note that a strike that arrives during a divert only extends it, so the count moves once for both. At tt a
second divert that began 30 ps after the first ended did not move the count either, while one that began
83 ps after did (design notes, Two-bit divert count).

| Parameter | Default | Meaning |
| --- | --- | --- |
| BIAS_CYCLES | 4000 | bias wait after enable, 16 µs |
| PRESET_CYCLES | 4096 | vctrl preset before a search, 16.4 µs |
| SETTLE_CYCLES | 32 | wait after each band change before a window |
| WINDOW_CYCLES | 4096 | window length, with 1/16 of it as the target count |
| LOCK_WINDOWS | 4 | good windows in a row before lock |
| REACH | 16 | counts by which an end band may miss the target before cal_fail |

### Registers

The bus is APB without wait states or error response. A write takes effect at the rising edge of its access
phase, and prdata is zero outside a read transfer.

| Address | Register | Field | Bits | Access | Reset | Meaning |
| --- | --- | --- | --- | --- | --- | --- |
| 0x0 | CTRL | enable | 0 | read/write | 0 | runs the ring and the sequence; a rising edge starts a search |
| 0x0 | CTRL | auto_recal | 1 | read/write | 0 | search again after a loss of lock, unless cal_fail is set |
| 0x0 | CTRL | band_override | 2 | read/write | 0 | use band_ovr and skip the search |
| 0x0 | CTRL | reserved | 7:3 | read zero | 0 | writes ignored |
| 0x1 | DIV | div_sel | 1:0 | read/write | 0 | N = 12, 14, 16, 18 for 0 to 3; a write starts a search while enabled |
| 0x1 | DIV | reserved | 7:2 | read zero | 0 | writes ignored |
| 0x2 | BAND | band_ovr | 3:0 | write | 0 | band used while band_override is set |
| 0x2 | BAND | band | 3:0 | read | 0 | band on the band output, the trial band during a search |
| 0x3 | STATUS | locked | 0 | read | 0 | lock, as on the locked output |
| 0x3 | STATUS | lost_lock | 1 | read, write one to clear | 0 | set on a loss of lock |
| 0x3 | STATUS | cal_fail | 2 | read | 0 | target beyond the end bands; cleared by any write to CTRL or DIV |
| 0x3 | STATUS | searching | 3 | read | 0 | preset or band search in progress |
| 0x4 | COUNT | count | 7:0 | read | 0 | last window count divided by 2, at most 255 (128 in lock) |
| 0x5 | STRIKES | strikes | 7:0 | read, any write clears | 0 | strikes counted in lock, saturating at 255 |
| 0x6, 0x7 | | | 7:0 | read zero | 0 | unused, writes ignored |

Writes to the read-only bits of STATUS, to COUNT and to the unused addresses are ignored. A strike counted in
the same cycle as a write to STRIKES leaves it at 1.

### Ports

| Port | Direction | Width | Reset | Use |
| --- | --- | --- | --- | --- |
| ref_clk | in | 1 | | 250 MHz reference, clocks every flop |
| rst_n | in | 1 | | asynchronous reset, active low |
| psel, penable, pwrite | in | 1 each | | APB control |
| paddr | in | 3 | | APB address |
| pwdata | in | 8 | | APB write data |
| prdata | out | 8 | 0 | APB read data |
| fb_slow | in | 1 | | divide-by-16 feedback tap, asynchronous |
| divert_count | in | 2 | | limiter's Gray count of diverts, one bit changes for each divert, asynchronous |
| band | out | 4 | 0 | ring band |
| div_sel | out | 2 | 0 | divide ratio |
| vc_preset | out | 1 | 1 | holds vctrl at 0.5 vdd |
| cp_en | out | 1 | 0 | enables the charge pump |
| ring_en | out | 1 | 0 | runs the ring |
| dcc_en | out | 1 | 0 | enables the duty-cycle corrector |
| locked | out | 1 | 0 | lock status |

Icarus (`-g2012`), Verilator's lint and Yosys's `read_slang` all accept the sources, and
`yosys -p "read_slang rtl/*.sv; synth -top rowvane_logic"` maps them to 153 flops and no latch.

### Logic bench

`make logic` runs the logic bench and prints its progress, and `signoff sim signoff/rowvane.toml logic` runs
it under signoff. It takes 2.5 to 3 CPU minutes. The Icarus reset test (`benches/logic_reset.sv`) holds reset
first with every input defined and then with fb_slow, divert_count, pwrite, paddr and pwdata unknown. It
checks every output and prdata for X or Z during and after reset and in a read of every address, and fails on
any. The cocotb cases (`benches/logic_cases.py`) close the loop around the edge-by-edge model through
`benches/harness.py`, which advances the model one reference period at each clock edge and drives fb_slow and
divert_count at the model's times. The model runs on nominal values typed in from the design (Ip 10 µA, R
8.45 kΩ, C1 56.2 pF, C2 1.2 pF, a 55 ps reset pulse, a 30 ps divider delay, band b at 2.5 GHz × 1.057^b at
mid-window and ±15 % across the window, a ±100 mV limiter with a 50 ns memory and 3 fC left by a strike, and a 25 kΩ preset tap).
They are not measurements. `tests/cases/logic_nominal.py` writes them to `tests/cases/logic_nominal.json`.

Every result below comes from one `signoff sim signoff/rowvane.toml logic` run on the model, on commit 2e3f477,
which passed all 17 cases with no unknown output after reset, over 956,390 reference cycles in 125 CPU seconds.
The 16 cases it shares with the run on commit 31e59ec gave the same results.

| Case | What it checks | Result |
| --- | --- | --- |
| reset_values | outputs and every register after reset and after a second reset | passed |
| register_access | reserved bits, read-only registers, unused addresses, prdata outside a read | passed |
| band_search, N = 12, 14, 16, 18 | band nearest the target by count, lock, COUNT 128, vctrl in the window | passed, bands 3, 6, 8 and 11 |
| lock | lock no sooner than four windows after closing, held for eight more with no slip | passed, locked 65.5 µs after closing |
| loss_of_lock | ring pinned 0.3 % short: lost_lock within one fb_slow period of the first slip, band frozen, lost_lock cleared by writing one | passed, lock fell 592 ns before the model's first slip |
| recalibration | with auto_recal set, a loss of lock starts one search and the loop locks again | passed |
| ratio_change | lock at N = 12, a write of N = 18 with auto_recal clear, a new search and lock | passed, band 3 then 11 |
| cal_fail, slow ring | ring at 0.6 of nominal, N = 18, auto_recal set: cal_fail on band 15, one search in 24 windows, cleared by a CTRL write, set again by a DIV write | passed |
| cal_fail, fast ring | ring at 1.7 of nominal, N = 12: as above on band 0 | passed |
| strikes | 100 strikes of ±1 mA at random phases 3 to 15 cycles apart count 100, 300 count 255, two 1.5 cycles apart count 1 | passed |
| close_diverts | two strikes of opposite sign 3 ns apart, at 16 phases of the reference clock, each give two diverts and count exactly 1 | passed, counted 1 at every phase, 4 pairs with no sampling edge between their diverts |
| divert_in_acquisition | a strike between closing and lock is not counted | passed |
| reset_in_search | reset in the second search step, then a new search and lock | passed |
| band_override | a forced band is used alone, with no search, and the loop locks on it | passed |

The fault `logic_farther_band` in `signoff/rowvane.toml` plants a band search that keeps the farther of the two
bands around the target (`tests/faults/logic_farther_band.patch`). In a `signoff run` of the spec and faults
checks on a configuration that held the logic bench and this fault alone, the fault was caught by
logic_failures: band_search at N = 12, 14 and 18, ratio_change and reset_in_search failed with it (that run
had 15 cases, before recalibration was added). N = 16 still passes, because bands 8 and 9 lie within the two
counts of quantisation of each other there.

## Logic layout

The logic goes through the stock OpenROAD flow scripts (ORFS, in `$FLOW_HOME`) on the asap7 platform. Synthesis
reads the same SystemVerilog files that the benches simulate, through Yosys's slang front end. `benches/flow.py`
runs the flow on one thread, then times the routed design with OpenSTA at each corner on its own, from the
flow's final database, the constraints it wrote and the parasitics that OpenRCX extracted. It prints the
figures and fails when a flow step fails or a report is missing or cannot be read. `make flow` runs it in
`build/flow/` and draws `doc/logic_layout.png` with the klayout module of `$PYTHON_EXE` (set KLAYOUT_PYTHON to
use another). Under signoff it is the flow bench (`signoff sim signoff/rowvane.toml flow`).

| Setting | Value |
| --- | --- |
| Synthesis library | slow (CORNER = WC) |
| Repair and timing corners | slow: asap7 SS NLDM libraries, 0.63 V, 100 °C; fast: FF, 0.77 V, 25 °C |
| Hold margin in repair | 20 ps |
| Floorplan | core utilisation 40 %, placement density 0.55, square core, 2 µm margin |
| Clock | ref_clk, 4.0 ns, 20 ps uncertainty |
| Bus, reset and analog controls | 0.8 ns at most and 0 at least against ref_clk, in and out; BUFx2 drive, 2 fF load |
| fb_slow and divert_count | at most 2.0 ns to the synchronisers' first flops, no hold check |
| Derate | 0.95 early, 1.05 late, on cells and nets |

rst_n is timed as a synchronous input, so you must release it on ref_clk. Its recovery check behind the 0.8 ns
input budget is the worst setup path at both corners.

The figures below come from the flow bench in the CI run on commit b2680e0. `make flow` on the same logic and
flow drew the plot.

| Figure | slow | fast |
| --- | --- | --- |
| Violations after detailed routing (DRC, antenna) | 0, 0 | |
| Worst setup slack, recovery included | 1.138 ns | 1.160 ns |
| Worst hold slack, removal included | 0.063 ns | 0.020 ns |
| Cells, fill and tap cells aside | 1,196 | |
| Core area, cell area and utilisation | 309.9 µm², 150 µm², 48 % | |
| CPU time of the flow and both timing runs | 282 s | |

![Routed logic, metals M1 to M7](doc/logic_layout.png)

KLayout's DRC deck and LVS are not run on the logic. The flow's `make lvs` fails as installed, so it is left out.

The fault `flow_fast_corner_dropped` (`tests/faults/flow_fast_corner_dropped.patch`) gives the flow the slow
corner alone, as the platform's one-corner default would. Repair then never sees the fast library's short hold
paths, and flow_hold_fast catches it. In the CI run on b2680e0 the worst hold slack at fast fell from 0.020 ns
to −0.004 ns, and the faulted flow took 237 CPU seconds. The catch rests on a few picoseconds, so a change to
the logic can move it.

## Layout

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, and `rowvane.sp`, which joins them with their wire loads |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `flow/` | the logic's OpenROAD flow settings, constraints, timing script and layout plot |
| `benches/` | the ring, strike, acquisition, corrector, loop, logic and flow benches, the block benches that feed the model, the ring's noise estimate, the crossings bench, the margins report and the behavioural parts of the settling run |
| `model/` | the edge-by-edge loop model, its analysis, and the loop calculation used to size the filter |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases for every measurement script, their written inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |
