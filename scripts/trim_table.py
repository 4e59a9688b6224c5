# ============================================================================
# trim_table.py -- trim code table from the trim-table runs
# ============================================================================
#
# Usage: python scripts/trim_table.py RUNS

import re
import sys
from pathlib import Path

PROCESSES    = ["ss", "tt", "ff"]
TEMPERATURES = [("m40", "-40 C"), ("0", "0 C"), ("27", "27 C"), ("85", "85 C"), ("125", "125 C")]
NOMINAL      = {0: 1.0e6, 1: 250.0e3}


class RunError(Exception):
    pass


# Code and transistor cutoff error of one range from a run's printed line
def read_case(runs, corner, range_index):
    path = Path(runs) / f"{corner}.txt"
    if not path.is_file():
        raise RunError(f"no {path}")
    pattern = rf"^model {corner} range={range_index}\.0: (.*)$"
    for line in path.read_text().splitlines():
        match = re.match(pattern, line)
        if not match:
            continue
        figures = dict(item.split("=", 1) for item in match.group(1).split(", "))
        try:
            code = int(figures["model_code"])
            error = 100.0 * (float(figures["fc_transistor_hz"]) / NOMINAL[range_index] - 1.0)
        except (KeyError, ValueError) as problem:
            raise RunError(f"{path}: {problem}")
        return code, error
    raise RunError(f"{path} holds no figures of range {range_index}")


def main(arguments):
    if len(arguments) != 1:
        raise RunError("usage: python scripts/trim_table.py RUNS")
    runs = arguments[0]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Process"]
    lines += [f"     - {label}" for _, label in TEMPERATURES]
    for process in PROCESSES:
        lines.append(f"   * - {process}")
        for key, _ in TEMPERATURES:
            cells = []
            for range_index in (0, 1):
                code, error = read_case(runs, f"{process}_{key}", range_index)
                cells.append(f"{code} ({error:+.1f}%)")
            lines.append(f"     - {' and '.join(cells)}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, OSError) as error:
        print(f"trim_table.py: {error}", file=sys.stderr)
        sys.exit(1)
