"""Run each block's shortest bench once at the crossings of the specification's ranges (outside CI).

The crossings (the specification's closing rule for corners): slow MOS hot and fast MOS cold at the
low supplies, both rails at opposite ends at the typical process, and MOS against passives and HBT.
The first four are locked corners moved by `signoff sim --at`; the last two are corners of
runs/crossings.toml. Every figure and verdict is signoff's own output, copied into
runs/crossings.md (this script writes that file; it judges nothing itself).

    python3 tools/crossings.py [--benches lo_buf,dac] [--crossings NAME,...] [-j CORES] [--parallel N] [--out FILE]
"""
import argparse
import datetime
import os
import tempfile
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "runs/crossings.toml"

CROSSINGS = {
    "ss_hot_low": ("slow_cold", ["temp=105"], "ss, wcs passives and HBT, 105 C, vcc 1.71 V, vdd 1.14 V"),
    "ff_cold_low": ("fast_hot", ["temp=-40", "vdd=1.14", "vcc=1.71"], "ff, bcs passives and HBT, -40 C, vcc 1.71 V, vdd 1.14 V"),
    "tt_vcc_hi_vdd_lo": ("tt", ["vcc=1.89", "vdd=1.14"], "tt, 27 C, vcc 1.89 V, vdd 1.14 V"),
    "tt_vcc_lo_vdd_hi": ("tt", ["vcc=1.71", "vdd=1.26"], "tt, 27 C, vcc 1.71 V, vdd 1.26 V"),
    "ss_mos_bcs": ("ss_mos_bcs", [], "ss MOS, bcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V"),
    "ff_mos_wcs": ("ff_mos_wcs", [], "ff MOS, wcs passives and HBT, 27 C, vcc 1.8 V, vdd 1.2 V"),
}

# each block's shortest bench
BENCHES = {
    "lo_buf": "lo_buf (LO swing at the quad bases, mute)",
    "dac": "trim_dac (IF-referred LSB, range, output current against voltage)",
    "core_cg": "core, if_net, lo_buf, trim_dac (conversion gain, e*, Vcb, MOS voltages)",
    "mute": "muted leakage with a full-range offset (every block on the LO path)",
    "noise": "detector and comparator (.noise)",
    "startup": "bias (start-up in every rail order)",
    "startup_core": "the whole circuit from 0 V supplies (the core's gate bias and e* through the calibration's search)",
    "model": "the model bench's block runs and model (detector axes against the DAC vectors: rot_deg; calibration)",
}
# signoff sim runs a row's fixed-seed samples too; the crossings take the nominal circuit only
NO_SAMPLES = {"model"}


def run(crossing, bench, cores):
    corner, at, _ = CROSSINGS[crossing]
    out = f"build/crossings/{crossing}.{bench}"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", str(cores)]
    if bench in NO_SAMPLES:
        cmd += ["--samples", "0"]
    for item in at:
        cmd += ["--at", item]
    start = time.time()
    # this run's own CPU (its process tree, from wait4), whatever else runs beside it
    with tempfile.TemporaryFile("w+") as out_f, tempfile.TemporaryFile("w+") as err_f:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=out_f, stderr=err_f, text=True)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        out_f.seek(0), err_f.seek(0)
        stdout, stderr = out_f.read(), err_f.read()
    cpu = usage.ru_utime + usage.ru_stime
    lines = [l for l in stdout.splitlines() if l.strip()]
    return " ".join(cmd), proc.returncode, lines, cpu, time.time() - start, stderr.strip().splitlines()[-5:]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--crossings", default=",".join(CROSSINGS))
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--parallel", type=int, default=1, help="runs at once (each one process)")
    ap.add_argument("--out", default="runs/crossings.md")
    args = ap.parse_args()
    benches = [b for b in args.benches.split(",") if b]
    crossings = [c for c in args.crossings.split(",") if c]
    for name in benches:
        if name not in BENCHES:
            sys.exit(f"unknown bench {name}")
    for name in crossings:
        if name not in CROSSINGS:
            sys.exit(f"unknown crossing {name}")
    doc = ["# Crossings of the specification's ranges", "",
           f"Written by tools/crossings.py on {datetime.date.today().isoformat()} (`make crossings`). Wherever a bench holds",
           "the core, it is the drawn core's extracted netlist (build/extracted/core_merged.spice, through",
           "signoff/iris_upmix.toml); every other block is its schematic. Each block's shortest bench ran once at each",
           "crossing below; the figure lines and verdicts are signoff's own output. A failed run is kept as it ran.", ""]
    failures = 0
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        results = {(c, b): pool.submit(run, c, b, args.j) for c in crossings for b in benches}
    for crossing in crossings:
        doc += [f"## {crossing}: {CROSSINGS[crossing][2]}", ""]
        for bench in benches:
            cmd, rc, lines, cpu, wall, err = results[(crossing, bench)].result()
            doc += [f"### {bench}: {BENCHES[bench]}", "", f"    {cmd}", "",
                    f"exit {rc}, {cpu:.0f} CPU-seconds, {wall:.0f} s wall", ""]
            doc += [f"    {l}" for l in lines if not l.startswith("Not a sign-off")]
            if rc != 0 or not lines:
                failures += 1
                doc += ["", "Exit not 0 (a missed row, or a run that failed); the end of its error output:", ""]
                doc += [f"    {l}" for l in err] or ["    (none)"]
            doc.append("")
            print(f"{crossing} {bench}: exit {rc}, {cpu:.0f} CPU-s", flush=True)
    (ROOT / args.out).write_text("\n".join(doc) + "\n")
    print(f"wrote {args.out}; {failures} runs exited non-zero (missed rows or failures)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
