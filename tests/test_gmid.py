# gm/ID table tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402

TEMP_C = 27.0
UT = gmid.thermal_voltage(TEMP_C)
WRDATA_VECTORS = ["i(vd0lo)", "i(vd0mid)", "i(vd0hi)"]


def test_thermal_voltage():
    assert gmid.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert gmid.thermal_voltage(-20.0) < gmid.thermal_voltage(85.0)


# EKV interpolation, both directions
def test_ic_of_one():
    assert gmid.ratio_from_ic(1.0) == pytest.approx(2.0 / (1.0 + math.sqrt(5.0)), rel=1e-12)
    assert gmid.ic_from_ratio(2.0 / (1.0 + math.sqrt(5.0))) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("ratio, ic", [(1.0, 0.0), (0.5, 2.0), (0.1, 90.0), (2.0 / 21.0, 99.75)])
def test_ic_known_values(ratio, ic):
    assert gmid.ic_from_ratio(ratio) == pytest.approx(ic, abs=1e-12, rel=1e-12)
    assert gmid.ratio_from_ic(ic) == pytest.approx(ratio, rel=1e-12)


def test_ic_round_trip():
    ic = np.logspace(-3, 3, 25)
    assert np.allclose(gmid.ic_from_ratio(gmid.ratio_from_ic(ic)), ic, rtol=1e-9)


def test_ic_rejects_nonpositive_ratio():
    with pytest.raises(gmid.GmidError):
        gmid.ic_from_ratio([0.5, 0.0])
    with pytest.raises(gmid.GmidError):
        gmid.ic_from_ratio([-0.2])


# Known drain currents
def exponential_device(n=1.4, lam=0.05):
    vgs = np.arange(0.0, 0.4001, 0.005)
    current = 1e-11 * np.exp(vgs / (n * UT))
    step = gmid.VDS_STEP
    return vgs, current * (1 - lam * step), current, current * (1 + lam * step)


def test_exponential_gives_weak_inversion():
    n, lam = 1.4, 0.05
    vgs, low, mid, high = exponential_device(n, lam)
    table, found = gmid.characterize(vgs, low, mid, high, gmid.VDS_STEP, 10.0, TEMP_C)
    assert np.allclose(table["gm_id"], 1.0 / (n * UT), rtol=1e-9)
    assert found == pytest.approx(n, rel=1e-9)
    assert np.all(np.abs(table["ic"]) < 0.01)
    assert np.allclose(table["id_per_um"], mid / 10.0, rtol=1e-12)
    assert np.allclose(table["gm_gds"], 1.0 / (n * UT * lam), rtol=1e-9)


def square_law_device(k=1e-4, vt=0.5):
    vgs = np.arange(vt + 0.05, vt + 1.0001, 0.005)
    return vgs, k * (vgs - vt) ** 2


def test_square_law_gives_two_over_overdrive():
    vgs, current = square_law_device(vt=0.5)
    assert np.allclose(gmid.gm_over_id(vgs, current), 2.0 / (vgs - 0.5), rtol=1e-2)


def test_square_law_works_on_falling_sweep():
    vgs, current = square_law_device(vt=0.5)
    assert np.allclose(gmid.gm_over_id(vgs[::-1], current[::-1]), 2.0 / (vgs[::-1] - 0.5), rtol=1e-2)


def test_gm_over_id_rejects_nonpositive_current():
    with pytest.raises(gmid.GmidError):
        gmid.gm_over_id([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])


# Peak picks, in both orders
@pytest.mark.parametrize("values", [[10.0, 30.0, 20.0], [20.0, 30.0, 10.0], [30.0, 25.0], [25.0, 30.0]])
def test_slope_factor_uses_the_peak(values):
    assert gmid.slope_factor(np.array(values), TEMP_C) == pytest.approx(1.0 / (UT * 30.0), rel=1e-12)


def branch_table(gmid_values):
    gmid_values = np.array(gmid_values, dtype=float)
    return {"vgs": np.arange(gmid_values.size) * 0.1, "gm_id": gmid_values}


@pytest.mark.parametrize("values, start", [
    ([5.0, 25.0, 20.0, 10.0], 1),
    ([10.0, 5.0, 25.0, 20.0], 2),
    ([24.0, 22.0, 25.0, 20.0, 10.0], 2),
    ([25.0, 24.0, 24.5, 20.0, 10.0], 2),
])
def test_upper_branch_starts_at_last_peak(values, start):
    branch = gmid.upper_branch(branch_table(values))
    assert branch["gm_id"][0] == values[start]
    assert branch["vgs"][0] == pytest.approx(start * 0.1)


@pytest.mark.parametrize("values", [[50.0, 24.0, 25.0, 20.0, 10.0], [10.0, 20.0, 30.0]])
def test_upper_branch_rejects_spike_or_no_tail(values):
    with pytest.raises(gmid.GmidError):
        gmid.upper_branch(branch_table(values))


# Look-ups
def square_law_table(k=1e-4, vt=0.5, width=10.0):
    vgs, current = square_law_device(k, vt)
    gds = 0.02 * current
    table, _ = gmid.characterize(vgs, current - gds * gmid.VDS_STEP, current, current + gds * gmid.VDS_STEP,
                                 gmid.VDS_STEP, width, TEMP_C)
    return table


def test_lookup_at_gmid_on_square_law():
    table = square_law_table(k=1e-4, vt=0.5, width=10.0)
    point = gmid.at_gmid(table, 10.0)
    assert point["vgs"] == pytest.approx(0.7, abs=1e-4)
    assert point["id_per_um"] == pytest.approx(1e-4 * 0.2 ** 2 / 10.0, rel=1e-3)
    assert point["gm_gds"] == pytest.approx(10.0 / 0.02, rel=1e-3)


def test_lookup_at_density_on_square_law():
    table = square_law_table(k=1e-4, vt=0.5, width=10.0)
    point = gmid.at_density(table, 1e-4 * 0.3 ** 2 / 10.0)
    assert point["vgs"] == pytest.approx(0.8, abs=1e-3)
    assert point["gm_id"] == pytest.approx(2.0 / 0.3, rel=1e-2)


def test_lookup_outside_table_raises():
    table = square_law_table()
    with pytest.raises(gmid.GmidError):
        gmid.at_gmid(table, 100.0)
    with pytest.raises(gmid.GmidError):
        gmid.at_density(table, 1.0)


def test_threshold_voltage_on_exponential():
    n = 1.4
    vgs, low, mid, high = exponential_device(n)
    table, _ = gmid.characterize(vgs, low, mid, high, gmid.VDS_STEP, 10.0, TEMP_C)
    length = 4.0
    expected = n * UT * math.log(gmid.VT_DENSITY / length * 10.0 / 1e-11)
    assert gmid.threshold_voltage(table, length) == pytest.approx(expected, abs=1e-4)


# Table files
def test_table_round_trip(tmp_path):
    table = square_law_table()
    path = tmp_path / gmid.table_name("nmos", 2, "tt")
    gmid.write_table(path, "nmos", 2, "tt", table)
    assert path.name == "nmos_l2_tt.csv"
    assert "|VDS|=0.6 V" in path.read_text().splitlines()[0]
    back = gmid.read_table(path)
    for name in gmid.COLUMNS:
        assert np.allclose(back[name], table[name], rtol=1e-6)
    assert not list(tmp_path.glob("*.part"))


def test_table_case_reads():
    table = gmid.read_table(CASES / "gmid_table_ok.csv")
    assert list(table["gm_id"]) == [28.0, 25.0, 20.0]


@pytest.mark.parametrize("name", ["gmid_table_missing.csv", "gmid_table_empty.csv", "gmid_table_header_only.csv",
                                  "gmid_table_garbled.csv", "gmid_table_truncated.csv"])
def test_bad_table_raises(name):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(CASES / name)


# ngspice output
def test_wrdata_case_reads():
    data = gmid.parse_wrdata(CASES / "gmid_wrdata_ok.txt", WRDATA_VECTORS, 5)
    assert data.shape == (5, 4)
    assert data[2, 2] == pytest.approx(-1e-7)


@pytest.mark.parametrize("name", ["gmid_wrdata_missing.txt", "gmid_wrdata_empty.txt", "gmid_wrdata_garbled.txt",
                                  "gmid_wrdata_nan.txt", "gmid_wrdata_truncated.txt", "gmid_wrdata_short.txt"])
def test_bad_wrdata_raises(name):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(CASES / name, WRDATA_VECTORS, 5)


def test_wrdata_wrong_vectors_raise():
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(CASES / "gmid_wrdata_ok.txt", ["i(vd0lo)", "i(vd0hi)", "i(vd0mid)"], 5)


def test_deck_polarity():
    deck, vectors = gmid.build_deck("pmos", "ss", (1, 4), "sweep.txt", 0.01)
    assert "mos_ss" in deck and ".temp -20" in deck
    assert "vd0lo d0lo 0 -0.59" in deck and "vd1hi d1hi 0 -0.61" in deck
    assert "dc vg 0 -3.3 -0.01" in deck
    assert "set num_threads=1" in deck
    assert vectors[-1] == "i(vd1hi)"


def test_missing_ngspice_raises():
    with pytest.raises(gmid.GmidError):
        gmid.run_sweep("nmos", "tt", lengths=(1,), vgs_step=0.05, ngspice="/nonexistent/ngspice")


def test_extract_fails_without_ngspice(tmp_path, monkeypatch):
    stale = tmp_path / "nmos_l1_tt.csv"
    stale.write_text("old\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert gmid.main(["extract", "--out", str(tmp_path)]) != 0
    assert not list(tmp_path.glob("*.csv"))
    assert not (tmp_path / "summary.txt").exists()


def test_lookup_command(tmp_path, capsys):
    gmid.write_table(tmp_path / gmid.table_name("nmos", 2, "tt"), "nmos", 2, "tt", square_law_table())
    arguments = ["lookup", "--device", "nmos", "--l", "2", "--corner", "tt", "--tables", str(tmp_path)]
    assert gmid.main(arguments + ["--gmid", "10"]) == 0
    assert "VGS      0.7000 V" in capsys.readouterr().out
    assert gmid.main(arguments + ["--id", str(1e-4 * 0.3 ** 2 * 5.0), "--w", "50"]) == 0
    assert "VGS      0.8000 V" in capsys.readouterr().out
    assert gmid.main(arguments + ["--gmid", "500"]) != 0
    assert gmid.main(arguments + ["--id", "1e-6"]) != 0
    assert gmid.main(["lookup", "--device", "pmos", "--l", "2", "--gmid", "10", "--tables", str(tmp_path)]) != 0


# ngspice runs
@pytest.mark.parametrize("device, sign", [("nmos", 1), ("pmos", -1)])
def test_ngspice_sweep(device, sign):
    results = gmid.run_sweep(device, "tt", lengths=(1,), vgs_step=0.01)
    table, n = results[1]
    print(f"{device}: n = {n:.3f}, peak gm/ID = {np.max(table['gm_id']):.2f} 1/V")
    assert np.all(sign * table["vgs"] >= 0) and sign * table["vgs"][-1] == pytest.approx(3.3)
    assert np.all(table["id_per_um"] > 0) and np.all(np.diff(table["id_per_um"]) > 0)
    assert 1.1 < n < 1.8
    assert 18.0 < np.max(table["gm_id"]) < 35.0
    assert 0.3 < sign * gmid.threshold_voltage(table, 1) < 0.9
    assert gmid.at_gmid(table, 15.0)["gm_gds"] > 20.0


@pytest.mark.parametrize("old, new", [("mos_{corner}", "mos_{corner}_missing"), ("wrdata", "echo")])
def test_ngspice_error_raises(monkeypatch, old, new):
    monkeypatch.setattr(gmid, "DECK", gmid.DECK.replace(old, new))
    with pytest.raises(gmid.GmidError):
        gmid.run_sweep("nmos", "tt", lengths=(1,), vgs_step=0.05)
