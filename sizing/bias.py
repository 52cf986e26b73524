"""gm/ID record of the nonslew_bias mirror units, swept with ngspice."""

import numpy as np

from gmid import sweep

REFERENCE = 100e-9
SHUNT = 100e6  # the bench reference's resistance across IREF
INPUT_UNITS = 11
OUTPUT_UNITS = 5
UNIT_WIDTH = 0.4e-6
UNIT_LENGTH = 10e-6
CASCODE_WIDTH = 0.3e-6
CASCODE_LENGTH = 0.5e-6


def vgs_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 0]))


def gm_id_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 2]))


def main():
    for corner in ("slow", "typical", "fast"):
        bottom = sweep("nmos", UNIT_LENGTH, corner, vds=0.2)
        cascode = sweep("nmos", CASCODE_LENGTH, corner, vds=0.2, vsb=0.2)

        # the pin voltage and the shunt current depend on each other
        current = REFERENCE
        for _ in range(6):
            unit = current / INPUT_UNITS
            vgs_bottom = vgs_at(bottom, unit / (UNIT_WIDTH * 1e6))
            vgs_cascode = vgs_at(cascode, unit / (CASCODE_WIDTH * 1e6))
            pin = vgs_bottom + vgs_cascode
            current = REFERENCE + pin / SHUNT
        copy = current * OUTPUT_UNITS / INPUT_UNITS
        gm_id = gm_id_at(bottom, unit / (UNIT_WIDTH * 1e6))

        print(f"{corner}: unit {unit * 1e9:.1f} nA, bottom VGS {vgs_bottom:.3f} V "
              f"(gm/ID {gm_id:.1f} /V), cascode VGS {vgs_cascode:.3f} V, "
              f"IREF pin {pin:.3f} V, input {current * 1e9:.1f} nA, copy {copy * 1e9:.1f} nA")


if __name__ == "__main__":
    main()
