# ==================================================================================================
# benches/post_mute.py -- Mute bench figures: LO left when muted
# ==================================================================================================
"""Figures of benches/mute.sp from mute.raw in $SIGNOFF_DIR: the LO bin over 24 whole LO periods
unmuted and muted, and where en rises again unmute_ns (definitions: the description of the
benches, section 15)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, raw, spectrum  # noqa: E402

PERIODS = 24                     # LO periods a window: every LO harmonic coherent
ON_T0, OFF_T0 = 1.0e-9, 4.0e-9   # unmuted and muted window starts (en falls at 2.2 ns)


def lo_bin(t, v, t0):
    """The LO bin of PERIODS whole LO periods from t0."""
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
