"""Writes kit devices from the SG13_dev PCells, one GDS each, for the gdstk script.

Run with $PYTHON_EXE, which has the klayout module:
$PYTHON_EXE layout/pcells.py OUTDIR < table.json
The table maps a device name to [pcell, {parameter: value}], with values as the
kit's strings ("2u"). Each GDS holds one flat cell of that name.
"""

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module to a fixed name in the
# temporary folder and deletes it after loading, so two runs at once (a fault's
# copy beside another) delete each other's file; this run gets a folder of its own.
PRIVATE = tempfile.mkdtemp(prefix="pcells-")
tempfile.tempdir = PRIVATE

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    table = json.load(sys.stdin)

    # the PCells are created one at a time, each in a layout of its own
    for name, (pcell, params) in table.items():
        layout = db.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            sys.exit(f"pcells: the kit has no PCell {pcell}")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
        if top.bbox().empty():
            sys.exit(f"pcells: {name} came out empty")
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    try:
        main()
    finally:
        shutil.rmtree(PRIVATE, ignore_errors=True)
