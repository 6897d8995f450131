"""The generated parts of doc/datasheet.md and its plots, from one signoff run.

    python3 tools/datasheet.py [--upmix build/signoff/iris_upmix] [--core build/signoff/iris_core]
                               [--run-name NAME] [--skip PLOT ...]

Reads the run folders that `signoff run` (or `bash .ci/run`) leaves: values.csv and report.json of
both configurations, the model bench's run folders (spec/model/CORNER[_sample_N]/: its printed
figures in command.log, the model's calibration log and linearity record under model/), and the
command log of top and post log of aux. Writes the text between each pair of markers

    <!-- BEGIN generated:NAME -->  ...  <!-- END generated:NAME -->

in doc/datasheet.md (NAME: run, results, leakage, linearity, plots, unmet), and doc/plots/*.png.
Every figure is named with the run that made it and its source (model, schematic, or the core
extracted with the other blocks schematic).

It fails, and writes nothing, when a figure is missing: a row with no value at a corner where it is
judged (unless the row stands on the pending list, which is then said in its place), a mismatch row
with fewer samples than its configuration asks, a model run folder without its printed figures, a
values.csv line that cannot be read, a plot whose data are not in the run. A figure is never written
as a blank or a zero. --skip PLOT leaves a plot out on purpose; the datasheet then says that it was
not made and why.

The run's name is --run-name, or else the commit of the tree that holds the run folder and the date
of its report.json; without --run-name the run's input files (report.json's hashes) must match the
tree, so that a datasheet never names a commit that did not make its figures.
"""
import argparse
import contextlib
import fnmatch
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import results_table as rt  # noqa: E402
from iris import model, raw  # noqa: E402
from iris.model_params import LOAD_OHMS  # noqa: E402

DOC = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
LAYOUT_PNG = ROOT / "doc" / "core_layout.png"
CONFIGS = {"iris_upmix": "signoff/iris_upmix.toml", "iris_core": "signoff/iris_core.toml"}
PENDING = "signoff/pending"
SECTIONS = ("run", "results", "leakage", "linearity", "plots", "unmet")
PLOT_NAMES = ("cg_if", "two_tone", "leakage")
PNG_LIMIT = 100_000               # bytes a plot
FIGSIZE, DPI = (6.4, 4.0), 100    # 640 x 400 pixels
TWO_TONE_CASE = -20               # dBm per tone per channel: the two-tone case that plot (b) shows
TWO_TONE_STEP = 5e-12             # model_lin's fixed step: the FFT's grid (20 ns / 5 ps = 4000 points)
F_IF = 100e6                      # the CG row's IF frequency
# rows of section 7 (linearity, noise, power), in the order printed
LIN_ROWS = ("cg", "oip3", "oip3_aux", "op1db", "irr", "model_cg", "noise", "ripple_spur", "power")
# figures that the benches print beside the judged ones, shown in section 7 when their row has values
MODEL_EXTRA = ("cg_model_db", "cg_tr_db", "im3_slope")
AUX_EXTRA = ("oip3_dbm", "oip3_noaux_dbm", "im3_slope", "im3_slope_noaux", "cg_aux_db", "cg_noaux_db")
COMMAND_SOURCE = {"logic": "RTL in Icarus", "flow": "RTL through the OpenROAD flow"}
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOLDER = re.compile(r"^([a-z][a-z0-9_]*?)(?:_sample_([1-9][0-9]*))?$")


class DatasheetError(Exception):
    """One or more figures are missing or unreadable; the message lists every one."""


# ------------------------------------------------------------------------------------------------
# reading a run
# ------------------------------------------------------------------------------------------------
def corners_of(config):
    """The corner names of a configuration and the files it includes, in their order."""
    data = tomllib.loads((ROOT / config).read_text())
    names = []
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        names += [c for c in corners_of(path) if c not in names]
    names += [c["name"] for c in data.get("corner", []) if c["name"] not in names]
    return names


def read_pending(path):
    """[(key, reason)] of the pending list, verbatim, in its order."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{n}: a pending row with no reason: {line!r}")
        out.append((key, reason.strip()))
    return out


def pending_reason(pending, config_name, row):
    """The pending list's reason for NAME:spec:ROW (with * in NAME and ROW allowed), or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DatasheetError(f"{path}: {err}") from None
    items = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        items[item["name"]] = item
    if "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return report, items


def printed(path, names):
    """{name: float} of 'name = number' lines in a log (the last one of each counts, as in
    signoff's reading); every name must be there."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror or err}") from None
    out, missing = {}, []
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUM})\s*$", text, re.M)
        if not found:
            missing.append(name)
            continue
        value = float(found[-1])
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} = {found[-1]}")
        out[name] = value
    if missing:
        raise DatasheetError(f"{path}: no value printed for {', '.join(missing)}")
    return out


def git(folder, *args):
    done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} in {folder}: {done.stderr.strip()}")
    return done.stdout.strip()


def changed_inputs(folder, report):
    """The run's input files (report.json's sha256 of each) that differ from the tree that holds
    the run folder; files under build/ (made by the run itself) are left out."""
    top = Path(git(folder, "rev-parse", "--show-toplevel"))
    changed = []
    for rel, digest in sorted(report.get("inputs", {}).items()):
        if rel.startswith("build/"):
            continue
        path = top / rel
        try:
            now = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            now = None
        if now != digest:
            changed.append(rel)
    return changed


def run_name(folder, report, given):
    """(name, how): --run-name, or the tree's commit and the date of report.json."""
    stamp = datetime.fromtimestamp((Path(folder) / "report.json").stat().st_mtime, timezone.utc)
    date = stamp.strftime("%Y-%m-%d %H:%M UTC")
    if given:
        return given, f"named on the command line; report.json written {date}"
    changed = changed_inputs(folder, report)
    if changed:
        raise DatasheetError(
            f"{folder}: the run's inputs differ from the tree that holds it ({', '.join(changed[:6])}"
            f"{' and more' if len(changed) > 6 else ''}): the tree's commit did not make these figures; "
            "name the run with --run-name")
    commit = git(folder, "rev-parse", "--short", "HEAD")
    return f"{commit} ({date})", "the commit of the tree that holds the run, whose input files match the run's"


# ------------------------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------------------------
def expected_corners(spec, corners):
    if spec.get("corners"):
        return list(spec["corners"])
    return ["tt"] if spec.get("samples") else list(corners)


def row_source(spec, nets, benches, drawn):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if nets == {"configured"}:
        return COMMAND_SOURCE.get(bench, f"command bench {bench}")
    return rt.source(ROOT, spec, nets, benches, drawn)


def status_text(item, spec):
    if item is None:
        return "stretch (gates nothing)" if spec.get("stretch") else "not judged in this run"
    word = {"pass": "met", "fail": "missed", "error": "no value"}.get(item.get("status"), item.get("status"))
    return word + (" (pending)" if item.get("pending") else "")


class Config:
    """One configuration's rows and one run's figures for them."""

    def __init__(self, name, folder, pending, given_name, config=None):
        self.name, self.folder = name, Path(folder)
        self.config = config or CONFIGS[name]
        with contextlib.chdir(ROOT):      # a configuration's includes are relative to the root
            self.rows, self.benches, self.drawn = rt.rows_of(self.config)
        self.corners = corners_of(self.config)
        try:
            self.got = rt.read_values(self.folder / "spec" / "values.csv")
        except rt.ValuesError as err:
            raise DatasheetError(str(err)) from None
        self.report, self.items = read_report(self.folder)
        self.run, self.run_how = run_name(self.folder, self.report, given_name)
        self.pending = pending

    def row(self, name, problems):
        """{name, figure, limit, cells {corner: text}, margin, source, status} of one row; a figure
        missing where the row is judged goes into problems (unless the row is pending)."""
        spec = self.rows[name]
        values = self.got.get(name, {})
        reason = pending_reason(self.pending, self.name, name)
        cells, margins, nets = {}, [], set()
        for corner in sorted(set(values) - set(self.corners)):
            problems.append(f"{self.name}: row {name} has figures at {corner}, not a corner of {self.config}")
        for corner in self.corners:
            vals = values.get(corner, [])
            want = expected_corners(spec, self.corners)
            if not vals:
                if corner in want:
                    if reason is None:
                        problems.append(f"{self.name}: row {name} has no figure at {corner}")
                    cells[corner] = "not measured (pending)"
                else:
                    cells[corner] = "not judged here"
                continue
            if spec.get("samples") and len(vals) != spec["samples"]:
                problems.append(f"{self.name}: row {name} has {len(vals)} samples at {corner}, "
                                f"not {spec['samples']}")
            numbers = [v for v, _ in vals]
            nets |= {rt.NETLIST.get(n, n) for _, n in vals}
            margins += [rt.margin(spec, v) for v in numbers]
            cells[corner] = rt.cell(numbers)
        return {"name": name + (" (stretch)" if spec.get("stretch") else ""), "figure": spec["figure"],
                "limit": rt.limit_text(spec), "cells": cells,
                "margin": rt.fmt(min(margins)) if margins else "none",
                "source": row_source(spec, nets, self.benches, self.drawn) if nets else "none",
                "status": status_text(self.items.get(name), spec), "pending": reason}

    def table(self, names, problems):
        head = ["row", "figure", "limit", *self.corners, "worst margin", "source", "signoff", "run"]
        lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for name in names:
            r = self.row(name, problems)
            lines.append("| " + " | ".join([r["name"], f"`{r['figure']}`", r["limit"],
                                            *[r["cells"][c] for c in self.corners], r["margin"],
                                            r["source"], r["status"], self.run]) + " |")
        return lines


# ------------------------------------------------------------------------------------------------
# the model bench's run folders
# ------------------------------------------------------------------------------------------------
def where_of(folder_name, corners):
    m = FOLDER.match(folder_name)
    if not m or m.group(1) not in corners:
        return None
    return m.group(1) + (f" sample {m.group(2)}" if m.group(2) else "")


def sort_key(where, corners):
    corner, _, sample = where.partition(" sample ")
    return (corners.index(corner), int(sample) if sample else 0)


def model_runs(up, problems):
    """{where: {leak0_dbc, leak_dbc, code_i, code_q, cal_cycles, folder}} from the model bench's
    run folders, checked against the run's values.csv (rows of model.leak_dbc)."""
    base = up.folder / "spec" / "model"
    # {(corner, is a sample): [values of model.leak_dbc in values.csv]}
    want = {}
    for name, spec in up.rows.items():
        if spec["figure"] != "model.leak_dbc":
            continue
        for corner, vals in up.got.get(name, {}).items():
            want[(corner, bool(spec.get("samples")))] = sorted(v for v, _ in vals)
    runs = {}
    if not base.is_dir():
        if want:
            problems.append(f"{base}: no model run folders, but values.csv has model.leak_dbc values")
        return runs
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        where = where_of(folder.name, up.corners)
        if where is None:
            problems.append(f"{folder}: not a corner or sample folder")
            continue
        try:
            fig = printed(folder / "command.log", ["leak_dbc", "cal_cycles", "code_i", "code_q"])
            log = folder / "model" / "cal" / "model_cal.log"
            try:
                before = printed(folder / "command.log", ["leak0_dbc"])["leak0_dbc"]
            except DatasheetError:
                # the bench's own print has no leak0_dbc: the model's calibration log has it
                before = printed(log, ["leak0_dbc"])["leak0_dbc"]
            cal = printed(log, ["leak_dbc"])["leak_dbc"]
        except DatasheetError as err:
            problems.append(str(err))
            continue
        if abs(cal - fig["leak_dbc"]) > 0.006:
            problems.append(f"{folder}: leak_dbc {fig['leak_dbc']} printed, {cal} in the model's log")
        runs[where] = dict(fig, leak0_dbc=before, folder=folder)
    # every model.leak_dbc value of values.csv has its folder, with the same figure
    for (corner, samples), vals in sorted(want.items()):
        have = sorted(r["leak_dbc"] for w, r in runs.items()
                      if w.partition(" sample ")[0] == corner and (" sample " in w) == samples)
        if len(have) != len(vals) or any(abs(x - y) > 0.006 for x, y in zip(have, vals)):
            problems.append(f"model.leak_dbc at {corner}{' (samples)' if samples else ''}: values.csv has "
                            f"{vals}, the model run folders under {base} printed {have}")
    return runs


def leakage_table(runs, corners, run):
    lines = ["| corner or sample | before trim (dBc) | after trim (dBc) | codes I, Q | cycles | source | run |",
             "|---|---|---|---|---|---|---|"]
    for where in sorted(runs, key=lambda w: sort_key(w, corners)):
        r = runs[where]
        lines.append(f"| {where} | {r['leak0_dbc']:.2f} | {r['leak_dbc']:.2f} | {int(r['code_i'])}, "
                     f"{int(r['code_q'])} | {int(r['cal_cycles'])} | model | {run} |")
    return lines


# ------------------------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------------------------
class PlotError(Exception):
    pass


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    return plt, fig, ax


def _save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"{path.name} is {size} bytes (limit {PNG_LIMIT})")


def _vec(data, *names):
    """The first of names that data holds (ngspice writes v(node) or node, i(src) or src#branch)."""
    for name in names:
        if name in data:
            return np.asarray(data[name])
    return None


def ac_response(folder):
    """(f, H) of the IF path's AC response over frequency from the model bench's gain run at one
    corner: a raw file gain*.raw with an AC plot of more than one frequency, holding either a
    vector gd or the collector and pad vectors i(vmp), i(vmn), v(if_ip), v(if_in)."""
    for path in sorted(Path(folder).glob("gain*.raw")):
        try:
            plots = raw.read(path)
        except (OSError, raw.RawError) as err:
            raise PlotError(f"{path}: {err}") from None
        for plot in plots:
            data = plot["data"]
            f = data.get("frequency")
            if f is None or len(f) < 2:
                continue
            f = np.abs(np.asarray(f))
            gd = _vec(data, "gd", "v(gd)")
            if gd is not None:
                return f, gd
            parts = [_vec(data, f"i({v})", f"{v}#branch") for v in ("vmp", "vmn")] + \
                [_vec(data, n, f"v({n})") for n in ("if_ip", "if_in")]
            if all(x is not None for x in parts):
                return f, (parts[0] - parts[1]) / (parts[2] - parts[3])
            raise PlotError(f"{path}: an AC sweep without gd or i(vmp), i(vmn), v(if_ip), v(if_in)")
    raise PlotError(f"{folder}: the model run holds no AC response of the IF path over frequency "
                    "(no gain*.raw with an AC sweep of more than one point; the gain block run "
                    "takes its AC at 100 MHz alone), so CG against IF frequency cannot be drawn "
                    "from this run")


def plot_cg_if(up, runs, out, run):
    folder = up.folder / "spec" / "model" / "tt"
    f, h = ac_response(folder)
    if not f.min() <= F_IF <= f.max():
        raise PlotError(f"{folder}: the AC sweep ({f.min():g}..{f.max():g} Hz) does not hold {F_IF:g} Hz")
    order = np.argsort(f)
    f, mag = f[order], np.abs(h[order])
    if not np.all(mag > 0):
        raise PlotError(f"{folder}: the AC response is zero at some frequency")
    ref = np.interp(math.log10(F_IF), np.log10(f), mag)
    cg_tr = printed(folder / "command.log", ["cg_tr_db"])["cg_tr_db"]
    cg = cg_tr + 20 * np.log10(mag / ref)
    plt, fig, ax = _figure()
    ax.semilogx(f, cg, color="C0")
    ax.plot([F_IF], [cg_tr], "o", color="C3", label=f"transistors at 100 MHz: {cg_tr:.2f} dB")
    ax.axhline(3, color="k", ls="--", lw=0.8, label="limit 3 dB")
    ax.set_xlabel("IF frequency (Hz)")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title(f"CG against IF frequency, tt (run {run})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    _save(plt, fig, out)
    return (f"Conversion gain against IF frequency at tt: the IF path's AC response (the model "
            f"bench's gain block run, schematic blocks with the core extracted), normalised to the "
            f"transistors' conversion gain at 100 MHz ({cg_tr:.2f} dB, the model bench's short "
            f"transistor run); run {run}.")


def plot_two_tone(up, runs, out, run):
    if "tt" not in runs:
        raise PlotError("no model run at tt")
    path = runs["tt"]["folder"] / "model" / "lin" / "model_lin.raw"
    try:
        plot = raw.last(path)
    except (OSError, raw.RawError) as err:
        raise PlotError(f"{path}: {err}") from None
    data = plot["data"]
    name = "t" + model._name(TWO_TONE_CASE)
    try:
        re_v, im_v = model._case(data, name)
    except model.ModelError as err:
        raise PlotError(f"{path}: {err}") from None
    t = np.asarray(data["time"])
    t0, t1 = model.WINDOW
    if len(t) < 100 or t[0] > t0 + 1e-15 or t[-1] < t1 * (1 - 1e-9):
        raise PlotError(f"{path}: the record does not span the window {t0:g}..{t1:g} s")
    # the record is piecewise linear with 5 ps steps after its first points (ngspice's start-up
    # steps): read on a uniform 5 ps grid, as the model runner reads it (linear between points)
    n = int(round((t1 - t0) / TWO_TONE_STEP))
    grid = t0 + np.arange(n) * TWO_TONE_STEP
    env = np.interp(grid, t, np.asarray(re_v)) + 1j * np.interp(grid, t, np.asarray(im_v))
    c = np.fft.fftshift(np.fft.fft(env) / n)
    f = np.fft.fftshift(np.fft.fftfreq(n, TWO_TONE_STEP))
    dbm = np.array([model.spectrum.dbm(abs(x), LOAD_OHMS) if abs(x) > 0 else -300.0 for x in c])
    # the FFT's tones against the model runner's own reading of the same record
    for tone in (model.F1, model.F2):
        k = int(np.argmin(np.abs(f - tone)))
        own = model.spectrum.dbm(model._component(t, (re_v, im_v), tone), LOAD_OHMS)
        if abs(dbm[k] - own) > 0.05:
            raise PlotError(f"{path}: the FFT reads {dbm[k]:.2f} dBm at {tone:g} Hz, the model runner {own:.2f}")
    span = np.abs(f) <= 700e6
    floor = -160.0
    plt, fig, ax = _figure()
    ax.vlines(f[span] / 1e6, floor, np.maximum(dbm[span], floor), color="C0", lw=1)
    marks = {model.F1: "tone", model.F2: "tone", 2 * model.F1 - model.F2: "IM3", 2 * model.F2 - model.F1: "IM3"}
    for fm, label in marks.items():
        k = int(np.argmin(np.abs(f - fm)))
        ax.plot(f[k] / 1e6, dbm[k], "o", color="C3" if label == "IM3" else "C2", ms=4)
        # labels of the lower tone and product to the left, the upper ones to the right
        left = fm in (model.F1, 2 * model.F1 - model.F2)
        ax.annotate(f"{label} {dbm[k]:.1f}", (f[k] / 1e6, dbm[k]), textcoords="offset points",
                    xytext=(-4 if left else 4, 4), ha="right" if left else "left", fontsize=7)
    ax.set_ylim(floor, max(dbm[span].max() + 10, floor + 20))
    ax.set_xlabel("offset from the LO (MHz); wanted sideband above, image below")
    ax.set_ylabel("power into 100 ohm (dBm)")
    ax.set_title(f"Model two-tone spectrum, {TWO_TONE_CASE} dBm per tone, tt (run {run})", fontsize=9)
    ax.grid(True, lw=0.3)
    _save(plt, fig, out)
    return (f"The model's two-tone output spectrum at tt: tones at 200 and 250 MHz, {TWO_TONE_CASE} "
            f"dBm per tone per channel in quadrature, the envelope's FFT over the 20 ns record "
            f"(50 MHz bins) around the LO: IM3 at 150 and 300 MHz, the image side below the LO, "
            f"and in the LO bin the untrimmed leakage (codes at zero in this record); model, run {run}.")


def plot_leakage(up, runs, out, run):
    if not runs:
        raise PlotError("no model run folders: no leakage before and after trim")
    wheres = sorted(runs, key=lambda w: sort_key(w, up.corners))
    x = np.arange(len(wheres))
    plt, fig, ax = _figure()
    ax.plot(x, [runs[w]["leak0_dbc"] for w in wheres], "s", color="C1", label="before trim (codes 0)")
    ax.plot(x, [runs[w]["leak_dbc"] for w in wheres], "o", color="C0", label="after trim")
    ax.axhline(-40, color="k", ls="--", lw=0.8, label="limit -40 dBc")
    ax.set_xticks(x, [w.replace(" sample ", " s") for w in wheres], rotation=45, ha="right", fontsize=7)
    ax.set_ylabel("LO leakage (dBc)")
    ax.set_title(f"LO leakage before and after trim, model (run {run})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    _save(plt, fig, out)
    return (f"LO leakage in dBc of the wanted sideband at -20 dBm IF per channel, before trim (codes "
            f"at zero) and after the start-up calibration, at each "
            f"corner and each mismatch sample; model with parameters from block runs at the same "
            f"corner and sample, run {run}.")


PLOTTERS = {"cg_if": plot_cg_if, "two_tone": plot_two_tone, "leakage": plot_leakage}
PLOT_TITLES = {"cg_if": "(a) Conversion gain against IF frequency",
               "two_tone": "(b) The model's two-tone output spectrum",
               "leakage": "(c) LO leakage before and after trim"}


# ------------------------------------------------------------------------------------------------
# the generated sections
# ------------------------------------------------------------------------------------------------
def build(upmix, core, given_name=None, skip=(), plots_dir=None):
    """{section: text} and {plot name: (temporary png, caption)}; raises DatasheetError listing
    every missing figure."""
    problems = []
    pending = read_pending(ROOT / PENDING)
    up = Config("iris_upmix", upmix, pending, given_name)
    co = Config("iris_core", core, pending, given_name)
    command = "python3 tools/datasheet.py" + (f" --upmix {upmix}" if Path(upmix) != ROOT / "build/signoff/iris_upmix" else "") \
        + (f" --core {core}" if Path(core) != ROOT / "build/signoff/iris_core" else "") \
        + (f' --run-name "{given_name}"' if given_name else "")
    text = {}
    stamp = f"Generated by `{command}`; do not edit by hand."
    text["run"] = "\n".join([
        stamp, "",
        "The figures below come from these runs:", "",
        "| configuration | run | how the run is named | signoff verdict of the run |",
        "|---|---|---|---|",
        f"| iris_upmix | {up.run} | {up.run_how} | {up.report['verdict']} |",
        f"| iris_core | {co.run} | {co.run_how} | {co.report['verdict']} |",
    ])

    res = [stamp, "",
           f"Configuration iris_upmix (the whole IP, kind models), run {up.run}: every row of the "
           "locked limits and the project's own rows.", ""]
    res += up.table(list(up.rows), problems)
    res += ["", f"Configuration iris_core (the drawn core alone, kind analog), run {co.run}:", ""]
    res += co.table(list(co.rows), problems)
    text["results"] = "\n".join(res)

    runs = model_runs(up, problems)
    leak = [stamp, ""]
    if runs:
        leak += [f"The model's start-up calibration at each corner and mismatch sample, run {up.run}:", ""]
        leak += leakage_table(runs, up.corners, up.run)
    else:
        keys = [n for n, s in up.rows.items() if s["figure"] == "model.leak_dbc"]
        leak += [f"Not measured in run {up.run}: the model bench has no run folders "
                 f"(rows {', '.join(keys)} stand on the pending list)."]
    leak += ["", f"The whole circuit on transistors (`top`, no mismatch), run {up.run}:", ""]
    leak += transistor_leakage(up, problems)
    text["leakage"] = "\n".join(leak)

    lin = [stamp, "", f"Rows of linearity, noise and power, run {up.run} (core_cg's `cg` also in section 5):", ""]
    lin += up.table([n for n in LIN_ROWS if n in up.rows], problems)
    lin += ["", "Figures that the benches print beside the judged ones:", ""]
    lin += extra_figures(up, runs, problems)
    text["linearity"] = "\n".join(lin)

    made, plot_text = {}, [stamp, ""]
    work = Path(tempfile.mkdtemp(prefix="datasheet_plots_"))
    for name in PLOT_NAMES:
        plot_text.append(f"### {PLOT_TITLES[name]}")
        plot_text.append("")
        if name in skip:
            plot_text.append(f"Not made from run {up.run} (left out with --skip {name}).")
            plot_text.append("")
            continue
        try:
            caption = PLOTTERS[name](up, runs, work / f"{name}.png", up.run)
        except (PlotError, DatasheetError) as err:
            problems.append(f"plot {name}: {err}")
            continue
        made[name] = (work / f"{name}.png", caption)
        plot_text += [f"![{PLOT_TITLES[name]}](plots/{name}.png)", "", caption, ""]
    if not LAYOUT_PNG.is_file():
        problems.append(f"{LAYOUT_PNG} is missing (make layout)")
    plot_text += ["### (d) The drawn I and Q core", "", "![The drawn I and Q core](core_layout.png)", "",
                  "The core's layout (`make layout`). The rows marked extracted simulate the netlist "
                  "extracted from it."]
    text["plots"] = "\n".join(plot_text)

    text["unmet"] = "\n".join(unmet(up, co, pending, stamp))
    if problems:
        shutil.rmtree(work, ignore_errors=True)
        raise DatasheetError("\n".join(dict.fromkeys(problems)))   # each once, in order
    return text, made, work


def transistor_leakage(up, problems):
    """Code-zero leakage (top's leak0_dbc: the model bench's leak block run, over the whole circuit's
    sideband) and leak_transistors, per corner, from top's command log."""
    spec = up.rows.get("leak_transistors")
    lines = ["| corner | codes at zero (dBc, leak block run) | the model's codes loaded (dBc, whole circuit) | source | run |",
             "|---|---|---|---|---|"]
    for corner in up.corners:
        post = up.folder / "spec" / "top" / corner / "command.log"
        try:
            zero = f"{printed(post, ['leak0_dbc'])['leak0_dbc']:.2f}"
        except DatasheetError as err:
            problems.append(str(err))
            zero = "missing"
        vals = up.got.get("leak_transistors", {}).get(corner)
        if vals:
            loaded = rt.fmt(vals[0][0])
        elif spec is not None and pending_reason(up.pending, up.name, "leak_transistors"):
            loaded = "not measured (pending)"
        else:
            problems.append(f"iris_upmix: row leak_transistors has no figure at {corner}")
            loaded = "missing"
        lines.append(f"| {corner} | {zero} | {loaded} | core extracted, other blocks schematic | {up.run} |")
    return lines


def extra_figures(up, runs, problems):
    lines = ["| figure | " + " | ".join(up.corners) + " | source | run |", "|" + "---|" * (len(up.corners) + 3)]
    corner_runs = {w: r for w, r in runs.items() if " sample " not in w}
    if corner_runs:
        for name in MODEL_EXTRA:
            cells = []
            for corner in up.corners:
                if corner not in corner_runs:
                    problems.append(f"no model run folder at {corner}")
                    cells.append("missing")
                    continue
                try:
                    cells.append(rt.fmt(printed(corner_runs[corner]["folder"] / "command.log", [name])[name]))
                except DatasheetError as err:
                    problems.append(str(err))
                    cells.append("missing")
            source = "core extracted, other blocks schematic" if name == "cg_tr_db" else "model"
            lines.append(f"| `model.{name}` | " + " | ".join(cells) + f" | {source} | {up.run} |")
    if up.got.get("oip3_aux"):
        post = up.folder / "spec" / "aux" / "tt" / "post.log"
        try:
            got = printed(post, AUX_EXTRA)
        except DatasheetError as err:
            problems.append(str(err))
            got = {}
        for name in AUX_EXTRA:
            cells = [rt.fmt(got[name]) if corner == "tt" and name in got else
                     ("missing" if corner == "tt" else "not run") for corner in up.corners]
            lines.append(f"| `aux.{name}` | " + " | ".join(cells) +
                         f" | core extracted, other blocks schematic | {up.run} |")
    if len(lines) == 2:
        lines.append("| none in this run | " + " | ".join("" for _ in up.corners) + " | | |")
    return lines


def unmet(up, co, pending, stamp):
    lines = [stamp, "",
             "Every row and part on the pending list of the tree, with its key as signoff reads it:", ""]
    for key, reason in pending:
        lines.append(f"- `{key}`: {reason}")
    failed = []
    for cfg in (up, co):
        for name, item in cfg.items.items():
            if item.get("status") in ("fail", "error") and not item.get("pending"):
                failed.append(f"- `{cfg.name}:spec:{name}` ({cfg.run}): {item.get('text', '')}")
    lines += ["", "Rows that failed in the run and are not on the pending list:", ""]
    lines += failed or ["- none"]
    return lines


def replace_sections(doc_text, text):
    """doc_text with each generated section replaced; every marker pair must be there once."""
    for name in SECTIONS:
        begin, end = f"<!-- BEGIN generated:{name} -->", f"<!-- END generated:{name} -->"
        if doc_text.count(begin) != 1 or doc_text.count(end) != 1 or doc_text.index(begin) > doc_text.index(end):
            raise DatasheetError(f"the datasheet needs one {begin} ... {end} pair")
        a = doc_text.index(begin) + len(begin)
        b = doc_text.index(end)
        doc_text = doc_text[:a] + "\n" + text[name].rstrip() + "\n" + doc_text[b:]
    return doc_text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--upmix", default=str(ROOT / "build/signoff/iris_upmix"))
    ap.add_argument("--core", default=str(ROOT / "build/signoff/iris_core"))
    ap.add_argument("--run-name", default=None)
    ap.add_argument("--skip", action="append", default=[], choices=PLOT_NAMES)
    ap.add_argument("--doc", default=str(DOC))
    ap.add_argument("--plots", default=str(PLOTS))
    args = ap.parse_args(argv)
    try:
        text, made, work = build(Path(args.upmix), Path(args.core), args.run_name, set(args.skip))
        doc = Path(args.doc)
        new = replace_sections(doc.read_text(), text)
    except (DatasheetError, rt.ValuesError) as err:
        print(f"datasheet: nothing written:\n{err}", file=sys.stderr)
        return 1
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    for name, (png, _) in made.items():
        shutil.move(str(png), plots / f"{name}.png")
    shutil.rmtree(work, ignore_errors=True)
    doc.write_text(new)
    print(f"datasheet: {doc} ({', '.join(SECTIONS)}) and {len(made)} plots in {plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
