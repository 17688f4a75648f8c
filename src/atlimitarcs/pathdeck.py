import re
from dataclasses import dataclass, field

from . import decks, spef

HOLD_RESISTANCE = 1e3


class PathDeckError(Exception):
    pass


def spice_node(name):
    """A node name that ngspice reads, from a spef node (PORT, INSTANCE:PIN or NET:INDEX)."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


@dataclass
class Circuit:
    """The fixed part of a path deck, with the node of every spef node and the names of its sources."""
    text: str
    includes: list
    nodes: dict
    inputs: dict
    outputs: dict
    holds: dict
    probes: dict
    counts: dict = field(default_factory=dict)

    def node(self, spef_node):
        try:
            return self.nodes[spef_node]
        except KeyError:
            raise PathDeckError(f"{spef_node} is no node of the deck")

    def pin(self, instance, pin):
        return self.node(f"{spef.escape(instance)}:{spef.escape(pin)}")


def matched_nets(netlist, parasitics, directions, source="spef"):
    """Each net of the netlist with its *D_NET, the connections of both being the same."""
    found = [net for net in spef.nets(netlist, directions) if net.connections]
    named = {}
    for net in found:
        name = spef.spef_name(net.name)
        if name not in parasitics.nets:
            raise PathDeckError(f"{source}: net {name} of the netlist has no *D_NET")
        named[name] = net
    extra = sorted(set(parasitics.nets) - set(named))
    if extra:
        raise PathDeckError(f"{source}: *D_NET {', '.join(extra)} is not a net of the netlist")
    for name, net in named.items():
        wanted = sorted(spef._node(connection) for connection in net.connections)
        written = sorted(node for node, _, _ in parasitics.nets[name].connections)
        if wanted != written:
            raise PathDeckError(f"{source}: *D_NET {name} connects {', '.join(written)}, but the netlist joins "
                                f"{', '.join(wanted)}")
    return [(net, parasitics.nets[name]) for name, net in named.items()]


def build(netlist, parasitics, cells, corner, load, holds=(), probes=(), source="spef"):
    """The deck of a mapped netlist: each instance a call of its cell's transistor netlist, every constant pin
    tied to its rail, each net its RC network from the spef, a PWL source on every input port, the load on
    every output port, a switch that can hold each port of holds at a rail and a 0 V source in series with
    each instance output of probes, through which its current is measured."""
    used = sorted({cell for _, cell, _ in netlist.instances})
    missing = [cell for cell in used if cell not in cells]
    if missing:
        raise PathDeckError(f"no transistor netlist for {', '.join(missing)}")
    directions = {name: {**{pin: "I" for pin in cell.inputs}, **{pin: "O" for pin in cell.outputs}}
                  for name, cell in cells.items()}
    pairs = matched_nets(netlist, parasitics, directions, source)

    nodes, taken = {}, {}

    def place(spef_node):
        node = spice_node(spef_node)
        if taken.setdefault(node, spef_node) != spef_node:
            raise PathDeckError(f"{spef_node} and {taken[node]} both become {node} in the deck")
        nodes[spef_node] = node
        return node

    # wires
    wires = []
    counts = {"capacitors": 0, "resistors": 0, "instances": 0, "tied_high": 0, "tied_low": 0}
    for net, written in pairs:
        for node, _, _ in written.connections:
            if node not in nodes:
                place(node)
        for node, value in written.capacitors:
            counts["capacitors"] += 1
            wires.append(f"c{counts['capacitors']} {nodes.get(node) or place(node)} 0 {decks.number(value)}")
        for first, second, value in written.resistors:
            counts["resistors"] += 1
            ends = [nodes.get(end) or place(end) for end in (first, second)]
            wires.append(f"r{counts['resistors']} {ends[0]} {ends[1]} {decks.number(value)}")

    # instances, each constant pin on its rail
    rails = {1: "vpwr", 0: "0"}
    placed, probe_nodes = [], {}
    wanted_probes = set(probes)
    for name, cell_name, pins in netlist.instances:
        cell = cells[cell_name]
        subckt = cell.subckt
        line = [f"x{spice_name(name)}"]
        for pin in subckt.pins:
            if pin in subckt.rails:
                line.append(rails[subckt.rails[pin]])
            elif (name, pin) in netlist.constants:
                level = netlist.constants[(name, pin)]
                if level not in "01":
                    raise PathDeckError(f"instance {name}: pin {pin} is tied to {level}, not to a rail")
                line.append(rails[int(level)])
                counts["tied_high" if level == "1" else "tied_low"] += 1
            elif pin in pins:
                node = nodes[f"{spef.escape(name)}:{spef.escape(pin)}"]
                if (name, pin) in wanted_probes:
                    inner = f"{node}_cell"
                    probe_nodes[(name, pin)] = f"v_probe_{spice_name(name)}_{spice_name(pin)}"
                    placed.append(f"{probe_nodes[(name, pin)]} {inner} {node} 0")
                    node = inner
                line.append(node)
            elif pin in cell.outputs:
                line.append(f"n_{spice_name(name)}_{spice_name(pin)}_open")
            else:
                raise PathDeckError(f"instance {name}: input {pin} is connected to nothing")
        line.append(subckt.name)
        placed.append(" ".join(line))
        counts["instances"] += 1
    unknown = sorted(wanted_probes - set(probe_nodes))
    if unknown:
        raise PathDeckError(f"no instance output {', '.join(f'{a}/{b}' for a, b in unknown)} to probe")

    # ports
    inputs, outputs, port_lines = {}, {}, []
    for bit, direction in netlist.ports.items():
        node = nodes.get(spef.spef_name(bit))
        if node is None:
            raise PathDeckError(f"port {bit} is on no net of the spef")
        if direction == "I":
            inputs[str(bit)] = f"v_in_{spice_name(str(bit))}"
            port_lines.append(f"{inputs[str(bit)]} {node} 0 pwl(0 0 1 0)")
        elif direction == "O":
            outputs[str(bit)] = node
            port_lines.append(f"c_load_{spice_name(str(bit))} {node} 0 {decks.number(load)}")
        else:
            raise PathDeckError(f"port {bit} is an inout, which no path deck drives")
    hold_names = {}
    for port in holds:
        if port not in outputs:
            raise PathDeckError(f"{port} is not an output port to hold")
        base = spice_name(port)
        hold_names[port] = (f"v_hold_rail_{base}", f"v_hold_control_{base}")
        port_lines += [f"s_hold_{base} {outputs[port]} hold_rail_{base} hold_control_{base} 0 hold_switch",
                       f"v_hold_rail_{base} hold_rail_{base} 0 pwl(0 0 1 0)",
                       f"v_hold_control_{base} hold_control_{base} 0 pwl(0 0 1 0)"]
    if hold_names:
        port_lines.append(f".model hold_switch sw vt=0.5 vh=0 ron={decks.number(HOLD_RESISTANCE)} roff=1e12")

    models, includes = decks.models(corner)
    subckts = [decks.netlist(cells[name].subckt) for name in used]
    text = "\n".join([
        f"* paths of {netlist.module} at {corner.name}",
        models,
        f".temp {decks.number(corner.temp)}",
        "",
        *subckts,
        "",
        f"v_vpwr vpwr 0 {decks.number(corner.vdd)}",
        *placed,
        "",
        *wires,
        "",
        *port_lines,
        "",
    ])
    return Circuit(text, includes + [cells[name].subckt.path for name in used], nodes, inputs, outputs,
                   hold_names, probe_nodes, counts)
