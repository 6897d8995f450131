#!/usr/bin/env python3
# ==================================================================================================
# layout/merge_fingers.py -- One device a multi-finger MOS in extracted netlists
# ==================================================================================================
"""Merge the finger-by-finger MOS devices of an extracted netlist (datasheet of the blocks, section 12).

    python3 layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * UNIT[m.group(2)]


def main():
    src, dst = sys.argv[1], sys.argv[2]
    groups = OrderedDict()
    out = []
    for line in open(src):
        m = MOS.match(line.strip())
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = dict(kv.split("=", 1) for kv in rest.split())
        w, l = value(p["w"]), value(p["l"])
        key = (tuple(sorted((d, s))), g, b, model, round(w * 1e9), round(l * 1e9))
        if key not in groups:
            groups[key] = dict(name=name, d=d, s=s, n=0, w=0.0, area={d: 0.0, s: 0.0}, perim={d: 0.0, s: 0.0}, rest=p)
            out.append(key)
        grp = groups[key]
        grp["n"] += int(p.get("ng", "1"))
        grp["w"] += w
        for node, a, pe in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][node] = grp["area"].get(node, 0.0) + value(p[a])
            grp["perim"][node] = grp["perim"].get(node, 0.0) + value(p[pe])
    with open(dst, "w") as f:
        for item in out:
            if isinstance(item, str):
                f.write(item)
                continue
            grp = groups[item]
            d, s = grp["d"], grp["s"]
            _, g, b, model, _, l_nm = item
            extra = " ".join(f"{k}={v}" for k, v in grp["rest"].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
            f.write(f"{grp['name']} {d} {g} {s} {b} {model} w={grp['w'] * 1e6:.4g}u l={l_nm / 1000:g}u ng={grp['n']} "
                    f"ad={grp['area'][d] * 1e12:.5g}p as={grp['area'][s] * 1e12:.5g}p "
                    f"pd={grp['perim'][d] * 1e6:.5g}u ps={grp['perim'][s] * 1e6:.5g}u {extra}\n")
    print(f"{src}: {sum(g['n'] for g in groups.values())} fingers into {len(groups)} devices -> {dst}")


if __name__ == "__main__":
    main()
