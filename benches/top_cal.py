# ==================================================================================================
# benches/top_cal.py -- the whole circuit with the model's calibrated codes
# ==================================================================================================
"""The whole circuit with the model's codes (the description of the benches, section 17): a command
run at each corner; any failed simulation or missing figure exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402  (benches/model.py)
from iris import measure, model  # noqa: E402

TOP_DECK = ROOT / "benches" / "top.sp"
TOP_NETLIST = ROOT / "cells" / "iris_upmix.spice"
SOURCES = ROOT / "benches" / "lib" / "sources.sp"


class TopError(Exception):
    """The whole-circuit run failed or gave no figure."""


def top_netlist(run_dir):
    """cells/iris_upmix.spice without its leaves (the run's netlist holds them), $ROOT resolved."""
    text = TOP_NETLIST.read_text()
    text, n = re.subn(r"^\.include\s+iris_upmix_leaves\.spice\s*$", "* (leaves: $SIGNOFF_NETLIST)",
                      text, flags=re.MULTILINE)
    if n != 1:
        raise TopError(f"{TOP_NETLIST}: expected one include of iris_upmix_leaves.spice")
    text = text.replace("$ROOT", str(ROOT))
    path = run_dir / "iris_upmix_top.spice"
    path.write_text(text)
    return path


def top_deck(run_dir, header, netlist, code_i, code_q):
    """benches/top.sp on this run's header and netlist, its `.param code_i=... code_q=...` line
    replaced by the given codes (exactly one such line must be there)."""
    lines = TOP_DECK.read_text().splitlines()
    body, replaced = [], 0
    for line in lines[1:]:
        if re.match(r"^\.include\s+\.\./cells/iris_upmix\.spice\s*$", line):
            line = f".include {top_netlist(run_dir)}"
        elif re.match(r"^\.include\s+lib/sources\.sp\s*$", line):
            line = f".include {SOURCES}"
        elif re.match(r"^\.param\s+code_i\s*=\s*\S+\s+code_q\s*=\s*\S+\s*$", line, re.IGNORECASE):
            line = f".param code_i={int(code_i)} code_q={int(code_q)}"
            replaced += 1
        body.append(line)
    if replaced != 1:
        raise TopError(f"{TOP_DECK}: {replaced} lines `.param code_i=... code_q=...` (one expected)")
    text = "\n".join([lines[0] + " (codes from the model's calibration)",
                      f".include {header}", f".include {netlist}"] + body)
    if "$ROOT" in text:
        text = text.replace("$ROOT", str(ROOT))
    path = run_dir / "top_run.sp"
    path.write_text(text + "\n")
    return path


def run_top(deck, run_dir):
    log = run_dir / "top_run.log"
    t0 = os.times()
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    t1 = os.times()
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or model_bench.ERRORS.search(proc.stdout + proc.stderr):
        raise TopError(f"ngspice failed on {deck} (see {log})")
    if not (run_dir / "top.raw").is_file():
        raise TopError(f"{deck} wrote no top.raw")
    return (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)


def main():
    run_dir = Path(model_bench.env("SIGNOFF_DIR"))
    header, netlist = model_bench.env("SIGNOFF_HEADER"), model_bench.env("SIGNOFF_NETLIST")
    wall = time.time()
    given = [os.environ.get(f"SIGNOFF_CODE_{x}", "") for x in "IQ"]
    if any(given):
        # design review R3's record (make r3-codes): codes given with --at, no calibration
        if not all(given):
            raise TopError("give both code_i and code_q, or neither")
        p, figs, info = None, None, {"cpu_s": 0.0}
        code_i, code_q = (int(float(x)) for x in given)
    else:
        p, info = model_bench.blocks(run_dir, header, netlist, with_cg=False)
        figs = model.run(p, run_dir / "model")
        code_i, code_q = int(figs["code_i"]), int(figs["code_q"])
    cpu_top = run_top(top_deck(run_dir, header, netlist, code_i, code_q), run_dir)

    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_top.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(run_dir)), capture_output=True, text=True)
    if post.returncode != 0:
        raise TopError(f"post_top.py failed: {post.stderr.strip()}")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, flags=re.MULTILINE))
    for name in ("cg_db", "spur_dbc", "power_mw", "leak_dbc", "lo_halves_db", "sideband_dbm"):
        if name not in printed:
            raise TopError(f"post_top.py printed no {name}")
    # post_top's LO bin is the leakage with the codes loaded here; its code-zero leakage comes
    # from the block run's l0 over the same sideband (peak volts into 100 ohm from sideband_dbm)
    print(post.stdout.rstrip())
    if p is not None:
        sideband_v = math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (float(printed["sideband_dbm"]) / 10))
        print(f"leak0_dbc = {20 * math.log10(abs(p.l0) / sideband_v):.2f}")
        print(f"model_leak_dbc = {float(figs['leak_dbc']):.2f}")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"cpu_blocks_s = {info['cpu_s']:.1f}")
    print(f"cpu_top_s = {cpu_top:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TopError, model_bench.BenchError, model.ModelError, OSError, ValueError, KeyError) as err:
        print(f"top: {err}", file=sys.stderr)
        sys.exit(1)
