"""Tests of the oxide stress measurement."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import oxide_stress  # noqa: E402

CASE = Path(__file__).parent / "cases" / "stress_pair.sp"


def write_raw(path, names, table):
    """Write an ngspice binary raw file of real transient data."""
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    """One real ngspice run of the test circuit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("stress")
    shutil.copy(CASE, folder / "run.sp")
    print("test_oxide_stress: running ngspice on", CASE.name)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_main(folder, *extra, capsys):
    code = oxide_stress.main(["--folder", str(folder), *extra])
    return code, capsys.readouterr()


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_answer_from_ngspice(ngspice_run, capsys):
    # upper: gate 3 V against source mid 1.0 V and drain top 3.5 V, so VGS 2.0 V and VGD 3.5 V at gate 0
    # lower: gate 3 V against source 0 V and drain mid 1.0 V, so VGS 3.0 V and VGD 2.0 V
    code, out = run_main(ngspice_run, capsys=capsys)
    assert code == 0, out.err
    values = figures(out.out)
    assert values["vgs_max_v"] == pytest.approx(3.0, abs=0.01)
    assert values["vgd_max_v"] == pytest.approx(3.5, abs=0.01)
    assert "xdut.xlower" in out.out and "xdut.xupper" in out.out


def test_exempt_device_is_printed_apart(ngspice_run, capsys):
    code, out = run_main(ngspice_run, "--exempt", "*.xupper", capsys=capsys)
    assert code == 0, out.err
    values = figures(out.out)
    assert values["vgd_max_v"] == pytest.approx(2.0, abs=0.01)
    assert values["exempt_vgd_max_v"] == pytest.approx(3.5, abs=0.01)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(tmp_path, order, capsys):
    # device a sees 3.1 V from gate to source, device b 2.2 V; the gate is negative to catch a lost abs
    lines = {"a": "xa na ga 0 0 sg13_hv_pmos w=1u l=1u", "b": "xb nb gb 0 0 sg13_hv_nmos w=1u l=1u"}
    (tmp_path / "run.sp").write_text("* order\n" + "\n".join(lines[name] for name in order) + "\n.end\n")
    write_raw(tmp_path / "stress.raw", ["time", "v(na)", "v(ga)", "v(nb)", "v(gb)"],
              [[0, 0, 0, 0, 0], [1e-6, 0.0, -3.1, 0.0, 2.2], [2e-6, 0, 0, 0, 0]])
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 0, out.err
    assert figures(out.out)["vgs_max_v"] == pytest.approx(3.1)
    assert "largest |VGS| in xa" in out.out


def test_missing_waveforms_fail(ngspice_run, tmp_path, capsys):
    shutil.copy(ngspice_run / "run.sp", tmp_path / "run.sp")
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 1 and "missing waveform" in out.err


def test_truncated_waveforms_fail(ngspice_run, tmp_path, capsys):
    shutil.copy(ngspice_run / "run.sp", tmp_path / "run.sp")
    data = (ngspice_run / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-100])
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 1 and "truncated" in out.err


def test_garbled_header_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* g\nxa d g 0 0 sg13_hv_nmos\n.end\n")
    (tmp_path / "stress.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(16))
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 1 and "garbled" in out.err


def test_missing_node_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* n\nxa d g 0 0 sg13_hv_nmos\n.end\n")
    write_raw(tmp_path / "stress.raw", ["time", "v(d)"], [[0, 0], [1e-6, 1]])
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 1 and "node g" in out.err


def test_netlist_without_devices_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("* none\nr1 a 0 1k\n.end\n")
    write_raw(tmp_path / "stress.raw", ["time", "v(a)"], [[0, 0], [1e-6, 1]])
    code, out = run_main(tmp_path, capsys=capsys)
    assert code == 1 and "no MOS" in out.err
