"""Cut a cell result of `atlimitarcs lib` (build/cells/CORNER/CELL.json) down to a small writer case.

usage: python tests/cases/liberty/trim_cell.py RESULT.json OUT.json [SLEWS LOADS]
"""
import json
import sys


def trim(cell, slews, loads, command):
    cell = json.loads(json.dumps(cell))
    cell["command"] = command
    cell.pop("report", None)
    for pin in cell["pins"]:
        for group in pin.get("timing") or []:
            group["index_1"] = group["index_1"][:slews]
            group["index_2"] = group["index_2"][:loads]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in group:
                    group[name] = [row[:loads] for row in group[name][:slews]]
    return cell


if __name__ == "__main__":
    source, target = sys.argv[1], sys.argv[2]
    slews, loads = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (4, 3)
    with open(source) as stream:
        cell = json.load(stream)
    command = f"{cell.get('command')}, cut to {slews} by {loads} by tests/cases/liberty/trim_cell.py"
    with open(target, "w") as stream:
        json.dump(trim(cell, slews, loads, command), stream, indent=1, sort_keys=True)
        stream.write("\n")
