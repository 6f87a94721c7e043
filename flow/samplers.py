#!/usr/bin/env python3
"""Registers and latches of a gate-level netlist whose data input a port reaches through
logic alone, that is within one cycle."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing file {path}")
    return path.read_text(errors="replace")


def groups(text, kind):
    """(name, body) of every top-level 'kind (name) { ... }' group, braces balanced."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")\s]+)\"?\s*\)\s*{{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise NetlistError(f"{kind} {match[1]} is not closed")
        found.append((match[1], text[match.end():index - 1]))
    return found


def library(text):
    """{cell: (output pins, input pins, data pins or None for logic)} from a Liberty file."""
    cells = {}
    for name, body in groups(text, "cell"):
        outputs, inputs = set(), set()
        for pin, pin_body in groups(body, "pin"):
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body)
            if not direction:
                raise NetlistError(f"{name}/{pin} has no direction")
            (outputs if direction[1] == "output" else inputs).add(pin)
        data = None
        for key in ("next_state", "data_in"):
            for expression in re.findall(rf"{key}\s*:\s*\"([^\"]*)\"", body):
                data = (data or set()) | (set(re.findall(r"[A-Za-z_]\w*", expression)) & inputs)
        cells[name] = (outputs, inputs, data)
    if not cells:
        raise NetlistError("no cell in the Liberty file")
    return cells


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        name, _, rest = text.partition(" ")
        return name + rest.replace(" ", "")
    return text.replace(" ", "")


def netlist(text, module):
    """Ports, instances as (cell, {pin: net}) and assignments of one module."""
    match = re.search(rf"^\s*module\s+{re.escape(module)}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not match:
        raise NetlistError(f"no module {module}")
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", match[1], flags=re.S)
    inputs = set()
    for width, names in re.findall(r"\binput\s+(?:wire\s+)?(\[\d+:\d+\]\s*)?([^;]+);", body):
        for name in names.split(","):
            name = net_name(name)
            if width:
                high, low = map(int, re.findall(r"\d+", width))
                inputs |= {f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)}
            else:
                inputs.add(name)
    aliases = {}
    for left, right in re.findall(rf"\bassign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|\S+)\s*;", body):
        aliases[net_name(left)] = net_name(right)
    instances = {}
    statement = re.compile(rf"^\s*([A-Za-z_]\w*)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
    for cell, name, pins in statement.findall(body):
        if cell in ("input", "output", "wire", "assign", "inout", "reg", "module"):
            continue
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            if net:
                connections[pin] = net_name(net)
        instances[net_name(name)] = (cell, connections)
    return inputs, instances, aliases


def samplers(cells, inputs, instances, aliases, port):
    """Names of the registers and latches whose data input the port reaches through logic."""
    drivers = {}
    for name, (cell, connections) in instances.items():
        if cell not in cells:
            raise NetlistError(f"{name} is a {cell}, which the Liberty file does not hold")
        outputs = cells[cell][0]
        for pin, net in connections.items():
            if pin in outputs:
                if net in drivers:
                    raise NetlistError(f"net {net} has two drivers")
                drivers[net] = name

    reached = {}

    def reaches(net, path=()):
        net = aliases.get(net, net)
        if net in reached:
            return reached[net]
        if net in path:
            raise NetlistError(f"combinational loop through {net}")
        if net == port or net.startswith(port + "["):
            result = True
        elif net in drivers:
            cell, connections = instances[drivers[net]]
            _, cell_inputs, data = cells[cell]
            result = data is None and any(reaches(connections[pin], path + (net,))
                                          for pin in cell_inputs if pin in connections)
        else:
            result = False
        reached[net] = result
        return result

    if port not in inputs and not any(name.startswith(port + "[") for name in inputs):
        raise NetlistError(f"{port} is not an input of the module")
    found = []
    for name, (cell, connections) in instances.items():
        data = cells[cell][2]
        if data and any(reaches(connections[pin]) for pin in data if pin in connections):
            found.append(name)
    return sorted(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--port", required=True)
    parser.add_argument("--decisions", type=int, required=True)
    args = parser.parse_args()
    try:
        cells = library(read(args.liberty))
        found = samplers(cells, *netlist(read(args.netlist), args.module), args.port)
    except NetlistError as error:
        print(f"samplers: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"samplers: no register or latch samples {args.port}", file=sys.stderr)
        return 1
    for name in found:
        print(f"sampler {name}")
    print(f"{args.port}_samplers = {len(found)}")
    print(f"{args.port}_samplers_per_decision = {len(found) / args.decisions:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
