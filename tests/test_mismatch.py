import math

import numpy as np
import pytest

import mismatch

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
