from pathlib import Path

import numpy as np
import pytest

from benches import blocks, noise, spice

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = (1e3, 1e10, 10)

NETLIST = """.subckt chargepump up dn pump_out vdd vss
Nup_source pump_out up vdd vdd pmos_lvt l=60n nfin=4
Cup pump_out vss 1f
.ends chargepump
.subckt bias ib vdd vss
Rref vdd sense 8k
Nmirror_cp ib sense vss vss nmos_lvt l=2u nfin=4
.ends bias
"""
BODY = ["Xpump up dn pump_out vdd vss chargepump", "Xbias ib vdd vss bias", "Rtie_up up vss 1000",
        "Vout pump_out 0 0.35"]


def write_table(path, frequencies, columns):
    names = ["frequency"] + list(columns)
    rows = [" ".join(f"{value:.8e}" for value in [frequency] + [columns[name][index] for name in columns])
            for index, frequency in enumerate(frequencies)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def sweep():
    return np.logspace(3, 10, 71)


def device_columns(frequencies, white=4e-24, flicker=1e-17):
    slow = np.sqrt(flicker / frequencies)
    return {"onoise_n.xring.nfixed_n1": np.sqrt(white + slow ** 2), "onoise_n.xring.nfixed_n1_1overf": slow}


# Vector names

def test_noise_vector_names():
    assert noise.noise_vector("xring", "Nfixed_n1") == "onoise_n.xring.nfixed_n1"
    assert noise.noise_vector("xbias", "Rref") == "onoise_r.xbias.rref"
    assert noise.noise_vector("", "Rtie_band0") == "onoise_rtie_band0"


def test_noisy_elements_give_drain_and_source_or_both_ends():
    assert noise.noisy_elements(NETLIST, "chargepump") == [("Nup_source", "pump_out", "vdd")]
    assert noise.noisy_elements(NETLIST, "bias") == [("Rref", "vdd", "sense"), ("Nmirror_cp", "ib", "vss")]


def test_noisy_elements_of_a_missing_cell_fail():
    with pytest.raises(blocks.BenchError):
        noise.noisy_elements(NETLIST, "nokit_cell")


def test_element_groups_name_the_noise_vectors():
    groups = noise.element_groups(BODY, NETLIST)
    assert groups == {"onoise_n.xpump.nup_source": "xpump", "onoise_r.xbias.rref": "xbias",
                      "onoise_n.xbias.nmirror_cp": "xbias", "onoise_rtie_up": "deck"}


# Control lines

def test_noise_control_lines():
    assert noise.noise_control("v(sense)", "Vctrl", "point", SWEEP) == [
        "noise v(sense) Vctrl dec 10 1000 1e+10 1", "setplot noise1", "wrdata point.txt all"]
    assert noise.noise_control("v(up)", "Vnoise_input", "edge", (1e5, 1e12, 10), held=True) == [
        "op", "let held = v(up)", "print held", "noise v(up) Vnoise_input dec 10 100000 1e+12 1", "setplot noise1",
        "wrdata edge.txt all"]


# Tables

def test_noise_table_reads_known_vectors(tmp_path):
    frequencies = sweep()
    columns = device_columns(frequencies)
    write_table(tmp_path / "point.txt", frequencies, columns)
    found_frequencies, found = noise.noise_table(tmp_path / "point.txt", list(columns), SWEEP)
    assert found_frequencies == pytest.approx(frequencies)
    assert found["onoise_n.xring.nfixed_n1_1overf"] == pytest.approx(columns["onoise_n.xring.nfixed_n1_1overf"])


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path / "absent.txt", ["onoise_n.xring.nfixed_n1"], SWEEP)


def test_truncated_noise_table_fails(tmp_path):
    frequencies = sweep()
    write_table(tmp_path / "point.txt", frequencies, device_columns(frequencies))
    lines = (tmp_path / "point.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:40]) + "\n")
    (tmp_path / "cut.txt").write_text("\n".join(lines[:40] + [lines[40][:30]]) + "\n")
    for name in ("short.txt", "cut.txt"):
        with pytest.raises(noise.NoiseError):
            noise.noise_table(tmp_path / name, ["onoise_n.xring.nfixed_n1"], SWEEP)


def test_noise_table_without_a_device_fails(tmp_path):
    frequencies = sweep()
    write_table(tmp_path / "point.txt", frequencies, device_columns(frequencies))
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path / "point.txt", ["onoise_n.xring.nfixed_n2"], SWEEP)


def test_noise_table_with_a_negative_density_fails(tmp_path):
    frequencies = sweep()
    columns = device_columns(frequencies)
    columns["onoise_n.xring.nfixed_n1"][5] = -1e-12
    write_table(tmp_path / "point.txt", frequencies, columns)
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path / "point.txt", ["onoise_n.xring.nfixed_n1"], SWEEP)


def test_noise_table_with_falling_frequencies_fails(tmp_path):
    frequencies = sweep()[::-1]
    write_table(tmp_path / "point.txt", frequencies, device_columns(frequencies))
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path / "point.txt", ["onoise_n.xring.nfixed_n1"], SWEEP)


def test_group_noise_adds_devices_by_instance():
    table = spice.read_table(CASES / "jitter_noise_pump.txt")
    frequencies, powers = noise.group_noise(table, noise.element_groups(BODY, NETLIST))
    assert frequencies[0] == pytest.approx(1e5)
    assert np.sqrt(powers["xpump"][0]) == pytest.approx(2.997003e-12, rel=1e-6)
    assert powers["xbias"][0] == pytest.approx(4e-13 ** 2 + 3.162278e-12 ** 2, rel=1e-6)


def test_group_noise_fails_when_a_device_is_missing():
    table = spice.read_table(CASES / "jitter_noise_pump_missing_device.txt")
    with pytest.raises(noise.NoiseError):
        noise.group_noise(table, noise.element_groups(BODY, NETLIST))


def test_group_noise_fails_on_a_garbled_table():
    table = spice.read_table(CASES / "jitter_noise_pump_garbled.txt")
    with pytest.raises(noise.NoiseError):
        noise.group_noise(table, noise.element_groups(BODY, NETLIST))
    with pytest.raises(noise.NoiseError):
        noise.group_noise({"frequency": table["frequency"]}, noise.element_groups(BODY, NETLIST))


def test_missing_pump_table_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_noise(CASES / "jitter_noise_absent.txt", (1e5, 1e10, 1))


# Interpolation

def test_log_interp_of_a_power_law():
    frequencies = np.logspace(4, 9, 51)
    offsets = np.logspace(5, np.log10(125e6), 37)
    assert noise.log_interp(offsets, frequencies, 1e-6 / frequencies) == pytest.approx(1e-6 / offsets, rel=1e-6)
    assert noise.log_interp(offsets, frequencies, 1e-20 * frequencies ** 2) == pytest.approx(
        1e-20 * offsets ** 2, rel=1e-6)


def test_log_interp_outside_the_sweep_fails():
    frequencies = sweep()
    with pytest.raises(noise.NoiseError):
        noise.log_interp([100.0], frequencies, np.ones(71))
    with pytest.raises(noise.NoiseError):
        noise.log_interp([2e10], frequencies, np.ones(71))
    with pytest.raises(noise.NoiseError):
        noise.log_interp(np.logspace(5, 8, 31), np.logspace(6, 9, 31), np.ones(31))


@pytest.mark.parametrize("values", [np.full(71, np.nan), -np.ones(71), np.ones(70)])
def test_log_interp_of_a_garbled_density_fails(values):
    with pytest.raises(noise.NoiseError):
        noise.log_interp([1e6], sweep(), values)
