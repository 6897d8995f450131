# ==================================================================================================
# iris/model.py -- runs of the complex-envelope model and their figures
# ==================================================================================================
"""Runs of models/iris_upmix.va: run(params, workdir) writes benches/model_cal.sp and model_lin.sp
with the parameters, runs them, and returns the figures (the description of the benches, section
19); anything that cannot be read raises ModelError. The analytic helpers give the closed forms
that tests/test_model.py holds the model to.
"""
import math
import os
import re
import resource
import subprocess
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from . import raw, spectrum
from .measure import available_dbm
from .model_params import IF_REF_V, LOAD_OHMS, ModelParams

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "models" / "iris_upmix.osdi"
VVP = ROOT / "build" / "rtl" / "iris_cal.vvp"
CAL_DECK = ROOT / "benches" / "model_cal.sp"
LIN_DECK = ROOT / "benches" / "model_lin.sp"
RTL = ROOT / "rtl" / "iris_cal.sv"

BLOCK_START = "* ---- parameters"
BLOCK_END = "* ---- end of parameters"

# model_lin.sp's cases (they are written out in the deck; these must match it)
TWO_TONE_DBM = list(range(-40, -4, 5))      # per tone, per channel
ONE_TONE_DBM = list(range(-40, 16))
F1, F2 = 200e6, 250e6                       # two-tone
F_ONE = 100e6                               # one tone
CG_DBM = -30                                # conversion gain and image at this level
WINDOW = (0.0, 20e-9)                       # 20 ns: every tone on the 50 MHz grid
IM3_FLOOR_DBC = -140.0                      # IM3 under this (relative to the tones) is not read
SLOPE_TOL = 0.3

# ngspice's messages that void a run although it exits 0
_FATAL = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*fatal)", re.I | re.M)


class ModelError(Exception):
    """A model run failed, or a figure is missing or cannot be read."""


# ------------------------------------------------------------------------------------------------
# analytic expectations
# ------------------------------------------------------------------------------------------------
def wanted_gain(p: ModelParams) -> float:
    """Envelope amplitude of the wanted sideband per volt of IF amplitude, both channels driven in
    quadrature (x_i = a cos wt, x_q = -a sin wt): |g_i + j g_q| / 2, small signal."""
    return abs(p.g_i + 1j * p.g_q) / 2


def image_gain(p: ModelParams) -> float:
    """The image's envelope amplitude per volt of IF amplitude: |g_i - j g_q| / 2."""
    return abs(p.g_i - 1j * p.g_q) / 2


def fundamental(p: ModelParams, a: float) -> float:
    """Fundamental of f(a cos wt) over a: 1 + 3/4 k3 a^2 + 5/8 k5 a^4 (the same factor for the
    quadrature pair, since each channel sees a single tone)."""
    return 1 + 0.75 * p.k3 * a * a + 0.625 * p.k5 * a ** 4


def iip3_amp(k3: float) -> float:
    """IIP3 of f(x) = x + k3 x^3 as a peak amplitude per tone: sqrt(4 / (3 |k3|))."""
    if k3 == 0:
        raise ModelError("k3 = 0 has no third-order intercept")
    return math.sqrt(4 / (3 * abs(k3)))


def oip3_dbm_expected(p: ModelParams) -> float:
    """OIP3 into the 100 ohm load of the two-tone test with both channels in quadrature: the upper
    IM3 product of each channel keeps the channel's quadrature, so it is |g_i + j g_q| / 2 times
    3/4 k3 a^3, and the intercept lies at the single-channel IIP3."""
    return spectrum.dbm(wanted_gain(p) * iip3_amp(p.k3), LOAD_OHMS)


def cg_db_expected(p: ModelParams, dbm=CG_DBM) -> float:
    """Wanted sideband into 100 ohm over one channel's available power: 20 log10 |g_i + j g_q|
    times the (small) compression of f at that level."""
    a = math.sqrt(0.8 * 10 ** (dbm / 10))
    return 20 * math.log10(abs(p.g_i + 1j * p.g_q) * abs(fundamental(p, a)))


def irr_db_expected(p: ModelParams) -> float:
    """Wanted over image: 20 log10 |g_i + j g_q| / |g_i - j g_q| (cot(phi/2) for a phase error phi
    between equal gains)."""
    return 20 * math.log10(wanted_gain(p) / image_gain(p))


def op1db_dbm_expected(p: ModelParams) -> float:
    """Output power at 1 dB compression: the smallest a with 1 + 3/4 k3 a^2 + 5/8 k5 a^4 = 10^(-1/20),
    output amplitude |g_i + j g_q| / 2 times a times that factor."""
    target = 10 ** (-1 / 20)
    roots = np.roots([0.625 * p.k5, 0.75 * p.k3, 1 - target]) if p.k5 else (
        np.array([(target - 1) / (0.75 * p.k3)]) if p.k3 else np.array([]))
    u = sorted(r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12 and r.real > 0)
    if not u:
        raise ModelError("f(x) never compresses by 1 dB")
    a = math.sqrt(u[0])
    return spectrum.dbm(wanted_gain(p) * a * target, LOAD_OHMS)


def code_value(code: int, weights) -> float:
    """code' = sum of the weights of the bits set in the 7-bit two's complement code."""
    if not -64 <= code <= 63:
        raise ModelError(f"code {code} outside -64..63")
    bits = code & 0x7F
    return float(sum(w for k, w in enumerate(weights) if bits >> k & 1))


def leakage(p: ModelParams, code_i: int, code_q: int) -> complex:
    """Unmuted leakage envelope L = l0 + code_i' d_i + code_q' d_q, volts."""
    return p.l0 + code_value(code_i, p.w_i) * p.d_i + code_value(code_q, p.w_q) * p.d_q


def wanted_ref(p: ModelParams) -> float:
    """The wanted sideband's envelope magnitude with both channels at IF_REF_V in quadrature."""
    return wanted_gain(p) * IF_REF_V * abs(fundamental(p, IF_REF_V))


def leak_dbc(p: ModelParams, code_i: int, code_q: int) -> float:
    return spectrum.db(leakage(p, code_i, code_q) / wanted_ref(p))


def cal_cycles_expected(rtl=RTL) -> int:
    """Cycles from reset release to cal_done in the logic's sequence, from its localparams:
    HOLD + 2 (bias_ok's synchroniser) + AZ_N + SET_N + DEC_N x STEP_N."""
    text = Path(rtl).read_text()
    val = {}
    for name in ("HOLD", "AZ_N", "SET_N", "DEC_N", "STEP_N"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise ModelError(f"{rtl}: no localparam {name}")
        val[name] = int(m.group(1))
    return val["HOLD"] + 2 + val["AZ_N"] + val["SET_N"] + val["DEC_N"] * val["STEP_N"]


# ------------------------------------------------------------------------------------------------
# decks and runs
# ------------------------------------------------------------------------------------------------
def build(dest: Path):
    """Compile the model (OpenVAF) and the logic (Icarus) into dest; returns (osdi, vvp)."""
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    osdi, vvp = dest / "iris_upmix.osdi", dest / "iris_cal.vvp"
    for cmd in (["openvaf", str(ROOT / "models" / "iris_upmix.va"), "-o", str(osdi)],
                ["iverilog", "-g2012", "-o", str(vvp), str(RTL)]):
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"{' '.join(cmd)} failed:\n{done.stdout}\n{done.stderr}")
    return osdi, vvp


def normalised(p: ModelParams) -> ModelParams:
    """A copy with every complex field complex (a real number given for a complex gain would
    otherwise reach the deck under the field's bare name, not as name_re / name_im)."""
    fix = {}
    for f in fields(p):
        if f.type in (complex, "complex"):
            value = getattr(p, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
                raise ModelError(f"{f.name} = {value!r} is not a number")
            fix[f.name] = complex(value)
    return replace(p, **fix)


def param_block(p: ModelParams) -> str:
    values = normalised(p).as_spice()
    seed = int(values.pop("seed"))
    lines = [f"{BLOCK_START} (written by iris/model.py from ModelParams)"]
    names = list(values)
    for k in range(0, len(names), 6):
        lines.append(".param " + " ".join(f"{n}={values[n]:.10g}" for n in names[k:k + 6]))
    lines.append(f".param if_ref={IF_REF_V:.10g}")
    lines.append(f".option seed={seed}")
    lines.append(BLOCK_END)
    return "\n".join(lines)


def write_deck(template: Path, p: ModelParams, out: Path, osdi=OSDI, vvp=VVP) -> Path:
    """The template with its parameter block replaced and the paths of the OSDI and the logic set."""
    text = Path(template).read_text()
    start = text.find(BLOCK_START)
    end = text.find(BLOCK_END)
    if start < 0 or end < start:
        raise ModelError(f"{template}: no parameter block ({BLOCK_START!r} .. {BLOCK_END!r})")
    end = text.index("\n", end) if "\n" in text[end:] else len(text)
    text = text[:start] + param_block(p) + text[end:]
    text = text.replace("$ROOT/build/models/iris_upmix.osdi", str(osdi))
    text = text.replace("$ROOT/build/rtl/iris_cal.vvp", str(vvp))
    if "$ROOT" in text:
        text = text.replace("$ROOT", str(ROOT))
    out = Path(out)
    out.write_text(text)
    return out


def ngspice(deck: Path, workdir: Path):
    """Run ngspice in batch on one thread in workdir; returns (log text, CPU seconds)."""
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # a hang guard only: every run is far shorter (the limits of the decks are counts of steps)
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + "\n" + done.stderr
    (workdir / (Path(deck).stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice {deck} exited {done.returncode}:\n{log[-2000:]}")
    bad = _FATAL.search(log)
    if bad:
        raise ModelError(f"ngspice {deck}: {bad.group(0).strip()}")
    return log, cpu


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log: str, names) -> dict:
    """{name: float} of lines 'name = number' in an ngspice log; every name must be there, once."""
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({_NUM})\s*$", log, re.M)
        if len(found) != 1:
            raise ModelError(f"{name}: {'missing' if not found else 'printed more than once'} in the log")
        value = float(found[0])
        if not math.isfinite(value):
            raise ModelError(f"{name} = {found[0]}")
        out[name] = value
    return out


def run_cal(p: ModelParams, workdir: Path, osdi=OSDI, vvp=VVP, template=CAL_DECK) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (osdi, vvp):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing (`make rtl`, and openvaf for the model)")
    deck = write_deck(template, p, workdir / "model_cal.sp", osdi, vvp)
    log, cpu = ngspice(deck, workdir)
    if re.search(r"t_done.*(failed|out of interval)|measure.*t_done.*fail", log, re.I) or \
            not re.search(r"^t_done\s*=", log, re.M):
        raise ModelError("cal_done never rose")
    got = printed(log, ["cal_cycles", "code_i", "code_q", "leak_dbc", "leak0_dbc", "done_final"])
    if got["done_final"] != 1:
        raise ModelError("cal_done does not stand at the end of the run")
    code_i, code_q = int(got["code_i"]), int(got["code_q"])
    # the deck's leakage (the model's own envelope) against the codes read back through the weights:
    # a bit wired to the wrong DAC input would part them
    expect = abs(leakage(p, code_i, code_q))
    sim = wanted_ref(p) * 10 ** (got["leak_dbc"] / 20)
    if abs(sim - expect) > 1e-3 * wanted_ref(p) + 0.01 * expect:
        raise ModelError(f"the model's final leakage {sim:g} V is not that of codes ({code_i}, {code_q}): {expect:g} V")
    return {"leak_dbc": got["leak_dbc"], "leak0_dbc": got["leak0_dbc"], "cal_cycles": int(got["cal_cycles"]),
            "code_i": code_i, "code_q": code_q, "cpu_cal_s": cpu}


def _case(data, name):
    re_key, im_key = f"v({name}_re)", f"v({name}_im)"
    if re_key not in data or im_key not in data:
        raise ModelError(f"model_lin.raw has no case {name}")
    return data[re_key], data[im_key]


def _component(t, env, f):
    """Complex envelope amplitude at frequency f (negative for below the LO): (1/T) int A e^-jwt."""
    re_part, im_part = env
    t0, t1 = WINDOW
    return (spectrum.fourier(t, re_part, f, t0, t1) + 1j * spectrum.fourier(t, im_part, f, t0, t1)) / 2


def _name(dbm):
    return ("m%d" % -dbm) if dbm < 0 else ("p%d" % dbm)


def linearity(raw_path: Path) -> dict:
    """oip3_dbm, im3_slope, op1db_dbm, irr_db, cg_db from model_lin's raw file."""
    try:
        plot = raw.last(raw_path)
    except (OSError, raw.RawError) as err:
        raise ModelError(f"model_lin: {err}") from None
    data = plot["data"]
    if "time" not in data:
        raise ModelError("model_lin.raw has no time vector")
    t = data["time"]
    if len(t) < 100 or t[-1] < WINDOW[1] * (1 - 1e-9):
        raise ModelError(f"model_lin.raw ends at {t[-1] if len(t) else 0:g} s, before the window's end")
    try:
        # two-tone: tones and IM3 in dBm into the load, per level
        fund, im3 = [], []
        for level in TWO_TONE_DBM:
            env = _case(data, "t" + _name(level))
            c = {f: _component(t, env, f) for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
            fund.append(0.5 * (spectrum.dbm(c[F1], LOAD_OHMS) + spectrum.dbm(c[F2], LOAD_OHMS)))
            im3.append(max(spectrum.dbm(c[2 * F1 - F2], LOAD_OHMS), spectrum.dbm(c[2 * F2 - F1], LOAD_OHMS)))
        # one tone: wanted and image per level
        wanted, image = {}, {}
        for level in ONE_TONE_DBM:
            env = _case(data, "s" + _name(level))
            wanted[level] = abs(_component(t, env, F_ONE))
            image[level] = abs(_component(t, env, -F_ONE))
    except spectrum.SpectrumError as err:
        raise ModelError(f"model_lin: {err}") from None

    # OIP3 at the lowest level pair whose IM3 stands above the reading floor and rises 3 +- 0.3 dB/dB:
    # the lowest, because the tones compress long before the IM3 slope leaves 3 (with k5 = 0 it never
    # does, while the tones at -10 dBm may already be 2-3 dB down)
    best, slopes = None, []
    for k in range(len(TWO_TONE_DBM) - 1):
        if min(im3[k] - fund[k], im3[k + 1] - fund[k + 1]) < IM3_FLOOR_DBC:
            continue
        slope = (im3[k + 1] - im3[k]) / (TWO_TONE_DBM[k + 1] - TWO_TONE_DBM[k])
        slopes.append((TWO_TONE_DBM[k], round(slope, 3)))
        if abs(slope - 3) <= SLOPE_TOL:
            best = (k, slope)
            break
    if not slopes:
        raise ModelError("no IM3 above the reading floor at any two-tone level (k3 = k5 = 0?)")
    if best is None:
        raise ModelError(f"IM3 slope nowhere within 3 +- {SLOPE_TOL}: (level, slope) {slopes}")
    pick, slope = best
    oip3 = fund[pick] + (fund[pick] - im3[pick]) / 2

    # OP1dB: first level whose gain is 1 dB under the small-signal gain (lowest level), interpolated
    levels = ONE_TONE_DBM
    out = {L: spectrum.dbm(wanted[L], LOAD_OHMS) for L in levels}
    if not all(math.isfinite(v) for v in out.values()):
        raise ModelError("no wanted sideband at some level")
    g0 = out[levels[0]] - levels[0]
    comp = [g0 - (out[L] - L) for L in levels]
    op1db = None
    for k in range(1, len(levels)):
        if comp[k] >= 1.0:
            x = (1.0 - comp[k - 1]) / (comp[k] - comp[k - 1])
            op1db = out[levels[k - 1]] + x * (out[levels[k]] - out[levels[k - 1]])
            break
    if op1db is None:
        raise ModelError(f"no 1 dB compression within {levels[0]}..{levels[-1]} dBm")

    a_cg = math.sqrt(0.8 * 10 ** (CG_DBM / 10))
    cg = out[CG_DBM] - available_dbm(a_cg)
    irr = spectrum.db(wanted[CG_DBM] / image[CG_DBM]) if image[CG_DBM] > 0 else math.inf
    return {"oip3_dbm": oip3, "im3_slope": slope, "im3_level_dbm": TWO_TONE_DBM[pick],
            "op1db_dbm": op1db, "irr_db": irr, "cg_db": cg}


def run_lin(p: ModelParams, workdir: Path, osdi=OSDI, template=LIN_DECK) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing (openvaf models/iris_upmix.va)")
    raw_path = workdir / "model_lin.raw"
    if raw_path.exists():
        raw_path.unlink()
    deck = write_deck(template, p, workdir / "model_lin.sp", osdi, VVP)
    _, cpu = ngspice(deck, workdir)
    out = linearity(raw_path)
    out["cpu_lin_s"] = cpu
    return out


def run(params: ModelParams, workdir: Path, osdi=OSDI, vvp=VVP) -> dict:
    """Both decks; {leak_dbc, cal_cycles, code_i, code_q, oip3_dbm, im3_slope, op1db_dbm, irr_db,
    cg_db} and more (leak0_dbc, im3_level_dbm, cpu_cal_s, cpu_lin_s). Raises ModelError."""
    workdir = Path(workdir)
    result = run_cal(params, workdir / "cal", osdi, vvp)
    result.update(run_lin(params, workdir / "lin", osdi))
    return result

