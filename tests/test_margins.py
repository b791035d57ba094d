import math
from pathlib import Path

import pytest

from benches import margins

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
CONFIG = ROOT / "signoff" / "rowvane.toml"


def ratio_row():
    return margins.Row(["strike_ratio"], "strike.ratio_pct", high=30.0, unit="%")


def trip_margin_row():
    return margins.Row(["strike_trip_margin"], "strike.trip_margin_mv", low=15.0, unit="mV", source="project")


def line(name, corner, before, after):
    row = margins.Row([name], f"strike.{name}", high=100.0, unit="mV")
    return margins.Line(row, corner, (100.0 - before, 100.0 - after), (before, after), ("ok", "ok"))


# Margins of max and min rows

def test_margin_of_a_max_row_is_limit_less_figure():
    assert margins.margin(ratio_row(), 2.5) == pytest.approx(27.5)
    assert margins.margin(ratio_row(), 32.0) == pytest.approx(-2.0)


def test_margin_of_a_min_row_is_figure_less_limit():
    assert margins.margin(trip_margin_row(), 25.0) == pytest.approx(10.0)
    assert margins.margin(trip_margin_row(), 10.0) == pytest.approx(-5.0)


def test_margin_of_a_row_with_both_limits_is_the_nearer_side():
    row = margins.Row(["window"], "ring.f_ghz", low=3.0, high=4.5)
    assert margins.margin(row, 4.2) == pytest.approx(0.3)
    assert margins.margin(row, 3.1) == pytest.approx(0.1)


def test_margin_without_limit_or_figure_is_none():
    assert margins.margin(margins.Row([], "strike.hold_min_ns"), 2.2) is None
    assert margins.margin(ratio_row(), None) is None


def test_lost_margin_is_positive_when_doubled_loads_take_margin():
    row = trip_margin_row()
    shrinking = margins.Line(row, "tt", (25.0, 21.0), (10.0, 6.0), ("ok", "ok"))
    growing = margins.Line(row, "tt", (21.0, 25.0), (6.0, 10.0), ("ok", "ok"))
    assert shrinking.lost == pytest.approx(4.0)
    assert shrinking.share == pytest.approx(0.4)
    assert growing.lost == pytest.approx(-4.0)


# Worst figure and largest loss

def test_row_figure_takes_the_worst_temperature_of_each_kind():
    run = margins.Run("ring-tt-w1", "ok", {"cold": {"f_low_ghz": 2.4, "f_high_ghz": 5.2},
                                           "hot": {"f_low_ghz": 2.7, "f_high_ghz": 4.9}})
    flipped = margins.Run("ring-tt-w1", "ok", dict(reversed(list(run.points.items()))))
    low = margins.Row(["range_low"], "ring.f_low_ghz", high=3.0)
    high = margins.Row(["range_high"], "ring.f_high_ghz", low=4.5)
    for chosen in (run, flipped):
        assert margins.row_figure(low, chosen) == pytest.approx(2.7)
        assert margins.row_figure(high, chosen) == pytest.approx(4.9)


def test_largest_loss_is_picked_in_either_order():
    small = line("small", "tt", 20.0, 18.0)
    large = line("large", "ss", 10.0, 6.0)
    for order in ([small, large], [large, small]):
        top = margins.largest_losses(order)
        assert [chosen.row.names[0] for chosen in top] == ["large"]
    assert [chosen.row.names[0] for chosen in margins.largest_losses([small, large], 2)] == ["large", "small"]


def test_margin_taken_from_zero_ranks_first():
    from_zero = line("from_zero", "ff", 0.0, -1.0)
    large = line("large", "ss", 10.0, 6.0)
    for order in ([from_zero, large], [large, from_zero]):
        assert margins.largest_losses(order)[0].row.names[0] == "from_zero"
    assert math.isinf(from_zero.share)


def test_gained_margin_is_no_loss():
    assert margins.largest_losses([line("gain", "tt", 5.0, 8.0)]) == []


# Reading runs

def test_figures_are_read_and_progress_lines_skipped():
    text = (CASES / "ring-tt-w1/spec/ring/tt_temp_-40_wire_scale_1.0/command.log").read_text()
    figures = margins.read_figures(text)
    assert figures == {"f_low_ghz": 2.4, "f_high_ghz": 5.2, "steps": 20000.0, "cpu_s": 120.0}


def test_run_with_two_temperatures_gives_both_points_and_summed_cpu():
    run = margins.collect_run(CASES, "ring", "tt", 1)
    assert run.state == "ok"
    assert len(run.points) == 2
    assert run.cpu_s == pytest.approx(250.0)
    assert run.commit == "1234abc"


def test_missing_run_folder_raises():
    with pytest.raises(margins.RunError, match="no run folder"):
        margins.load_run(CASES / "strike-ss-w9")


def test_missing_run_is_not_run():
    assert margins.collect_run(CASES, "strike", "ff", 2).state == "not run"


def test_garbled_figure_line_raises():
    with pytest.raises(margins.RunError, match="garbled figure line 'trip_margin_mv = 2O.5'"):
        margins.load_run(CASES / "strike-ss-w1")


def test_empty_figure_line_raises():
    with pytest.raises(margins.RunError, match="garbled"):
        margins.read_figures("ratio_pct =\ncpu_s = 3\n")


def test_log_without_figures_raises():
    with pytest.raises(margins.RunError, match="printed"):
        margins.load_run(CASES / "strike-ss-w2")
    text = (CASES / "strike-ss-w2/spec/strike/ss_wire_scale_2.0/command.log").read_text()
    with pytest.raises(margins.RunError, match="no 'name = number' line"):
        margins.read_figures(text)


def test_failed_run_keeps_its_reason_and_no_figure():
    run = margins.collect_run(CASES, "strike", "ff", 1)
    assert run.state == "failed"
    assert "exited with 1" in run.reason
    assert run.points == {}


def test_summary_with_figures_is_no_fault():
    assert margins.summary_fault("strike tt wire_scale=1.0: ratio_pct=2.5, steps=1.2e+05 and 4 more\n", "strike") == ""
    assert margins.summary_fault("strike tt: ratio_pct=none, steps=3\n", "strike") == "ratio_pct=none, steps=3"
    assert "no summary" in margins.summary_fault("Traceback (most recent call last):\n", "strike")


# Rows

def test_rows_merge_equal_limits_and_drop_doubled_wire_rows():
    rows = margins.load_rows(CONFIG)
    names = [name for row in rows for name in row.names]
    assert "strike_ratio_wire2x" not in names and "lock_wire2x" not in names
    lock = next(row for row in rows if "lock_tt" in row.names)
    assert lock.names == ["lock_tt", "lock_corners"] and lock.high == 20
    delay = next(row for row in rows if row.figure == "strike.trip_delay_max_ps")
    assert (delay.low, delay.high, delay.source) == (None, 40.0, "design, Blocks")
    margin_row = next(row for row in rows if row.figure == "strike.trip_margin_mv")
    assert (margin_row.low, margin_row.high, margin_row.source) == (15, None, "project")


def test_benches_follow_the_configuration(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text('[[bench]]\nname = "lock"\n\n[[bench]]\nname = "ring"\n')
    assert margins.configured_benches(config) == ["ring", "lock"]
    assert margins.configured_benches(CONFIG)[:3] == ["ring", "strike", "acquisition"]


# Rendering

def test_rst_table_of_a_known_case():
    text = margins.rst_table(["Row", "Lost"], [["strike_ratio", "0.5"], ["a", "12"]])
    assert text == ("+--------------+------+\n"
                    "| Row          | Lost |\n"
                    "+==============+======+\n"
                    "| strike_ratio | 0.5  |\n"
                    "+--------------+------+\n"
                    "| a            | 12   |\n"
                    "+--------------+------+")


def test_bench_table_line_of_a_known_case():
    runs = {("strike", "tt", scale): margins.collect_run(CASES, "strike", "tt", scale) for scale in (1, 2)}
    lines = margins.table_lines([trip_margin_row()], runs)
    text = margins.bench_table(lines[:1])
    assert "| strike_trip_margin | tt     | at least 15 (project) | mV   | 25        | 21        | 10        | 6         | 4    |" in text
    assert lines[1].states == ("not run", "not run")


def test_report_names_the_largest_loss_and_the_failed_run(tmp_path):
    benches = ["ring", "strike"]
    runs = {(bench, corner, scale): margins.collect_run(CASES, bench, corner, scale)
            for bench in benches for corner in margins.CORNERS for scale in margins.SCALES}
    text = margins.render(margins.load_rows(CONFIG), runs, benches, ["dcc"])
    assert "largest share of margin lost to doubled wire loads is in strike_trip_margin (strike.trip_margin_mv) at tt" in text
    assert "strike-ff-w1 |" in text and "failed: ``the command of bench strike exited with 1" in text
    assert "The dcc bench is not in the configuration yet" in text
    assert "| range_low" in text


def test_report_names_the_limiter_loss_beside_a_larger_ring_loss():
    runs = {("strike", "tt", scale): margins.collect_run(CASES, "strike", "tt", scale) for scale in (1, 2)}
    runs[("ring", "tt", 1)] = margins.Run("ring-tt-w1", "ok", {"cold": {"f_high_ghz": 5.0}})
    runs[("ring", "tt", 2)] = margins.Run("ring-tt-w2", "ok", {"cold": {"f_high_ghz": 4.6}})
    text = margins.render(margins.load_rows(CONFIG), runs, ["ring", "strike"], [])
    assert "lost to doubled wire loads is in range_high (ring.f_high_ghz) at tt: 0.5 GHz" in text
    assert "Among the pump and limiter figures the largest is in strike_trip_margin at tt: 10 mV" in text


def test_each_table_says_where_its_figures_come_from():
    rows = margins.load_rows(CONFIG)
    model = margins.basis_sentence([row for row in rows if row.bench == "model"])
    lock = margins.basis_sentence([row for row in rows if row.bench == "lock"])
    assert model.startswith("Figures in this table come from the model") and "model_steps (from the schematic)" in model
    assert lock.startswith("Figures in this table come from the schematic")
    assert "model_agreement (the model against the schematic)" in lock
