# ==================================================================================================
# benches/startup_core.py -- the core's bias after a power-up, through the calibration's search
# ==================================================================================================
"""The core's bias after a power-up (the description of the benches, section 20): a command run at
each corner. benches/startup_core.sp runs twice on this run's header and netlist: an operating point
at the corner's supplies gives each node's settled value; a transient from 0 V supplies gives the
node over the search's window (iris/startup.py). Printed: bias_ok's rise after the ramp's start,
the window, and the largest distance of the aux PMOS gates, the gm NMOS gates and the emitter nodes
e* from their settled values over the window, each the worst of its four nodes. Any failed
simulation or missing figure exits non-zero."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402  (benches/model.py)
import top_cal  # noqa: E402  (benches/top_cal.py)
from iris import raw, startup  # noqa: E402

DECK = ROOT / "benches" / "startup_core.sp"
SOURCES = ROOT / "benches" / "lib" / "sources.sp"
GROUPS = {
    "aux_gate": ["aip", "ain", "aqp", "aqn"],
    "gm_gate": ["gip", "gin", "gqp", "gqn"],
    "e_star": ["eip", "ein", "eqp", "eqn"],
}
NODES = [n for nodes in GROUPS.values() for n in nodes]
T_AFTER = 2.4e-6   # the record after the ramp: bias_ok + 96 periods at slow_cold, with room
MAX_STEP = 2e-9
RAMP_LINE = re.compile(r"^\.param\s+t_ramp\s*=\s*\S+\s*$")


class StartupBenchError(Exception):
    """A run failed or gave no figure."""


def ramp_seconds():
    """The rails' ramp: the deck's 100 ns, or `--at t_ramp=...` (signoff's $SIGNOFF_T_RAMP)."""
    text = os.environ.get("SIGNOFF_T_RAMP", "100n").strip().lower()
    scale = {"n": 1e-9, "u": 1e-6}.get(text[-1:], 1.0)
    value = float(text[:-1] if text[-1:] in "nu" else text) * scale
    if not 0 < value <= 1e-3:
        raise StartupBenchError(f"t_ramp {text!r} is not a ramp time")
    return value


def analysis(kind, t_ramp):
    if kind == "op":
        lines = ["op"] + [f"let op_{n} = v(xdut.{n})" for n in NODES] + ["print " + " ".join(f"op_{n}" for n in NODES)]
    else:
        saves = " ".join(["v(xdut.bias_ok)"] + [f"v(xdut.{n})" for n in NODES])
        lines = [f"save {saves}", f"tran 1n {t_ramp + T_AFTER:g} 0 {MAX_STEP:g} uic",
                 f"write startup_core.raw {saves}"]
    return "\n".join(lines)


def write_deck(run_dir, header, netlist, kind, t_ramp):
    lines = DECK.read_text().splitlines()
    body, ramps = [], 0
    for line in lines[1:]:
        if re.match(r"^\.include\s+\.\./cells/iris_upmix\.spice\s*$", line):
            line = f".include {top_cal.top_netlist(run_dir)}"
        elif re.match(r"^\.include\s+lib/sources\.sp\s*$", line):
            line = f".include {SOURCES}"
        elif line.strip() == "@ANALYSIS@":
            line = analysis(kind, t_ramp)
        elif RAMP_LINE.match(line):
            line = f".param t_ramp={t_ramp:g}"
            ramps += 1
        body.append(line)
    text = "\n".join([lines[0] + f" ({kind})", f".include {header}", f".include {netlist}"] + body)
    if "@ANALYSIS@" in text or text.count(".include") < 4 or ramps != 1:
        raise StartupBenchError(f"{DECK}: its includes or its analysis line were not found")
    path = run_dir / f"startup_core_{kind}.sp"
    path.write_text(text.replace("$ROOT", str(ROOT)) + "\n")
    return path


def main():
    run_dir = Path(model_bench.env("SIGNOFF_DIR"))
    header, netlist = model_bench.env("SIGNOFF_HEADER"), model_bench.env("SIGNOFF_NETLIST")
    vdd = float(model_bench.env("SIGNOFF_VDD"))
    t_ramp = ramp_seconds()
    decks = [write_deck(run_dir, header, netlist, kind, t_ramp) for kind in ("op", "tran")]
    model_bench.PARALLEL = 2
    runs = model_bench.run_all(decks)
    settled = model_bench.numbers(runs["startup_core_op"][0], [f"op_{n}" for n in NODES], "startup_core_op.sp")
    path = run_dir / "startup_core.raw"
    data = raw.last(path)["data"]
    t = data["time"]
    t_ok, t_from, t_to = startup.search_window(t, raw.vector(data, "xdut.bias_ok", path), vdd / 2)
    print(f"t_ramp_ns = {t_ramp * 1e9:.1f}")
    print(f"t_bias_ok_ns = {t_ok * 1e9:.1f}")
    print(f"search_from_ns = {t_from * 1e9:.1f}")
    print(f"search_to_ns = {t_to * 1e9:.1f}")
    for group, nodes in GROUPS.items():
        err, at, node = startup.worst_node(t, {n: raw.vector(data, f"xdut.{n}", path) for n in nodes},
                                           {n: settled[f"op_{n}"] for n in nodes}, t_from, t_to)
        print(f"{group}_err_mv = {err * 1e3:.3f}")
        print(f"{group}_err_at_ns = {at * 1e9:.1f}")
        print(f"{group}_settled_v = {settled['op_' + node]:.4f}")
    print(f"cpu_s = {sum(cpu for _, cpu in runs.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (StartupBenchError, startup.StartupError, model_bench.BenchError, raw.RawError, top_cal.TopError,
            OSError, ValueError, KeyError) as err:
        print(f"startup_core: {err}", file=sys.stderr)
        sys.exit(1)
