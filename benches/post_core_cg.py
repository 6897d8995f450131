"""Figures of benches/core_cg.sp from the raw files it wrote in $SIGNOFF_DIR.

cg_db, lo_bin_a_dbc, lo_bin_b_dbc (and image_dbc, lo_dbc) from the differential load voltage at
IF -30 dBm, demodulated by exactly f_LO over 8..28 ns (iris.measure.upconversion);
e_star_v: the mean emitter-node voltage farthest from 0.5 V; dac_headroom_v: vdd less the
highest mean emitter-node voltage; vcb_max_v: the peak of max(rfp, rfn) - min(quad bases) over
8..18 ns at IF -10 dBm (every quad device has its collector on rfp or rfn and its base on one of
the four LO nodes, and each collector node meets every base node in some device).
Any missing file or vector raises, so the run fails.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, raw, spectrum  # noqa: E402

T0, T1 = 8e-9, 28e-9
IF_AMP = 0.0283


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
    figs = measure.upconversion(t, v, 100e6, measure.available_dbm(IF_AMP), T0, T1)
    for name in ("cg_db", "lo_bin_a_dbc", "lo_bin_b_dbc", "image_dbc", "lo_dbc"):
        print(f"{name} = {figs[name]:.3f}")
    data = raw.last(first)["data"]
    means = {n: spectrum.fourier(t, vec(data, n, first), 0, T0, T1).real for n in ("eip", "ein", "eqp", "eqn")}
    worst = max(means, key=lambda n: abs(means[n] - 0.5))
    print(f"e_star_v = {means[worst]:.4f}")
    print(f"dac_headroom_v = {vdd - max(means.values()):.4f}")
    second = run / "core_cg_m10.raw"
    data = raw.last(second)["data"]
    t2 = data["time"]
    coll = [vec(data, n, second) for n in ("rfp", "rfn")]
    base = [vec(data, n, second) for n in ("bi_p", "bi_n", "bq_p", "bq_n")]
    keep = (t2 >= 8e-9) & (t2 <= 18e-9)
    if keep.sum() < 100:
        raise spectrum.SpectrumError(f"{second}: the IF -10 dBm record does not cover 8..18 ns")
    vcb = (sum([[c - b for b in base] for c in coll], []))
    print(f"vcb_max_v = {max(x[keep].max() for x in vcb):.4f}")


if __name__ == "__main__":
    main()
