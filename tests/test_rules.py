import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rule_layouts

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def measure(tmp_path, case, *cell):
    path = tmp_path / f"{case.__name__}.gds"
    case(path)
    return run(path, *cell)


def run(path, *cell):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *cell],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# LU.B

@pytest.mark.parametrize("case, violations, worst", [
    (rule_layouts.lu_tie_at_19, 0, 19.0),
    (rule_layouts.lu_tie_at_21, 1, 21.0),
    (rule_layouts.lu_tie_diagonal, 1, 16 * math.sqrt(2)),
    (rule_layouts.lu_long_strip, 1, 30.5),
    (rule_layouts.lu_near_then_far, 1, 25.0),
    (rule_layouts.lu_far_then_near, 1, 25.0),
    (rule_layouts.lu_two_far, 2, 31.0),
    (rule_layouts.lu_two_far_reversed, 2, 31.0),
    (rule_layouts.lu_in_well, 0, 0.0),
    (rule_layouts.lu_pmos_island, 1, 42.0),
    (rule_layouts.lu_no_nplus, 0, 0.0),
])
def test_latchup(tmp_path, case, violations, worst):
    code, figures, _ = measure(tmp_path, case)
    assert code == 0
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.01)


def test_latchup_without_tie(tmp_path):
    code, figures, _ = measure(tmp_path, rule_layouts.lu_no_tie)
    assert code == 0
    assert figures["lu_b_violations"] == 2
    assert math.isinf(figures["lu_b_worst_um"])


# WIDE-LINE SPACING

@pytest.mark.parametrize("case, counts", [
    (rule_layouts.m1_wide_gap_020, {"m1": 1}),
    (rule_layouts.m1_narrow_gap_020, {}),
    (rule_layouts.m1_wide_gap_020_short, {}),
    (rule_layouts.m1_wide_gap_020_short_neighbour, {}),
    (rule_layouts.m1_wide_gap_023, {}),
    (rule_layouts.m1_plate_with_tail, {}),
    (rule_layouts.m1_notch, {"m1": 1}),
    (rule_layouts.m2_wide_gap_023, {"mx": 1}),
    (rule_layouts.m2_narrow_gap_023, {}),
    (rule_layouts.m4_wide_gap_023, {"mx": 1}),
    (rule_layouts.m2_wide_gap_024, {}),
    (rule_layouts.m3_plates_gap_05, {"10um": 1}),
    (rule_layouts.m3_plates_gap_06, {}),
    (rule_layouts.m3_plates_offset_run_9, {}),
    (rule_layouts.m1_plates_gap_05, {"10um": 1}),
    (rule_layouts.tm2_gap_4, {"tm2": 1}),
    (rule_layouts.tm2_gap_5, {}),
    (rule_layouts.tm2_narrow_gap_4, {}),
    (rule_layouts.tm2_gap_4_run_40, {}),
])
def test_wide_space(tmp_path, case, counts):
    code, figures, _ = measure(tmp_path, case)
    assert code == 0
    for rule in ("m1", "mx", "10um", "tm2"):
        assert figures[f"wide_space_{rule}_violations"] == counts.get(rule, 0), rule
    assert figures["wide_space_violations"] == sum(counts.values())


# CELL CHOICE

def test_flattens_the_top_cell(tmp_path):
    code, figures, _ = measure(tmp_path, rule_layouts.hierarchy)
    assert code == 0
    assert figures["wide_space_m1_violations"] == 1


def test_named_cell(tmp_path):
    code, figures, _ = measure(tmp_path, rule_layouts.hierarchy, "wide_line")
    assert code == 0
    assert figures["wide_space_m1_violations"] == 0

    code, figures, _ = measure(tmp_path, rule_layouts.two_tops, "second")
    assert code == 0
    assert figures["wide_space_m1_violations"] == 1


def test_two_top_cells_need_a_name(tmp_path):
    code, figures, stderr = measure(tmp_path, rule_layouts.two_tops)
    assert code != 0
    assert figures == {}
    assert "top cells" in stderr


# BROKEN INPUT

def test_missing_file(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0
    assert figures == {}
    assert "absent.gds" in stderr


@pytest.mark.parametrize("case", [rule_layouts.garbled, rule_layouts.truncated])
def test_broken_file(tmp_path, case):
    code, figures, stderr = measure(tmp_path, case)
    assert code != 0
    assert figures == {}
    assert stderr


def test_missing_cell(tmp_path):
    code, figures, stderr = measure(tmp_path, rule_layouts.lu_tie_at_21, "absent")
    assert code != 0
    assert figures == {}
    assert "absent" in stderr


# PORTS AGAINST THE NETLIST

def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [".subckt top IN OUT\n.ends top\n",
                                  "* extracted\n.subckt top\n+ IN OUT\nX1 IN OUT top_unit\n.ends\n"])
def test_labels_match_the_netlist(tmp_path, text):
    code, figures, _ = measure(tmp_path, rule_layouts.labelled, "--netlist", str(netlist(tmp_path, text)))
    assert code == 0
    assert figures["lu_b_violations"] == 0


def test_unlabelled_port_fails(tmp_path):
    text = ".subckt top IN OUT VSS\n.ends top\n"
    code, figures, stderr = measure(tmp_path, rule_layouts.labelled, "--netlist", str(netlist(tmp_path, text)))
    assert code != 0
    assert figures == {}
    assert "VSS" in stderr and "IN" not in stderr.split("no ")[1]


@pytest.mark.parametrize("text", [".subckt other IN OUT\n.ends other\n", ""])
def test_netlist_without_the_cell_fails(tmp_path, text):
    code, figures, stderr = measure(tmp_path, rule_layouts.labelled, "--netlist", str(netlist(tmp_path, text)))
    assert code != 0
    assert figures == {}
    assert "no subcircuit top" in stderr


def test_missing_netlist_fails(tmp_path):
    code, figures, stderr = measure(tmp_path, rule_layouts.labelled, "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0
    assert figures == {}
    assert "absent.spice" in stderr


# ANTENNAS

@pytest.mark.parametrize("case, violations", [
    (rule_layouts.antenna_plate, True),
    (rule_layouts.antenna_plate_with_diffusion, False),
])
def test_antenna(tmp_path, case, violations):
    path = tmp_path / f"{case.__name__}.gds"
    case(path)
    code, figures, error = run(path, "top", "--antenna")
    assert code == 0, error
    assert (figures["antenna_violations"] > 0) == violations


def test_antenna_without_the_kit(tmp_path, monkeypatch):
    path = tmp_path / "plate.gds"
    rule_layouts.antenna_plate(path)
    monkeypatch.delenv("PDK_ROOT")
    code, _, error = run(path, "top", "--antenna")
    assert code != 0
    assert "PDK_ROOT is not set" in error
