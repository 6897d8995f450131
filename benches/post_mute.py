"""Figures of benches/mute.sp from mute.raw in $SIGNOFF_DIR.

The LO bin of the differential load voltage over 24 whole LO periods (every LO harmonic is
coherent there, and the IF is off): unmuted from 1.0 ns, muted from 4.0 ns (en falls at 2.2 ns).
Where en rises again (the run for design review R5), unmute_ns: the time from en rising after
which every 12-period window's LO bin stays within 1% of the last window's.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, raw, spectrum  # noqa: E402

PERIODS = 24
ON_T0, OFF_T0 = 1.0e-9, 4.0e-9


def lo_bin(t, v, t0):
    return spectrum.fourier(t, v, measure.F_LO, t0, t0 + PERIODS / measure.F_LO)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "mute.raw"
    t, v = measure.record(path)
    on, off = lo_bin(t, v, ON_T0), lo_bin(t, v, OFF_T0)
    if abs(on) == 0:
        raise spectrum.SpectrumError("no LO at all with the core unmuted and a full-range offset")
    print(f"lo_on_mv = {abs(on) * 1e3:.4f}")
    print(f"lo_off_mv = {abs(off) * 1e3:.5f}")
    print(f"mute_conv_db = {spectrum.db(off / on):.2f}")
    data = raw.last(path)["data"]
    if "v(lo_en)" not in data and "lo_en" not in data:
        raise spectrum.SpectrumError(f"{path}: no vector lo_en")
    en = data.get("v(lo_en)", data.get("lo_en"))
    rise = measure.first_rise(t, en, 0.5 * max(en), after=2.5e-9)
    if rise is not None:
        print(f"unmute_ns = {measure.lo_settle_time(t, v, rise) * 1e9:.3f}")


if __name__ == "__main__":
    main()
