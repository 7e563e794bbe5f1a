"""SPICE subcircuit of the controller's gate-level netlist, from the JSON that yosys writes.

The cells stay instances of the kit's own subcircuits, which the written file includes by path.
The supply pins of every cell go to VDDD and VSSD.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}

# slave latch of each flop while its clock is low: the node that equals Q, then the one that is its inverse
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#"),
}

# register contents once RDY has risen after a cold start, with every trim at mid code (1000)
READY = {
    "state": 4,
    "count": 15,
    "cell_index": 6,
    "bit_index": 0,
    "phase": 0,
    "valid": 1,
    "rdy_q": 1,
    "trim": 0x8888888,
    "ref_en": 0,
    "int_rst": 1,
    "strobe": 0,
    "sel": 0,
    "en_meta": 1,
    "en_sync": 1,
    "dropped": 0,
    "dropped_meta": 0,
    "dropped_sync": 0,
}

# register contents in power-down after a cold start: codes valid, every trim at 1111 (the leakiest),
# EN low long enough for the synchronisers to settle, and the state machine in OFF with its clock gated
POWER_DOWN = {
    "state": 0,
    "count": 16,
    "cell_index": 6,
    "bit_index": 0,
    "phase": 0,
    "valid": 1,
    "rdy_q": 0,
    "trim": 0xFFFFFFF,
    "ref_en": 0,
    "int_rst": 1,
    "strobe": 0,
    "sel": 0,
    "en_meta": 0,
    "en_sync": 0,
    "dropped": 1,
    "dropped_meta": 1,
    "dropped_sync": 1,
}


def kit_ports(path):
    """Port order of every subcircuit in the kit's SPICE file."""
    text = Path(path).read_text().replace("\n+", " ")
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)}


def node_name(name, index, width):
    base = re.sub(r"\W", "_", name.lstrip("\\"))
    return f"{base}{index}" if width > 1 else base


def convert(design, ports_of, top):
    """Subcircuit lines, and the flops as (instance, cell, register, bit)."""
    module = design["modules"][top]
    names, pins = {}, []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index in reversed(range(width)):
            bit = port["bits"][index]
            if not isinstance(bit, int):
                raise ValueError(f"port {name}[{index}] is tied to a constant")
            if bit in names:
                raise ValueError(f"port {name}[{index}] shares a net with {names[bit]}")
            names[bit] = node_name(name, index, width)
            pins.append(names[bit])
    registers = {}
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, node_name(name, index, len(net["bits"])))
                registers.setdefault(bit, (name.lstrip("\\"), index))

    lines = [f".subckt {top} {' '.join(pins)} VDDD VSSD"]
    flops, used = [], set()
    for number, cell in enumerate(module["cells"].values(), 1):
        kind = cell["type"]
        if kind not in ports_of:
            raise ValueError(f"{kind} is not a subcircuit of the kit's SPICE")
        nodes = []
        for pin in ports_of[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"pin {pin} of a {kind} is unconnected or constant")
            nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        instance = f"x{number}"
        if kind in STORAGE:
            register, index = registers[cell["connections"]["Q"][0]]
            instance = "x" + node_name(register, index, 2)
            flops.append((instance, kind, register, index))
        elif re.search(r"__e?df", kind):
            raise ValueError(f"flop {kind} has no storage nodes listed")
        if instance in used:
            raise ValueError(f"two instances named {instance}")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines, flops


def state_conditions(flops, prefix, state=READY, high="{vddd}"):
    """.ic lines that put every flop's slave latch in the given register state."""
    lines = []
    for instance, kind, register, index in flops:
        if register not in state:
            raise ValueError(f"no level given for register {register}")
        level = (state[register] >> index) & 1
        same, inverse = STORAGE[kind]
        levels = (high, "0") if level else ("0", high)
        lines.append(f".ic v({prefix}.{instance}.{same})={levels[0]} v({prefix}.{instance}.{inverse})={levels[1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("netlist")
    parser.add_argument("--top", default="grovedac_ctrl")
    parser.add_argument("--ready", help="file for the .ic lines of the state after RDY")
    parser.add_argument("--power-down", help="file for the .ic lines of the state in power-down")
    parser.add_argument("--prefix", default="xdut.xctrl", help="instance path of the controller in the benches")
    args = parser.parse_args(argv)

    design = json.loads(Path(args.json).read_text())
    lines, flops = convert(design, kit_ports(args.kit), args.top)
    cells = len(lines) - 2
    header = [f"* generated by python/grovedac/gates.py from {args.json}, {cells} cells, {len(flops)} flops",
              f".include {Path(args.kit).resolve()}"]
    Path(args.netlist).write_text("\n".join(header + lines) + "\n")
    for path, state in ((args.ready, READY), (args.power_down, POWER_DOWN)):
        if path:
            Path(path).write_text("\n".join(state_conditions(flops, args.prefix, state)) + "\n")
    print(f"{args.netlist}: {cells} cells, {len(flops)} flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
