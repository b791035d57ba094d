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

Each figure names the run that made it. "Schematic" means ngspice on the hand-written cells with junction
areas and wire loads. The lock figures come from the two-run form of the lock bench described below. Rows that
are not met yet are listed in `signoff/pending` with their reasons.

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
LOCK_ROWS
| Bandwidth, peaking, jitter, ramp and strike slips | see the specification | not measured yet | | model bench | model |
| Spine duty under mismatch | 50 ±2 % | not measured yet | | corrector bench | schematic |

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

A whole `signoff run` takes about LOCK_MINUTES minutes on 8 cores, most of it the lock bench.

## Lock bench

A 40 ns slice of the whole transistor deck at tt took 9,875 accepted steps, 40,373 Newton
iterations and 224 CPU seconds, so the roughly 0.8 µs that the loop needs to settle and then hold 30 cycles would take about
79 minutes a corner (`make slice`, 4 ps steps). The lock bench therefore uses two runs. The settling run has the pump, limiter,
filter, PFD, reference buffer and bias as transistors, with a behavioural oscillator and divider fitted at the
same corner to the transistor ring, buffer and corrector. It starts with the band and vctrl that band search
would leave and a phase error of 600 ps, and runs for 1.5 µs. The transistor run then starts every block from the
settling run's end state and runs 36 reference cycles. Its first ten cycles are checked for exactly N ring
cycles between feedback edges and for an UP−DN difference of the right sign, and residual_ps is the greatest
phase error over its last 20 cycles.

## Layout

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, and `rowvane.sp`, which joins them with their wire loads |
| `benches/` | the ring, strike and loop benches and the behavioural parts of the settling run |
| `model/` | loop calculation used to size the filter |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases for every measurement script |
| `doc/` | design review, design notes and plots |
