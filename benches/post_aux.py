"""Figures of benches/aux.sp from the raw files it wrote in $SIGNOFF_DIR.

Each chain's differential load voltage (outp_x - outn_x; x = a: the core with its aux devices,
x = n: the same core with its aux gates at vcc) is demodulated by exactly f_LO over the last 20 ns
of each record (iris.spectrum.tones; the deck's lead-in lets the LO networks settle). Wanted
sideband tones at f_LO + 200 and + 250 MHz, third-order products at f_LO + 150 and + 300 MHz.
OIP3 = P_tone + (P_tone - P_IM3) / 2, dBm into the 100 ohm load, with P_tone and P_IM3 the power
means of the two tones and of the two products, from run 1 (-30 dBm per tone per channel). The
power mean weights the larger product: a null on one side (the two sides differ by up to 10 dB
here) cannot lift the figure by more than 1.5 dB. Each side's own intercept is printed beside it.
cg_*_db: the mean tone power over one channel's available power per tone (run 1).
im3_slope(_noaux): the rise of P_IM3 over the rise of P_tone from run 1 to run 2 (-25 dBm): 3 in
the small-signal region. Any missing file or vector, or an empty tone, raises, so the run fails.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, spectrum  # noqa: E402

F_LO = 24.125e9
SPAN = 20e-9
LOAD = 100.0
# (raw file, peak differential EMF of each tone): -30 and -25 dBm per tone per channel
RUNS = (("aux_m30.raw", 0.028275), ("aux_m25.raw", 0.050281))


def power_mean(*dbm):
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
