"""Figures of benches/aux.sp from the raw files it wrote in $SIGNOFF_DIR.

Each chain's differential load voltage (outp_x - outn_x, x = a with aux, n without) is demodulated
by exactly f_LO over 8..28 ns (iris.spectrum.tones). Wanted sideband tones at f_LO + 200 and
+ 250 MHz, third-order products at f_LO + 150 and + 300 MHz. Per side,
OIP3 = P(tone) + (P(tone) - P(IM3)) / 2; the figure is the mean of the two sides, in dBm into
the 100 ohm load, from run 1 (-25 dBm per tone per channel). im3_slope(_noaux) is the rise of the
mean IM3 power over the rise of the mean tone power from run 1 to run 2 (-20 dBm): 3 in the
small-signal region. Any missing file or vector raises, so the run fails.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import raw, spectrum  # noqa: E402

F_LO = 24.125e9
T0, T1 = 8e-9, 28e-9
LOAD = 100.0


def chain_tones(path, tag):
    data = raw.last(path)["data"]
    names = [f"v(outp_{tag})", f"v(outn_{tag})"]
    for n in names + ["time"]:
        if n not in data:
            raise spectrum.SpectrumError(f"{path}: no vector {n}")
    t = data["time"]
    v = data[names[0]] - data[names[1]]
    found = spectrum.tones(t, v, F_LO, [150e6, 200e6, 250e6, 300e6], T0, T1)
    p = {k: spectrum.dbm(a, LOAD) for k, a in found.items()}
    lower = p[200e6] + (p[200e6] - p[150e6]) / 2
    upper = p[250e6] + (p[250e6] - p[300e6]) / 2
    fund = (p[200e6] + p[250e6]) / 2
    im3 = (p[150e6] + p[300e6]) / 2
    return (lower + upper) / 2, fund, im3, p


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    res = {}
    for tag in ("a", "n"):
        o1, f1, i1, p1 = chain_tones(run / "aux_m25.raw", tag)
        _, f2, i2, _ = chain_tones(run / "aux_m20.raw", tag)
        res[tag] = (o1, (i2 - i1) / (f2 - f1), p1)
    print(f"oip3_dbm = {res['a'][0]:.3f}")
    print(f"oip3_noaux_dbm = {res['n'][0]:.3f}")
    print(f"oip3_gain_db = {res['a'][0] - res['n'][0]:.3f}")
    print(f"im3_slope = {res['a'][1]:.3f}")
    print(f"im3_slope_noaux = {res['n'][1]:.3f}")
    for tag, label in (("a", "tone_dbm"), ("n", "tone_noaux_dbm")):
        p = res[tag][2]
        print(f"{label} = {(p[200e6] + p[250e6]) / 2:.3f}")
    for tag, label in (("a", "im3_low_dbm"), ("n", "im3_low_noaux_dbm")):
        print(f"{label} = {res[tag][2][150e6]:.3f}")
    for tag, label in (("a", "im3_high_dbm"), ("n", "im3_high_noaux_dbm")):
        print(f"{label} = {res[tag][2][300e6]:.3f}")


if __name__ == "__main__":
    main()
