import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, core, spice, wave
from model import pll

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("filter", "limiter"))
VDD = 0.7


# Netlist reading

@pytest.mark.parametrize("res_scale, cap_scale", [(1.0, 1.0), (1.2, 0.8)])
def test_filter_values_from_the_cell(res_scale, cap_scale):
    values = blocks.filter_values(CELLS, res_scale, cap_scale)
    assert values["resistance_ohm"] == pytest.approx(8.45e3 * res_scale)
    assert values["c1_f"] == pytest.approx(56.2e-12 * cap_scale)
    assert values["c2_f"] == pytest.approx(1.2e-12 * cap_scale)
    assert values["preset_resistance_ohm"] == pytest.approx(25e3 * res_scale)


def test_filter_values_across_continuation_lines():
    values = blocks.filter_values((CASES / "blocks_filter_split.sp").read_text(), 1.0, 1.0)
    assert values == {"resistance_ohm": pytest.approx(12e3), "c1_f": pytest.approx(40e-12),
                      "c2_f": pytest.approx(1.5e-12), "preset_resistance_ohm": pytest.approx(24e3)}


@pytest.mark.parametrize("line", ["Rtap_top vdd tap", "Rtap_bottom vss"])
def test_filter_without_one_side_of_the_preset_divider_fails(line):
    text = (CASES / "blocks_filter_split.sp").read_text()
    text = text.replace("Rtap_bottom\n+ tap vss", "Rtap_bottom tap vss")
    text = "\n".join(row for row in text.splitlines() if not row.startswith(line.split()[0]))
    with pytest.raises(blocks.BenchError):
        blocks.filter_values(text, 1.0, 1.0)


def test_filter_with_two_preset_dividers_fails():
    text = (CASES / "blocks_filter_split.sp").read_text()
    text = text.replace(".ends", "Rother_top vdd other {10k*res_scale}\nRother_bottom other vss {10k*res_scale}\n.ends")
    with pytest.raises(blocks.BenchError):
        blocks.filter_values(text, 1.0, 1.0)


def test_filter_without_c1_fails():
    text = "\n".join(line for line in (CASES / "blocks_filter_split.sp").read_text().splitlines()
                     if not line.startswith("C1 "))
    text = text.replace("Ctap tap", "Ctap_gone tap").replace("{0.2p*cap_scale}", "{0.2p*wire_scale}")
    with pytest.raises(blocks.BenchError):
        blocks.filter_values(text, 1.0, 1.0)
    with pytest.raises(blocks.BenchError):
        blocks.filter_values("* nothing here\n", 1.0, 1.0)


@pytest.mark.parametrize("res_scale, cap_scale", [(1.0, 1.0), (0.8, 1.2)])
def test_memory_of_the_coupled_comparators(res_scale, cap_scale):
    assert blocks.memory_time(CELLS, res_scale, cap_scale) == pytest.approx(50e-9 * res_scale * cap_scale)


def test_memory_of_dc_coupled_comparators_is_infinite():
    assert blocks.memory_time((CASES / "blocks_limiter_dc.sp").read_text(), 1.0, 1.0) == math.inf


def test_unequal_memories_fail():
    with pytest.raises(blocks.BenchError):
        blocks.memory_time((CASES / "blocks_limiter_unequal.sp").read_text(), 1.0, 1.0)


def test_sense_resistor_from_the_cell():
    assert blocks.sense_resistor(CELLS, 1.2, 0.8) == pytest.approx(6e3)
    with pytest.raises(blocks.BenchError):
        blocks.sense_resistor((CASES / "blocks_filter_split.sp").read_text(), 1.0, 1.0)


# Pump

VOLTAGES = np.linspace(0.21, 0.49, 9)


def test_pump_currents_at_mid_window_and_worst_mismatch_both_ways():
    # UP rises 0.4 uA over the top half of the window and DN stays at 10 uA
    rise = 0.4e-6 * np.clip((VOLTAGES - 0.35) / 0.14, 0, None)
    figures = blocks.pump_currents(VOLTAGES, 10e-6 + rise, np.full(9, -10e-6), VDD)
    assert figures["up_a"] == pytest.approx(10e-6) and figures["down_a"] == pytest.approx(10e-6)
    assert figures["mismatch_max_pct"] == pytest.approx(100 * 0.4 / 10.2, rel=1e-6)
    assert figures["mismatch_at_v"] == pytest.approx(0.49)
    swapped = blocks.pump_currents(VOLTAGES, np.full(9, 10e-6), -(10e-6 + rise[::-1]), VDD)
    assert swapped["mismatch_max_pct"] == pytest.approx(-100 * 0.4 / 10.2, rel=1e-6)
    assert swapped["mismatch_at_v"] == pytest.approx(0.21)


def test_pump_currents_refuse_swapped_signs_or_short_sweeps():
    up, down = np.full(9, 10e-6), np.full(9, -10e-6)
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(VOLTAGES, down, up, VDD)
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(VOLTAGES[:1], up[:1], down[:1], VDD)
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(VOLTAGES[:4], up[:4], down[:4], VDD)
    with pytest.raises(blocks.BenchError):
        blocks.pump_currents(VOLTAGES, np.full(9, np.nan), down, VDD)


# PFD

def test_reset_width_from_the_later_pulse():
    offsets = [0.0, 100e-12, -100e-12]
    figures = blocks.reset_width([56e-12, 160e-12, 58e-12], [56e-12, 60e-12, 158e-12], offsets)
    assert figures["reset_s"] == pytest.approx((56e-12 + 60e-12 + 58e-12) / 3)
    assert figures["pfd_gain"] == pytest.approx(1.0)
    assert figures["reset_spread_s"] == pytest.approx(4e-12)


def test_reset_width_refuses_swapped_outputs_and_missing_pulses():
    offsets = [100e-12, -100e-12]
    with pytest.raises(blocks.BenchError):
        blocks.reset_width([60e-12, 158e-12], [160e-12, 58e-12], offsets)
    with pytest.raises(blocks.BenchError):
        blocks.reset_width([160e-12, 0.0], [60e-12, 158e-12], offsets)
    with pytest.raises(blocks.BenchError):
        blocks.reset_width([56e-12], [56e-12], [0.0])


# Divider

def test_edge_delays_from_the_last_clock_edge():
    period = 1 / 4.5e9
    clock = np.arange(80) * period + 0.3e-9
    feedback = clock[[20, 38, 56]] + 16e-12
    assert blocks.edge_delays(clock, feedback, period) == pytest.approx(16e-12)
    assert blocks.edge_delays(clock, np.concatenate(([0.1e-9], feedback)), period) == pytest.approx(16e-12)


def test_edge_delays_refuse_unsteady_or_long_delays():
    period = 1 / 4.5e9
    clock = np.arange(80) * period
    with pytest.raises(blocks.BenchError):
        blocks.edge_delays(clock, clock[[20, 38]] + np.array([16e-12, 60e-12]), period)
    with pytest.raises(blocks.BenchError):
        blocks.edge_delays(clock, clock[[20, 38]] + 0.95 * period, period)
    with pytest.raises(blocks.BenchError):
        blocks.edge_delays(clock, [], period)


def test_whole_cycles_span_the_feedback_edges():
    period = 1 / 4.5e9
    clock = np.arange(80) * period + 0.3e-9
    kept = blocks.whole_cycles(clock, clock[[20, 38]] + 16e-12)
    assert kept.size == 18
    assert kept[0] == pytest.approx(clock[21]) and kept[-1] == pytest.approx(clock[38])
    assert blocks.whole_cycles(clock, clock[[2, 20, 38]] + 16e-12).size == 36


def test_whole_cycles_refuse_one_edge_or_an_empty_span():
    period = 1 / 4.5e9
    clock = np.arange(80) * period
    with pytest.raises(blocks.BenchError):
        blocks.whole_cycles(clock, clock[[20]] + 16e-12)
    with pytest.raises(blocks.BenchError):
        blocks.whole_cycles(clock, [clock[-1] + 1e-12, clock[-1] + 2e-12])


# Tuning

def test_tuning_table_from_a_cubic_sweep():
    voltages = np.linspace(0.21, 0.49, 60)
    curve = lambda v: 4.4e9 + 4.2e9 * (v - 0.35) - 3e9 * (v - 0.35) ** 2 + 2e9 * (v - 0.35) ** 3  # noqa: E731
    points, values, residual = blocks.tuning_table(voltages, curve(voltages), VDD)
    assert points == [0.21, 0.28, 0.35, 0.42, 0.49]
    assert values == pytest.approx([curve(v) for v in points], rel=1e-9)
    assert residual < 1e-9


def test_tuning_table_refuses_a_short_sweep():
    voltages = np.linspace(0.30, 0.49, 40)
    with pytest.raises(blocks.BenchError):
        blocks.tuning_table(voltages, 4e9 + 4e9 * voltages, VDD)
    with pytest.raises(core.BenchError):
        blocks.tuning_table(voltages[:3], 4e9 + 4e9 * voltages[:3], VDD)


def test_merge_tuning_by_band_and_temperature():
    points = [0.21, 0.35, 0.49]
    merged = blocks.merge_tuning({(11, 125.0): (points, [3.6e9, 4.3e9, 4.8e9]),
                                  (11, -40.0): (points, [3.7e9, 4.4e9, 4.9e9]),
                                  (3, 25.0): (points, [2.6e9, 3.0e9, 3.3e9])})
    assert merged["11"]["temperatures_c"] == [-40.0, 125.0]
    assert merged["11"]["frequencies_hz"][0] == [3.7e9, 4.4e9, 4.9e9]
    tuning = pll.Tuning(merged)
    assert tuning.frequency(11, 0.35, -40.0) == pytest.approx(4.4e9)
    assert tuning.frequency(3, 0.21, 25.0) == pytest.approx(2.6e9)
    with pytest.raises(blocks.BenchError):
        blocks.merge_tuning({(11, 125.0): (points, [3.6e9, 4.3e9, 4.8e9]),
                             (11, -40.0): ([0.2, 0.35, 0.49], [3.7e9, 4.4e9, 4.9e9])})


# Model parameters

MEASURED = dict(
    pump={"up_a": 9.9e-6, "down_a": 9.8e-6},
    pfd={"reset_s": 56e-12},
    divider={"buffer_delay_s": 14e-12, "divider_delay_s": 16e-12},
    filter_={"resistance_ohm": 9.5e3, "c1_f": 50e-12, "c2_f": 1.2e-12, "preset_resistance_ohm": 25e3},
    limiter={"rs_ohm": 5e3, "trip_high_v": 0.104, "trip_low_v": -0.109, "memory_s": 50e-9, "hold_s": 2.3e-9,
             "strike_peak_a": 1e-3, "charge_positive_c": 3e-15, "charge_negative_c": -2e-15},
    tables={(11, 25.0): ([0.21, 0.35, 0.49], [3.75e9, 4.4e9, 4.96e9])},
)


def test_model_parameters_from_measurements():
    p = blocks.model_parameters(VDD, **MEASURED)
    assert p.divider_delay_s == pytest.approx(30e-12)
    assert p.preset_v == pytest.approx(0.35)
    assert p.preset_resistance_ohm == 25e3
    assert p.limiter.trip_low_v == -0.109
    assert p.tuning.frequency(11, 0.35, 25.0) == pytest.approx(4.4e9)
    assert blocks.model_parameters(VDD, **{**MEASURED, "limiter": None}).limiter is None


@pytest.mark.parametrize("part, field", [("pump", "down_a"), ("limiter", "hold_s"), ("divider", "buffer_delay_s"),
                                         ("filter_", "preset_resistance_ohm")])
def test_model_parameters_refuse_a_missing_measurement(part, field):
    measured = {key: dict(value) if isinstance(value, dict) else value for key, value in MEASURED.items()}
    del measured[part][field]
    with pytest.raises(blocks.BenchError):
        blocks.model_parameters(VDD, **measured)


def test_model_parameters_refuse_a_garbled_measurement():
    with pytest.raises(blocks.BenchError):
        blocks.model_parameters(VDD, **{**MEASURED, "pfd": {"reset_s": float("nan")}})


# Decks

def test_bias_loads_only_where_no_block_takes_the_output():
    body = core.place(("chargepump", "bias"))
    loads = blocks.bias_loads(body)
    assert sorted(line.split()[1] for line in loads) == ["ib_dcc", "ib_lim", "ib_ring"]
    assert all(" pmos_lvt " in line for line in loads)


def test_ties_only_on_existing_nets():
    lines = blocks.ties({"up": 1, "dn": 0, "band0": 1}, {"up", "dn"})
    assert lines == ["Rtie_up up vdd 1000", "Rtie_dn dn vss 1000"]


def test_edge_halt_alternates_its_conditions():
    lines = blocks.edge_halt("tran 1p 5n", "ph1", 0.35, 3, 5e-9)
    assert lines[:2] == ["stop when v(ph1) < 0.350000", "tran 1p 5n"]
    assert sum("stop when v(ph1) > 0.350000" in line for line in lines) == 1
    assert sum("stop when v(ph1) < 0.350000" in line for line in lines) == 2
    assert "while edges < 3" in lines and lines[-1] == "delete all"
    later = blocks.edge_halt("tran 1p 5n", "fb", 0.35, 2, 5e-9, after=1e-9)
    assert later[0] == "stop when time > 1.000000e-09 when v(fb) < 0.350000"


@pytest.mark.parametrize("count, after", [(0, 0.0), (2.0, 0.0), (True, 0.0), (2, 5e-9), (2, -1e-9)])
def test_edge_halt_refuses_a_bad_count_or_start(count, after):
    with pytest.raises(blocks.BenchError):
        blocks.edge_halt("tran 1p 5n", "ph1", 0.35, count, 5e-9, after=after)


def sine_run(folder, name, control):
    body = ["V1 a 0 SIN(0 1 1G)", "R1 a b 1k", "C1 b 0 0.01p"]
    spice.run(core.assemble(name, body, control + [f"wrdata {name}.txt v(a)"], "/dev/null", "/dev/null"),
              folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    return table["time"], wave.crossings(table["time"], table["v(a)"], 0.5)


def test_edge_halt_stops_ngspice_at_the_counted_edge(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # Rising crossings of 0.5 fall 83.3 ps after each whole ns
    t, edges = sine_run(tmp_path, "halted", blocks.edge_halt("tran 1p 20n", "a", 0.5, 3, 20e-9, after=2.3e-9))
    print(f"halted at {t[-1] * 1e9:.4f} ns after edges at {np.round(edges * 1e9, 4)} ns")
    assert t[-1] == pytest.approx(5.0833e-9, abs=2e-12)
    assert edges[edges > 2.3e-9] == pytest.approx([3.0833e-9, 4.0833e-9, 5.0833e-9], abs=1e-12)

    # A run that ends first keeps its stop time and its edges
    t, edges = sine_run(tmp_path, "ended", blocks.edge_halt("tran 1p 4.5n", "a", 0.5, 3, 4.5e-9, after=2.3e-9))
    plain_t, plain_edges = sine_run(tmp_path, "plain", ["tran 1p 4.5n"])
    assert t[-1] == pytest.approx(4.5e-9) and plain_t[-1] == pytest.approx(4.5e-9)
    assert edges == pytest.approx(plain_edges, abs=1e-12)


def test_nodeset_from_the_first_sample():
    table = {"time": np.array([0.0, 1e-12]), "ph1": np.array([0.7, 0.6]), "xring.n1": np.array([0.3125, 0.5]),
             "vdd#branch": np.array([-1e-5, -1e-5]), "n.xring.nn1#di": np.array([0.1, 0.1]),
             "vctrl": np.array([0.35, 0.35])}
    assert blocks.nodeset(table, held=("PH1",)) == [".nodeset v(xring.n1)=0.3125 v(vctrl)=0.35"]


def test_nodeset_refuses_a_table_without_nodes():
    with pytest.raises(blocks.BenchError):
        blocks.nodeset({"time": np.array([0.0]), "ph1": np.array([0.7])}, held=("ph1",))


def test_environment_is_restored():
    os.environ.pop("SIGNOFF_TEST_VALUE", None)
    with blocks.environment({"SIGNOFF_TEST_VALUE": 3}):
        assert os.environ["SIGNOFF_TEST_VALUE"] == "3"
    assert "SIGNOFF_TEST_VALUE" not in os.environ


def test_pump_measures_the_bias_current_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header, netlist, vdd = core.corner_files("tt", tmp_path)
    tally = spice.Tally()
    bench = blocks.Blocks(header, netlist, tmp_path, vdd, tally, 1.0, 1.0, 25.0)
    figures = bench.pump()
    print(f"pump at tt: UP {figures['up_a'] * 1e6:.3f} uA, DN {figures['down_a'] * 1e6:.3f} uA, "
          f"worst mismatch {figures['mismatch_max_pct']:.2f} %")
    # The bias gives 10 uA at tt, and the replica servo matches DN to UP
    assert 9e-6 < figures["up_a"] < 11e-6
    assert figures["down_a"] == pytest.approx(figures["up_a"], rel=0.02)
    assert abs(figures["mismatch_max_pct"]) < 5
    assert tally.runs == 2


def nmos_current(header, netlist, folder, name):
    body = ["Vd d 0 0.7", "Vg g 0 0.35", "Ntest d g 0 0 nmos_lvt l=20n nfin=4"]
    deck = core.assemble(name, body, ["op", "print -i(Vd)"], header, netlist)
    run = spice.run(deck, folder, name)
    line = next(text for text in run.log.splitlines() if text.strip().lower().startswith("-i(vd)"))
    return float(line.split("=")[1])


def test_temperature_header_moves_the_devices(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header, netlist, _ = core.corner_files("tt", tmp_path)
    at_corner = nmos_current(header, netlist, tmp_path, "corner")
    hot = nmos_current(blocks.temperature_header(header, 125.0, tmp_path), netlist, tmp_path, "hot")
    direct = tmp_path / "direct.spice"
    direct.write_text(header.read_text().replace(".temp 25", ".temp 125"))
    print(f"nmos_lvt at 25 C {at_corner * 1e6:.3f} uA, through the header at 125 C {hot * 1e6:.3f} uA")
    assert hot == pytest.approx(nmos_current(direct, netlist, tmp_path, "direct"), rel=1e-9)
    assert hot / at_corner > 1.1
