# ==================================================================================================
# benches/post_aux.py -- Aux bench figures: OIP3 with and without aux
# ==================================================================================================
"""Figures of benches/aux.sp from aux_m30.raw and aux_m25.raw in $SIGNOFF_DIR: each chain's tones
and third-order products, demodulated by exactly f_LO over the last 20 ns (definitions: the
description of the benches, section 8). A missing file or vector, or an empty tone, raises."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, spectrum  # noqa: E402

F_LO = 24.125e9   # Hz
SPAN = 20e-9      # window: the last 20 ns of each record
LOAD = 100.0      # differential load, ohm
# (raw file, peak differential EMF of each tone): -30 and -25 dBm per tone per channel
RUNS = (("aux_m30.raw", 0.028275), ("aux_m25.raw", 0.050281))


def power_mean(*dbm):
    """The mean of dBm values taken in power, dBm."""
    return 10 * math.log10(sum(10 ** (x / 10) for x in dbm) / len(dbm))


def chain(path, tag):
    """{offset: dBm} of chain tag's tones and products, with the chain's intercepts."""
    t, v = measure.record(path, f"v(outp_{tag})", f"v(outn_{tag})")
    t1 = t[-1]
    found = spectrum.tones(t, v, F_LO, [150e6, 200e6, 250e6, 300e6], t1 - SPAN, t1)
    p = {k: spectrum.dbm(a, LOAD) for k, a in found.items()}
    if any(not math.isfinite(x) for x in p.values()):
        raise spectrum.SpectrumError(f"{path}: an empty tone in chain {tag}: {p}")
    tone, im3 = power_mean(p[200e6], p[250e6]), power_mean(p[150e6], p[300e6])
    return {"p": p, "tone": tone, "im3": im3, "oip3": tone + (tone - im3) / 2,
            "lower": p[200e6] + (p[200e6] - p[150e6]) / 2, "upper": p[250e6] + (p[250e6] - p[300e6]) / 2}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    (name1, amp1), (name2, _) = RUNS
    res = {}
    for tag in ("a", "n"):
        one, two = chain(run / name1, tag), chain(run / name2, tag)
        one["slope"] = (two["im3"] - one["im3"]) / (two["tone"] - one["tone"])
        one["cg"] = one["tone"] - measure.available_dbm(amp1)
        res[tag] = one
    a, n = res["a"], res["n"]
    print(f"oip3_dbm = {a['oip3']:.3f}")
    print(f"oip3_noaux_dbm = {n['oip3']:.3f}")
    print(f"oip3_gain_db = {a['oip3'] - n['oip3']:.3f}")
    print(f"im3_slope = {a['slope']:.3f}")
    print(f"im3_slope_noaux = {n['slope']:.3f}")
    print(f"cg_aux_db = {a['cg']:.3f}")
    print(f"cg_noaux_db = {n['cg']:.3f}")
    print(f"cg_diff_db = {a['cg'] - n['cg']:.3f}")
    for tag, suffix in (("a", ""), ("n", "_noaux")):
        r = res[tag]
        print(f"tone{suffix}_dbm = {r['tone']:.3f}")
        print(f"im3_low{suffix}_dbm = {r['p'][150e6]:.3f}")
        print(f"im3_high{suffix}_dbm = {r['p'][300e6]:.3f}")
        print(f"oip3_lower{suffix}_dbm = {r['lower']:.3f}")
        print(f"oip3_upper{suffix}_dbm = {r['upper']:.3f}")
    print(f"oip3_gain_worst_side_db = {min(a['lower'], a['upper']) - min(n['lower'], n['upper']):.3f}")


if __name__ == "__main__":
    main()
