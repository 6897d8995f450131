# ==================================================================================================
# iris/devices.py -- MOS terminal voltages of a block over a window
# ==================================================================================================
"""The kit's sg13_lv devices (`xNAME d g s b sg13_lv_nmos|pmos ...`) read from a block's
schematic (the extracted view has the same devices on the same nets after LVS), their nets mapped
through the bench's instance line, and their largest |Vds|, |Vgs|, |Vgd| found in a raw file."""
import re
from pathlib import Path

import numpy as np

from .spectrum import SpectrumError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = {"0", "gnd"}   # nets at 0 V with no vector in the raw file


def _logical_lines(text):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise SpectrumError("a continuation line before any line")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(path, name):
    """(ports, [(device, model, d, g, s, b)]) of subcircuit `name` in a SPICE file."""
    lines = _logical_lines(Path(path).read_text())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            model = next((w for w in words[1:] if w.lower() in MOS_MODELS), None)
            if model is not None:
                nets = words[1:words.index(model)]
                if len(nets) != 4:
                    raise SpectrumError(f"{path}: {words[0]} has {len(nets)} nets, a MOS needs 4")
                devices.append((words[0], model.lower(), *nets))
    if ports is None:
        raise SpectrumError(f"{path}: no subcircuit {name}")
    if not devices:
        raise SpectrumError(f"{path}: subcircuit {name} holds no MOS device")
    return ports, devices


def instance(deck, inst, cell):
    """The nets of instance `inst` of `cell` in a deck, in port order."""
    for line in _logical_lines(Path(deck).read_text()):
        words = line.split()
        if words[0].lower() == inst.lower():
            plain = [w for w in words[1:] if "=" not in w]
            if not plain or plain[-1].lower() != cell.lower():
                raise SpectrumError(f"{deck}: {inst} is not an instance of {cell}")
            return plain[:-1]
    raise SpectrumError(f"{deck}: no instance {inst}")


def mapped(ports, devices, nets, inst):
    """Devices with their nets as the bench names them: ports to the instance's nets, inner nets
    as inst.net (ngspice's name for a subcircuit's inner node)."""
    if len(ports) != len(nets):
        raise SpectrumError(f"{inst}: {len(nets)} nets for {len(ports)} ports")
    table = {p.lower(): n.lower() for p, n in zip(ports, nets)}
    out = []
    for name, model, *terms in devices:
        out.append((f"{inst}.{name}", model, *[table.get(t.lower(), f"{inst}.{t}".lower()) for t in terms]))
    return out


def _node(data, net):
    """A net's voltage vector, None for ground; raises if the raw file lacks it."""
    if net.lower() in GROUND:
        return None
    for key in (f"v({net})", net):
        if key in data:
            return np.asarray(data[key], dtype=float)
    raise SpectrumError(f"no vector for net {net}")


def worst_voltages(data, devices, t0, t1):
    """{'vds': (volts, device), 'vgs': ..., 'vgd': ...}: the largest magnitude of each over
    [t0, t1] and the device where it occurs."""
    t = np.asarray(data["time"], dtype=float)
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 2:
        raise SpectrumError(f"the record does not cover {t0:g}..{t1:g} s")
    worst = {"vds": (-1.0, ""), "vgs": (-1.0, ""), "vgd": (-1.0, "")}
    for name, _model, d, g, s, _b in devices:
        v = {}
        for key, net in (("d", d), ("g", g), ("s", s)):
            node = _node(data, net)
            v[key] = np.zeros(keep.sum()) if node is None else node[keep]
        for fig, (a, b) in (("vds", ("d", "s")), ("vgs", ("g", "s")), ("vgd", ("g", "d"))):
            peak = float(np.max(np.abs(v[a] - v[b])))
            if peak > worst[fig][0]:
                worst[fig] = (peak, name)
    return worst
