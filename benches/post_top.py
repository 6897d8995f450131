# ==================================================================================================
# benches/post_top.py -- figures of the whole-circuit run
# ==================================================================================================
"""Figures of benches/top.sp from top.raw in $SIGNOFF_DIR (the description of the benches, section 17).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import measure, raw, spectrum  # noqa: E402

T0, T1 = 3e-9, 23e-9
IF_DBM = measure.available_dbm(0.0894)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "top.raw"
    t, v = measure.record(path)
    figures = measure.upconversion(t, v, 100e6, IF_DBM, T0, T1)
    data = raw.last(path)["data"]
    power = measure.mean_power_mw(t, [(-data["i(vcc)"], data["v(vcc)"]), (-data["i(vdd)"], data["v(vdd)"])], T0, T1)
    print(f"cg_db = {figures['cg_db']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {power:.2f}")
    print(f"leak_dbc = {figures['lo_dbc']:.2f}")
    print(f"lo_bin_a_dbc = {figures['lo_bin_a_dbc']:.2f}")
    print(f"lo_bin_b_dbc = {figures['lo_bin_b_dbc']:.2f}")
    print(f"lo_halves_db = {abs(figures['lo_bin_a_dbc'] - figures['lo_bin_b_dbc']):.2f}")
    print(f"image_dbc = {figures['image_dbc']:.2f}")
    means = {}
    for node in ("eip", "ein", "eqp", "eqn"):
        key = f"v(xdut.{node})"
        if key not in data:
            raise SystemExit(f"{path}: no vector {key}")
        means[node] = spectrum.fourier(t, data[key], 0, T0, T1).real
    worst = max(means, key=lambda n: abs(means[n] - 0.5))
    print(f"e_star_v = {means[worst]:.4f}")
    print(f"dac_headroom_v = {float(os.environ['SIGNOFF_VDD']) - max(means.values()):.4f}")
    print(f"sideband_dbm = {figures['sideband_dbm']:.2f}")


if __name__ == "__main__":
    main()
