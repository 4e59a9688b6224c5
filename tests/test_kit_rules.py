# ============================================================================
# test_kit_rules.py -- kit-rule script on drawn layouts of known answer
# ============================================================================

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
DRAWER = ROOT / "tests" / "cases" / "kit_rule_cases.py"
TOP    = "kit_case"

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]

ACTIV  = (1, 0)
PSD    = (14, 0)
IND    = (27, 0)
NWELL  = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
          "M5": (67, 0), "TM2": (134, 0)}

# Bounds as the kit's rule table gives them: rule, layer, width above,
# parallel run above, least space
BOUNDS = [("M1.e",   "M1",   0.30,  1.0, 0.22),
          ("M1.f",   "M1",  10.00, 10.0, 0.60),
          ("TM2.bR", "TM2",  5.00, 50.0, 5.00)]
for level in (2, 3, 4, 5):
    BOUNDS += [(f"M{level}.e", f"M{level}",  0.39,  1.0, 0.24),
               (f"M{level}.f", f"M{level}", 10.00, 10.0, 0.60)]

# One database unit
STEP = 0.001


def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Every case also holds one clean shape on each measured layer 100 um to the
# left, because the script fails a rule whose layer is empty.
def background(skip=()):
    boxes = [box(ACTIV, -100.0, 0.0, -99.0, 1.0),
             box(PSD,   -100.2, -0.2, -98.8, 1.2),
             box(ACTIV, -97.0, 0.0, -96.0, 1.0)]
    for name, layer in METALS.items():
        if name not in skip:
            width = 2.0 if name == "TM2" else 0.2
            boxes.append(box(layer, -100.0, 10.0, -100.0 + width, 14.0))
    return boxes


def tie(x, y):
    return [box(ACTIV, x, y, x + 1.0, y + 1.0), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def tie_ring(size):
    return [box(ACTIV, 0.0, 0.0, size, 1.0), box(ACTIV, 0.0, size - 1.0, size, size),
            box(ACTIV, 0.0, 0.0, 1.0, size), box(ACTIV, size - 1.0, 0.0, size, size),
            box(PSD, -0.2, -0.2, size + 0.2, 1.2), box(PSD, -0.2, size - 1.2, size + 0.2, size + 0.2),
            box(PSD, -0.2, -0.2, 1.2, size + 0.2), box(PSD, size - 1.2, -0.2, size + 0.2, size + 0.2)]


# N+ whose far corner lies a given distance from the tie's corner at an
# angle, on the 1 nm grid. At 22.5 degrees an octagon of the bound reaches
# 8 % further than the bound.
def off_axis(distance, degrees):
    return (round(distance * math.cos(math.radians(degrees)), 3),
            round(distance * math.sin(math.radians(degrees)), 3))


def diagonal(distance, degrees):
    x, y = off_axis(distance, degrees)
    return box(ACTIV, x, y, 1.0 + x, 1.0 + y)


def diagonal_distance(distance, degrees):
    return math.hypot(*off_axis(distance, degrees))


# A wide line and a narrow neighbour as long as the run. The wide line
# reaches 1 um past both ends, so its length never limits its width.
def pair(layer, width, run, space):
    neighbour = 2.0 if layer == "TM2" else 0.2
    return ([box(METALS[layer], 0.0, -1.0, width, run + 1.0)],
            [box(METALS[layer], width + space, 0.0, width + space + neighbour, run)])


# Name, boxes of the placed cell, boxes of the top cell, counts that are not
# zero, text of the measured value
CASES = [
    ("clean",                [], [], {}, None),
    ("lu_b_19_9",            tie(0.0, 0.0), [box(ACTIV, 5.0, 0.0, 20.9, 1.0)], {}, None),
    ("lu_b_20_0",            tie(0.0, 0.0), [box(ACTIV, 5.0, 0.0, 21.0, 1.0)], {}, None),
    ("lu_b_20_001",          tie(0.0, 0.0), [box(ACTIV, 5.0, 0.0, 21.001, 1.0)],
                             {"LU.b": 1}, "N+ 20.001 um"),
    ("lu_b_20_1",            tie(0.0, 0.0), [box(ACTIV, 5.0, 0.0, 21.1, 1.0)],
                             {"LU.b": 1}, "N+ 20.100 um"),
    ("lu_b_22deg_19_9",      tie(0.0, 0.0), [diagonal(19.9, 22.5)], {}, None),
    ("lu_b_22deg_20_1",      tie(0.0, 0.0), [diagonal(20.1, 22.5)], {"LU.b": 1}, None),
    ("lu_b_45deg_19_9",      tie(0.0, 0.0), [diagonal(19.9, 45.0)], {}, None),
    ("lu_b_45deg_20_1",      tie(0.0, 0.0), [diagonal(20.1, 45.0)], {"LU.b": 1}, None),
    ("lu_b_nwell",           tie(0.0, 0.0), [box(ACTIV, 5.0, 0.0, 30.0, 1.0),
                                             box(NWELL, 4.0, -1.0, 31.0, 2.0)], {}, None),
    ("lu_b_two_ties",        tie(0.0, 0.0) + tie(44.0, 0.0), [box(ACTIV, 5.0, 0.0, 40.0, 1.0)],
                             {"LU.b": 1}, "N+ 21.500 um"),
    ("lu_b_ring",            tie_ring(50.0), [box(ACTIV, 20.0, 20.0, 30.0, 30.0)],
                             {"LU.b": 1}, "N+ 24.000 um"),

    ("m1_e_two_wide",        [box(METALS["M1"], 0.0, 0.0, 0.31, 1.1)],
                             [box(METALS["M1"], 0.52, 0.0, 0.83, 1.1)], {"M1.e": 1}, "space 0.210 um"),
    ("tm2_ind",              [box(METALS["TM2"], 0.0, 0.0, 5.1, 51.0), box(IND, -1.0, -1.0, 6.1, 52.0)],
                             [box(METALS["TM2"], 10.0, 0.0, 12.0, 51.0)], {}, None),
]

# Each bound of a spacing rule with a case on either side: one step above
# the width and the run with one step too little space fails, and each of
# the three at its bound passes.
for rule, layer, width, run, space in BOUNDS:
    stem = rule.lower().replace(".", "_")
    CASES += [
        (f"{stem}_fails",      *pair(layer, width + STEP, run + STEP, space - STEP),
                               {rule: 1}, f"space {space - STEP:.3f} um"),
        (f"{stem}_space_at",   *pair(layer, width + STEP, run + STEP, space), {}, None),
        (f"{stem}_width_at",   *pair(layer, width, run + STEP, space - STEP), {}, None),
        (f"{stem}_run_at",     *pair(layer, width + STEP, run, space - STEP), {}, None),
    ]

# Distance of the N+ farthest from a tie in the failing LU.b cases
DISTANCES = {"lu_b_20_001":        20.001,
             "lu_b_20_1":          20.1,
             "lu_b_22deg_20_1":    diagonal_distance(20.1, 22.5),
             "lu_b_45deg_20_1":    diagonal_distance(20.1, 45.0),
             "lu_b_two_ties":      21.5,
             "lu_b_ring":          24.0}

# Layouts that must fail for want of shapes to measure
EMPTY = {
    "no_metal3": {"top": background(skip=("M3",)), "part": []},
    "no_layers": {"top": [box((189, 4), 0.0, 0.0, 1.0, 1.0)], "part": []},
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a Python with the klayout module")
    try:
        probe = subprocess.run([path, "-c", "import klayout.db"],
                               capture_output=True, text=True, check=False)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE {path} cannot run: {error}")
    if probe.returncode != 0:
        pytest.fail(f"{path} cannot import klayout.db: {probe.stderr.strip()}")
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rules")
    cases = {name: {"top": background() + top, "part": part}
             for name, part, top, counts, value in CASES}
    cases.update(EMPTY)
    listing = folder / "cases.json"
    listing.write_text(json.dumps(cases))
    result = subprocess.run([python_exe(), str(DRAWER), str(listing), str(folder)],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        pytest.fail(f"kit_rule_cases.py failed: {result.stdout}{result.stderr}")
    return folder


def run_rules(layout, top=TOP):
    return subprocess.run([python_exe(), str(SCRIPT), str(layout), top],
                          capture_output=True, text=True, check=False, timeout=120)


def counts_of(output):
    counts = {}
    for line in output.splitlines():
        match = re.match(r"^(\S+): (\d+) violations,", line)
        if match and match.group(1) in RULES:
            counts[match.group(1)] = int(match.group(2))
    return counts


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_python_exe_has_klayout():
    python_exe()


@pytest.mark.parametrize("name, part, top, expected, value", CASES, ids=[c[0] for c in CASES])
def test_case(layouts, name, part, top, expected, value):
    result = run_rules(layouts / f"{name}.gds")
    counts = counts_of(result.stdout)
    assert counts == {rule: expected.get(rule, 0) for rule in RULES}, result.stdout
    total = sum(expected.values())
    assert result.stdout.splitlines()[-1] == f"kit_rules: {total} violations"
    assert result.returncode == (1 if total else 0), result.stdout + result.stderr
    if value:
        assert value in result.stdout


# The script reads at most two 1 nm steps long, on the side of a violation,
# and prints to 1 nm.
@pytest.mark.parametrize("name, distance", DISTANCES.items(), ids=list(DISTANCES))
def test_lu_b_distance(layouts, name, distance):
    result = run_rules(layouts / f"{name}.gds")
    found = re.findall(r"N\+ (\d+\.\d+) um from a tie", result.stdout)
    assert len(found) == 1, result.stdout
    assert distance - 0.0005 <= float(found[0]) <= distance + 0.0025, result.stdout


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no layout file" in result.stdout
    assert not counts_of(result.stdout)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n" * 20)
    result = run_rules(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stdout
    assert not counts_of(result.stdout)


def test_wrong_top_cell_fails(layouts):
    result = run_rules(layouts / "clean.gds", top="no_such_cell")
    assert result.returncode == 2
    assert "no cell no_such_cell" in result.stdout


def test_empty_layer_fails(layouts):
    result = run_rules(layouts / "no_metal3.gds")
    assert result.returncode == 2
    assert "M3.e: not run, no shapes on Metal3" in result.stdout
    assert "M3.f: not run, no shapes on Metal3" in result.stdout
    assert result.stdout.splitlines()[-1] == "kit_rules: 0 violations, 2 rules not run"


def test_no_measured_layers_fails(layouts):
    result = run_rules(layouts / "no_layers.gds")
    assert result.returncode == 2
    assert not counts_of(result.stdout)
    assert result.stdout.splitlines()[-1] == f"kit_rules: 0 violations, {len(RULES)} rules not run"
