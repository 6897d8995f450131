# ==================================================================================================
# benches/model.py -- the model bench: block runs, parameters, the model's figures
# ==================================================================================================
"""The model bench (the description of the benches, section 18): a command run at each corner and
mismatch sample; any failed simulation or missing number exits non-zero.
"""
import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from iris import measure, params, raw  # noqa: E402
from iris.model_params import F_LO  # noqa: E402

DECKS = ROOT / "benches" / "model"
PARALLEL = 1   # one ngspice at a time: signoff already runs a process per core

# leak.sp: the LO switched on at its zero crossings (no coupling capacitor starts charged to one
# side: the code-zero LO bin is within 1% of its settled value 0.6 ns after the start), then
# segments: codes (0, 0), I at +32, Q at +32, muted; each LO-bin window LEAK_PERIODS long,
# LEAK_SETTLE after its segment's edge. The detector fit starts at LEAK_FIT_T0 (the LO's start).
LEAK_RELTOL, LEAK_STEP_PS = "1e-3", "1"
LEAK_PERIODS = 12
LEAK_L0 = 0.6e-9
LEAK_CHANGES = (1.1e-9, 2.0e-9, 2.9e-9)      # the bench sources' edges; the envelope steps later
LEAK_SETTLE = 0.4e-9
LEAK_EDGE = 0.04e-9
LEAK_WINDOWS = dict(zip(("l0", "l_i", "l_q", "l_m"),
                        (LEAK_L0,) + tuple(c + LEAK_SETTLE for c in LEAK_CHANGES)))
LEAK_STEP_SEARCH = LEAK_SETTLE               # (the DAC's switches, the mute's inverter)
LEAK_FIT_T0 = 0.0
LEAK_END = LEAK_WINDOWS["l_m"] + LEAK_PERIODS / F_LO + 0.02e-9


def leak_times():
    """The leak deck's edges and end, in ns, for its placeholders."""
    names = ("TI", "TQ", "TM")
    out = {n: f"{c * 1e9:.4f}" for n, c in zip(names, LEAK_CHANGES)}
    out.update({n + "E": f"{(c + LEAK_EDGE) * 1e9:.4f}" for n, c in zip(names, LEAK_CHANGES)})
    out["TEND"] = f"{LEAK_END * 1e9:.4f}"
    return out

# cg.sp: least-squares window of half an IF period, 1..6 ns, with the LO from its zero crossings
# (core_cg's). Started at the I LO's crest, as first built, 1..6 ns read 9.205 dB with the LO bin at
# -32.9 dBc and the image at -39 dBc (the start's decay, no tone, spread over the fitted tones),
# where 1..11 ns read 9.093 dB; from the zero crossings 1..6 ns reads 9.115 dB with the LO bin at
# -41.1 and the image at -60.7 dBc (tt), in 118 against about 190 CPU-seconds.
CG_T0, CG_T1 = 1e-9, 6e-9
CG_IF_AMP = 0.0283
F_IF = 100e6

ERRORS = re.compile(r"^\s*(error\b|.*simulation interrupted|.*no simulations run|.*timestep too small"
                    r"|.*singular matrix|.*doAnalyses: )", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A block run failed or gave no number."""


def env(name, required=True):
    value = os.environ.get(name, "")
    if required and not value:
        raise BenchError(f"${name} is not set: run this through signoff")
    return value


def write_deck(name, run_dir, subst):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in subst.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{name}.sp: placeholders left: {sorted(set(left))}")
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    return path


def start(deck):
    # stdout and stderr apart: ngspice's notes on stderr (gmin stepping) landed inside printed
    # lines when both shared one file ("q_gd_reNote: Starting dynamic gmin stepping")
    log = deck.with_suffix(".log")
    handle = (log.open("w"), deck.with_suffix(".err").open("w"))
    proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle[0],
                            stderr=handle[1], env=dict(os.environ, OMP_NUM_THREADS="1"))
    return proc, handle, log


def run_all(decks):
    """Run the decks, at most PARALLEL at once; {name: (log text, cpu seconds)}. Raises on any
    failure."""
    pending = list(decks)
    running = {}
    done = {}
    while pending or running:
        while pending and len(running) < PARALLEL:
            deck = pending.pop(0)
            proc, handle, log = start(deck)
            running[proc.pid] = (deck, proc, handle, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        deck, proc, handle, log = running.pop(pid)
        for h in handle:
            h.close()
        proc.returncode = os.waitstatus_to_exitcode(status)
        text = log.read_text(errors="replace")
        cpu = usage.ru_utime + usage.ru_stime
        bad = ERRORS.search(text) or ERRORS.search(log.with_suffix(".err").read_text(errors="replace"))
        if proc.returncode != 0 or bad:
            for other in running.values():
                other[1].kill()
                other[1].wait()
            why = bad.group(0).strip() if bad else f"exit status {proc.returncode}"
            raise BenchError(f"{deck.name}: ngspice failed ({why}); see {log}")
        done[deck.stem] = (text, cpu)
    return done


def numbers(text, names, deck):
    """{name: float} of `name = value` lines; every name must be there, and the last one counts."""
    found = {m.group(1).lower(): float(m.group(2)) for m in NUMBER.finditer(text)}
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{deck}: no value printed for {', '.join(missing)}")
    return {n: found[n] for n in names}


def leak_figures(run_dir, text):
    names = [f"dac_{x}_{k}" for k in range(8) for x in "iq"]
    cur = numbers(text, names, "leak.sp")
    i_lsb_i, w_i = params.bit_weights([cur[f"dac_i_{k}"] for k in range(8)])
    i_lsb_q, w_q = params.bit_weights([cur[f"dac_q_{k}"] for k in range(8)])
    path = run_dir / "leak.raw"
    data = raw.last(path)["data"]
    t = data["time"]
    if t[-1] < LEAK_END - 1e-12:
        raise BenchError(f"{path}: the record ends at {t[-1]:g} s")
    v = raw.vector(data, "outp", path) - raw.vector(data, "outn", path)
    bins = {k: params.lo_bin(t, v, t0, LEAK_PERIODS) for k, t0 in LEAK_WINDOWS.items()}
    step_i = cur["dac_i_6"] - cur["dac_i_0"]
    step_q = cur["dac_q_6"] - cur["dac_q_0"]
    leak = params.leakage(bins["l0"], bins["l_i"], bins["l_q"], bins["l_m"], step_i, step_q,
                          i_lsb_i, i_lsb_q)
    levels = [bins["l0"], bins["l_i"], bins["l_q"], bins["l_m"]]
    times = [0.0] + [params.envelope_step(t, v, t0, t0 + LEAK_STEP_SEARCH, a, b)
                     for t0, a, b in zip(LEAK_CHANGES, levels[:-1], levels[1:])]
    segments = list(zip(times, levels))
    # the detector's output as each comparator sees it: inp - inn, wired as in cells/iris_upmix.spice
    outputs = {axis: raw.vector(data, p, path) - raw.vector(data, n, path)
               for axis, (p, n) in {"i": ("di_n", "di_p"), "q": ("dq_n", "dq_p")}.items()}
    det, tau, delay = params.detector_axes(t, outputs, segments, LEAK_FIT_T0)
    det["tau"], det["delay"], det["steps"] = tau, delay, times[1:]
    return leak, w_i, w_q, i_lsb_i, i_lsb_q, det


def gain_figures(run_dir, text):
    out = {}
    for x in "iq":
        names = [f"{x}_c0", f"{x}_c32", f"{x}_d0", f"{x}_d32", f"{x}_gd_re", f"{x}_gd_im",
                 f"{x}_eta_g", f"{x}_eta_a"]
        n = numbers(text, names, "gain.sp")
        g, k = params.transconductance(n[f"{x}_c0"], n[f"{x}_c32"], n[f"{x}_d0"], n[f"{x}_d32"],
                                       complex(n[f"{x}_gd_re"], n[f"{x}_gd_im"]))
        path = run_dir / f"gain_dc_{x}.raw"
        plot = raw.last(path)
        data = plot["data"]
        sweep = data[plot["names"][0]]
        k3, k5 = params.odd_fit(sweep, raw.vector(data, "i(vmp)", path) - raw.vector(data, "i(vmn)", path))
        out[x] = {"g": g, "k": k, "k3": k3, "k5": k5, "eta_g": n[f"{x}_eta_g"], "eta_a": n[f"{x}_eta_a"]}
    return out


def cg_transistors(run_dir):
    path = run_dir / "cg.raw"
    t, v = measure.record(path)
    return measure.conversion(t, v, F_IF, measure.available_dbm(CG_IF_AMP), CG_T0, CG_T1)["cg_db"]


def blocks(run_dir, header, netlist, with_cg):
    """The block runs at this corner or sample, and the model's parameters from them:
    (ModelParams, the block runs' figures for printing)."""
    vdd = float(env("SIGNOFF_VDD"))
    seed_text = env("SIGNOFF_SEED", required=False)
    seed = int(seed_text) if seed_text else 1
    for f in (header, netlist):
        if not Path(f).is_file():
            raise BenchError(f"no file {f}")
    subst = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "VDD": vdd,
             "RELTOL": LEAK_RELTOL, "STEP": LEAK_STEP_PS, "T0": CG_T0 * 1e9, "T1": CG_T1 * 1e9,
             **leak_times()}
    order = ["leak", "gain", "cmp", "noise"] + (["cg"] if with_cg else [])
    decks = [write_deck(name, run_dir, subst) for name in order]
    runs = run_all(decks)

    leak, w_i, w_q, i_lsb_i, i_lsb_q, det = leak_figures(run_dir, runs["leak"][0])
    gain = gain_figures(run_dir, runs["gain"][0])
    trips = numbers(runs["cmp"][0], ["trip_i_mv", "trip_q_mv"], "cmp.sp")
    noise = numbers(runs["noise"][0], ["out_noise_uv", "pre_gain"], "noise.sp")
    out_noise = noise["out_noise_uv"] * 1e-6
    vn_env = params.noise_at_envelope(out_noise, noise["pre_gain"], det["i"]["h"])

    p = params.model_params(
        leak=leak, g_i=leak["c_i"] * gain["i"]["g"], g_q=leak["c_q"] * gain["q"]["g"],
        k3=0.5 * (gain["i"]["k3"] + gain["q"]["k3"]), k5=0.5 * (gain["i"]["k5"] + gain["q"]["k5"]),
        w_i=w_i, w_q=w_q, det_i=det["i"], det_q=det["q"], tau_det=det["tau"], trip_i=trips["trip_i_mv"] * 1e-3,
        trip_q=trips["trip_q_mv"] * 1e-3, vn_env=vn_env, seed=seed)
    info = dict(runs=runs, gain=gain, det=det, noise=noise, out_noise=out_noise,
                i_lsb_i=i_lsb_i, i_lsb_q=i_lsb_q)
    info["cpu_s"] = sum(cpu for _, cpu in runs.values())
    return p, info


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    sample = bool(env("SIGNOFF_SEED", required=False))
    wall = time.time()
    p, info = blocks(run_dir, header, netlist, with_cg=not sample)
    runs, gain, det, noise, out_noise = (info[k] for k in ("runs", "gain", "det", "noise", "out_noise"))
    i_lsb_i, i_lsb_q = info["i_lsb_i"], info["i_lsb_q"]
    rot_i, rot_q, rot = params.worst_rotation(p.d_i, p.h_i, p.d_q, p.h_q)

    from iris import model  # the model's runner (models/iris_upmix.va and its decks)
    figs = model.run(p, run_dir / "model")
    for name in ("leak_dbc", "cal_cycles", "oip3_dbm", "op1db_dbm", "irr_db", "cg_db"):
        if name not in figs or figs[name] is None or not math.isfinite(float(figs[name])):
            raise BenchError(f"the model gave no {name}")

    print(f"leak_dbc = {figs['leak_dbc']:.2f}")
    print(f"cal_cycles = {int(figs['cal_cycles'])}")
    print(f"rot_deg = {rot:.2f}")
    print(f"oip3_dbm = {figs['oip3_dbm']:.2f}")
    print(f"op1db_dbm = {figs['op1db_dbm']:.2f}")
    print(f"irr_db = {figs['irr_db']:.2f}")
    print(f"cg_model_db = {figs['cg_db']:.3f}")
    if not sample:
        cg_tr = cg_transistors(run_dir)
        print(f"cg_tr_db = {cg_tr:.3f}")
        print(f"cg_diff_db = {figs['cg_db'] - cg_tr:.3f}")
        print(f"cg_err_db = {abs(figs['cg_db'] - cg_tr):.3f}")
    for key in ("code_i", "code_q", "im3_slope"):
        if key in figs:
            print(f"{key} = {figs[key]}")
    print(f"rot_i_deg = {rot_i:.2f}")
    print(f"rot_q_deg = {rot_q:.2f}")
    for name, value in params.flat(p).items():
        print(f"{name} = {value:.6g}")
    print(f"lsb_i_mv = {1e3 * i_lsb_i / gain['i']['g'].real:.4f}")
    print(f"lsb_q_mv = {1e3 * i_lsb_q / gain['q']['g'].real:.4f}")
    for x in "iq":
        print(f"k_{x} = {gain[x]['k']:.4f}")
        print(f"k3_{x}_per_v2 = {gain[x]['k3']:.4f}")
        print(f"k5_{x}_per_v4 = {gain[x]['k5']:.4f}")
    for axis in ("i", "q"):
        print(f"det_{axis}_fit_rms_uv = {det[axis]['rms'] * 1e6:.2f}")
        print(f"det_{axis}_span_mv = {det[axis]['span'] * 1e3:.3f}")
        print(f"h_{axis}_deg = {math.degrees(cmath.phase(det[axis]['h'])):.2f}")
    print(f"det_delay_ns = {det['delay'] * 1e9:.3f}")
    for k, t_k in enumerate(det["steps"]):
        print(f"leak_step{k + 1}_ns = {t_k * 1e9:.3f}")
    print(f"noise_pre_uv = {out_noise * 1e6:.2f}")
    print(f"pre_gain = {noise['pre_gain']:.3f}")
    print(f"noise_cmp_in_uv = {out_noise / noise['pre_gain'] * 1e6:.2f}")
    total = 0.0
    for name, (_, cpu) in runs.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
        total += cpu
    for key in ("cpu_cal_s", "cpu_lin_s"):
        if key in figs:
            total += float(figs[key])
    print(f"cpu_total_s = {total:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params.ParamsError, raw.RawError, measure.spectrum.SpectrumError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
