"""The README's results table from a signoff run's values (build/signoff/NAME/spec/values.csv).

It reads the figures that signoff recorded and the limits of the configuration's rows, and writes a
Markdown table: each row's value at each corner (the range over the samples of a mismatch row),
its margin to the limit at the worst corner, and the netlist it came from. It judges nothing:
met or missed is signoff's verdict, in its report. A values.csv line that cannot be read stops it
(read_values, which tools/datasheet.py uses too).

    python3 tools/results_table.py signoff/iris_upmix.toml build/signoff/iris_upmix/spec/values.csv
"""
import csv
import io
import math
import re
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
        # a command bench names the blocks it simulates in `cell`
        return "core" in bench.get("cell", [])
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
    text = " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")
    if spec.get("at"):
        # a row held at set conditions at each of its corners (signoff's `at`)
        text += " at " + ", ".join(f"{k} {v}" for k, v in spec["at"].items())
    return text


def margin(spec, value):
    out = []
    if "min" in spec:
        out.append(value - spec["min"])
    if "max" in spec:
        out.append(spec["max"] - value)
    return min(out)


def fmt(v):
    return f"{v:.4g}"


class ValuesError(ValueError):
    """values.csv is missing, or a line of it cannot be read."""


FIELDS = ("row", "where", "value", "unit", "netlist")
# CORNER, CORNER sample N, and either with the conditions of a row's `at` (CORNER temp=105 vdd=1.14)
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample ([1-9][0-9]*))?((?: [a-z][a-z0-9_]*=[-+0-9.eE]+)*)$")


def read_values(values):
    """{row: {corner: [(value, netlist), ...]}} from signoff's values.csv, in the file's order. A
    missing file, a header without signoff's columns, a short or long line, an empty field (the unit
    may be empty), a 'where' that is neither CORNER nor 'CORNER sample N' (either may carry an `at`
    row's conditions, name=number each, which the row's limit text names), or a value that is not a
    finite number raises ValuesError naming the line: nothing is skipped or read as zero."""
    path = Path(values)
    try:
        text = path.read_text()
    except OSError as err:
        raise ValuesError(f"{path}: {err.strerror or err}") from None
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(h.strip() for h in header) != FIELDS:
        raise ValuesError(f"{path}:1: header {header!r} is not {','.join(FIELDS)}")
    got = {}
    for rec in reader:
        line = reader.line_num
        if not rec or rec == [""]:
            raise ValuesError(f"{path}:{line}: empty line")
        if len(rec) != len(FIELDS):
            raise ValuesError(f"{path}:{line}: {len(rec)} fields, not {len(FIELDS)}: {rec!r}")
        row, where, value, _unit, netlist = rec
        if not row or not netlist:
            raise ValuesError(f"{path}:{line}: empty row name or netlist: {rec!r}")
        m = WHERE.match(where)
        if not m:
            raise ValuesError(f"{path}:{line}: unreadable where {where!r}")
        try:
            number = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{line}: value {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValuesError(f"{path}:{line}: value {value!r} is not finite")
        got.setdefault(row, {}).setdefault(m.group(1), []).append((number, netlist))
    return got


def source(root, spec, nets, benches, drawn):
    """The netlist a row's figures came from, in words: signoff's netlist names, except that a bench
    whose deck holds the core, with the core drawn, reads 'core extracted, other blocks schematic'."""
    name = spec["figure"].split(".")[0]
    bench = benches.get(name, {})
    if "core" in drawn and nets == {"schematic"} and holds_core(root, bench):
        nets = {"core extracted, other blocks schematic"}
        if name == "model":
            nets = {"model (parameters from block runs: core extracted, other blocks schematic)"}
    return ", ".join(sorted(nets))


def cell(numbers):
    """One corner's figure: the value, or the range over a mismatch row's samples."""
    if len(numbers) == 1:
        return fmt(numbers[0])
    return f"{fmt(min(numbers))}..{fmt(max(numbers))} ({len(numbers)} samples)"


def main(config, values):
    rows, benches, drawn = rows_of(config)
    root = Path(".")
    got = read_values(values)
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
            cells.append(cell(numbers))
        if not margins:
            cells = ["no value"] + cells[1:]
        worst = fmt(min(margins)) if margins else ""
        tag = " (stretch)" if spec.get("stretch") else ""
        print(f"| {name}{tag} | `{spec['figure']}` | {limit_text(spec)} | {' | '.join(cells)} | {worst} | {source(root, spec, nets, benches, drawn)} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
