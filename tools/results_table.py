"""The README's results table from a signoff run's values (build/signoff/NAME/spec/values.csv).

It reads the figures that signoff recorded and the limits of the configuration's rows, and writes a
Markdown table: each row's value at each corner (the range over the samples of a mismatch row),
its margin to the limit at the worst corner, and the netlist it came from. It judges nothing:
met or missed is signoff's verdict, in its report.

    python3 tools/results_table.py signoff/iris_upmix.toml build/signoff/iris_upmix/spec/values.csv
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
NETLIST = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "model": "model"}
# benches whose deck holds the core: with the core drawn, signoff simulates its extracted netlist
# there and the other blocks' schematics (its values say "schematic" for such a mix)
CORE_DECKS = ("cells/core.spice", "cells/iris_upmix.spice")


def holds_core(config_dir, bench):
    deck = bench.get("deck")
    if not deck:
        return False
    text = (config_dir / deck).read_text()
    return any(name in text for name in CORE_DECKS)


def rows_of(config):
    """({row name: spec table}, {bench name: bench table}, drawn cells) from a configuration and the
    files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows, benches, drawn = {}, {}, set()
    if "include" in data:
        for inc in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            r, b, d = rows_of(inc)
            rows.update(r), benches.update(b), drawn.update(d)
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    drawn |= {c["name"] for c in data.get("cell", []) if c.get("layout")}
    if data.get("library", {}).get("layout"):
        drawn |= set(data["library"].get("cells", []))
    return rows, benches, drawn


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def margin(spec, value):
    out = []
    if "min" in spec:
        out.append(value - spec["min"])
    if "max" in spec:
        out.append(spec["max"] - value)
    return min(out)


def fmt(v):
    return f"{v:.4g}"


def main(config, values):
    rows, benches, drawn = rows_of(config)
    root = Path(".")
    got = {}
    with open(values, newline="") as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            corner = where.split(" sample ")[0]
            got.setdefault(rec["row"], {}).setdefault(corner, []).append((float(rec["value"]), rec["netlist"]))
    print("| row | figure | limit | tt | slow_cold | fast_hot | worst margin | from |")
    print("|---|---|---|---|---|---|---|---|")
    for name, spec in rows.items():
        cells, margins, nets = [], [], set()
        for corner in CORNERS:
            vals = got.get(name, {}).get(corner)
            if not vals:
                cells.append("")
                continue
            numbers = [v for v, _ in vals]
            nets |= {NETLIST.get(n, n) for _, n in vals}
            margins += [margin(spec, v) for v in numbers]
            cells.append(fmt(numbers[0]) if len(numbers) == 1 else f"{fmt(min(numbers))}..{fmt(max(numbers))} ({len(numbers)} samples)")
        if not margins:
            cells = ["no value"] + cells[1:]
        worst = fmt(min(margins)) if margins else ""
        tag = " (stretch)" if spec.get("stretch") else ""
        bench = benches.get(spec["figure"].split(".")[0], {})
        if "core" in drawn and nets == {"schematic"} and holds_core(root, bench):
            nets = {"core extracted, other blocks schematic"}
        print(f"| {name}{tag} | `{spec['figure']}` | {limit_text(spec)} | {' | '.join(cells)} | {worst} | {', '.join(sorted(nets))} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
