"""gm/ID, mismatch and inverter delay tables of the kit's 1.8 V devices, from ngspice.

Writes build/tables/gmid_<device>_<corner>.csv, mismatch_<device>_tt.csv and
inverter_<corner>.csv. Run as `python -m grovedac.tables OUT_DIR`.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from grovedac.spice import CORNERS, SimulationError, library_line, read_columns, run_ngspice

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_hvt": {"polarity": -1, "lengths": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]},
}
WIDTH_UM = 5.0
MISMATCH_SIZES = [(1.0, 1.0), (2.0, 2.0), (1.0, 4.0), (4.0, 4.0), (2.0, 8.0)]
MISMATCH_COUNT = 64
MISMATCH_SEED = 1
INVERTER_SIZES = [(0.42, 1.0), (0.84, 2.0), (1.68, 4.0)]
INVERTER_LOADS_FF = [2.0, 5.0, 10.0, 20.0]


def device_line(name, device, drain, gate, source, bulk, width, length):
    diffusion = 0.29 * width
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width} l={length} "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def gmid_deck(device, corner, data):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    vdd = CORNERS[corner]["vdd"]
    lines = [f"gm/ID sweep of {device} at {corner}", library_line(corner), f".temp {CORNERS[corner]['temp']}"]
    for index, length in enumerate(lengths):
        lines.append(device_line(f"m{index}", device, "d", "g", "0", "0", WIDTH_UM, length))
    lines += [f"vd d 0 {polarity * vdd / 2}", "vg g 0 0", ".control", "set wr_singlescale", "set wr_vecnames"]
    saves = []
    for index, _ in enumerate(lengths):
        for parameter in ("id", "gm", "vdsat", "vth", "cgg", "gds"):
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{parameter}]")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {polarity * vdd} {polarity * 0.01}")
    lines.append(f"wrdata {data} " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_table(device, corner, folder):
    data = folder / f"gmid_{device}_{corner}.dat"
    run_ngspice(gmid_deck(device, corner, data), folder / f"gmid_{device}_{corner}")
    columns = read_columns(data)
    polarity = DEVICES[device]["polarity"]
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        prefix = f"@m.xm{index}.msky130_fd_pr__{device}"
        sweep = columns.get("v-sweep") or columns[next(iter(columns))]
        for point, vgs in enumerate(sweep):
            current = abs(columns[f"{prefix}[id]"][point])
            gm = abs(columns[f"{prefix}[gm]"][point])
            cgg = abs(columns[f"{prefix}[cgg]"][point])
            if current < 1e-12 or cgg <= 0:
                continue
            rows.append({
                "l_um": length, "vgs": round(abs(vgs), 4), "vds": CORNERS[corner]["vdd"] / 2,
                "id_per_um": current / WIDTH_UM, "gm_id": gm / current,
                "vdsat": abs(columns[f"{prefix}[vdsat]"][point]), "vth": abs(columns[f"{prefix}[vth]"][point]),
                "cgg_per_um": cgg / WIDTH_UM, "gds_per_um": abs(columns[f"{prefix}[gds]"][point]) / WIDTH_UM,
                "ft_hz": gm / (2 * math.pi * cgg),
            })
    if polarity and not rows:
        raise SimulationError(f"no points in the gm/ID sweep of {device} at {corner}")
    return rows


def mismatch_deck(device, vgs, data):
    polarity = DEVICES[device]["polarity"]
    lines = [f"mismatch of {device}", library_line("tt", mismatch=True), f".option seed={MISMATCH_SEED}", ".temp 27"]
    saves = []
    for size, (width, length) in enumerate(MISMATCH_SIZES):
        for copy in range(MISMATCH_COUNT):
            name = f"s{size}c{copy}"
            lines.append(device_line(name, device, "d", "g", "0", "0", width, length))
            saves.append(f"@m.x{name}.msky130_fd_pr__{device}[id]")
            saves.append(f"@m.x{name}.msky130_fd_pr__{device}[gm]")
    lines += [f"vd d 0 {polarity * 0.9}", f"vg g 0 {polarity * vgs}", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              "op", f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_table(device, folder):
    rows = []
    for vgs in {"pfet_01v8_lvt": (0.55, 0.75), "pfet_01v8_hvt": (0.9, 1.1)}.get(device, (0.7, 0.9)):
        tag = f"mismatch_{device}_{int(vgs * 100)}"
        data = folder / f"{tag}.dat"
        run_ngspice(mismatch_deck(device, vgs, data), folder / tag)
        columns = read_columns(data)
        for size, (width, length) in enumerate(MISMATCH_SIZES):
            currents, gms = [], []
            for copy in range(MISMATCH_COUNT):
                prefix = f"@m.xs{size}c{copy}.msky130_fd_pr__{device}"
                currents.append(abs(columns[f"{prefix}[id]"][0]))
                gms.append(abs(columns[f"{prefix}[gm]"][0]))
            mean = sum(currents) / len(currents)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in currents) / (len(currents) - 1))
            gm = sum(gms) / len(gms)
            if sigma == 0:
                raise SimulationError(f"{device} drew no mismatch: every copy gave the same current")
            rows.append({"w_um": width, "l_um": length, "vgs": vgs, "id_ua": mean * 1e6, "gm_id": gm / mean,
                         "sigma_id_pct": 100 * sigma / mean, "sigma_vt_mv": 1e3 * sigma / gm})
    return rows


def inverter_deck(corner, data):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"inverter delay at {corner}", library_line(corner), f".temp {CORNERS[corner]['temp']}",
             f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    measures = []
    for size, (wn, wp) in enumerate(INVERTER_SIZES):
        for load, farads in enumerate(INVERTER_LOADS_FF):
            out = f"o{size}_{load}"
            lines.append(device_line(f"n{size}_{load}", "nfet_01v8", out, "in", "0", "0", wn, 0.15))
            lines.append(device_line(f"p{size}_{load}", "pfet_01v8", out, "in", "vdd", "vdd", wp, 0.15))
            lines.append(f"c{size}_{load} {out} 0 {farads}f")
            half = vdd / 2
            measures.append(f"meas tran fall{size}_{load} trig v(in) val={half} rise=1 targ v({out}) val={half} fall=1")
            measures.append(f"meas tran rise{size}_{load} trig v(in) val={half} fall=1 targ v({out}) val={half} rise=1")
    lines += [".control", "tran 1p 5n"] + measures + [f"echo inverter_done > {data}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(corner, folder):
    data = folder / f"inverter_{corner}.done"
    log = run_ngspice(inverter_deck(corner, data), folder / f"inverter_{corner}")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and (words[0].startswith("fall") or words[0].startswith("rise")):
            values[words[0]] = float(words[2])
    rows = []
    for size, (wn, wp) in enumerate(INVERTER_SIZES):
        for load, farads in enumerate(INVERTER_LOADS_FF):
            try:
                delay = (values[f"fall{size}_{load}"] + values[f"rise{size}_{load}"]) / 2
            except KeyError as missing:
                raise SimulationError(f"inverter delay at {corner}: measure {missing} missing") from None
            rows.append({"wn_um": wn, "wp_um": wp, "load_ff": farads, "tpd_ps": delay * 1e12})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="tables.", dir=args.out))
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for device in DEVICES:
            for corner in CORNERS:
                jobs[pool.submit(gmid_table, device, corner, work)] = args.out / f"gmid_{device}_{corner}.csv"
            jobs[pool.submit(mismatch_table, device, work)] = args.out / f"mismatch_{device}_tt.csv"
        for corner in CORNERS:
            jobs[pool.submit(inverter_table, corner, work)] = args.out / f"inverter_{corner}.csv"
        failed = 0
        for job in concurrent.futures.as_completed(jobs):
            try:
                write_csv(jobs[job], job.result())
                print(f"wrote {jobs[job]}")
            except SimulationError as error:
                failed += 1
                print(f"error: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
