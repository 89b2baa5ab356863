# Kit rule check tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import kit_rule_cases  # noqa: E402

RULES = ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{kind}" for n in range(2, 6) for kind in "ef"] + ["TM2.bR"]
PLACE_TOLERANCE_UM = 0.005
VALUE_TOLERANCE_UM = 0.002
VIOLATION = re.compile(r"^(\S+) (\S+) x=(\S+) y=(\S+) (?:distance|space)=(\S+) limit=(\S+)$")
COUNT = re.compile(r"^(\S+): (\d+) violations? \(")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rules")
    print(f"writing cases into {folder}")
    return kit_rule_cases.write_cases(folder)


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300, env=env)
    print(result.stdout, result.stderr)
    return result


def parse(stdout):
    violations = {rule: [] for rule in RULES}
    counts, figures = {}, {}
    for line in stdout.splitlines():
        if match := VIOLATION.match(line):
            rule, _, x, y, value, _ = match.groups()
            value = math.inf if value == "none" else float(value)
            violations[rule].append((float(x), float(y), value))
        elif match := COUNT.match(line):
            counts[match.group(1)] = int(match.group(2))
        elif match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return violations, counts, figures


def same_place(found, expected):
    x, y, value = found
    want_x, want_y, want_value = expected
    if abs(x - want_x) > PLACE_TOLERANCE_UM or abs(y - want_y) > PLACE_TOLERANCE_UM:
        return False
    if math.isinf(want_value):
        return math.isinf(value)
    # LU.b may overstate a distance by up to 2 nm, never understate it
    return want_value - 0.0005 <= value <= want_value + VALUE_TOLERANCE_UM


# Counts, places and values of every case
@pytest.mark.parametrize("name", list(kit_rule_cases.CASES))
def test_case(cases, name):
    _, expected = kit_rule_cases.CASES[name]
    result = run(cases[name])
    assert result.returncode == 0
    violations, counts, figures = parse(result.stdout)

    assert set(counts) == set(RULES)
    for rule in RULES:
        wanted = sorted(expected.get(rule, []))
        found = sorted(violations[rule])
        assert counts[rule] == len(wanted), rule
        assert len(found) == len(wanted), rule
        for place, want in zip(found, wanted):
            assert same_place(place, want), (rule, place, want)

    lub = len(expected.get("LU.b", []))
    wide = sum(len(found) for rule, found in expected.items() if rule != "LU.b")
    assert figures == {"lub_violations": lub, "wide_space_violations": wide,
                       "kit_rule_violations": lub + wide}


def test_cell_option(cases):
    result = run(cases["two_tops"], "--cell", "second")
    assert result.returncode == 0
    violations, _, figures = parse(result.stdout)
    assert figures["kit_rule_violations"] == 1
    assert len(violations["M1.e"]) == 1


# Inputs that cannot be measured
def assert_fails(result):
    assert result.returncode != 0
    assert "kit_rule_violations" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("name", kit_rule_cases.BAD_CASES)
def test_bad_gds_fails(cases, name):
    assert_fails(run(cases[name]))


def test_missing_gds_fails(tmp_path):
    assert_fails(run(tmp_path / "missing.gds"))


def test_unknown_cell_fails(cases):
    assert_fails(run(cases["m1e_fail"], "--cell", "nocell"))


def test_garbled_layer_map_fails(cases):
    assert_fails(run(cases["m1e_fail"], "--layers", cases["garbled_layers"]))


def test_missing_kit_fails(cases):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_fails(run(cases["m1e_fail"], env=env))


# Drawn core
# signoff refuses the kit_rules command bench, which reads no netlist, so this test stands in for
# the row kit_rule_violations on the GDS that make layout writes.
def test_core_layout_meets_kit_rules():
    gds = ROOT / "build" / "gds" / "ldo_core.gds"
    assert gds.is_file(), f"{gds} is missing; build it with make layout"
    result = run(gds)
    assert result.returncode == 0
    violations, counts, figures = parse(result.stdout)
    assert figures == {"lub_violations": 0, "wide_space_violations": 0, "kit_rule_violations": 0}
    assert not any(violations.values())
