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
                                 └─ fb_slow                  └─ divert_toggle
 bias (current reference) feeds the pump, limiter, ring (through a low-pass) and DCC
```

## Results

Each figure names the bench that made it, all of them in one `signoff run` of the whole configuration.
"Schematic" means ngspice on the hand-written cells with junction areas and wire loads. The lock figures
come from the two-run form of the lock bench described below. Rows that are not met yet are listed in
`signoff/pending` with their reasons.

| Figure | Limit | Result | Corners | Run | From |
| --- | --- | --- | --- | --- | --- |
| Lowest band at the window bottom | at most 3.0 GHz | 1.99 to 2.22 GHz | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Highest band at the window top | at least 4.5 GHz | 5.58 to 8.06 GHz | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Overlap of adjacent bands | at least 20 % of band width | 59.2 % or more | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Band 0 at mid-window (band search) | at most 3.0 GHz | 2.58 GHz or less | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Band 15 at mid-window (band search) | at least 4.5 GHz | 5.03 GHz or more | tt, ss, ff at −40 and 125 °C | ring bench | schematic |
| Strike disturbance, limiter in against removed | at most 30 % (15 % stretch) | 1.32 to 1.62 % | tt, ss, ff, wire loads single and doubled | strike bench | schematic |
| Diverts from one strike | at most 1 | 1 | tt, ss, ff, both wire loads | strike bench | schematic |
| Charge a strike leaves on the filter | none set | 2.8 to 3.5 fC | tt, ss, ff, both wire loads | strike bench | schematic |
| False and missed trips over 10 mismatch seeds | 0 | 0 and 0 | tt, ss, ff, both wire loads | strike bench | schematic |
| Greatest phase error over the last 20 transistor cycles | at most 20 ps | 7.28 ps at tt, 3.84 to 8.81 ps over tt, ss and ff, 7.92 ps at tt with doubled wire loads | tt, ss, ff | lock bench, transistor run | schematic |
| Phase error at the start of the settling run | at least 500 ps | 590 to 595 ps | tt, ss, ff | lock bench, settling run | schematic front end, behavioural oscillator and divider |
| Reference cycles on transistors | at least 30 | 33 | tt, ss, ff | lock bench, transistor run | schematic |
| Wrong ring counts and wrong correction signs in the first ten cycles | 0 | 0 and 0, all ten cycles checked | tt, ss, ff | lock bench, transistor run | schematic |
| Power in lock, corrector and spine buffer included | at most 12 mW | 0.99 mW | tt | lock bench, transistor run | schematic |
| Phase-step response, model against transistors | within 20 % | not measured yet | | lock bench | model |
| Bandwidth, peaking, jitter, ramp and strike slips | see the specification | not measured yet | | model bench | model |
| Spine duty under mismatch | 50 ±2 % | not measured yet | | corrector bench | schematic |

![Lock transient at tt](doc/lock_transient.png)

The plot shows both runs of the lock bench at tt (schematic), drawn by `benches/plot_lock.py` from the run
above.

Block figures from the same run (schematic):

| Figure | tt | ss | ff | Bench |
| --- | --- | --- | --- | --- |
| Band chosen for 4.5 GHz | 11 | 13 | 10 | lock, band search at mid-window |
| Kvco of that band at its lock voltage | 4.32 GHz/V | 4.17 GHz/V | 4.40 GHz/V | lock, tuning fit |
| Ip, bias current into the pump | 10.03 µA | 7.96 µA | 13.16 µA | strike |
| Comparator trip levels across Rs | +104 / −109 mV | +99 / −106 mV | +111 / −111 mV | strike |
| PFD reset pulse, shorter of UP and DN in lock | 55.3 ps | 68.2 ps | 48.6 ps | lock, transistor run |
| Ring range covered at both −40 and 125 °C, band 0 at 0.3 vdd to band 15 at 0.7 vdd | 2.16 to 6.68 GHz | 2.03 to 5.58 GHz | 2.22 to 7.76 GHz | ring |

## Getting started

You need ngspice 45 with OSDI, the ASAP7 PDK in `$PDK_ROOT/asap7`, Python 3.11 with venv, GNU make and the
`signoff` command, which judges every figure against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

| Command | What it does |
| --- | --- |
| `make` | installs the Python packages in `build/venv`, runs the lock bench at tt and writes `doc/lock_transient.png` |
| `make test` | runs pytest, then `signoff run signoff/rowvane.toml` on every bench and corner |
| `make slice` | times a 40 ns slice of the whole transistor deck (`CORNER=ss` for another corner) |
| `make ring`, `make strike` | one bench at one corner (`CORNER=tt` by default) |

A whole `signoff run` took 35 minutes on 8 cores, most of it the lock bench, and ends in `SIGNOFF OPEN`
while the rows in `signoff/pending` stay open.

## Lock bench

A 40 ns slice of the whole transistor deck at tt took 9,875 accepted steps, 40,373 Newton iterations and
224 CPU seconds (`make slice`, 4 ps steps). The 0.8 µs that the loop needs to settle and then hold 30 cycles
would take about 79 minutes a corner, so the lock bench uses two runs.

1. The band is chosen at mid-window as band search does, and the chosen band's tuning curve is fitted from a
   slow vctrl ramp on the transistor ring, buffer and corrector. One check point on the whole ring path with
   the divider anchors the fit, and the control voltage for 4.5 GHz is preset from it. The ring's bias
   low-passes start at the level the running ring holds them at.
2. The settling run has the reference buffer, PFD, pump, limiter, filter and bias as transistors, and a
   behavioural oscillator and divider fitted at the same corner. It starts from the preset band and vctrl with
   a phase error of 600 ps and runs for 1 µs. Its first phase error is step_ps.
3. The transistor run starts every block from the settling run's end state, 10 ps beyond its end phase so
   that there is a correction to check, and runs 32 reference cycles. In its first ten cycles the ring must
   give exactly N cycles between feedback edges and the UP−DN pulse difference must have the sign of the
   phase error. residual_ps is the greatest phase error over its last 20 cycles, and power_mw is the mean
   supply power over them.

Each bench prints its accepted time steps and CPU seconds, and rows of the project's configuration bound the
steps. The bounds restate the CPU budget of the plan from measured runs.

| Bench | Runs a corner | Steps bound | Steps measured | CPU measured |
| --- | --- | --- | --- | --- |
| ring | one at each temperature end | 25,000 | 21,430 to 21,490 | about 90 to 120 s |
| strike | one for each wire load | 140,000 | 127,098 | 620 to 650 s |
| lock | one, and a second with doubled wire loads at tt | 230,000 | 174,009 to 184,753 | 1,243 to 1,389 s |

## Layout

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, and `rowvane.sp`, which joins them with their wire loads |
| `benches/` | the ring, strike and loop benches and the behavioural parts of the settling run |
| `model/` | loop calculation used to size the filter |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases for every measurement script |
| `doc/` | design review, design notes and plots |
