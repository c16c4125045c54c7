#!/usr/bin/env python3
# SPICE view of a mapped netlist

import argparse
import os
import re
import sys

POWER_PINS = ("VDD", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}


class ViewError(Exception):
    pass


def kit_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ViewError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
    if not cells:
        raise ViewError(f"no .subckt found in {path}")
    return cells


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pattern = re.compile(r"\s*(\\\S+|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|[A-Za-z_$][A-Za-z0-9_$]*|\d+|\S)")
    tokens = []
    position = 0
    while True:
        match = pattern.match(text, position)
        if not match:
            if text[position:].strip():
                raise ViewError(f"cannot read netlist near: {text[position:position + 40]!r}")
            return tokens
        token = match.group(1)
        if token.startswith("\\"):
            token = token[1:]
        tokens.append(token)
        position = match.end()


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []


def parse_range(tokens, i):
    """Parse an optional [msb:lsb]; return ((msb, lsb) or None, next index)."""
    if tokens[i] != "[":
        return None, i
    msb = int(tokens[i + 1])
    if tokens[i + 2] != ":" or tokens[i + 4] != "]":
        raise ViewError("bad range in declaration")
    lsb = int(tokens[i + 3])
    return (msb, lsb), i + 5


def parse_reference(tokens, i):
    """Parse a net reference; return ((name, index or None) or constant string, next index)."""
    token = tokens[i]
    if token in ("{", "~", "(", "&", "|", "^", "?"):
        raise ViewError(f"expression or concatenation is not supported: {token} ...")
    if "'" in token:
        return token, i + 1
    if tokens[i + 1] == "[":
        if tokens[i + 3] != "]":
            raise ViewError(f"part select of {token} is not supported")
        return (token, int(tokens[i + 2])), i + 4
    return (token, None), i + 1


def parse_module(text, top):
    tokens = tokenize(text)
    i = 0
    module = None
    while i < len(tokens):
        if tokens[i] == "module":
            name = tokens[i + 1]
            end = tokens.index(";", i)
            if name == top:
                module = Module(name)
                module.port_order = [t for t in tokens[i + 2:end] if t not in ("(", ")", ",")]
                i = end + 1
                break
            i = tokens.index("endmodule", i) + 1
        else:
            i += 1
    if module is None:
        raise ViewError(f"module {top} not found")

    while i < len(tokens):
        token = tokens[i]

        # End of the module
        if token == "endmodule":
            return module

        # Declarations
        if token in ("input", "output", "inout", "wire"):
            end = tokens.index(";", i)
            bits, j = parse_range(tokens, i + 1)
            names = [t for t in tokens[j:end] if t != ","]
            for name in names:
                if token != "wire":
                    module.directions[name] = token
                if bits is not None:
                    module.widths[name] = bits
                else:
                    module.widths.setdefault(name, None)
            i = end + 1
            continue

        # Continuous assignments
        if token == "assign":
            left, j = parse_reference(tokens, i + 1)
            if tokens[j] != "=":
                raise ViewError("malformed assign")
            right, j = parse_reference(tokens, j + 1)
            if tokens[j] != ";":
                raise ViewError("expression in assign is not supported")
            module.assigns.append((left, right))
            i = j + 1
            continue

        # Cell instances
        cell, name = token, tokens[i + 1]
        if tokens[i + 2] != "(":
            raise ViewError(f"cannot read statement at {cell} {name}")
        j = i + 3
        pins = {}
        while tokens[j] != ")":
            if tokens[j] == ",":
                j += 1
                continue
            if tokens[j] != ".":
                raise ViewError(f"instance {name} must connect pins by name")
            pin = tokens[j + 1]
            if tokens[j + 2] != "(":
                raise ViewError(f"malformed pin {pin} on {name}")
            if tokens[j + 3] == ")":
                reference, j = None, j + 4
            else:
                reference, j = parse_reference(tokens, j + 3)
                if tokens[j] != ")":
                    raise ViewError(f"expression on pin {pin} of {name} is not supported")
                j += 1
            if pin in pins:
                raise ViewError(f"pin {pin} of {name} is connected twice")
            pins[pin] = reference
        if tokens[j + 1] != ";":
            raise ViewError(f"missing ; after instance {name}")
        module.instances.append((cell, name, pins))
        i = j + 2
    raise ViewError(f"module {top} has no endmodule")


def bit_names(module, name):
    bits = module.widths.get(name)
    if bits is None:
        return [(name, None)]
    msb, lsb = bits
    step = 1 if msb >= lsb else -1
    return [(name, k) for k in range(lsb, msb + step, step)]


def sanitize(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class NetNames:
    """Map Verilog bits to SPICE nodes, merging assigns and checking name clashes."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.port_bits = set()
        for name, direction in module.directions.items():
            for bit in bit_names(module, name):
                self.port_bits.add(bit)

    def key(self, reference):
        if isinstance(reference, str):
            if reference not in CONSTANTS:
                raise ViewError(f"constant {reference} is not a plain 0 or 1")
            return ("const", CONSTANTS[reference])
        name, index = reference
        if name not in self.module.widths:
            raise ViewError(f"net {name} is not declared")
        bits = self.module.widths[name]
        if index is None and bits is not None:
            raise ViewError(f"vector {name} is used as a single bit")
        if index is not None:
            if bits is None:
                raise ViewError(f"scalar {name} has an index")
            low, high = sorted(bits)
            if not low <= index <= high:
                raise ViewError(f"{name}[{index}] is out of range")
        return reference

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, left, right):
        a, b = self.find(left), self.find(right)
        if a == b:
            return
        fixed_a = a[0] == "const" or a in self.port_bits
        fixed_b = b[0] == "const" or b in self.port_bits
        if fixed_a and fixed_b:
            raise ViewError(f"assign joins two pins or constants ({a} and {b}); insert a buffer")
        if fixed_b:
            a, b = b, a
        self.parent[b] = a

    def node(self, key):
        root = self.find(key)
        if root[0] == "const":
            return root[1]
        name, index = root
        if root in self.port_bits:
            return name if index is None else f"{name}{index}"
        return sanitize(name if index is None else f"{name}_{index}")


def convert(netlist_text, cells, top, ports=None, source="netlist"):
    module = parse_module(netlist_text, top)
    names = NetNames(module)

    # Order the ports
    derived = []
    for name in module.port_order:
        if name not in module.directions:
            raise ViewError(f"port {name} has no direction")
        derived += [names.node(bit) for bit in bit_names(module, name)]
    if ports is None:
        ports = derived + list(POWER_PINS)
    missing = set(derived) - set(ports)
    extra = set(ports) - set(derived) - set(POWER_PINS)
    if missing or extra or len(set(ports)) != len(ports) or not set(POWER_PINS) <= set(ports):
        raise ViewError(f"port list does not match the netlist (missing {sorted(missing)}, unknown {sorted(extra)})")

    # Merge assigned nets
    for left, right in module.assigns:
        left_key, right_key = names.key(left), names.key(right)
        if isinstance(left, tuple) and left[1] is None and module.widths.get(left[0]):
            raise ViewError(f"vector assign to {left[0]} is not supported")
        names.join(left_key, right_key)

    # Write the instances
    lines = []
    used_nodes = {}
    used_instances = set()
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise ViewError(f"cell {cell} ({instance}) is not in the cell library")
        kit_pins = cells[cell]
        signal_pins = [p for p in kit_pins if p not in POWER_PINS]
        if set(pins) != set(signal_pins) or len(pins) != len(signal_pins):
            raise ViewError(f"{instance}: {cell} has pins {signal_pins} but the netlist connects {sorted(pins)}")
        label = "X" + sanitize(instance)
        if label.lower() in used_instances:
            raise ViewError(f"instance name {label} clashes after conversion")
        used_instances.add(label.lower())
        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                nodes.append(pin)
                continue
            reference = pins[pin]
            if reference is None:
                node = sanitize(f"nc_{instance}_{pin}")
            else:
                key = names.key(reference)
                node = names.node(key)
                owner = used_nodes.setdefault(node.lower(), names.find(key))
                if owner != names.find(key):
                    raise ViewError(f"nets {owner} and {key} both become node {node}")
            nodes.append(node)
        lines.append(" ".join([label] + nodes + [cell]))

    # Check that port nodes are not reused by internal nets
    port_nodes = {p.lower() for p in ports}
    for node, owner in used_nodes.items():
        if node in port_nodes and owner not in names.port_bits and owner[0] != "const":
            raise ViewError(f"internal net {owner} clashes with port {node}")

    header = [
        f"* {top}: SPICE view of the synthesised netlist",
        f"* Generated by scripts/spice_view.py from {source}. Do not edit.",
        "* Cells are the sg13g2_stdcell subcircuits, which this file does not include.",
        f".subckt {top} " + " ".join(ports),
    ]
    return header + lines + [f".ends {top}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a SPICE view of a Yosys netlist on sg13g2_stdcell.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--cells", help="SPICE library whose .subckt lines give the pin order")
    parser.add_argument("--ports", help="required subcircuit pin order, space separated")
    args = parser.parse_args(argv)

    try:
        cells_path = args.cells or kit_cells_path()
        print(f"spice_view: reading cells from {cells_path}")
        cells = read_cell_pins(cells_path)
        with open(args.netlist) as handle:
            text = handle.read()
        ports = args.ports.split() if args.ports else None
        lines = convert(text, cells, args.top, ports, source=os.path.basename(args.netlist))
    except (ViewError, OSError, ValueError, IndexError) as error:
        print(f"spice_view: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"spice_view: wrote {args.output} with {len(lines) - 5} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
