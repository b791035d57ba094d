from pathlib import Path

import pytest

from benches import harness, logic

CASES = Path(__file__).resolve().parent / "cases"
TWO_OF_SEVEN = CASES / "logic_results_two_of_seven.xml"


def edited(tmp_path, old, new):
    path = tmp_path / "results.xml"
    text = TWO_OF_SEVEN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# Read cocotb's results

def test_two_failures_of_seven():
    results = logic.read_results(TWO_OF_SEVEN)
    assert results.tests == 7
    assert results.failures == 2
    assert [case.name for case in results.cases if not case.passed] == ["band_search_n14", "loss_of_lock"]


def test_simulated_time_is_summed_in_ns():
    results = logic.read_results(TWO_OF_SEVEN)
    assert results.sim_ns == pytest.approx(28000.0)
    assert results.cases[2].sim_ns == pytest.approx(3000.0)


def test_simulated_time_in_ps_is_converted(tmp_path):
    path = edited(tmp_path, '<property name="sim_time_unit" value="ns" />',
                  '<property name="sim_time_unit" value="ps" />')
    results = logic.read_results(path)
    assert results.cases[0].sim_ns == pytest.approx(1.0)
    assert results.sim_ns == pytest.approx(27001.0)


def test_error_counts_as_failure(tmp_path):
    path = edited(tmp_path, 'errors="0" failures="2"', 'errors="1" failures="2"')
    path.write_text(path.read_text().replace(
        '<property name="sim_time_duration" value="1000.0" /></properties>',
        '<property name="sim_time_duration" value="1000.0" /></properties><error message="crash" />', 1))
    assert logic.read_results(path).failures == 3


def test_skipped_case_has_not_passed(tmp_path):
    path = edited(tmp_path, '<property name="sim_time_duration" value="7000.0" /></properties>',
                  '<property name="sim_time_duration" value="7000.0" /></properties><skipped />')
    results = logic.read_results(path)
    assert results.failures == 3
    assert results.tests == 7


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no results file"):
        logic.read_results(tmp_path / "results.xml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(TWO_OF_SEVEN.read_text()[:700])
    with pytest.raises(logic.BenchError, match="not XML"):
        logic.read_results(path)


def test_file_without_cases_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="cocotb tests"><testsuite name="logic_cases" tests="0" /></testsuites>')
    with pytest.raises(logic.BenchError, match="no test case"):
        logic.read_results(path)


def test_stated_count_that_disagrees_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="states 8 tests"):
        logic.read_results(edited(tmp_path, 'tests="7"', 'tests="8"'))


def test_stated_failures_that_disagree_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="states 1 failures"):
        logic.read_results(edited(tmp_path, 'failures="2"', 'failures="1"'))


def test_garbled_time_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="not a number"):
        logic.read_results(edited(tmp_path, 'value="3000.0"', 'value="3e3 ns"'))


def test_unknown_time_unit_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="unknown time unit"):
        logic.read_results(edited(tmp_path, 'value="ns"', 'value="cycles"'))


# Read the reset test's closing line

def test_reset_log_without_unknowns():
    log = "reset test done: 110 checks, 0 unknown outputs\n"
    assert logic.read_reset_log(log, 0) == 0


def test_reset_log_with_unknowns():
    log = ("unknown output band at reset: prdata 00000000 band xxxx\n"
           "reset test done: 110 checks, 2 unknown outputs\nFATAL: outputs unknown after reset\n")
    assert logic.read_reset_log(log, 1) == 2


def test_reset_log_without_closing_line_fails():
    with pytest.raises(logic.BenchError, match="0 closing lines"):
        logic.read_reset_log("unknown output band at reset\n", 1)


def test_reset_log_with_two_closing_lines_fails():
    log = "reset test done: 110 checks, 0 unknown outputs\n" * 2
    with pytest.raises(logic.BenchError, match="2 closing lines"):
        logic.read_reset_log(log, 0)


def test_reset_log_whose_exit_code_disagrees_fails():
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.read_reset_log("reset test done: 110 checks, 0 unknown outputs\n", 1)
    with pytest.raises(logic.BenchError, match="exited with 0"):
        logic.read_reset_log("reset test done: 110 checks, 3 unknown outputs\n", 0)


def test_reset_log_with_too_few_checks_fails():
    with pytest.raises(logic.BenchError, match="fewer than"):
        logic.read_reset_log("reset test done: 12 checks, 0 unknown outputs\n", 0)


# Place the model's edges in simulated time

def placed(time_s):
    bench = harness.Harness(None)
    bench.origin_ps = 1_000_000
    return bench._sim_ps(time_s, "fb_slow", 1)


def test_edge_between_clock_edges_keeps_its_time():
    assert placed(1.234e-9) == (1_001_234, "fb_slow", 1)


def test_edge_on_a_rising_clock_edge_moves_one_ps_later():
    assert placed(8e-9)[0] == 1_008_001


def test_edge_on_a_falling_clock_edge_moves_one_ps_later():
    assert placed(6e-9)[0] == 1_006_001


def test_edge_is_rounded_to_the_nearest_ps():
    assert placed(1.2346e-9)[0] == 1_001_235
    assert placed(1.2344e-9)[0] == 1_001_234


def test_divide_codes():
    assert [harness.divide_code(ratio) for ratio in (12, 14, 16, 18)] == [0, 1, 2, 3]
    with pytest.raises(harness.HarnessError):
        harness.divide_code(15)


# Follow the logic's outputs and the loop's changes

class FakeLoop:
    def __init__(self):
        self.fb_slow_changes = []
        self.divert_count_changes = []
        self.slips = 0
        self.time = 0.0
        self.band = self.ratio = self.cp_en = self.vc_preset = self.ring_en = None


def coupled():
    bench = harness.Harness(None)
    bench.loop = FakeLoop()
    bench.origin_ps = 1_000_000
    return bench


def controls(band=0, div_sel=0, cp_en=0, vc_preset=1, ring_en=0, locked=0):
    return {"band": band, "div_sel": div_sel, "cp_en": cp_en, "vc_preset": vc_preset, "ring_en": ring_en,
            "locked": locked}


def test_changes_of_both_signals_are_queued_in_time_order():
    bench = coupled()
    bench.loop.fb_slow_changes += [(9e-9, 1), (3e-9, 0)]
    bench.loop.divert_count_changes += [(5e-9, 0b01), (7e-9, 0b11)]
    bench._collect()
    assert bench._pending == [(1_003_000, "fb_slow", 0), (1_005_000, "divert_count", 1), (1_007_000, "divert_count", 3),
                              (1_009_000, "fb_slow", 1)]


def test_only_new_changes_are_queued():
    bench = coupled()
    bench.loop.fb_slow_changes.append((3e-9, 1))
    bench._collect()
    bench._pending.clear()
    bench.loop.fb_slow_changes.append((35e-9, 0))
    bench._collect()
    assert bench._pending == [(1_035_000, "fb_slow", 0)]


def test_slips_are_timed_when_the_count_rises_and_not_when_it_restarts():
    bench = coupled()
    for time_s, slips in ((1e-6, 2), (2e-6, 0), (3e-6, 0), (4e-6, 1)):
        bench.loop.time, bench.loop.slips = time_s, slips
        bench._collect()
    assert bench.slip_times == [1e-6, 4e-6]


def test_outputs_set_the_loop_controls():
    bench = coupled()
    bench._follow(controls(band=11, div_sel=3, cp_en=1, vc_preset=0, ring_en=1), 1e-6)
    loop = bench.loop
    assert (loop.band, loop.ratio, loop.cp_en, loop.vc_preset, loop.ring_en) == (11, 18, True, False, True)
    bench._follow(controls(div_sel=1), 2e-6)
    assert (loop.ratio, loop.cp_en, loop.vc_preset, loop.ring_en) == (14, False, True, False)


def test_searches_closings_and_lock_are_tallied_with_their_times():
    bench = coupled()
    steps = [controls(), controls(ring_en=1), controls(ring_en=1, cp_en=1, vc_preset=0),
             controls(ring_en=1, cp_en=1, vc_preset=0, locked=1), controls(ring_en=1),
             controls(ring_en=1, cp_en=1, vc_preset=0), controls()]
    for index, step in enumerate(steps):
        bench._follow(step, index * 1e-6)
    assert bench.searches == 2
    assert bench.closings == 2
    assert bench.closing_times == pytest.approx([2e-6, 5e-6])
    assert bench.locked_rises == pytest.approx([3e-6])
    assert bench.locked_falls == pytest.approx([4e-6])


# Nominal parameters of the bench

def nominal_generator():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_nominal", CASES / "logic_nominal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_nominal_file_is_what_its_generator_writes():
    generator = nominal_generator()
    assert (CASES / "logic_nominal.json").read_text() == generator.text(generator.parameters())


def test_nominal_bands_are_the_round_values():
    values = nominal_generator().parameters()
    assert values["tuning"]["0"]["frequencies_hz"][0] == [2125e6, 2312e6, 2500e6, 2688e6, 2875e6]
    assert values["tuning"]["8"]["frequencies_hz"][0][2] == 3895e6
    assert values["tuning"]["15"]["frequencies_hz"][0][4] == 6603e6
