# Sequencer simulation tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = Path("benches") / "sequencer_sim.py"
FAULT = ROOT / "tests" / "faults" / "sequencer_count_from_first_stage.patch"
TIMEOUT_S = 300
FIGURE = re.compile(r"^failures = (\d+)$", re.MULTILINE)

sys.path.insert(0, str(ROOT / "benches"))
import sequencer_sim  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def copy_tree(destination):
    # Copy only what the simulation reads
    for folder in ("rtl", "benches"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


def run_script(root, test, out, environment=None):
    print(f"\nsequencer_sim: running {test} in {root}", flush=True)
    result = subprocess.run(
        [sys.executable, str(root / SCRIPT), test, "--out", str(out)],
        cwd=root,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_S,
        env=environment,
    )
    return result


def failures(result):
    counts = FIGURE.findall(result.stdout)
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}\n{result.stderr}"
    assert len(counts) == 1, f"expected one failures figure:\n{result.stdout}"
    print(f"sequencer_sim: failures = {counts[0]}", flush=True)
    return int(counts[0])


# Log parser

def test_parse_pass():
    assert sequencer_sim.parse_log(case("sequencer_sim_pass.log")) == (5776, 0, [])


def test_parse_failures():
    checks, count, lines = sequencer_sim.parse_log(case("sequencer_sim_failures.log"))
    assert (checks, count) == (5792, 3)
    assert len(lines) == 3
    assert "9 cycles after the synchroniser" in lines[0]


@pytest.mark.parametrize(
    "name",
    [
        "sequencer_sim_miscount.log",
        "sequencer_sim_truncated.log",
        "sequencer_sim_garbled.log",
        "sequencer_sim_no_checks.log",
        "sequencer_sim_two_summaries.log",
    ],
)
def test_parse_rejects(name):
    with pytest.raises(sequencer_sim.LogError):
        sequencer_sim.parse_log(case(name))


def test_parse_rejects_empty():
    with pytest.raises(sequencer_sim.LogError):
        sequencer_sim.parse_log("")


# Runs on the source tree

def test_bench_clean(tmp_path):
    assert failures(run_script(ROOT, "bench", tmp_path / "bench")) == 0


def test_reset_clean(tmp_path):
    assert failures(run_script(ROOT, "reset", tmp_path / "reset")) == 0


def test_bench_catches_fault(tmp_path):
    # Apply the planted fault to a copy and check that its RTL is the one compiled
    tree = copy_tree(tmp_path / "tree")
    with FAULT.open() as patch_file:
        subprocess.run(["patch", "-p1"], cwd=tree, stdin=patch_file, check=True, capture_output=True)
    result = run_script(tree, "bench", tmp_path / "bench")
    assert f"compiling {tree / 'rtl' / 'ldo_sequencer.sv'}" in result.stdout
    assert failures(result) > 0
    assert "9 cycles after the synchroniser, expected 10" in result.stdout


def test_reset_catches_unreset_flop(tmp_path):
    # Drop the asynchronous reset of the ready delay in a copy
    tree = copy_tree(tmp_path / "tree")
    rtl = tree / "rtl" / "ldo_sequencer.sv"
    text = rtl.read_text()
    marker = "  // Delay ready after boost\n  always_ff @(posedge clk or posedge pd) begin"
    assert marker in text, "the ready delay is no longer written as expected"
    rtl.write_text(text.replace(marker, "  // Delay ready after boost\n  always_ff @(posedge clk) begin"))
    assert failures(run_script(tree, "reset", tmp_path / "reset")) > 0


def test_broken_rtl_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    rtl = tree / "rtl" / "ldo_sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_script(tree, "bench", tmp_path / "bench")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_missing_simulator_fails(tmp_path):
    # Leave only the Python interpreter on PATH
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    os.symlink(sys.executable, bin_folder / "python3")
    environment = dict(os.environ, PATH=str(bin_folder))
    result = run_script(ROOT, "bench", tmp_path / "bench", environment)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
