import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for included in ([data["include"]] if isinstance(data.get("include"), str)
                     else data.get("include", [])):
        rows.update(rows_of(included))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def table(config, values_path):
    rows = rows_of(config)
    cells, netlists = {}, {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            name, where = record["row"], record["where"]
            if name not in rows:
                raise ValueError(f"{values_path}: row {name!r} is not in {config}")
            corner, _, rest = where.replace(",", " ", 1).partition(" ")
            if corner not in CORNERS:
                raise ValueError(f"{values_path}: unknown corner in {where!r}")
            key = (name, corner)
            cells.setdefault(key, {}).setdefault(rest.strip(", "), []).append(float(record["value"]))
            netlists.setdefault(name, set()).add(record["netlist"])
    if not cells:
        raise ValueError(f"{values_path}: no values")

    lines = ["| row | limit | " + " | ".join(CORNERS) + " | least | greatest | netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name in dict.fromkeys(name for name, _ in cells):
        texts, every = [], []
        for corner in CORNERS:
            groups = cells.get((name, corner), {})
            parts = []
            for condition, values in groups.items():
                every += values
                shown = "..".join(f"{value:.4g}" for value in sorted(values))
                parts.append(f"{shown} ({condition})" if condition else shown)
            texts.append("; ".join(parts))
        lines.append(f"| {name} | {limit_text(rows[name])} | " + " | ".join(texts)
                     + f" | {min(every):.4g} | {max(every):.4g} | {', '.join(sorted(netlists[name]))} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: corner_table.py CONFIG VALUES_CSV")
    try:
        print(table(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"corner_table.py: {error}")


if __name__ == "__main__":
    main()
