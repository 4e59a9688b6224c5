# ============================================================================
# test_ladder.py -- ladder sizing script against the elliptic prototype
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
from scipy import optimize, signal

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ladder.tcl"
DATA   = ROOT / "design" / "ladder.dat"

RANGES = {0: 1.0e6, 1: 250.0e3}
ZEROS  = (1.589, 2.387)
BANKS  = ("c1", "cl2", "c3", "cl4", "c5")
BRIDGE_ENDS = {"c2": ("c1", "c3"), "c4": ("c3", "c5")}
SCALE  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6}


# ============================================================================
# Script and parameter file
# ============================================================================

def run_script(data, target):
    return subprocess.run(["tclsh", str(SCRIPT), str(data), str(target)],
                          capture_output=True, text=True, check=False)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text)
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def read_param(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            values[name] = spice_number(value)
    return values


@pytest.fixture(scope="module")
def param_file(tmp_path_factory):
    target = tmp_path_factory.mktemp("ladder") / "ladder.param"
    result = run_script(DATA, target)
    if result.returncode != 0:
        pytest.fail(f"ladder.tcl failed on {DATA.name}: {result.stderr.strip()}")
    return target


@pytest.fixture(scope="module")
def param(param_file):
    return read_param(param_file)


# ============================================================================
# gm-C ladder model
# ============================================================================

def state_matrices(param, range_index, gyrator_scale=1.0, corrected=False):
    """Return C, G and b of C x' = -G x + b vin, states V1 I2 V3 I4 V5.

    Unless corrected is set, the corrections of ladder.dat (range 1 scale,
    bridge scales for the zeros) are taken out again, so the prototype's
    response is expected."""
    node = {}
    for prefix in BANKS:
        node[prefix] = param[f"{prefix}_fixed"] + param[f"{prefix}_parasitic"]
        if range_index == 1:
            node[prefix] += param[f"{prefix}_switched"] + param[f"{prefix}_range1"]
        else:
            node[prefix] += param[f"{prefix}_range0"]
    bridge = {}
    for name in ("c2", "c4"):
        bridge[name] = param[f"{name}_fixed"]
        if range_index == 1:
            bridge[name] += param[f"{name}_switched"]

    if not corrected:
        data = read_data(DATA)
        scale = data["range1_scale"] if range_index == 1 else 1.0
        for name, ends in BRIDGE_ENDS.items():
            zero = data[f"zero_{name}_range{range_index}"]
            handed = bridge[name] * (1.0 / zero - 1.0)
            bridge[name] += handed
            for prefix in ends:
                node[prefix] -= handed
        node = {prefix: value / scale for prefix, value in node.items()}
        bridge = {name: value / scale for name, value in bridge.items()}

    c2, c4 = bridge["c2"], bridge["c4"]
    capacitance = np.array([
        [node["c1"] + c2, 0.0,         -c2,                  0.0,         0.0],
        [0.0,             node["cl2"], 0.0,                  0.0,         0.0],
        [-c2,             0.0,         node["c3"] + c2 + c4, 0.0,         -c4],
        [0.0,             0.0,         0.0,                  node["cl4"], 0.0],
        [0.0,             0.0,         -c4,                  0.0,         node["c5"] + c4],
    ])

    g0 = param["g0"]
    gy = g0 * gyrator_scale
    conductance = np.array([
        [g0,  gy,  0.0, 0.0, 0.0],
        [-gy, 0.0, gy,  0.0, 0.0],
        [0.0, -gy, 0.0, gy,  0.0],
        [0.0, 0.0, -gy, 0.0, gy],
        [0.0, 0.0, 0.0, -gy, g0],
    ])
    drive = np.array([2.0 * g0, 0.0, 0.0, 0.0, 0.0])
    return capacitance, conductance, drive


def ladder_response(param, range_index, freqs, gyrator_scale=1.0):
    capacitance, conductance, drive = state_matrices(param, range_index, gyrator_scale)
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    system = s[:, None, None] * capacitance + conductance
    states = np.linalg.solve(system, np.broadcast_to(drive, (len(s), 5))[..., None])
    return states[:, 4, 0]


def ladder_zeros(param, range_index, gyrator_scale=1.0, corrected=False):
    """Transmission zeros in Hz, from the singular points of the system matrix."""
    capacitance, conductance, drive = state_matrices(param, range_index, gyrator_scale, corrected)
    pencil_a = np.zeros((6, 6))
    pencil_b = np.zeros((6, 6))
    pencil_a[:5, :5] = conductance
    pencil_a[:5, 5]  = -drive
    pencil_a[5, 4]   = 1.0
    pencil_b[:5, :5] = -capacitance
    values = scipy.linalg.eigvals(pencil_a, pencil_b)
    finite = values[np.isfinite(values)]
    return np.sort(np.unique(np.round(np.abs(finite.imag) / (2 * math.pi), 3)))


def gain_db(response):
    return 20.0 * np.log10(np.abs(response))


def response_failures(param, range_index, gyrator_scale=1.0):
    fc = RANGES[range_index]
    failures = []

    def gain_at(freqs):
        return gain_db(ladder_response(param, range_index, np.atleast_1d(freqs),
                                       gyrator_scale))

    # Passband against scipy
    passband = fc * np.logspace(-3, 0, 3001)
    b, a = signal.ellip(5, 1, 55, 2 * math.pi * fc, analog=True)
    _, reference = signal.freqs(b, a, 2 * math.pi * passband)
    deviation = np.max(np.abs(gain_at(passband) - gain_db(reference)))
    if deviation > 0.05:
        failures.append(f"passband deviates {deviation:.3f} dB from scipy")

    # Transmission zeros
    zeros = ladder_zeros(param, range_index, gyrator_scale) / fc
    if len(zeros) != len(ZEROS):
        failures.append(f"zeros at {zeros} fc")
    else:
        for found, expected in zip(zeros, ZEROS):
            if abs(found / expected - 1) > 0.005:
                failures.append(f"zero at {found:.4f} fc, expected {expected} fc")

    # Stopband
    stopband = fc * np.logspace(math.log10(1.55), 1, 4001)
    dc = gain_at(fc * 1e-4)[0]
    attenuation = dc - np.max(gain_at(stopband))
    if attenuation < 54.0:
        failures.append(f"attenuation {attenuation:.2f} dB from 1.55 fc to 10 fc")

    # Last -1 dB crossing
    grid = fc * np.linspace(0.5, 2.0, 3001)
    above = np.nonzero(gain_at(grid) >= dc - 1.0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        failures.append("no -1 dB crossing between 0.5 fc and 2 fc")
    else:
        last = above[-1]
        crossing = optimize.brentq(lambda f: gain_at(f)[0] - dc + 1.0,
                                   grid[last], grid[last + 1], xtol=1e-6 * fc)
        if abs(crossing / fc - 1) > 0.005:
            failures.append(f"-1 dB crossing at {crossing / fc:.4f} fc")

    return failures


# ============================================================================
# Written values
# ============================================================================

def test_header_names_script(param_file):
    first = param_file.read_text().splitlines()[0]
    assert first.startswith("*")
    assert "scripts/ladder.tcl" in first
    assert "do not edit" in first


def test_gm_cell_sizes(param):
    assert param["g0"]      == pytest.approx(22.0e-6)
    assert param["gm_wn"]   == pytest.approx(6.3e-6)
    assert param["gm_ln"]   == pytest.approx(3.0e-6)
    assert param["gm_wp"]   == pytest.approx(20.3e-6)
    assert param["gm_lp"]   == pytest.approx(3.0e-6)
    assert param["gm_cbal"] == pytest.approx(4.3e-6)


def test_switched_is_three_fixed_totals(param):
    # With the corrections taken out, every total of range 1 is four times
    # its total of range 0, parasitics of either range included.
    range0 = state_matrices(param, 0)[0]
    range1 = state_matrices(param, 1)[0]
    assert np.allclose(range1, 4.0 * range0, rtol=1e-3, atol=0.0)
    plain = state_matrices(param, 1, corrected=True)[0]
    assert not np.allclose(plain, 4.0 * state_matrices(param, 0, corrected=True)[0],
                           rtol=1e-3, atol=0.0)


def test_units_stay_below_largest_unit(param):
    data = read_data(DATA)
    for prefix in BANKS + ("c2", "c4"):
        units = param[f"{prefix}_units"]
        assert units == int(units) and units >= 1, prefix
        total = (param[f"{prefix}_fixed"] + param.get(f"{prefix}_parasitic", 0.0)
                 + param.get(f"{prefix}_range0", 0.0))
        assert total / units <= data["unit_max"] * (1 + 1e-9), prefix
        assert param[f"{prefix}_switched"] / (3 * units) <= data["unit_max"] * (1 + 1e-9), prefix
        assert total / (units - 1) > data["unit_max"] if units > 1 else True, prefix


def test_cmfb_sizes_written(param):
    data = read_data(DATA)
    assert param["cmfb_cross"]  == pytest.approx(data["cmfb_cross"])
    assert param["cmfb_length"] == pytest.approx(data["cmfb_length"])


# Element outputs and inputs per node, counted from the twelve pairs
CONNECTIONS = {"c1": (4, 2), "cl2": (2, 2), "c3": (2, 2), "cl4": (2, 2), "c5": (2, 2)}
NODES       = {"c1": "v1", "cl2": "i2", "c3": "v3", "cl4": "i4", "c5": "v5"}


def read_data(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = spice_number(fields[1])
    return values


def test_parasitic_estimates(param):
    data = read_data(DATA)
    for prefix, (outputs, inputs) in CONNECTIONS.items():
        expected = (outputs * data["c_element_output"] + inputs * data["c_element_input"]
                    + data["c_cmfb"] + data[f"c_wire_{NODES[prefix]}"])
        if prefix == "c5":
            expected += data["c_buffer_input"]
        assert param[f"{prefix}_parasitic"] == pytest.approx(expected, abs=1e-16), prefix


def test_placed_l2_at_least_2pf(param):
    assert param["cl2_fixed"] >= 2.0e-12


# ============================================================================
# Response
# ============================================================================

@pytest.mark.parametrize("range_index", [0, 1])
def test_response_matches_elliptic(param, range_index):
    assert response_failures(param, range_index) == []


@pytest.mark.parametrize("range_index", [0, 1])
def test_doubled_gyrators_are_caught(param, range_index):
    assert response_failures(param, range_index, gyrator_scale=2.0) != []


def test_corrections_move_zeros_and_range_1(param):
    data = read_data(DATA)
    for range_index, fc in RANGES.items():
        scale = data["range1_scale"] if range_index == 1 else 1.0
        plain = ladder_zeros(param, range_index) / fc
        moved = ladder_zeros(param, range_index, corrected=True) / fc
        for index, name in enumerate(("c2", "c4")):
            zero = data[f"zero_{name}_range{range_index}"]
            assert moved[index] == pytest.approx(plain[index] / math.sqrt(zero) / scale, rel=2e-3, abs=0.0)


def test_model_zeros_follow_bridges(param):
    g0 = param["g0"]
    cl2 = param["cl2_fixed"] + param["cl2_parasitic"] + param["cl2_range0"]
    expected = g0 / math.sqrt(cl2 * param["c2_fixed"]) / (2 * math.pi)
    assert ladder_zeros(param, 0, corrected=True)[0] == pytest.approx(expected, rel=1e-3)


# ============================================================================
# Bad input
# ============================================================================

def bad_data(tmp_path, pattern, replacement):
    text = DATA.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"pattern {pattern} matched {count} lines"
    path = tmp_path / "ladder.dat"
    path.write_text(changed)
    return path


def assert_refused(result, target, *words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("ladder.tcl: ")
    for word in words:
        assert word in lines[0]
    assert not target.exists()


def test_missing_file(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(tmp_path / "absent.dat", target)
    assert_refused(result, target, "absent.dat")


def test_garbled_value(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(bad_data(tmp_path, r"^c3 .*$", "c3   2.5x44"), target)
    assert_refused(result, target, "c3", "2.5x44")


def test_garbled_line(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(bad_data(tmp_path, r"^vov .*$", "vov 0.25 0.3"), target)
    assert_refused(result, target, "vov")


def test_missing_key(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(bad_data(tmp_path, r"^l4 .*\n", ""), target)
    assert_refused(result, target, "l4")


def test_negative_after_parasitics(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(bad_data(tmp_path, r"^c_wire_i2 .*$", "c_wire_i2 3p"), target)
    assert_refused(result, target, "cl2", "parasitic")


def test_placed_l2_below_limit(tmp_path):
    target = tmp_path / "ladder.param"
    result = run_script(bad_data(tmp_path, r"^c_wire_i2 .*$", "c_wire_i2 0.5p"), target)
    assert_refused(result, target, "L2", "2.0 pF")
