# ============================================================================
# kit_rule_cases.py -- draws the kit-rule test layouts
# ============================================================================
#
# Usage: $PYTHON_EXE tests/cases/kit_rule_cases.py CASES.json FOLDER

import json
import sys
from pathlib import Path

import klayout.db as db

TOP  = "kit_case"
PART = "part"


def draw(cell, boxes):
    layout = cell.layout()
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))


# Each case holds boxes [layer, datatype, x1, y1, x2, y2] in um for the top
# cell and for one cell placed in it, so every case is read through a flatten.
def write_case(path, case):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    part = layout.create_cell(PART)
    draw(top, case.get("top", []))
    draw(part, case.get("part", []))
    top.insert(db.CellInstArray(part.cell_index(), db.Trans()))
    layout.write(str(path))


def main(arguments):
    if len(arguments) != 2:
        print("usage: kit_rule_cases.py CASES.json FOLDER", file=sys.stderr)
        return 2
    cases = json.loads(Path(arguments[0]).read_text())
    folder = Path(arguments[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in cases.items():
        write_case(folder / f"{name}.gds", case)
    print(f"kit_rule_cases: {len(cases)} layouts in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
