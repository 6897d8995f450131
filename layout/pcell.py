# ==================================================================================================
# layout/pcell.py -- One kit PCell written to its own GDS
# ==================================================================================================
"""Run under KLayout's Python ($PYTHON_EXE), one PCell a process, by layout/core.py:

    $PYTHON_EXE layout/pcell.py OUT.gds CELL NAME=VALUE ...

e.g. `nmos w=56u l=0.13u ng=28`. Values are passed as the PCell's own strings.
"""
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT)
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)


def main():
    out, name = sys.argv[1], sys.argv[2]
    params = dict(arg.split("=", 1) for arg in sys.argv[3:])
    layout = pya.Layout()
    layout.dbu = 0.001
    lib = pya.Library.library_by_name("SG13_dev")
    decl = lib.layout().pcell_declaration(name)
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        sys.exit(f"pcell.py: {name} has no parameter {sorted(unknown)}")
    pcell = layout.create_cell(name, "SG13_dev", params)
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    main()
