"""Time each bench once at tt, outside CI, and count what CI's runs of it cost (design review T1).

Each bench runs through `signoff sim CONFIG BENCH --corner tt -j 1` (one process at a time within
it); its CPU is the summed user and system time of the whole process tree (wait4), as a command
bench's is counted. The CI count is the number of runs that `signoff run` makes of the bench (its
rows' corners and samples, as in build/signoff/NAME/spec/BENCH/); CI's CPU for the bench is taken as
that count times the tt run's, which the corners' spread makes an estimate (the README gives CI's
own measured total). Benches whose rows are all mismatch rows time two samples (signoff sim takes
--samples 0 or 2 or more), half of which is one sample's; the model bench is timed at tt (with its
corners-only CG run) and at tt with two samples, half the difference being one sample's. A run that
exits with an error counts in no estimate. Figures and verdicts are signoff's own.

    python3 tools/bench_times.py [--parallel N] [--out runs/bench_times.md] [--only BENCH,...]
"""
import argparse
import datetime
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# (label, config, bench, extra arguments, runs in CI)
RUNS = [
    ("iris_core: core_cg", "signoff/iris_core.toml", "core_cg", [], 3),
    ("core_cg", "signoff/iris_upmix.toml", "core_cg", [], 3),
    ("aux", "signoff/iris_upmix.toml", "aux", [], 1),
    ("noise", "signoff/iris_upmix.toml", "noise", [], 3),
    ("startup", "signoff/iris_upmix.toml", "startup", [], 3),
    ("startup_logic", "signoff/iris_upmix.toml", "startup_logic", [], 3),
    ("startup_slow", "signoff/iris_upmix.toml", "startup_slow", [], 3),
    ("bias_ok_slow", "signoff/iris_upmix.toml", "bias_ok_slow", [], 3),
    ("startup_core", "signoff/iris_upmix.toml", "startup_core", [], 3),
    ("lo_buf", "signoff/iris_upmix.toml", "lo_buf", [], 3),
    ("detstep", "signoff/iris_upmix.toml", "detstep", [], 3),
    ("mute", "signoff/iris_upmix.toml", "mute", [], 3),
    ("dac", "signoff/iris_upmix.toml", "dac", [], 3),
    ("cmp_offset (two samples)", "signoff/iris_upmix.toml", "cmp_offset", ["--samples", "2"], 5),
    ("core_offset (two samples)", "signoff/iris_upmix.toml", "core_offset", ["--samples", "2"], 5),
    ("model (tt, with cg.sp)", "signoff/iris_upmix.toml", "model", ["--samples", "0"], 3),
    ("model (tt and two samples)", "signoff/iris_upmix.toml", "model", ["--samples", "2"], None),
    ("top", "signoff/iris_upmix.toml", "top", [], 3),
    ("logic", "signoff/iris_upmix.toml", "logic", [], 1),
    ("flow", "signoff/iris_upmix.toml", "flow", [], 1),
]


def run(label, config, bench, extra):
    # one folder per line of RUNS (signoff empties its --out folder first)
    out = f"build/bench_times/{RUNS.index(next(r for r in RUNS if r[0] == label)):02d}.{bench}"
    cmd = ["signoff", "sim", config, bench, "--corner", "tt", "-j", "1", "--out", out] + extra
    start = time.time()
    with tempfile.TemporaryFile("w+") as out_f, tempfile.TemporaryFile("w+") as err_f:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=out_f, stderr=err_f, text=True)
        _, status, usage = os.wait4(proc.pid, 0)
        rc = os.waitstatus_to_exitcode(status)
        out_f.seek(0)
        lines = [l for l in out_f.read().splitlines() if l.strip().startswith("row ")]
    return " ".join(cmd), rc, usage.ru_utime + usage.ru_stime, time.time() - start, lines


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--parallel", type=int, default=1, help="runs at once")
    ap.add_argument("--out", default="runs/bench_times.md")
    ap.add_argument("--only", default="", help="labels' benches, with commas")
    args = ap.parse_args()
    only = {b for b in args.only.split(",") if b}
    todo = [r for r in RUNS if not only or r[2] in only]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "(no commit)"
    with ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        futures = [(r, pool.submit(run, *r[:4])) for r in todo]
    results = [(r, f.result()) for r, f in futures]
    cpu_of = {r[0]: res[2] for r, res in results}
    rc_of = {r[0]: res[1] for r, res in results}
    doc = ["# Each bench's CPU time at tt", "",
           f"Written by tools/bench_times.py on {datetime.date.today().isoformat()} at commit {commit} "
           f"(`make bench-times`, {args.parallel} runs at once). Each line is one `signoff sim` at tt",
           "with one process at a time inside it; CPU is the summed user and system time of its whole process",
           "tree. 'In CI' is the number of runs `signoff run` makes of the bench and that count times the tt",
           "run's CPU: an estimate, since the corners' runs differ; the README gives CI's own measured total.", "",
           "A line of two samples counts as half the CI runs of one.", "",
           "| bench | exit | CPU-s at tt | wall s | runs in CI | CPU-min in CI (estimate) |",
           "|---|---|---|---|---|---|"]
    total = 0.0
    failures = 0
    for (label, _config, _bench, _extra, count), (cmd, rc, cpu, wall, lines) in results:
        if rc != 0:
            doc.append(f"| {label} | {rc} | (failed) | {wall:.0f} | {count or ''} | |")
        elif label == "model (tt and two samples)" and rc_of.get("model (tt, with cg.sp)") == 0:
            sample = (cpu - cpu_of["model (tt, with cg.sp)"]) / 2
            doc.append(f"| model, one sample (half the two runs' difference) | {rc} | {sample:.0f} | | 10 | "
                       f"{10 * sample / 60:.1f} |")
            total += 10 * sample
        elif count is None:
            doc.append(f"| {label} | {rc} | {cpu:.0f} | {wall:.0f} | | |")
        else:
            doc.append(f"| {label} | {rc} | {cpu:.0f} | {wall:.0f} | {count} | {count * cpu / 60:.1f} |")
            total += count * cpu
        failures += rc != 0
    doc += ["", f"Sum of the estimates: {total / 60:.0f} CPU-minutes (before unit tests, the layout, extraction, "
            "LVS, DRC and the faults).", "", "## Commands and rows", ""]
    for (label, *_), (cmd, rc, cpu, wall, lines) in results:
        doc += [f"### {label}", "", f"    {cmd}", "", f"exit {rc}", ""] + [f"    {l}" for l in lines] + [""]
    (ROOT / args.out).write_text("\n".join(doc) + "\n")
    print(f"wrote {args.out}; {failures} runs exited non-zero; estimate {total / 60:.0f} CPU-minutes")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
