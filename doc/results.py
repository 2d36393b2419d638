"""Writes a results table of the README from the spec figures of a signoff run (values.csv)."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]


def rows(config):
    """Name, limit text and unit of every row, in the order of the configuration and its limits."""
    found = []
    for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            limit = f"{low:g} to {high:g}" if low is not None and high is not None else (f"≥ {low:g}" if low is not None else f"≤ {high:g}")
            own = "" if name.endswith("limits.toml") else " (own)"
            found.append((spec["name"] + own, spec["name"], limit, spec.get("unit", "")))
    return found


def figures(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as table:
        for line in csv.DictReader(table):
            corner = line["where"].replace(",", " ").split()[0]
            values[line["row"]][corner].append(float(line["value"]))
    return values


def cell(samples):
    if not samples:
        return ""
    if len(samples) == 1:
        return f"{samples[0]:.5g}"
    return f"{min(samples):.5g} to {max(samples):.5g} ({len(samples)} values)"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py CONFIG VALUES_CSV")
    config, values = sys.argv[1], figures(sys.argv[2])
    pending = (ROOT / "signoff/pending").read_text()
    print("| Row | Limit | Unit | tt | slow | fast | Status |")
    print("|---|---|---|---|---|---|---|")
    for title, name, limit, unit in rows(config):
        status = "pending" if f"{config}:spec:{name} " in pending else ("not run" if name not in values else "met")
        figures_of = [cell(values[name][corner]) if name in values else "" for corner in CORNERS]
        print(f"| {title} | {limit} | {unit} | {' | '.join(figures_of)} | {status} |")


if __name__ == "__main__":
    main()
