import string
from importlib import resources

from . import corners


def template(name):
    return string.Template(resources.files(__package__).joinpath("decks", name).read_text())


def number(value):
    return f"{value:.10g}"


def models(corner):
    params, includes = corners.model_section(corner.process, corner.models)
    lines = list(params) + [f".include {path}" for path in includes]
    return "\n".join(lines), corners.model_files(corner.process, corner.models)


def netlist(subckt):
    """The subcircuit as the deck places it: every device and element of the source, unchanged."""
    lines = [f".subckt {subckt.name} {' '.join(subckt.pins)}"]
    for device in subckt.devices:
        name = device.name if device.name[0] in "xX" else "X" + device.name
        params = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} {params}")
    for element in subckt.elements:
        lines.append(f"{element.name} {element.nodes[0]} {element.nodes[1]} {number(element.value)}")
    lines.append(".ends")
    return "\n".join(lines)


def supplies(subckt, vdd):
    return "\n".join(f"v_{pin} {pin} 0 {number(vdd if level else 0.0)}"
                     for pin, level in subckt.rails.items())


def statics(values, vdd):
    return "\n".join(f"v_{pin} {pin} 0 {number(vdd if level else 0.0)}"
                     for pin, level in values.items())


def ports(subckt):
    return " ".join(subckt.pins)
