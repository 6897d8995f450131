#!/usr/bin/env python3
"""gm/ID sizing tables from the kit's own models (IHP SG13G2, typical corner unless told).

Writes build/gmid/<device>_<corner>.csv:
  sg13_lv_nmos / sg13_lv_pmos, W = 10 um, L in LENGTHS, |Vds| = 0.6 V, Vgs swept 0..1.2 V:
    columns l_um, vgs, id_per_w (A/m), gm_id (1/V), ft_ghz (gm / 2 pi Cgg), gm_gds
  npn13G2 (Nx = 1), Vce = 1.0 V, Vbe swept 0.70..0.98 V:
    columns vbe, ic (A), gm (S), ft_ghz (gm / 2 pi (Cbe + Cbc + Cbep + Cbcp)), beta
Each run is one single-threaded ngspice process in its own folder under build/gmid/.
Usage: python3 tools/gmid.py [--corner tt|ss|ff] [--temp 27]
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
W_UM = 10.0
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
HBT = {"tt": "hbt_typ", "ss": "hbt_wcs", "ff": "hbt_bcs"}


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in sorted(OSDI.glob("*.osdi"))))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        sys.exit(f"gmid: ngspice failed in {folder}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")


def mos(kind, corner, temp, out):
    sign = 1 if kind == "nmos" else -1
    rows = []
    for l_um in LENGTHS:
        folder = out / f"{kind}_{corner}_l{l_um}"
        dev = f"@n.xm1.nsg13_lv_{kind}"
        run(folder, f"""* gm/ID sweep sg13_lv_{kind} L={l_um}u
.lib {MODELS}/cornerMOSlv.lib mos_{corner}
.temp {temp}
vg g 0 0
vd d 0 {sign * 0.6}
xm1 d g 0 0 sg13_lv_{kind} w={W_UM}u l={l_um}u ng=1
.control
save {dev}[ids] {dev}[gm] {dev}[gds] {dev}[cgg]
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata out.txt {dev}[ids] {dev}[gm] {dev}[gds] {dev}[cgg]
.endc
.end
""")
        data = np.loadtxt(folder / "out.txt")
        vgs, ids, gm, gds, cgg = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7])
        keep = ids > 1e-9
        for v, i, g, o, c in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep]):
            rows.append((l_um, abs(v), i / (W_UM * 1e-6), g / i, g / (2 * np.pi * c) / 1e9, g / o))
    return np.array(rows), "l_um,vgs,id_per_w,gm_id,ft_ghz,gm_gds"


def npn(corner, temp, out):
    folder = out / f"npn_{corner}"
    dev = "@q.xq1.qnpn13g2"
    run(folder, f"""* npn13G2 fT sweep
.lib {MODELS}/cornerHBT.lib {HBT[corner]}
.temp {temp}
vb b 0 0.8
vc c 0 1.0
xq1 c b 0 0 npn13G2 Nx=1
.control
save {dev}[ic] {dev}[gm] {dev}[cbe] {dev}[cbc] {dev}[cbep] {dev}[cbcp] {dev}[ib]
dc vb 0.70 0.98 0.005
wrdata out.txt {dev}[ic] {dev}[gm] {dev}[cbe] {dev}[cbc] {dev}[cbep] {dev}[cbcp] {dev}[ib]
.endc
.end
""")
    data = np.loadtxt(folder / "out.txt")
    vbe, ic, gm = data[:, 0], data[:, 1], data[:, 3]
    ctot = data[:, 5] + data[:, 7] + data[:, 9] + data[:, 11]
    ib = data[:, 13]
    rows = np.column_stack([vbe, ic, gm, gm / (2 * np.pi * ctot) / 1e9, ic / np.maximum(ib, 1e-15)])
    return rows, "vbe,ic,gm,ft_ghz,beta"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    out = Path(args.out)
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice is not on PATH")
    for name, (rows, head) in {"sg13_lv_nmos": mos("nmos", args.corner, args.temp, out),
                               "sg13_lv_pmos": mos("pmos", args.corner, args.temp, out),
                               "npn13G2": npn(args.corner, args.temp, out)}.items():
        path = out / f"{name}_{args.corner}.csv"
        np.savetxt(path, rows, delimiter=",", header=head, comments="", fmt="%.6g")
        print(f"gmid: wrote {path} ({len(rows)} rows)")
    # A short summary a designer reads first: current density and fT at a few gm/ID points, L = 0.13 um.
    for kind in ("nmos", "pmos"):
        table = np.loadtxt(out / f"sg13_lv_{kind}_{args.corner}.csv", delimiter=",", skiprows=1)
        for l_um in (0.13, 0.5):
            part = table[table[:, 0] == l_um]
            for target in (5, 10, 15, 20):
                k = np.argmin(np.abs(part[:, 3] - target))
                print(f"  {kind} L={l_um}u gm/ID={part[k, 3]:5.1f}: ID/W={part[k, 2]:8.2f} A/m  Vgs={part[k, 1]:.3f}  fT={part[k, 4]:6.1f} GHz  gm/gds={part[k, 5]:6.1f}")
    table = np.loadtxt(out / f"npn13G2_{args.corner}.csv", delimiter=",", skiprows=1)
    k = np.argmax(table[:, 3])
    print(f"  npn13G2 Nx=1 peak fT {table[k, 3]:.0f} GHz at Ic={table[k, 1] * 1e3:.2f} mA, Vbe={table[k, 0]:.3f} V")


if __name__ == "__main__":
    main()
