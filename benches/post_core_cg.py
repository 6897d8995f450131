# ==================================================================================================
# benches/post_core_cg.py -- core_cg bench figures: CG, e*, Vcb, MOS voltages
# ==================================================================================================
"""Figures of benches/core_cg.sp from core_cg_m30.raw (run 1: cg_db, lo_dbc, image_dbc, e_star_v,
dac_headroom_v) and core_cg_m10.raw (run 2: vcb_max_v, mos_*_max_v) in $SIGNOFF_DIR (definitions:
the description of the benches, section 7). A missing file or vector raises."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from iris import devices, measure, raw, spectrum  # noqa: E402

T0, T1 = 1e-9, 6e-9     # run 1's window: half an IF period (least-squares fits)
V0, V1 = 1e-9, 3.5e-9   # run 2's window, around the Q channel's peak at 2.5 ns
IF_AMP = 0.0283         # run 1's peak differential EMF (-30 dBm)
F_IF = 100e6
DECK = ROOT / "benches" / "core_cg.sp"
BLOCKS = (("xcore", "core", ROOT / "cells" / "core.spice"),
          ("xdaci", "trim_dac", ROOT / "cells" / "trim_dac.spice"),
          ("xdacq", "trim_dac", ROOT / "cells" / "trim_dac.spice"))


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
    # the fitted constant under the IF's tones and the LO's second harmonic: over half an IF period
    # a plain mean would hold 2/pi of each node's IF swing
    ripple = [F_IF, 2 * F_IF, 3 * F_IF, 2 * measure.F_LO]
    means = {n: spectrum.fit(t, raw.vector(data, n, first), ripple, T0, T1, mean=True)[0]
             for n in ("eip", "ein", "eqp", "eqn")}
    worst = max(means, key=lambda n: abs(means[n] - 0.5))
    print(f"e_star_v = {means[worst]:.4f}")
    print(f"dac_headroom_v = {vdd - max(means.values()):.4f}")

    second = run / "core_cg_m10.raw"
    data = raw.last(second)["data"]
    t2 = data["time"]
    keep = (t2 >= V0) & (t2 <= V1)
    if keep.sum() < 100:
        raise spectrum.SpectrumError(f"{second}: the IF -10 dBm record does not cover {V0:g}..{V1:g} s")
    coll = [raw.vector(data, n, second) for n in ("rfp", "rfn")]
    base = [raw.vector(data, n, second) for n in ("bi_p", "bi_n", "bq_p", "bq_n")]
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
