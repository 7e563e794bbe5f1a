"""Data sequences of the transistor benches, and the filesource tables that play them.

Each table has a time column and one column per data bit, D7 first, in units of the supply
(the deck scales them by vdd). Bits change halfway between rising CLK edges.
"""

import argparse
import math
import sys
from pathlib import Path

PERIOD = 5e-9
FIRST_EDGE = 5e-9
EDGE = 100e-12
BITS = 8

PREAMBLE = [0, 255] * 12
CODES_HOLD = 2
CARRY_HOLD = 2
CARRY_PAIRS = 4
TONE_SAMPLES = 64
TONE_CYCLES = 6
TONE_SETTLE = 8
LONG_TONE_SAMPLES = 256
LONG_TONE_CYCLES = 25

STARTUP_STEPS = [0, 32, 64, 96, 128, 160, 192, 224, 255]
STARTUP_STEP_HOLD = 4
STARTUP_EN = 51e-9
STARTUP_STEPS_AT = 6.75e-6
STARTUP_CLOCK_PULSED = (6.70e-6, 6.95e-6)
STARTUP_END = 6.951e-6

# warm bench: full scale held before the first power-down, then each wake from EN rising until EN
# falls again or the run ends, EN 1 ns after and 1 ns before a CLK_CAL edge
WARM_HELD_UNTIL = 60e-9
WARM_HELD = 20e-9
WARM_WAKES = (("after", 261e-9, 711e-9), ("before", 909e-9, 1.359e-6))


def edge_time(sample):
    """Rising CLK edge that latches the given sample."""
    return FIRST_EDGE + sample * PERIOD


def spread_codes(count=32):
    return [round(index * 255 / (count - 1)) for index in range(count)]


def codes_measured():
    return [code for code in spread_codes() for _ in range(CODES_HOLD)]


def codes_sequence():
    """Full-scale toggling first, so that latches and bias lines have left their operating point."""
    return PREAMBLE + codes_measured()


def carry_measured():
    codes = []
    for _ in range(CARRY_PAIRS):
        codes += [127] * CARRY_HOLD + [128] * CARRY_HOLD
    return codes + [127] * CARRY_HOLD


def carry_sequence():
    return PREAMBLE + [127] * CARRY_HOLD + carry_measured()


def tone_codes(cycles=TONE_CYCLES, samples=TONE_SAMPLES):
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * index / samples)) for index in range(samples)]


def tone_sequence():
    codes = tone_codes()
    return PREAMBLE + codes[-TONE_SETTLE:] + codes


def long_tone_sequence():
    codes = tone_codes(LONG_TONE_CYCLES, LONG_TONE_SAMPLES)
    return PREAMBLE + codes[-TONE_SETTLE:] + codes


def startup_steps_start():
    """First sample of the step sequence in the startup bench."""
    return math.ceil((STARTUP_STEPS_AT - FIRST_EDGE) / PERIOD)


def startup_sequence():
    """Code of every sample from the start to the end of the startup bench."""
    total = math.ceil((STARTUP_END - FIRST_EDGE) / PERIOD) + 1
    first = startup_steps_start()
    codes = [255] * first
    for code in STARTUP_STEPS:
        codes += [code] * STARTUP_STEP_HOLD
    return codes + [255] * (total - len(codes))


def clock_table(end, gaps=()):
    """Rows of a 0/1 clock with EDGE-wide ramps, rising at each edge_time; low through each gap."""
    rows = [(0.0, [0])]
    sample = 0
    while edge_time(sample) + PERIOD / 2 < end:
        rise, fall = edge_time(sample), edge_time(sample) + PERIOD / 2
        sample += 1
        if any(start <= rise < stop for start, stop in gaps):
            continue
        rows += [(rise - EDGE / 2, [0]), (rise + EDGE / 2, [1]), (fall - EDGE / 2, [1]), (fall + EDGE / 2, [0])]
    rows.append((end, [0]))
    return rows


def write_rows(path, rows):
    with open(path, "w") as handle:
        for time, bits in rows:
            handle.write(f"{time:.6e} " + " ".join(str(bit) for bit in bits) + "\n")


def table(codes):
    """Rows of (time, bit levels) with EDGE-wide ramps centred half a period before each latching edge."""
    rows = [(0.0, _bits(codes[0]))]
    for sample in range(1, len(codes)):
        if codes[sample] == codes[sample - 1]:
            continue
        middle = edge_time(sample) - PERIOD / 2
        rows.append((middle - EDGE / 2, _bits(codes[sample - 1])))
        rows.append((middle + EDGE / 2, _bits(codes[sample])))
    end = edge_time(len(codes))
    rows.append((end, _bits(codes[-1])))
    return rows


def _bits(code):
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} outside 0 to 255")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def write_table(path, codes):
    write_rows(path, table(codes))


SEQUENCES = {
    "codes": codes_sequence,
    "carry": carry_sequence,
    "tone": tone_sequence,
    "long_tone": long_tone_sequence,
    "startup": startup_sequence,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the filesource tables of the benches")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, sequence in SEQUENCES.items():
        write_table(args.out / f"{name}.txt", sequence())
    write_rows(args.out / "startup_clock.txt", clock_table(STARTUP_END, (STARTUP_CLOCK_PULSED,)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
