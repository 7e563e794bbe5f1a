import csv
import sys
import tomllib
from pathlib import Path

BENCHES = ["bias_settle", "array_dc", "driver_cross", "datapath", "frontend", "ref_match", "headroom"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def main(values_path, table_path):
    rows = tomllib.loads(Path("signoff/grovedac.toml").read_text())["spec"]
    corners = [corner["name"] for corner in tomllib.loads(Path("tb/crossings.toml").read_text())["corner"]]
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])

    # rows of the crossing benches that run without mismatch
    chosen = [row for row in rows if row["figure"].split(".")[0] in BENCHES and "samples" not in row and "at" not in row]
    chosen.sort(key=lambda row: BENCHES.index(row["figure"].split(".")[0]))

    lines = [".. list-table:: Block figures at the crossings (make crossings)", "   :header-rows: 1", ""]
    lines += ["   * - Row", "     - Limit"] + [f"     - {name}" for name in corners]
    missing = 0
    for row in chosen:
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines += [f"   * - {row['name']}{unit}", f"     - {limit_text(row)}"]
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is None:
                missing += 1
                lines.append("     - no value")
            else:
                lines.append(f"     - {value:.4g}")
    Path(table_path).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # signoff judges the rows; a figure that did not come back leaves the table incomplete
    if missing:
        print(f"{missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
