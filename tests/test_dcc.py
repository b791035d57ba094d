from pathlib import Path

import numpy as np
import pytest

from benches import dcc, mismatch, spice, wave

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
VDD = 0.7


def clock(frequency, duty, cycles, points_per_cycle=200, edge=0.05, drift=0.0, vdd=VDD):
    """Trapezoid clock whose high time at vdd/2 is duty of a period, moving by drift a cycle."""
    t = np.linspace(0, cycles / frequency, cycles * points_per_cycle + 1)
    share = duty + drift * t * frequency
    phase = (t * frequency + edge / 2) % 1 - edge / 2
    rise = (phase + edge / 2) / edge
    fall = (share + edge / 2 - phase) / edge
    return t, vdd * np.clip(np.minimum(rise, fall), 0, 1)


# Measure duty over a window

@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_window_duty_of_known_clock(duty):
    t, v = clock(3.0e9, duty, 30)
    assert dcc.window_duty(t, v, VDD / 2, 2e-9, t[-1]) == pytest.approx(duty, abs=1e-4)


def test_window_duty_tells_a_swapped_edge():
    # The inverted clock is high where the original is low
    t, v = clock(4.5e9, 0.40, 30)
    assert dcc.window_duty(t, VDD - v, VDD / 2, 1e-9, t[-1]) == pytest.approx(0.60, abs=1e-4)


def test_window_duty_does_not_halve_or_double():
    t, v = clock(4.5e9, 0.30, 40)
    measured = dcc.window_duty(t, v, VDD / 2, 1e-9, t[-1])
    assert measured == pytest.approx(0.30, abs=1e-4)
    assert measured != pytest.approx(0.15, abs=0.05)
    assert measured != pytest.approx(0.60, abs=0.05)


def test_window_duty_reads_only_its_window():
    # 40 % for 20 cycles, then 60 %
    first_t, first_v = clock(3.0e9, 0.40, 20)
    second_t, second_v = clock(3.0e9, 0.60, 20)
    t = np.concatenate((first_t, first_t[-1] + second_t[1:]))
    v = np.concatenate((first_v, second_v[1:]))
    middle = first_t[-1]
    assert dcc.window_duty(t, v, VDD / 2, 0.5e-9, middle) == pytest.approx(0.40, abs=1e-4)
    assert dcc.window_duty(t, v, VDD / 2, middle + 0.1e-9, t[-1]) == pytest.approx(0.60, abs=1e-4)


def test_window_without_edges_fails():
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(dcc.BenchError):
        dcc.window_duty(t, np.full_like(t, VDD), VDD / 2, 0, t[-1])
    t, v = clock(3.0e9, 0.5, 30)
    with pytest.raises(dcc.BenchError):
        dcc.window_duty(t, v, VDD / 2, 2.1e-9, 2.2e-9)


def test_period_with_a_glitch_fails():
    t, v = clock(3.0e9, 0.5, 30)
    v = v.copy()
    # Pull the clock low for 1 % of a period in the middle of its 16th high phase
    middle = np.nonzero(np.abs(t - 15.25 / 3.0e9) < 0.005 / 3.0e9)[0]
    v[middle] = 0.0
    with pytest.raises(dcc.BenchError):
        dcc.window_duty(t, v, VDD / 2, 2e-9, t[-1])


def test_garbled_waveform_fails():
    t, v = clock(3.0e9, 0.5, 30)
    v = v.copy()
    v[900] = np.nan
    with pytest.raises(wave.WaveformError):
        dcc.window_duty(t, v, VDD / 2, 0, t[-1])


# Check settling

@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_settled_duty_is_the_last_window(duty):
    t, v = clock(4.5e9, duty, 60)
    assert dcc.settled_duty(t, v, VDD / 2, 3e-9) == pytest.approx(duty, abs=1e-4)


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_drifting_duty_is_not_settled(drift):
    # 0.1 % a cycle moves the duty by about 1.3 % from one 3 ns window to the next at 4.5 GHz
    t, v = clock(4.5e9, 0.45, 60, drift=drift)
    with pytest.raises(dcc.NotSettled):
        dcc.settled_duty(t, v, VDD / 2, 3e-9)


def test_slow_drift_within_the_bound_settles():
    # 0.001 % a cycle moves it by 0.027 % over three 3 ns windows, under the 0.05 % bound
    t, v = clock(4.5e9, 0.45, 60, drift=1e-5)
    late = 0.45 + 1e-5 * 60
    assert dcc.settled_duty(t, v, VDD / 2, 3e-9) == pytest.approx(late - 1e-5 * 6.75, abs=2e-4)


def test_duty_still_only_over_two_windows_is_not_settled():
    # 49 % for 14 cycles (3.1 ns), then 50 % for the last 27 (6 ns), as at the turn of a ringing loop
    pieces = [clock(4.5e9, duty, cycles) for duty, cycles in ((0.50, 30), (0.49, 14), (0.50, 27))]
    t, v = pieces[0]
    for piece_t, piece_v in pieces[1:]:
        t = np.concatenate((t, t[-1] + piece_t[1:]))
        v = np.concatenate((v, piece_v[1:]))
    assert dcc.settled_duty(t, v, VDD / 2, 3e-9, windows=2) == pytest.approx(0.50, abs=1e-4)
    with pytest.raises(dcc.NotSettled):
        dcc.settled_duty(t, v, VDD / 2, 3e-9)


def test_run_shorter_than_its_windows_fails():
    t, v = clock(4.5e9, 0.5, 20)
    with pytest.raises(dcc.BenchError):
        dcc.settled_duty(t, v, VDD / 2, 3e-9)
    with pytest.raises(dcc.BenchError):
        dcc.settled_duty(t[:1], v[:1], VDD / 2, 3e-9)


# Pick the worst cases

def test_worst_cases_of_known_duties():
    duties = {(None, 3.0e9, 0.35): 0.4998, (1, 3.0e9, 0.65): 0.4921, (2, 4.5e9, 0.35): 0.5063,
              (3, 4.5e9, 0.65): 0.5010}
    assert dcc.worst_cases(duties) == ((1, 3.0e9, 0.65), (2, 4.5e9, 0.35))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    items = [((1, 3.0e9, 0.35), 0.5012), ((2, 4.5e9, 0.65), 0.4870), ((3, 3.0e9, 0.65), 0.5140),
             ((4, 4.5e9, 0.35), 0.4990)][::order]
    low, high = dcc.worst_cases(dict(items))
    assert low == (2, 4.5e9, 0.65)
    assert high == (3, 3.0e9, 0.65)


def test_worst_cases_keep_a_worse_nominal():
    duties = {(None, 4.5e9, 0.65): 0.4790, (1, 4.5e9, 0.65): 0.4950, (2, 4.5e9, 0.65): 0.5050,
              (None, 3.0e9, 0.35): 0.5230}
    assert dcc.worst_cases(duties) == ((None, 4.5e9, 0.65), (None, 3.0e9, 0.35))


def test_worst_cases_of_nothing_fail():
    with pytest.raises(dcc.BenchError):
        dcc.worst_cases({})


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, 1.0, 50.0, -0.5, "0.5", None])
def test_worst_cases_with_a_garbled_duty_fail(bad):
    with pytest.raises(dcc.BenchError):
        dcc.worst_cases({(None, 3.0e9, 0.35): 0.5, (1, 3.0e9, 0.35): bad})


def test_case_labels():
    assert dcc.case_label((None, 3.0e9, 0.35)) == "nominal, 35 % at 3.0 GHz"
    assert dcc.case_label((7, 4.5e9, 0.65)) == "seed 7, 65 % at 4.5 GHz"


# Size the source and the runs

def test_source_high_of_known_error():
    # ck_in read 0.2 % high at 3 GHz, so the source's 116.67 ps loses 0.667 ps
    high = dcc.source_high(1 / 3.0e9, 0.35 / 3.0e9, 0.352, 0.35)
    assert high == pytest.approx(0.348 / 3.0e9, rel=1e-9)
    assert high == pytest.approx(116.0e-12, abs=0.01e-12)


def test_source_high_moves_against_the_error():
    plain = 0.65 / 4.5e9
    assert dcc.source_high(1 / 4.5e9, plain, 0.65, 0.65) == pytest.approx(plain)
    assert dcc.source_high(1 / 4.5e9, plain, 0.655, 0.65) < plain
    assert dcc.source_high(1 / 4.5e9, plain, 0.645, 0.65) > plain


@pytest.mark.parametrize("measured", [0.99, -0.40])
def test_source_high_out_of_reach_fails(measured):
    with pytest.raises(dcc.BenchError):
        dcc.source_high(1 / 4.5e9, 0.35 / 4.5e9, measured, 0.35)


def pulse_duty(card, vdd):
    """High share at half swing of a PULSE card, from its own numbers."""
    first, second, delay, rise, fall, width, period = (float(word) for word in card[6:-1].split())
    assert rise == fall
    held = (width + rise) / period
    return held if second == vdd else 1 - held


@pytest.mark.parametrize("duty", [0.35, 0.65])
def test_source_gives_its_high_time(duty):
    period = 1 / 4.5e9
    card = dcc.source(period, duty * period, 0.7)
    assert pulse_duty(card, 0.7) == pytest.approx(duty, rel=1e-6)


def test_source_starts_in_its_longer_phase():
    period = 1 / 3.0e9
    assert dcc.source(period, 0.35 * period, 0.7).startswith("PULSE(0 0.7 1.000e-11 ")
    assert dcc.source(period, 0.65 * period, 0.7).startswith("PULSE(0.7 0 1.000e-11 ")


@pytest.mark.parametrize("high", [0.0, 15e-12, 210e-12, 222.3e-12])
def test_source_without_room_for_its_edges_fails(high):
    with pytest.raises(dcc.BenchError):
        dcc.source(1 / 4.5e9, high, 0.7)


def test_run_length_is_whole_periods():
    period = 1 / 3.5e9
    stop = dcc.run_length(period, 17e-9, window=3e-9)
    assert stop / period == pytest.approx(round(stop / period), abs=1e-9)
    # 17 ns and three 3 ns windows are 91 periods of 3.5 GHz
    assert stop == pytest.approx(91 * period)
    assert dcc.run_length(period, 17.1e-9, window=3e-9) == pytest.approx(92 * period)
    assert dcc.run_length(period, 20e-9, window=3e-9, windows=2) == pytest.approx(91 * period)
    # and exactly 78 periods of 3 GHz
    assert dcc.run_length(1 / 3.0e9, 17e-9, window=3e-9) == pytest.approx(78 / 3.0e9)


# Read the tables

def test_truncated_table_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "dcc_run_truncated.txt")


def test_garbled_table_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "dcc_run_garbled.txt")


def test_missing_column_fails():
    t, v = clock(3.0e9, 0.5, 10)
    with pytest.raises(dcc.BenchError):
        dcc.columns({"time": t, "v(ck_dcc)": v}, ["time", "v(clk_spine)"])
    with pytest.raises(dcc.BenchError):
        dcc.end_state({"time": t, "v(xdcc.vc)": v})


def test_end_state_takes_the_last_point():
    table = {dcc.vector(node): np.array([0.1, 0.2, 0.3 + index / 100]) for index, node in enumerate(dcc.STATE_NODES)}
    state = dcc.end_state(table)
    assert set(state) == set(dcc.STATE_NODES)
    assert state["vc"] == pytest.approx(0.30)
    assert state[dcc.STATE_NODES[-1]] == pytest.approx(0.30 + (len(dcc.STATE_NODES) - 1) / 100)


def test_end_state_holds_the_spine_and_the_adjuster():
    table = {dcc.vector(node): np.array([0.7, 0.0]) for node in dcc.STATE_NODES}
    table["v(clk_spine)"] = np.array([0.0, 0.627])
    table["v(xdcc.drive2)"] = np.array([0.7, 0.003])
    state = dcc.end_state(table)
    assert state["clk_spine"] == pytest.approx(0.627)
    assert state["drive2"] == pytest.approx(0.003)
    assert {"stage1", "stage2", "stage3", "drive1"} <= set(state)


def test_end_state_without_the_spine_fails():
    table = {dcc.vector(node): np.array([0.1, 0.2]) for node in dcc.STATE_NODES}
    del table["v(clk_spine)"]
    with pytest.raises(dcc.BenchError):
        dcc.end_state(table)


def test_vector_names_the_spine_outside_the_corrector():
    assert dcc.vector("clk_spine") == "v(clk_spine)"
    assert dcc.vector("stage3") == "v(xdcc.stage3)"


# Offset the corrector and the bias

def offsets_by_device(text):
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].startswith("N"):
            found[f"{cell}.{words[0].lower()}"] = (float(line.split("delvtrand=")[1].split()[0])
                                                  if "delvtrand=" in line else None)
    return found


def test_seed_netlist_offsets_corrector_and_bias_only():
    text, devices = dcc.seed_netlist((CASES / "dcc_seed_netlist.sp").read_text(), 4)
    found = offsets_by_device(text)
    assert devices == 4
    assert found["ringbuf.nsecond_n2"] is None
    assert found["dcc.nin_average"] == pytest.approx(mismatch.offset(4, "dcc.nin_average", 96), rel=1e-5)
    assert found["dcc.nstarve1"] == pytest.approx(mismatch.offset(4, "dcc.nstarve1", 1), rel=1e-5)
    assert found["dcc.npush6"] == pytest.approx(mismatch.offset(4, "dcc.npush6", 56), rel=1e-5)
    assert found["bias.nmirror_dcc"] == pytest.approx(mismatch.offset(4, "bias.nmirror_dcc", 256), rel=1e-5)
    assert "$ pair device" in text


def test_seed_netlist_of_the_cells_offsets_every_device():
    source = "".join((CELLS / f"{cell}.sp").read_text() for cell in dcc.REQUIRED_CELLS)
    text, devices = dcc.seed_netlist(source, 1)
    found = offsets_by_device(text)
    expected = [name for name in found if name.split(".")[0] in dcc.SEED_CELLS]
    assert devices == len(expected) > 40
    assert all(found[name] is not None for name in expected)
    assert all(value is None for name, value in found.items() if name.startswith("ringbuf."))


def test_seed_netlist_without_the_bias_fails():
    source = (CASES / "dcc_seed_netlist.sp").read_text()
    with pytest.raises(mismatch.MismatchError):
        dcc.seed_netlist(source[:source.index(".subckt bias")], 1)


# Build the deck

def test_netlist_without_the_buffer_fails():
    with pytest.raises(dcc.BenchError):
        dcc.check_cells(".subckt dcc a\n.ends\n.subckt bias b\n.ends\n")
    dcc.check_cells(".subckt dcc a\n.ends\n.SUBCKT bias b\n.ends\n.subckt ringbuf c\n.ends\n")


def test_deck_drives_ck_in_through_the_buffer(tmp_path):
    period = 1 / 3.0e9
    text = dcc.deck("nominal_3.0ghz_35", period, 0.35 * period, 0.665, 80e-9, tmp_path / "h.sp",
                    tmp_path / "n.sp", hold=5e-9)
    assert "Rclock clock_source ph2 1000" in text
    assert "Xringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss ringbuf" in text
    assert "Xdcc ck_dcc dcc_en ib_dcc clk_spine vdd vss dcc" in text
    assert "Cspine clk_spine vss 50f" in text
    assert "Cw_clk_spine clk_spine vss {0.5f*wire_scale}" in text
    assert "PWL(0 0 5.0000e-09 0 5.0100e-09 0.665)" in text
    assert "Vclock clock_source 0 PULSE(0 0.665 1.000e-11 1.000e-11 1.000e-11 1.066667e-10 3.333333e-10)" in text
    assert ".ic" not in text
    assert "tran 6.6667e-12 8.000000e-08 0 6.6667e-12" in text
    saved = "v(clk_spine) v(ck_dcc) " + " ".join(f"v(xdcc.{node})" for node in dcc.STATE_NODES if node != "clk_spine")
    assert "v(xdcc.clk_spine)" not in text
    assert "v(xdcc.drive2)" in saved
    assert ".options method=trap trtol=1000" in text
    assert text.index(f"save {saved}") < text.index("tran ")
    assert f"wrdata nominal_3.0ghz_35.txt {saved}" in text
    assert text.rstrip().endswith(".end")


def test_deck_starts_from_a_state(tmp_path):
    period = 1 / 4.5e9
    text = dcc.deck("seed03_4.5ghz_65", period, 0.65 * period, 0.7, 34e-9, tmp_path / "h.sp",
                    tmp_path / "netlist_seed03.sp", state={"vc": 0.2855, "pair_out": 0.2, "clk_spine": 0.627})
    assert ".ic v(clk_spine)=0.627000 v(xdcc.pair_out)=0.200000 v(xdcc.vc)=0.285500" in text
    assert "Rtie_dcc_en dcc_en vdd 1000" in text
    assert f".include {tmp_path / 'netlist_seed03.sp'}" in text
    assert "wrdata seed03_4.5ghz_65.txt v(clk_spine) v(ck_dcc) v(xdcc.vc)" in text


# Carry a seed's shift to the second frequency

def test_shifted_state_of_known_move():
    base = {"vc": 0.30, "pair_out": 0.20}
    reference = {"vc": 0.40, "pair_out": 0.21}
    moved = {"vc": 0.42, "pair_out": 0.19}
    state = dcc.shifted(base, reference, moved)
    assert state["vc"] == pytest.approx(0.32)
    assert state["pair_out"] == pytest.approx(0.18)


def test_shifted_state_takes_the_sign_of_the_move():
    base = {"vc": 0.30}
    assert dcc.shifted(base, {"vc": 0.40}, {"vc": 0.38})["vc"] == pytest.approx(0.28)
    assert dcc.shifted(base, {"vc": 0.38}, {"vc": 0.40})["vc"] == pytest.approx(0.32)


def test_shifted_state_with_a_missing_node_fails():
    with pytest.raises(dcc.BenchError):
        dcc.shifted({"vc": 0.3, "vref": 0.35}, {"vc": 0.4, "vref": 0.35}, {"vc": 0.42})


# Carry the nominal correction to the second frequency

def test_scaled_state_of_known_correction():
    # 80 mV above half supply at 3.0 GHz is 53.3 mV at 4.5 GHz
    state = dcc.scaled({"vc": 0.43, "miller": 0.429, "pair_out": 0.245, "vref": 0.35}, 0.35, 3.0 / 4.5)
    assert state["vc"] == pytest.approx(0.35 + 0.08 * 2 / 3, abs=1e-9)
    assert state["miller"] == pytest.approx(0.35 + 0.079 * 2 / 3, abs=1e-9)
    assert state["pair_out"] == pytest.approx(0.245)
    assert state["vref"] == pytest.approx(0.35)


def test_scaled_state_keeps_the_side_of_half_supply():
    below = dcc.scaled({"vc": 0.26, "miller": 0.26}, 0.35, 0.5)
    above = dcc.scaled({"vc": 0.44, "miller": 0.44}, 0.35, 0.5)
    assert below["vc"] == pytest.approx(0.305)
    assert above["vc"] == pytest.approx(0.395)
    assert dcc.scaled({"vc": 0.44, "miller": 0.44}, 0.35, 1.0)["vc"] == pytest.approx(0.44)


def test_scaled_state_without_vc_fails():
    with pytest.raises(dcc.BenchError):
        dcc.scaled({"miller": 0.43, "pair_out": 0.245}, 0.35, 2 / 3)


@pytest.mark.parametrize("ratio", [0.0, -2 / 3, 1.5, 3.0])
def test_scaled_state_with_a_wrong_ratio_fails(ratio):
    with pytest.raises(dcc.BenchError):
        dcc.scaled({"vc": 0.43, "miller": 0.43}, 0.35, ratio)


# Continue a run that has not settled

class ScriptedBench(dcc.Bench):
    """Bench whose runs return the given tables in turn and keep the decks they were given."""

    def __init__(self, tables, tmp_path):
        self.header, self.netlist, self.folder, self.vdd = tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, VDD
        self.level = VDD / 2
        self.highs = {(4.5e9, 0.35): 0.35 / 4.5e9}
        self.tables, self.decks = list(tables), []

    def simulate(self, name, text):
        self.decks.append((name, text))
        return self.tables.pop(0)


def run_table(frequency, duty, cycles, drift=0.0, spine_end=None):
    t, spine = clock(frequency, duty, cycles, drift=drift)
    _, clock_in = clock(frequency, 0.35, cycles)
    table = {"time": t, "v(clk_spine)": spine, "v(ck_dcc)": clock_in}
    for index, node in enumerate(dcc.STATE_NODES):
        if node not in dcc.OUTER_NODES:
            table[dcc.vector(node)] = np.full(t.size, 0.1 + index / 100)
    if spine_end is not None:
        table["v(clk_spine)"][-1] = spine_end
    return table


def test_continuation_starts_from_the_whole_end_state_for_half_the_settling(tmp_path):
    moving = run_table(4.5e9, 0.48, 90, drift=1e-4, spine_end=0.627)
    settled = run_table(4.5e9, 0.50, 70)
    bench = ScriptedBench([moving, settled], tmp_path)
    duty_out, duty_in, state = bench.case("seed01_4.5ghz_35", 4.5e9, 0.35, tmp_path / "n.sp", 24e-9)
    assert duty_out == pytest.approx(0.50, abs=1e-4)
    assert duty_in == pytest.approx(0.35, abs=1e-3)
    (first, first_deck), (second, second_deck) = bench.decks
    assert (first, second) == ("seed01_4.5ghz_35", "seed01_4.5ghz_35_more")
    assert f"{dcc.run_length(1 / 4.5e9, 24e-9):.6e}" in first_deck
    assert f"{dcc.run_length(1 / 4.5e9, 12e-9):.6e}" in second_deck
    assert "v(clk_spine)=0.627000" in second_deck
    assert "v(xdcc.stage3)=" in second_deck and "v(xdcc.vc)=0.100000" in second_deck
    assert ".ic" not in first_deck


def test_continuation_that_still_moves_fails(tmp_path):
    moving = run_table(4.5e9, 0.48, 90, drift=1e-4)
    bench = ScriptedBench([moving, run_table(4.5e9, 0.48, 70, drift=1e-4)], tmp_path)
    with pytest.raises(dcc.NotSettled, match="seed01_4.5ghz_35_more"):
        bench.case("seed01_4.5ghz_35", 4.5e9, 0.35, tmp_path / "n.sp", 24e-9)
    assert len(bench.decks) == 2
