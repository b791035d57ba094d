import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch, spice

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two cells
.subckt keep a b vdd vss
Nkeep a b vss vss nmos_lvt l=20n nfin=4
.ends keep
.subckt shift in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ four fins
Np1 out in vdd vdd pmos_slvt l=20n nfin=2 nf=3 m=2 delvtrand=0.5
Nlong out in vss vss nmos_rvt l=60n
+ nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6
Rload out vss 1k
.ends shift
"""


def delvtrand(text, device):
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == device)
    return float(line.split("delvtrand=")[1].split()[0])


def test_sigma_scales_with_fins():
    assert mismatch.sigma(1) == pytest.approx(0.015)
    assert mismatch.sigma(4) == pytest.approx(0.0075)
    assert mismatch.sigma(16) == pytest.approx(0.00375)
    assert mismatch.sigma(4, sigma_one_fin=0.030) == pytest.approx(0.015)


@pytest.mark.parametrize("fins", [0, -4, 2.5])
def test_sigma_rejects_bad_fins(fins):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(fins)


def test_draw_repeats_for_seed_and_name():
    assert mismatch.draw(3, "limiter.npos_pump") == mismatch.draw(3, "limiter.npos_pump")
    assert mismatch.draw(3, "limiter.npos_pump") == mismatch.draw(3, "LIMITER.Npos_pump")
    assert mismatch.draw(3, "limiter.npos_pump") != mismatch.draw(4, "limiter.npos_pump")
    assert mismatch.draw(3, "limiter.npos_pump") != mismatch.draw(3, "limiter.npos_lim")


def test_draws_are_standard_normal():
    values = np.array([mismatch.draw(seed, "cell.n1") for seed in range(4000)])
    assert abs(values.mean()) < 0.06
    assert values.std() == pytest.approx(1.0, rel=0.05)


def test_offset_is_draw_times_sigma():
    assert mismatch.offset(7, "cell.n1", 9) == pytest.approx(mismatch.draw(7, "cell.n1") * 0.005)


def test_total_fins_multiplies_nfin_nf_m():
    assert mismatch.total_fins("N1 d g s b nmos_lvt l=20n nfin=4") == 4
    assert mismatch.total_fins("N1 d g s b nmos_lvt l=20n nfin=4 nf=2 m=3") == 24


@pytest.mark.parametrize("card", ["N1 d g s b nmos_lvt l=20n", "N1 d g s b nmos_lvt nfin={fins}"])
def test_total_fins_rejects_unknown_count(card):
    with pytest.raises(mismatch.MismatchError):
        mismatch.total_fins(card)


def test_rewrite_sets_every_device_of_the_cell():
    text, offsets = mismatch.rewrite(NETLIST, 5, ["shift"])
    assert set(offsets) == {"shift.nn1", "shift.np1", "shift.nlong"}
    assert delvtrand(text, "Nn1") == pytest.approx(mismatch.offset(5, "shift.nn1", 4), rel=1e-5)
    assert delvtrand(text, "Np1") == pytest.approx(mismatch.offset(5, "shift.np1", 12), rel=1e-5)
    assert delvtrand(text, "Nlong") == pytest.approx(mismatch.offset(5, "shift.nlong", 16), rel=1e-5)


def test_rewrite_replaces_an_old_value_and_keeps_comments():
    text, _ = mismatch.rewrite(NETLIST, 5, ["shift"])
    line = next(line for line in text.splitlines() if line.startswith("Np1"))
    assert line.count("delvtrand") == 1
    assert "$ four fins" in next(line for line in text.splitlines() if line.startswith("Nn1"))


def test_rewrite_leaves_other_cells_alone():
    text, offsets = mismatch.rewrite(NETLIST, 5, ["shift"])
    assert "Nkeep a b vss vss nmos_lvt l=20n nfin=4" in text.splitlines()
    assert not any(name.startswith("keep.") for name in offsets)


def test_rewrite_is_reproducible_and_moves_with_the_seed():
    assert mismatch.rewrite(NETLIST, 5, ["shift"]) == mismatch.rewrite(NETLIST, 5, ["shift"])
    assert mismatch.rewrite(NETLIST, 5, ["shift"])[1] != mismatch.rewrite(NETLIST, 6, ["shift"])[1]


def test_rewrite_rejects_a_missing_cell():
    with pytest.raises(mismatch.MismatchError):
        mismatch.rewrite(NETLIST, 5, ["shift", "limiter"])


def test_rewrite_rejects_a_cell_without_devices():
    text = ".subckt empty a vss\nR1 a vss 1k\n.ends empty\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.rewrite(text, 5, ["empty"])


def test_rewrite_rejects_a_garbled_fin_count():
    text = ".subckt bad a vss\nN1 a a vss vss nmos_lvt l=20n nfin=four\n.ends bad\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.rewrite(text, 5, ["bad"])


def test_sample_sigma_follows_fin_count():
    text = ".subckt many a vss\n" + "".join(
        f"N{k} a a vss vss nmos_lvt l=20n nfin=4\n" for k in range(3000)) + ".ends many\n"
    _, offsets = mismatch.rewrite(text, 1, ["many"])
    spread = np.std(list(offsets.values()))
    assert spread == pytest.approx(0.015 / math.sqrt(4), rel=0.06)


# Read the offsets back

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
CELLS = ("shift", "hold")


def case(name):
    return (CASES / name).read_text()


def test_one_device_at_15_mv_reads_back_from_its_draw():
    assert mismatch.draw(10, "pair.nin") == pytest.approx(0.7910971881429553, rel=1e-12)
    found = mismatch.read_back(case("offset_15mv.sp"), 10, ["pair"])
    assert found == {"pair.nin": pytest.approx(0.015 * 2 / 0.7910971881429553, rel=1e-9)}
    assert found["pair.nin"] == pytest.approx(0.0379220, rel=1e-6)


def test_one_device_at_15_mv_fails_for_a_seed_of_the_other_sign():
    assert mismatch.draw(1, "pair.nin") < 0
    with pytest.raises(mismatch.MismatchError, match="sigma of"):
        mismatch.read_back(case("offset_15mv.sp"), 1, ["pair"])


def test_written_netlist_reads_back_15_mv_on_every_device():
    found = mismatch.read_back(case("netlist_seed03.sp"), 3, CELLS)
    assert set(found) == {"shift.nn1", "shift.np1", "shift.nlong", "hold.nh1"}
    assert all(value == pytest.approx(0.015, rel=1e-5) for value in found.values())


def test_read_back_follows_the_sigma_it_was_written_with():
    text, _ = mismatch.rewrite(case("netlist_seed03.sp"), 3, CELLS, sigma_one_fin=0.030)
    assert mismatch.agreed(mismatch.read_back(text, 3, CELLS).values()) == pytest.approx(0.030, rel=1e-5)


def test_read_back_with_another_seed_disagrees():
    with pytest.raises(mismatch.MismatchError):
        mismatch.agreed(mismatch.read_back(case("netlist_seed03.sp"), 4, CELLS).values())


def test_read_back_fails_on_a_device_without_delvtrand():
    with pytest.raises(mismatch.MismatchError, match="no delvtrand"):
        mismatch.read_back(case("netlist_stripped.sp"), 3, CELLS)


def test_read_back_fails_on_a_missing_cell():
    with pytest.raises(mismatch.MismatchError, match="no subckt hold"):
        mismatch.read_back(case("netlist_no_hold.sp"), 3, CELLS)


def test_read_back_fails_on_a_garbled_value():
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.read_back(case("netlist_garbled.sp"), 3, CELLS)


def test_read_back_fails_on_an_offset_of_the_wrong_sign():
    with pytest.raises(mismatch.MismatchError, match="sigma of"):
        mismatch.read_back(case("netlist_sign.sp"), 3, CELLS)


def test_doubled_offset_reads_twice_the_sigma_and_disagrees():
    found = mismatch.read_back(case("netlist_doubled.sp"), 3, CELLS)
    assert found["shift.nlong"] == pytest.approx(0.030, rel=1e-5)
    assert found["shift.nn1"] == pytest.approx(0.015, rel=1e-5)
    with pytest.raises(mismatch.MismatchError, match="disagree"):
        mismatch.agreed(found.values())


def test_read_back_fails_on_a_cell_defined_twice():
    text = case("netlist_seed03.sp")
    with pytest.raises(mismatch.MismatchError, match="defined 2 times"):
        mismatch.read_back(text + text[text.index(".subckt hold"):], 3, CELLS)


def test_read_back_ignores_unlisted_cells():
    found = mismatch.read_back(case("netlist_seed03.sp"), 3, ["hold"])
    assert set(found) == {"hold.nh1"}


@pytest.mark.parametrize("card, value", [
    ("N1 d g s b nmos_lvt nfin=2 delvtrand=15m", 0.015),
    ("N1 d g s b nmos_lvt nfin=2 delvtrand=-1.5e-2", -0.015),
    ("N1 d g s b nmos_lvt nfin=2 delvtrand = +15000u", 0.015),
])
def test_written_offset_reads_spice_numbers(card, value):
    assert mismatch.written_offset(card) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("card", [
    "N1 d g s b nmos_lvt nfin=2",
    "N1 d g s b nmos_lvt nfin=2 delvtrand=",
    "N1 d g s b nmos_lvt nfin=2 delvtrand=15mv",
    "N1 d g s b nmos_lvt nfin=2 delvtrand={sigma}",
    "N1 d g s b nmos_lvt nfin=2 delvtrand=nan",
    "N1 d g s b nmos_lvt nfin=2 delvtrand=1e999",
    "N1 d g s b nmos_lvt nfin=2 delvtrand=1e-3 delvtrand=2e-3",
])
def test_written_offset_rejects_a_missing_or_garbled_value(card):
    with pytest.raises(mismatch.MismatchError):
        mismatch.written_offset(card)


@pytest.mark.parametrize("values", [[0.015, 0.0150001], [0.0150001, 0.015]])
def test_agreed_takes_the_least_in_either_order(values):
    assert mismatch.agreed(values) == 0.015


@pytest.mark.parametrize("values", [[0.015, 0.0151], [0.0151, 0.015], [], [0.015, float("nan")], [0.015, -0.015]])
def test_agreed_rejects_spread_empty_or_bad_values(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.agreed(values)


def test_deck_text_puts_the_netlist_in_place_of_its_include():
    text = mismatch.deck_text(CASES / "seed03_run.sp")
    assert ".include" not in text
    assert "Nh1 out in vdd vdd pmos_lvt l=40n nfin=1 delvtrand=-8.572862e-03" in text.splitlines()
    assert text.splitlines()[0] == "* Mismatch read-back deck, seed 3"


def test_deck_text_fails_on_a_missing_include(tmp_path):
    (tmp_path / "seed01_run.sp").write_text("* deck\n.include netlist_seed01.sp\n.end\n")
    with pytest.raises(mismatch.MismatchError, match="does not exist"):
        mismatch.deck_text(tmp_path / "seed01_run.sp")


def test_deck_sigma_over_two_seeds_is_15_mv():
    assert mismatch.deck_sigma(CASES, "seed{seed:02d}_*.sp", (3, 4), CELLS) == 0.015


def test_deck_sigma_fails_for_a_seed_without_a_deck():
    with pytest.raises(mismatch.MismatchError, match="no deck seed05"):
        mismatch.deck_sigma(CASES, "seed{seed:02d}_*.sp", (3, 4, 5), CELLS)


def test_deck_sigma_fails_on_a_deck_run_with_another_seed(tmp_path):
    for seed, netlist in ((3, "netlist_seed03.sp"), (4, "netlist_seed03.sp")):
        (tmp_path / f"seed{seed:02d}_run.sp").write_text(f"* deck\n.include {CASES / netlist}\n.end\n")
    with pytest.raises(mismatch.MismatchError, match="seed04_run.sp"):
        mismatch.deck_sigma(tmp_path, "seed{seed:02d}_*.sp", (3, 4), CELLS)


def test_deck_sigma_fails_on_a_deck_that_ran_the_nominal_netlist(tmp_path):
    nominal = re.sub(r" delvtrand=\S+", "", case("netlist_seed03.sp"))
    (tmp_path / "netlist.sp").write_text(nominal)
    (tmp_path / "seed03_run.sp").write_text("* deck\n.include netlist.sp\n.end\n")
    with pytest.raises(mismatch.MismatchError, match="seed03_run.sp: no delvtrand"):
        mismatch.deck_sigma(tmp_path, "seed{seed:02d}_*.sp", (3,), CELLS)


# Check the model against a written offset

def test_offset_ratio_of_known_numbers():
    nominal, slope = (10e-6, 1.2e-4), 0.5 * (12 + 11)
    shifted = (10e-6 * math.exp(0.015 * slope), 11 * 10e-6 * math.exp(0.015 * slope))
    expected, measured = mismatch.offset_ratio(nominal, shifted, 0.015)
    assert expected == pytest.approx(math.exp(0.1725), rel=1e-12)
    assert measured == pytest.approx(1.1882727, rel=1e-6)


@pytest.mark.parametrize("scale", [1.004, 0.996])
def test_offset_ratio_passes_within_half_a_percent(scale):
    shifted = (12e-6 * scale, 12e-6 * scale * 12)
    expected, measured = mismatch.offset_ratio((10e-6, 1.2e-4), shifted, math.log(1.2) / 12)
    assert expected == pytest.approx(1.2, rel=1e-12)
    assert measured == pytest.approx(1.2 * scale, rel=1e-12)


@pytest.mark.parametrize("scale", [1.006, 0.994])
def test_offset_ratio_fails_beyond_half_a_percent(scale):
    with pytest.raises(mismatch.MismatchError, match="off by more than 0.5 %"):
        mismatch.offset_ratio((10e-6, 1.2e-4), (12e-6 * scale, 12e-6 * scale * 12), math.log(1.2) / 12)


@pytest.mark.parametrize("factor", [0, 2, -1, 0.5])
def test_offset_ratio_fails_when_the_model_moves_the_threshold_by_another_amount(factor):
    gm_over_id = 12.0
    current = 10e-6 * math.exp(factor * 0.015 * gm_over_id)
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset_ratio((10e-6, 10e-6 * gm_over_id), (current, current * gm_over_id), 0.015)


@pytest.mark.parametrize("nominal, shifted", [
    ((0.0, 1e-4), (12e-6, 1.4e-4)),
    ((10e-6, 1.2e-4), (float("nan"), 1.4e-4)),
    ((10e-6, -1.2e-4), (12e-6, 1.4e-4)),
])
def test_offset_ratio_rejects_bad_operating_points(nominal, shifted):
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset_ratio(nominal, shifted, 0.015)


def test_check_deck_biases_a_pmos_from_vdd_and_writes_one_offset():
    card = "Nin_average mirror sense tail vdd pmos_lvt l=60n nfin=4 nf=24 delvtrand=0.5"
    text = mismatch.check_deck("check", "header.sp", card, 0.7, 0.015)
    device = next(line for line in text.splitlines() if line.startswith("Ncheck"))
    assert device == "Ncheck drain gate source source pmos_lvt l=60n nfin=4 nf=24 delvtrand=1.500000e-02"
    assert "Vsource source 0 0.700000" in text.splitlines()
    assert "Vgate gate 0 0.350000" in text.splitlines()
    bare = mismatch.check_deck("check", "header.sp", card, 0.7)
    assert "delvtrand" not in bare
    assert "Vsource source 0 0.000000" in mismatch.check_deck("check", "header.sp", card.replace("pmos", "nmos"), 0.7)


def test_check_deck_rejects_a_card_that_is_not_a_device():
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_deck("check", "header.sp", "Rload out vss 1k", 0.7)


def test_dc_check_fails_on_an_unknown_device(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no device"):
        mismatch.dc_check("header.sp", case("netlist_seed03.sp"), "hold.nmissing", 0.7, tmp_path, spice.Tally())


def test_dc_check_runs_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = tmp_path / "header.sp"
    header.write_text(f".include {models}\n.temp 25\n")
    netlist = (ROOT / "cells" / "limiter.sp").read_text()
    tally = spice.Tally()
    figures = mismatch.dc_check(header, netlist, "limiter.npos_pump", 0.7, tmp_path, tally)
    assert tally.runs == 2 and tally.steps == 0
    assert figures["offset_ratio_measured"] == pytest.approx(figures["offset_ratio_expected"], rel=0.005)
    assert 1.05 < figures["offset_ratio_measured"] < 1.3
    assert "delvtrand=1.500000e-02" in (tmp_path / "offset_check" / "offset_offset.sp").read_text()
