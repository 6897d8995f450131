# ==================================================================================================
# benches/post_core_offset.py -- core_offset bench figures: offset in LSB
# ==================================================================================================
"""Figures of benches/core_offset.sp from core_offset.raw in $SIGNOFF_DIR: the LO bin over 12
whole LO periods in each code segment, the DAC vectors per LSB from the two steps of 32, and the
code-zero leakage resolved on them (definitions: the description of the benches, section 10)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import leakage, measure, spectrum  # noqa: E402

PERIODS = 12                                # LO periods a window
STEP = 32                                   # code step of each axis, LSB
T_ZERO, T_I, T_Q = 0.6e-9, 1.5e-9, 2.4e-9   # window starts: 0.6 ns after the LO's start, 0.4 ns after each code change


def lo_bin(t, v, t0):
    """The LO bin of PERIODS whole LO periods from t0."""
    return spectrum.fourier(t, v, measure.F_LO, t0, t0 + PERIODS / measure.F_LO)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "core_offset.raw"
    t, v = measure.record(path)
    l0, li, lq = (lo_bin(t, v, t0) for t0 in (T_ZERO, T_I, T_Q))
    d_i, d_q = (li - l0) / STEP, (lq - l0) / STEP
    a, b = leakage.resolve(l0, d_i, d_q)
    print(f"offset_i_lsb = {a:.3f}")
    print(f"offset_q_lsb = {b:.3f}")
    print(f"offset_lsb = {max(abs(a), abs(b)):.3f}")
    print(f"leak0_uv = {abs(l0) * 1e6:.2f}")
    print(f"dac_i_uv = {abs(d_i) * 1e6:.3f}")
    print(f"dac_q_uv = {abs(d_q) * 1e6:.3f}")
    print(f"dac_iq_deg = {leakage.angle_deg(d_i, d_q):.2f}")


if __name__ == "__main__":
    main()
