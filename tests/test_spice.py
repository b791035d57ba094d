import pytest

from benches import spice

GOOD_LOG = """Circuit: divider check
x_out               =  3.500000e-01
f = 9.833752e+09
Total iterations = 10963
Accepted timepoints = 4008
"""


def test_parse_log_reads_values_and_counts():
    run = spice.parse_log("check", GOOD_LOG)
    assert run.value("x_out") == pytest.approx(0.35)
    assert run.value("f") == pytest.approx(9.833752e9)
    assert run.steps == 4008
    assert run.iterations == 10963


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "ngspice.c: run simulation(s) aborted",
    "Error: measure  t1  tran  failed!",
    "Error on line 12 : unknown subckt",
    "meas tran t1 when v(a)=0.35 rise=5 failed!",
    "doAnalyses: iteration limit reached",
])
def test_parse_log_refuses_failures(line):
    with pytest.raises(spice.SimulationError):
        spice.parse_log("check", GOOD_LOG + line + "\n")


def test_parse_log_accepts_recovered_gmin_stepping():
    recovered = "Warning: singular matrix:  check node xb.n1\nWarning: Dynamic gmin stepping failed\n" \
                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert spice.parse_log("check", recovered + GOOD_LOG).steps == 4008


def test_parse_log_needs_the_usage_report():
    with pytest.raises(spice.SimulationError):
        spice.parse_log("check", "x_out = 0.35\n")


def test_missing_value_fails():
    run = spice.parse_log("check", GOOD_LOG)
    with pytest.raises(spice.SimulationError):
        run.value("absent")


def test_read_table(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n 2e-9 0.5 0.6\n")
    table = spice.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == pytest.approx(0.6)


def test_read_table_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 x\n 2e-9 0.5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    path.write_text(" time v(a)\n 0 0.1 0.3\n 1e-9 0.2\n 2e-9 0.5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    path.write_text(" 0 0.1 0 0.3\n 1e-9 0.2 1e-9 0.1\n 2e-9 0.5 2e-9 0.4\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header()


def test_run_divider_deck(tmp_path):
    deck = """* divider check
V1 a 0 0.7
R1 a b 1k
R2 b 0 3k
.control
op
let x_out = v(b)
print x_out
tran 1p 10p
rusage all
.endc
.end
"""
    run = spice.run(deck, tmp_path, "divider")
    assert run.value("x_out") == pytest.approx(0.525, rel=1e-6)
    assert run.steps > 0


def test_report_prints_figures_then_totals(capsys):
    tally = spice.Tally()
    tally.add(spice.Run("deck", "", steps=120, iterations=400, cpu_s=2.5))
    assert spice.report({"ratio_pct": 1.42655, "seeds": 10}, tally, "strike") == 0
    assert capsys.readouterr().out.splitlines() == ["ratio_pct = 1.42655", "seeds = 10", "steps = 120",
                                                    "cpu_s = 2.5"]


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_report_prints_nothing_for_a_figure_that_is_not_finite(capsys, bad):
    tally = spice.Tally()
    assert spice.report({"f_low_ghz": 2.3, "f_high_ghz": bad}, tally, "ring") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ring bench failed: f_high_ghz is not a number" in captured.err


def test_run_deck_counts_a_finished_and_a_failed_run(tmp_path):
    tally = spice.Tally()
    good = """* divider check
V1 a 0 0.7
R1 a b 1k
R2 b 0 3k
.control
tran 1p 10p
rusage all
.endc
.end
"""
    run = tally.run_deck(good, tmp_path, "good")
    assert tally.runs == 1 and tally.steps == run.steps > 0

    # A deck that never reports its usage fails, and still counts as a run
    failed = "* no usage report\nV1 a 0 0.7\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        tally.run_deck(failed, tmp_path, "failed")
    assert tally.runs == 2
    assert tally.steps == run.steps
    assert tally.cpu_s >= run.cpu_s


# Numbers

@pytest.mark.parametrize("text, value", [("2.2p", 2.2e-12), ("1m", 1e-3), ("1meg", 1e6), ("1MEG", 1e6), ("9.5k", 9.5e3),
                                         (".5f", 0.5e-15), ("-3.5e-3", -3.5e-3), ("40", 40.0), ("1.5g", 1.5e9)])
def test_number_of_a_card(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("{1.2meg*res_scale}", 1.2e6), ("{ 0.8p*cap_scale}", 0.8e-12),
                                         ("{0.15f*wire_scale}", 0.15e-15), ("200k", 2e5)])
def test_number_leading_an_expression(text, value):
    assert spice.number(text, leading=True) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, leading", [("{cap_scale*50p}", True), ("{50p*cap_scale}", False), ("", False),
                                           (".", True), ("abc", False), ("1e999", False), ("5q", False)])
def test_number_refuses_what_it_cannot_read(text, leading):
    with pytest.raises(ValueError):
        spice.number(text, leading=leading)
