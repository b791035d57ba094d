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
and the ring's bias filter. It then holds vctrl at mid-window for 512 cycles (vc_preset high, cp_en low),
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
divert_toggle passes two rising-edge flops. While locked, each change of it counts one strike, and a change
within two cycles after a counted one is taken as the same strike, so strikes closer together than three
cycles count once. Diverts while the loop is not locked, as in acquisition, are not counted.

| Parameter | Default | Meaning |
| --- | --- | --- |
| BIAS_CYCLES | 4000 | bias wait after enable, 16 µs |
| PRESET_CYCLES | 512 | vctrl preset before a search, 2.05 µs |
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
| divert_toggle | in | 1 | | limiter output that flips once for each divert, asynchronous |
| band | out | 4 | 0 | ring band |
| div_sel | out | 2 | 0 | divide ratio |
| vc_preset | out | 1 | 1 | holds vctrl at 0.5 vdd |
| cp_en | out | 1 | 0 | enables the charge pump |
| ring_en | out | 1 | 0 | runs the ring |
| dcc_en | out | 1 | 0 | enables the duty-cycle corrector |
| locked | out | 1 | 0 | lock status |

Icarus (`-g2012`), Verilator's lint and Yosys's `read_slang` all accept the sources, and
`yosys -p "read_slang rtl/*.sv; synth -top rowvane_logic"` maps them to 149 flops and no latch.

### Logic bench

`make logic` runs the logic bench and prints its progress, and `signoff sim signoff/rowvane.toml logic` runs
it under signoff. It takes 2.5 to 3 CPU minutes. The Icarus reset test (`benches/logic_reset.sv`) holds reset
first with every input defined and then with fb_slow, divert_toggle, pwrite, paddr and pwdata unknown. It
checks every output and prdata for X or Z during and after reset and in a read of every address, and fails on
any. The cocotb cases (`benches/logic_cases.py`) close the loop around the edge-by-edge model through
`benches/harness.py`, which advances the model one reference period at each clock edge and drives fb_slow and
divert_toggle at the model's times. The model runs on nominal values typed in from the plan (Ip 10 µA, R
9.5 kΩ, C1 50 pF, C2 1.2 pF, a 55 ps reset pulse, a 30 ps divider delay, band b at 2.5 GHz × 1.057^b at
mid-window and ±15 % across the window, a ±100 mV limiter with a 50 ns memory and 3 fC left by a strike).
They are not measurements. `tests/cases/logic_nominal.py` writes them to `tests/cases/logic_nominal.json`.

Every result below comes from one `make logic` run on the model, which passed all 16 cases with no unknown
output after reset, over 850,328 reference cycles in 149 CPU seconds.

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
| divert_in_acquisition | a strike between closing and lock is not counted | passed |
| reset_in_search | reset in the second search step, then a new search and lock | passed |
| band_override | a forced band is used alone, with no search, and the loop locks on it | passed |

The fault `logic_farther_band` in `signoff/rowvane.toml` plants a band search that keeps the farther of the two
bands around the target (`tests/faults/logic_farther_band.patch`). In a `signoff run` of the spec and faults
checks on a configuration that held the logic bench and this fault alone, the fault was caught by
logic_failures: band_search at N = 12, 14 and 18, ratio_change and reset_in_search failed with it (that run
had 15 cases, before recalibration was added). N = 16 still passes, because bands 8 and 9 lie within the two
counts of quantisation of each other there.

## Layout

| Folder | Contents |
| --- | --- |
| `cells/` | one block a file, and `rowvane.sp`, which joins them with their wire loads |
| `benches/` | the ring, strike and loop benches and the behavioural parts of the settling run |
| `model/` | loop calculation used to size the filter |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases for every measurement script |
| `doc/` | design review, design notes and plots |
