# ============================================================================
# test_kit_rules.py -- kit-rule script on drawn layouts of known answer
# ============================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
DRAWER = ROOT / "tests" / "cases" / "kit_rule_cases.py"
TOP    = "kit_case"

RULES = ["LU.b", "M1.e", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]

ACTIV  = (1, 0)
PSD    = (14, 0)
IND    = (27, 0)
NWELL  = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
          "M5": (67, 0), "TM2": (134, 0)}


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


TIE = [box(ACTIV, 0.0, 0.0, 1.0, 1.0), box(PSD, -0.2, -0.2, 1.2, 1.2)]

# Name, boxes of the placed cell, boxes of the top cell, counts that are not
# zero, text of the measured value
CASES = [
    ("clean",         [], [], {}, None),
    ("lu_b_19_9",     TIE, [box(ACTIV, 5.0, 0.0, 20.9, 1.0)], {}, None),
    ("lu_b_20_1",     TIE, [box(ACTIV, 5.0, 0.0, 21.1, 1.0)], {"LU.b": 1}, "N+ 20.100 um"),
    ("lu_b_nwell",    TIE, [box(ACTIV, 5.0, 0.0, 30.0, 1.0), box(NWELL, 4.0, -1.0, 31.0, 2.0)],
                      {}, None),
    ("lu_b_two_ties", TIE, [box(ACTIV, 5.0, 0.0, 40.0, 1.0), box(ACTIV, 44.0, 0.0, 45.0, 1.0),
                            box(PSD, 43.8, -0.2, 45.2, 1.2)], {"LU.b": 1}, "N+ 21.500 um"),

    ("m1_e_0_21",     [box(METALS["M1"], 0.0, 0.0, 0.31, 1.1)],
                      [box(METALS["M1"], 0.52, 0.0, 0.72, 2.0)], {"M1.e": 1}, "space 0.210 um"),
    ("m1_e_0_23",     [box(METALS["M1"], 0.0, 0.0, 0.31, 1.1)],
                      [box(METALS["M1"], 0.54, 0.0, 0.74, 2.0)], {}, None),
    ("m1_e_narrow",   [box(METALS["M1"], 0.0, 0.0, 0.29, 1.1)],
                      [box(METALS["M1"], 0.50, 0.0, 0.70, 2.0)], {}, None),
    ("m1_e_run_0_9",  [box(METALS["M1"], 0.0, 0.0, 0.31, 0.9)],
                      [box(METALS["M1"], 0.52, 0.0, 0.72, 2.0)], {}, None),
    ("m1_e_two_wide", [box(METALS["M1"], 0.0, 0.0, 0.31, 1.1)],
                      [box(METALS["M1"], 0.52, 0.0, 0.83, 1.1)], {"M1.e": 1}, "space 0.210 um"),

    ("tm2_4_9",       [box(METALS["TM2"], 0.0, 0.0, 5.1, 51.0)],
                      [box(METALS["TM2"], 10.0, 0.0, 12.0, 51.0)], {"TM2.bR": 1}, "space 4.900 um"),
    ("tm2_5_1",       [box(METALS["TM2"], 0.0, 0.0, 5.1, 51.0)],
                      [box(METALS["TM2"], 10.2, 0.0, 12.2, 51.0)], {}, None),
    ("tm2_run_49",    [box(METALS["TM2"], 0.0, 0.0, 5.1, 51.0)],
                      [box(METALS["TM2"], 10.0, 0.0, 12.0, 49.0)], {}, None),
    ("tm2_ind",       [box(METALS["TM2"], 0.0, 0.0, 5.1, 51.0), box(IND, -1.0, -1.0, 6.1, 52.0)],
                      [box(METALS["TM2"], 10.0, 0.0, 12.0, 51.0)], {}, None),
]

for level in (2, 3, 4, 5):
    metal = METALS[f"M{level}"]
    e_rule, f_rule = f"M{level}.e", f"M{level}.f"
    CASES += [
        (f"m{level}_e_0_23",    [box(metal, 0.0, 0.0, 0.40, 1.1)],
                                [box(metal, 0.63, 0.0, 0.83, 1.1)], {e_rule: 1}, "space 0.230 um"),
        (f"m{level}_e_0_25",    [box(metal, 0.0, 0.0, 0.40, 1.1)],
                                [box(metal, 0.65, 0.0, 0.85, 1.1)], {}, None),
        (f"m{level}_e_run_0_9", [box(metal, 0.0, 0.0, 0.40, 0.9)],
                                [box(metal, 0.63, 0.0, 0.83, 0.9)], {}, None),
        (f"m{level}_f_0_59",    [box(metal, 0.0, 0.0, 10.1, 10.1)],
                                [box(metal, 10.69, 0.0, 10.89, 10.1)], {f_rule: 1}, "space 0.590 um"),
        (f"m{level}_f_0_61",    [box(metal, 0.0, 0.0, 10.1, 10.1)],
                                [box(metal, 10.71, 0.0, 10.91, 10.1)], {}, None),
        (f"m{level}_f_run_9_9", [box(metal, 0.0, 0.0, 10.1, 10.1)],
                                [box(metal, 10.69, 0.0, 10.89, 9.9)], {}, None),
    ]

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
