"""Figures of benches/core_cg.sp from the raw files it wrote in $SIGNOFF_DIR.

Run 1 (IF -30 dBm, window 1..11 ns): cg_db and lo_dbc from a least-squares fit of the known
tones (the window is one IF period; 2 f_LO x 10 ns is not whole, so the demodulated FFT of
iris.measure.upconversion does not apply); e_star_v, the mean emitter-node voltage farthest from
0.5 V; dac_headroom_v, vdd less the highest mean emitter-node voltage.
Run 2 (IF -10 dBm, window 1..3.5 ns): vcb_max_v, the peak of max(rfp, rfn) - min(quad bases)
(every quad device has its collector on rfp or rfn and its base on one of the four LO nodes, and
each collector node meets every base node in some device); the largest |Vds|, |Vgs| and |Vgd| of
every sg13_lv device of the core and of both DACs (iris.devices), and mos_v_max_v, the largest
of the three.
Any missing file or vector raises, so the run fails.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from iris import devices, measure, raw, spectrum  # noqa: E402

T0, T1 = 1e-9, 11e-9
V0, V1 = 1e-9, 3.5e-9
IF_AMP = 0.0283
F_IF = 100e6
DECK = ROOT / "benches" / "core_cg.sp"
BLOCKS = (("xcore", "core", ROOT / "cells" / "core.spice"),
          ("xdaci", "trim_dac", ROOT / "cells" / "trim_dac.spice"),
          ("xdacq", "trim_dac", ROOT / "cells" / "trim_dac.spice"))


def vec(data, name, path):
    for key in (f"v({name})", name):
        if key in data:
            return data[key]
    raise spectrum.SpectrumError(f"{path}: no vector {name}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = run / "core_cg_m30.raw"
    t, v = measure.record(first)
    figs = measure.conversion(t, v, F_IF, measure.available_dbm(IF_AMP), T0, T1)
    print(f"cg_db = {figs['cg_db']:.3f}")
    print(f"lo_dbc = {figs['lo_dbc']:.2f}")
    print(f"image_dbc = {figs['image_dbc']:.2f}")
    data = raw.last(first)["data"]
    means = {n: spectrum.fourier(t, vec(data, n, first), 0, T0, T1).real for n in ("eip", "ein", "eqp", "eqn")}
    worst = max(means, key=lambda n: abs(means[n] - 0.5))
    print(f"e_star_v = {means[worst]:.4f}")
    print(f"dac_headroom_v = {vdd - max(means.values()):.4f}")

    second = run / "core_cg_m10.raw"
    data = raw.last(second)["data"]
    t2 = data["time"]
    keep = (t2 >= V0) & (t2 <= V1)
    if keep.sum() < 100:
        raise spectrum.SpectrumError(f"{second}: the IF -10 dBm record does not cover {V0:g}..{V1:g} s")
    coll = [vec(data, n, second) for n in ("rfp", "rfn")]
    base = [vec(data, n, second) for n in ("bi_p", "bi_n", "bq_p", "bq_n")]
    vcb = max((c - b)[keep].max() for c in coll for b in base)
    print(f"vcb_max_v = {vcb:.4f}")
    mos = []
    for inst, cell, path in BLOCKS:
        ports, devs = devices.subckt(path, cell)
        mos += devices.mapped(ports, devs, devices.instance(DECK, inst, cell), inst)
    worst = devices.worst_voltages(data, mos, V0, V1)
    for fig in ("vds", "vgs", "vgd"):
        print(f"mos_{fig}_max_v = {worst[fig][0]:.4f}")
        print(f"largest |{fig}|: {worst[fig][1]}", file=sys.stderr)
    print(f"mos_v_max_v = {max(w[0] for w in worst.values()):.4f}")


if __name__ == "__main__":
    main()
