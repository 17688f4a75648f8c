import argparse
import sys

from atlimitarcs import netlist, recognise, verilog


def _rail(text):
    name, equals, level = text.partition("=")
    if not equals or not name or level not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=0 or NAME=1")
    return name, int(level)


def parser():
    arguments = argparse.ArgumentParser(
        prog="atlimitarcs arcs",
        description="Recognise the function and timing arcs of a transistor-level cell.",
    )
    arguments.add_argument("netlist", metavar="FILE", help="SPICE file holding the cell's .subckt")
    arguments.add_argument("--cell", metavar="NAME", help="subcircuit to read when the file holds several")
    arguments.add_argument("--expect", metavar="VERILOG", help="functional Verilog model to compare every output with")
    arguments.add_argument(
        "--rail", metavar="NAME=0|1", type=_rail, action="append", default=[], help="a supply pin not named as one"
    )
    return arguments


def compare(cell, path):
    expected = verilog.truth_table(path, cell.name, cell.inputs, cell.outputs)
    differences = []
    for output in cell.outputs:
        for vector, (found, wanted) in enumerate(zip(cell.truth[output], expected[output])):
            if found != wanted:
                differences.append(
                    f"function differs: {output} at {recognise.describe(cell.inputs, vector)}: "
                    f"netlist {found}, {path} {wanted}"
                )
                break
    return differences


def run(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as error:
        return error.code

    try:
        subckt = netlist.read(options.netlist, cell=options.cell, rails=dict(options.rail) or None)
        cell = recognise.recognise(subckt)
        print(recognise.format_cell(cell), end="")
        if options.expect is None:
            return 0
        differences = compare(cell, options.expect)
    except (netlist.NetlistError, recognise.RecognitionError, verilog.VerilogError) as error:
        print(error, file=sys.stderr)
        return 2

    for line in differences:
        print(line)
    if differences:
        return 1
    print(f"function agrees with {options.expect} over {1 << len(cell.inputs)} vectors")
    return 0
