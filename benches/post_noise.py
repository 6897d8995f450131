# ==================================================================================================
# benches/post_noise.py -- Noise bench figures: the noise referred to rf+-, gains, axes, LO swing
# ==================================================================================================
"""Figures of benches/noise.sp from noise_out.raw (circuit n's integrated output noise) and
noise_tran.raw (circuits a and b with the LO running) in $SIGNOFF_DIR (definitions: the
description of the benches, section 13). A missing file or vector, or a window the record does
not cover, raises."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iris import detector, raw  # noqa: E402

RF_AMP = 10e-3            # V: the LO-frequency amplitude at rf+- in circuits a and b
MEAN = (20e-9, 24e-9)     # s: the DC outputs' window
PP = (23e-9, 24e-9)       # s: the LO swings' window


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    nfile = run / "noise_out.raw"
    out_noise = float(raw.vector(raw.last(nfile)["data"], "onoise_total", nfile)[0])
    tfile = run / "noise_tran.raw"
    data = raw.last(tfile)["data"]
    t = data["time"]

    def diff(p, n):
        return raw.vector(data, p, tfile) - raw.vector(data, n, tfile)

    def mean(p, n):
        return detector.window_mean(t, diff(p, n), *MEAN)

    ai, aq = mean("xa.oip", "xa.oin"), mean("xa.oqp", "xa.oqn")
    bi, bq = mean("xb.oip", "xb.oin"), mean("xb.oqp", "xb.oqn")
    apre, bpre = mean("xa.xc.pop", "xa.xc.pon"), mean("xb.xc.pop", "xb.xc.pon")
    g_i, axis_i = detector.axis(ai, bi)
    g_q, axis_q = detector.axis(aq, bq)
    g_pre, _ = detector.axis(apre, bpre)
    gain_pre_rf = g_pre / RF_AMP
    print(f"out_noise_uv = {1e6 * out_noise:.3f}")
    print(f"det_gain = {g_i / RF_AMP:.4f}")
    print(f"det_gain_q = {g_q / RF_AMP:.4f}")
    print(f"gain_pre_rf = {gain_pre_rf:.4f}")
    print(f"axis_i_deg = {axis_i:.3f}")
    print(f"axis_q_deg = {axis_q + 90:.3f}")
    print(f"vin_uv = {1e6 * out_noise / gain_pre_rf:.3f}")
    print(f"rep_i_vpp = {detector.peak_to_peak(t, diff('xa.loip', 'xa.loin'), *PP):.4f}")
    print(f"rep_q_vpp = {detector.peak_to_peak(t, diff('xa.loqp', 'xa.loqn'), *PP):.4f}")
    print(f"gate_i_vpp = {detector.peak_to_peak(t, diff('xa.xd.gip', 'xa.xd.gin'), *PP):.4f}")


if __name__ == "__main__":
    main()
