"""Initial conditions of the routed controller's flops, read from its netlist as OpenROAD's write_cdl wrote it.

The benches simulate that netlist as it stands, with the kit's own cell subcircuits, so this module
only checks it against the kit and writes .ic lines for the slave latch of every flop.
"""

import argparse
import re
import sys
from pathlib import Path

# slave latch of each flop while its clock is low: the node that equals Q, then the one that is its inverse
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#"),
}

# Every flop and latch of the kit, scan and enable variants included. The clock gate (dlclkp) is left
# out: its latch is open while CLK_CAL is low, so the benches set it through the operating point.
STATE_CELL = re.compile(r"sky130_fd_sc_hd__(s?e?s?df|dl[rx])")

# yosys names each flop after its register and bit, and the flow keeps the name: trim\[3\]$_DFFE_PN0P_
FLOP_NAME = re.compile(r"X(?P<register>[A-Za-z_]\w*)(?:\\\[(?P<bit>\d+)\\\])?\$_\w+")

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


class NetlistError(Exception):
    pass


def subcircuits(path):
    """Port list of every subcircuit in a SPICE or CDL file, by name."""
    text = Path(path).read_text().replace("\n+", " ")
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)[ \t]*(.*)$", text)}


def read_netlist(path, top):
    """Ports of the top subcircuit and its instances as (name, nodes, cell)."""
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(top)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise NetlistError(f"{path}: no subcircuit {top}")
    instances = []
    for line in match[2].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 2:
            raise NetlistError(f"{path}: cannot read '{line}'")
        instances.append((fields[0], fields[1:-1], fields[-1]))
    if not instances:
        raise NetlistError(f"{path}: {top} holds no instance")
    return match[1].split(), instances


def check_cells(instances, kit_cdl, kit_spice):
    """Every cell is the kit's, with its pins in the same order in the kit's CDL and SPICE."""
    for name, nodes, cell in instances:
        if cell not in kit_spice:
            raise NetlistError(f"{name}: {cell} is not a subcircuit of the kit's SPICE")
        if kit_cdl.get(cell) != kit_spice[cell]:
            raise NetlistError(f"{cell}: the kit's CDL and SPICE give its pins in different orders")
        if len(nodes) != len(kit_spice[cell]):
            raise NetlistError(f"{name}: {len(nodes)} nodes on a {cell} of {len(kit_spice[cell])} pins")


def find_flops(instances):
    """Every flop as (instance, cell, register, bit); a flop of unknown storage or name fails."""
    flops = []
    for name, _, cell in instances:
        if not STATE_CELL.search(cell):
            continue
        if cell not in STORAGE:
            raise NetlistError(f"{name}: {cell} has no storage nodes listed")
        match = FLOP_NAME.fullmatch(name)
        if not match:
            raise NetlistError(f"{name}: no register name in the instance of a {cell}")
        flops.append((name, cell, match["register"], int(match["bit"] or 0)))
    return flops


def state_conditions(flops, prefix, state=READY, high="{vddd}"):
    """.ic lines that put every flop's slave latch in the given register state.

    Every register of the state must be found, each bit of it once, and every flop must have a level.
    """
    bits = {}
    for instance, _, register, index in flops:
        if register not in state:
            raise NetlistError(f"no level given for register {register} ({instance})")
        if index in bits.setdefault(register, set()):
            raise NetlistError(f"two flops hold {register} bit {index}")
        bits[register].add(index)
    for register, value in state.items():
        found = bits.get(register, set())
        if not found:
            raise NetlistError(f"no flop of register {register} in the netlist")
        if found != set(range(len(found))):
            raise NetlistError(f"register {register} misses bits {sorted(set(range(max(found) + 1)) - found)}")
        if value >> len(found):
            raise NetlistError(f"register {register} has {len(found)} bits, too few for {value}")

    lines = []
    for instance, cell, register, index in flops:
        level = (state[register] >> index) & 1
        same, inverse = STORAGE[cell]
        levels = (high, "0") if level else ("0", high)
        path = f"{prefix}.{instance}"
        lines.append(f".ic v({path}.{same})={levels[0]} v({path}.{inverse})={levels[1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=".ic files of the routed controller's flops")
    parser.add_argument("netlist", help="the routed controller from write_cdl")
    parser.add_argument("kit_cdl", help="the kit's CDL of sky130_fd_sc_hd, whose port order write_cdl used")
    parser.add_argument("kit_spice", help="the kit's SPICE of sky130_fd_sc_hd, which the benches simulate")
    parser.add_argument("--top", default="grovedac_ctrl")
    parser.add_argument("--ready", help="file for the .ic lines of the state after RDY")
    parser.add_argument("--power-down", help="file for the .ic lines of the state in power-down")
    parser.add_argument("--prefix", default="xdut.xctrl", help="instance path of the controller in the benches")
    args = parser.parse_args(argv)

    try:
        _, instances = read_netlist(args.netlist, args.top)
        check_cells(instances, subcircuits(args.kit_cdl), subcircuits(args.kit_spice))
        flops = find_flops(instances)
        files = [(path, state_conditions(flops, args.prefix, state))
                 for path, state in ((args.ready, READY), (args.power_down, POWER_DOWN)) if path]
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, lines in files:
        Path(path).write_text("\n".join(lines) + "\n")
    print(f"{args.netlist}: {len(instances)} cells, {len(flops)} flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
