"""iris.raw against files that ngspice itself writes, and against cut or garbled copies."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from iris import raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests cannot run")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"


def _check_rc(plot):
    t, v = plot["data"]["time"], plot["data"]["v(out)"]
    assert plot["plotname"].lower().startswith("transient")
    # tau = 1 ns: at 1 ns the output is 1 - 1/e; at 3 ns, 1 - e^-3. A factor of 2 in tau would miss both.
    assert np.interp(1e-9, t, v) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(3e-9, t, v) == pytest.approx(1 - np.exp(-3), abs=0.01)


def test_binary(rc_files):
    plot = raw.last(rc_files[0])
    assert plot["names"] == ["time", "v(out)", "v(in)"]
    _check_rc(plot)
    assert plot["data"]["v(in)"][-1] == pytest.approx(1.0)


def test_ascii(rc_files):
    _check_rc(raw.last(rc_files[1]))


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_binary_fails(rc_files, tmp_path, keep):
    blob = rc_files[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: int(len(blob) * keep)])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_truncated_ascii_fails(rc_files, tmp_path):
    text = rc_files[1].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[: len(text) // 2])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header_fails(rc_files, tmp_path):
    blob = rc_files[0].read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob)
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_garbled_value_fails(rc_files, tmp_path):
    lines = rc_files[1].read_text().split("\n")
    k = next(i for i, line in enumerate(lines) if line.startswith("Values:")) + 4
    lines[k] = "\tnot-a-number"
    bad = tmp_path / "bad.raw"
    bad.write_text("\n".join(lines))
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")


def test_vector_by_node_or_name(rc_files):
    """raw.vector finds v(out) by the node's name, a plain vector by its own, in any case; a name the
    file lacks raises instead of giving some other vector."""
    data = raw.last(rc_files[0])["data"]
    assert raw.vector(data, "out", rc_files[0]) is data["v(out)"]
    assert raw.vector(data, "OUT", rc_files[0]) is data["v(out)"]
    assert raw.vector(data, "time", rc_files[0]) is data["time"]
    with pytest.raises(raw.RawError, match="no vector outx"):
        raw.vector(data, "outx", rc_files[0])
