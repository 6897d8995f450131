# ==================================================================================================
# tools/startup_sens.py -- the calibration's codes per millivolt of core-bias error
# ==================================================================================================
"""How far the start-up calibration's codes move per millivolt of error in the core's bias: the
aux PMOS gates, the gm NMOS gates and the emitter nodes e* (outside CI; runs/startup_sens.toml,
`make startup-sens`, runs/startup_sens.md).

A command run at each corner and mismatch sample. It runs the model bench's leak block run
(benches/model/leak.sp) four times on the same header and netlist: as it is, and with one bench
current source added for each error, in the direction a power-up leaves it:
  aux     the four aux gates pulled down (a current out of each, through if_net's 17.7 kOhm),
  gm      the four gm gates pulled down (through if_net's 35.6 kOhm),
  estar   e* pushed up (a current into the core's base-bias divider node nx).
Each run's operating point gives the error it made (the mean shift of the four nodes), and its
code-zero LO bin l0. The codes that null a leakage l solve l + c_i d_i + c_q d_q = 0 (d_i, d_q the
DAC vectors per LSB of the unperturbed run), so an error that moves l0 by dl moves the codes by
-[d_i d_q]^-1 dl. Printed, for each error: the larger code move per millivolt (LSB/mV), the error
made (mV), and the code-zero leakage in LSB on each axis (the codes that null it, negated). Any failed run or missing number exits non-zero.

    python3 tools/startup_sens.py      (under signoff, which sets $SIGNOFF_DIR, _HEADER, _NETLIST)
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402  (benches/model.py)

# nodes of benches/model/leak.sp, and the bench current that makes each error (tt resistances)
GROUPS = {
    "aux": ["aip", "ain", "aqp", "aqn"],
    "gm": ["gip", "gin", "gqp", "gqn"],
    "estar": ["eip", "ein", "eqp", "eqn"],
}
# a current out of each aux gate (1.13 uA through if_net's 17.7 kOhm; the pair's 2.3 uA through
# the PMOS replica's diode moves vbp too: about -30 mV in all); out of each gm gate (-5 mV through
# 35.6 kOhm); into nx (about +16 mV through the divider's Thevenin resistance). The operating points
# give the errors made. The aux devices' weak-inversion current is convex in the gate error, so a
# code move per mV read at 30 mV is the larger one for the smaller errors that the rows allow.
SOURCES = {
    "aux": [f"isens_{n} {n} 0 dc {0.020 / 17.7e3:.4e}" for n in GROUPS["aux"]],
    "gm": [f"isens_{n} {n} 0 dc {0.005 / 35.6e3:.4e}" for n in GROUPS["gm"]],
    "estar": ["isens_nx 0 xcore.nx dc 44e-6"],
}
CONTROL_MARK = "\n.control\n"
DC_MARK = "dc vcode 0 7 1\n"


class SensError(Exception):
    """A run failed or its output cannot be read."""


def variant_deck(base_text, name):
    """The leak deck with this error's bench sources, printing the operating point of every node of
    GROUPS at code 0 as op_<node>."""
    if base_text.count(CONTROL_MARK) != 1 or base_text.count(DC_MARK) != 1:
        raise SensError("leak.sp: expected one .control block with one `dc vcode 0 7 1`")
    nodes = [n for group in GROUPS.values() for n in group]
    probe = "".join(f"let op_{n} = v({n})[0]\n" for n in nodes) + "print " + " ".join(f"op_{n}" for n in nodes) + "\n"
    text = base_text.replace(DC_MARK, DC_MARK + probe)
    lines = SOURCES.get(name, [])
    if lines:
        text = text.replace(CONTROL_MARK, "\n* error made for the sensitivity (tools/startup_sens.py)\n"
                            + "\n".join(lines) + CONTROL_MARK)
    return text


def code_move(d_i, d_q, dl):
    """The change of the nulling codes (c_i, c_q) for a change dl of the code-zero leakage."""
    a = np.array([[d_i.real, d_q.real], [d_i.imag, d_q.imag]])
    if abs(np.linalg.det(a)) < 1e-6 * abs(d_i) * abs(d_q):
        raise SensError("the DAC vectors are parallel: no codes null the leakage")
    return -np.linalg.solve(a, np.array([dl.real, dl.imag]))


def main():
    run_dir = Path(model_bench.env("SIGNOFF_DIR"))
    header, netlist = model_bench.env("SIGNOFF_HEADER"), model_bench.env("SIGNOFF_NETLIST")
    subst = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "VDD": model_bench.env("SIGNOFF_VDD"),
             "RELTOL": model_bench.LEAK_RELTOL, "STEP": model_bench.LEAK_STEP_PS, **model_bench.leak_times()}
    names = ["base"] + list(SOURCES)
    decks = []
    for name in names:
        sub = run_dir / name
        sub.mkdir(exist_ok=True)
        base_path = model_bench.write_deck("leak", sub, subst)
        base_path.write_text(variant_deck(base_path.read_text(), name))
        decks.append((name, base_path))
    model_bench.PARALLEL = int(os.environ.get("SENS_PARALLEL", "4"))
    # run_all keys its results by the deck's stem (all "leak"): one call per folder, in parallel
    # through a single call on uniquely named copies
    named = []
    for name, path in decks:
        target = path.with_name(f"leak_{name}.sp")
        target.write_text(path.read_text().replace("write leak.raw", f"write leak_{name}.raw"))
        named.append(target)
    runs = model_bench.run_all(named)
    figs, ops = {}, {}
    for name, path in decks:
        text, _ = runs[f"leak_{name}"]
        (path.parent / "leak.raw").unlink(missing_ok=True)
        (path.parent / f"leak_{name}.raw").rename(path.parent / "leak.raw")
        figs[name] = model_bench.leak_figures(path.parent, text)[0]
        nodes = [n for group in GROUPS.values() for n in group]
        ops[name] = model_bench.numbers(text, [f"op_{n}" for n in nodes], f"leak_{name}.sp")
    base = figs["base"]
    d_i, d_q = base["d_i"], base["d_q"]
    c0 = code_move(d_i, d_q, base["l0"])
    print(f"offset_i_lsb = {-c0[0]:.3f}")
    print(f"offset_q_lsb = {-c0[1]:.3f}")
    print(f"l0_uv = {abs(base['l0']) * 1e6:.2f}")
    print(f"lsb_i_uv = {abs(d_i) * 1e6:.2f}")
    print(f"lsb_q_uv = {abs(d_q) * 1e6:.2f}")
    for name in SOURCES:
        made = {g: 1e3 * np.mean([ops[name][f"op_{n}"] - ops["base"][f"op_{n}"] for n in nodes])
                for g, nodes in GROUPS.items()}
        own = made[name]
        if abs(own) < 0.1:
            raise SensError(f"{name}: the bench source moved its nodes by only {own:.4f} mV")
        move = code_move(d_i, d_q, figs[name]["l0"] - base["l0"])
        per_mv = max(abs(move)) / abs(own)
        print(f"{name}_err_mv = {own:.3f}")
        print(f"{name}_move_i_lsb = {move[0]:.4f}")
        print(f"{name}_move_q_lsb = {move[1]:.4f}")
        print(f"{name}_lsb_per_mv = {per_mv:.5f}")
        for g, v in made.items():
            if g != name:
                print(f"{name}_moves_{g}_mv = {v:.3f}")
    print(f"cpu_s = {sum(cpu for _, cpu in runs.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SensError, model_bench.BenchError, OSError, ValueError, KeyError) as err:
        print(f"startup_sens: {err}", file=sys.stderr)
        sys.exit(1)
