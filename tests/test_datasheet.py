"""The datasheet's generator (tools/datasheet.py) on a small run written in tests/cases/datasheet:
the table's known answer (worst corner picked in either order, a negative margin kept, a mismatch
row's range, the source of each row), a figure missing, a garbled values.csv line, a missing marker,
and a plot whose data are not in the run."""
import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


rt = _load("results_table")
ds = _load("datasheet")

PENDING = [("iris_x:spec:later", "not built yet: the model bench"), ("model", "the model command bench")]


def config(folder=CASE / "run"):
    return ds.Config("iris_x", folder, PENDING, "run-1 (2026-12-21)", config=CONFIG)


def copy_run(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(CASE / "run", dst)
    return dst


def test_table_known_answer():
    problems = []
    lines = config().table(["gain", "vcb", "window", "trip_mc", "leak", "later", "wide"], problems)
    assert problems == []
    assert lines[0] == ("| row | figure | limit | tt | slow_cold | fast_hot | worst margin | source | signoff | run |")
    body = lines[2:]
    # min row: worst at slow_cold (8.0), margin 5
    assert body[0] == ("| gain | `gain.cg_db` | >= 3 dB | 9 | 8 | 10 | 5 | schematic | met | run-1 (2026-12-21) |")
    # max row missed at slow_cold: the margin stays negative (1.6 - 1.7), not the best corner's 0.7
    assert body[1] == ("| vcb | `gain.vcb_v` | <= 1.6 V | 1 | 1.7 | 0.9 | -0.1 | schematic | missed | run-1 (2026-12-21) |")
    # a window: the nearer edge (0.46 - 0.45)
    assert body[2].split(" | ")[6] == "0.01"
    # mismatch row at tt alone: the range and count; margin from the sample nearest a limit
    assert body[3] == ("| trip_mc | `gain.trip_mv` | >= -0.33 and <= 0.33 mV | -0.1..0.2 (3 samples) | "
                       "not judged here | not judged here | 0.13 | schematic | met | run-1 (2026-12-21) |")
    # a model figure reads "model", whatever netlist signoff names for a command bench
    assert body[4] == ("| leak | `model.leak_dbc` | <= -40 dBc | -47.25 | -45.5 | -52 | 5.5 | model | met | run-1 (2026-12-21) |")
    # pending with no value: said so, never blank or zero
    assert body[5] == ("| later | `model.oip3_dbm` | >= 4 dBm | not measured (pending) | not measured (pending) | "
                       "not measured (pending) | none | none | missed (pending) | run-1 (2026-12-21) |")
    assert body[6].startswith("| wide (stretch) | `model.irr_db` | >= 30 dB | 35.2 | not judged here |")
    assert "stretch (gates nothing)" in body[6]


def test_worst_corner_in_either_order(tmp_path):
    """The same figures with the corners swapped: the margin follows the worst value, not the column."""
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    text = values.read_text().replace("gain,slow_cold,8.0", "gain,slow_cold,10.0", 1)
    text = text.replace("gain,fast_hot,10.0", "gain,fast_hot,8.0", 1)
    values.write_text(text)
    row = config(run).row("gain", [])
    assert row["margin"] == "5"
    assert row["cells"] == {"tt": "9", "slow_cold": "10", "fast_hot": "8"}


def test_missing_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(l for l in values.read_text().splitlines(True) if not l.startswith("vcb,fast_hot")))
    problems = []
    row = config(run).row("vcb", problems)
    assert problems == ["iris_x: row vcb has no figure at fast_hot"]
    assert row["cells"]["fast_hot"] != ""


def test_missing_sample_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(l for l in values.read_text().splitlines(True) if "sample 3" not in l))
    problems = []
    config(run).row("trip_mc", problems)
    assert problems == ["iris_x: row trip_mc has 2 samples at tt, not 3"]


@pytest.mark.parametrize("line", ["gain,tt,abc,dB,schematic", "gain,tt,9.0,dB", "gain,tt,nan,dB,schematic",
                                  "gain,typical-ish,9.0,dB,schematic", ",tt,9.0,dB,schematic"])
def test_garbled_line_fails(tmp_path, line):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(ds.DatasheetError, match=r"values.csv:18"):
        config(run)


def test_missing_values_file_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="values.csv"):
        config(run)


def test_results_table_reads_the_same(capsys):
    """results_table (the README's table) on the same values: its own format, the same margins."""
    with ds.contextlib.chdir(ROOT):
        rt.main(CONFIG, CASE / "run" / "spec" / "values.csv")
    out = capsys.readouterr().out.splitlines()
    assert "| gain | `gain.cg_db` | >= 3 dB | 9 | 8 | 10 | 5 | schematic |" in out
    assert "| vcb | `gain.vcb_v` | <= 1.6 V | 1 | 1.7 | 0.9 | -0.1 | schematic |" in out


def test_model_runs_known_answer_and_missing_folders():
    up = config()
    problems = []
    runs = ds.model_runs(up, problems)
    assert set(runs) == {"tt"}
    r = runs["tt"]
    assert (r["leak0_dbc"], r["leak_dbc"], r["code_i"], r["code_q"], r["cal_cycles"]) == (-27.78, -47.25, -5, 11, 96)
    # values.csv has model.leak_dbc at slow_cold and fast_hot, whose run folders are not there
    assert len(problems) == 2
    assert any("at slow_cold" in p for p in problems) and any("at fast_hot" in p for p in problems)
    table = ds.leakage_table(runs, up.corners, up.run)
    assert table[2] == "| tt | -27.78 | -47.25 | -5, 11 | 96 | model | run-1 (2026-12-21) |"


def test_model_run_disagreeing_with_values_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("leak_dbc = -47.25", "leak_dbc = -44.25"))
    problems = []
    ds.model_runs(config(run), problems)
    assert any("-44.25" in p and "model's log" in p for p in problems)
    assert any("values.csv has [-47.25]" in p for p in problems)


def test_model_run_without_its_figures_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "model" / "tt" / "model" / "cal" / "model_cal.log").write_text("leak_dbc = -47.25\n")
    problems = []
    ds.model_runs(config(run), problems)
    assert any("no value printed for leak0_dbc" in p for p in problems)


def test_plot_without_ac_data_fails_clearly(tmp_path):
    with pytest.raises(ds.PlotError, match="no AC response of the IF path over frequency"):
        ds.ac_response(tmp_path)


def test_sections_need_their_markers():
    text = {name: f"new {name}" for name in ds.SECTIONS}
    doc = "\n".join(f"<!-- BEGIN generated:{n} -->\nold\n<!-- END generated:{n} -->" for n in ds.SECTIONS)
    out = ds.replace_sections(doc, text)
    assert "old" not in out and "new results" in out and out.count("<!-- BEGIN generated:") == len(ds.SECTIONS)
    with pytest.raises(ds.DatasheetError, match="generated:unmet"):
        ds.replace_sections(doc.replace("<!-- END generated:unmet -->", ""), text)


def test_pending_keys_with_wildcards():
    pending = [("iris_*:spec:cal_*", "reason a"), ("other:spec:gain", "reason b")]
    assert ds.pending_reason(pending, "iris_upmix", "cal_cycles") == "reason a"
    assert ds.pending_reason(pending, "iris_upmix", "gain") is None


def test_at_conditions_read_and_named(tmp_path):
    """A row held at set conditions (signoff's `at`): its values sit under their corner, its limit
    names the conditions; a garbled condition fails."""
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "hot,tt temp=105 vcc=1.71 vdd=1.14,35.3,uV,schematic\n"
                      "hot,slow_cold temp=105 vcc=1.71 vdd=1.14,43.0,uV,schematic\n")
    got = rt.read_values(values)
    assert got == {"hot": {"tt": [(35.3, "schematic")], "slow_cold": [(43.0, "schematic")]}}
    spec = {"max": 50, "unit": "uV", "at": {"temp": 105, "vdd": 1.14, "vcc": 1.71}}
    assert rt.limit_text(spec) == "<= 50 uV at temp 105, vdd 1.14, vcc 1.71"
    assert rt.margin(spec, 43.0) == pytest.approx(7.0)
    for where in ("tt temp=", "tt temp=hot", "tt  temp=105", "tt temp=105 extra"):
        values.write_text(f"row,where,value,unit,netlist\nhot,{where},35.3,uV,schematic\n")
        with pytest.raises(rt.ValuesError, match="unreadable where"):
            rt.read_values(values)
