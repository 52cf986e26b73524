"""gm/ID sizing of the nonslew_buffer input pair and main devices."""

import numpy as np

from gmid import sweep

TAIL_CURRENT = 250e-9
PAIR_CURRENT = TAIL_CURRENT / 2  # per side, quiescent
PAIR_WIDTH = 20.0  # um per side, five 4 um units
TAIL_UNIT_CURRENT = TAIL_CURRENT / 10
STAGE2_CURRENT = 1.5e-6
STAGE2_UNITS = 12
NMOS_DENSITY = 50e-9  # A/um, mirror and second-stage units alike
NMOS_LENGTH = 2e-6
PULLUP_UNITS = 30
COMPENSATION = 1.5e-12
NULLING_SQUARES = 120
RPPD_SHEET = 260.0


def vgs_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 0]))


def gm_id_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 2]))


def main():
    # INPUT PAIR
    # wells on VDD, so the source-bulk voltage is VDD minus the tail node
    per_um = PAIR_CURRENT / PAIR_WIDTH
    for corner, vdd, levels in (("slow", 1.08, (0.1, 0.5)), ("typical", 1.2, (0.1, 0.5)),
                                ("fast", 1.32, (0.1, 0.5))):
        for level in levels:
            vsg = 0.3
            for _ in range(4):
                table = sweep("pmos", 1e-6, corner, vds=0.2, vsb=max(vdd - level - vsg, 0.0))
                vsg = vgs_at(table, per_um)
            print(f"pair {corner} at {level} V in: VSG {vsg:.3f} V, tail node {level + vsg:.3f} V, "
                  f"tail keeps {vdd - level - vsg:.3f} V, gm/ID {gm_id_at(table, per_um):.1f} /V")

    # MIRROR LOAD AND SECOND STAGE
    mirror_width = PAIR_CURRENT / NMOS_DENSITY
    stage2_width = STAGE2_CURRENT / NMOS_DENSITY / STAGE2_UNITS
    print(f"mirror {mirror_width:g} um, second stage {STAGE2_UNITS} x {stage2_width:g} um, "
          f"L {NMOS_LENGTH * 1e6:g} um")
    for corner in ("slow", "typical", "fast"):
        table = sweep("nmos", NMOS_LENGTH, corner, vds=0.2)
        gm2 = STAGE2_CURRENT * gm_id_at(table, NMOS_DENSITY)
        print(f"  {corner}: VGS {vgs_at(table, NMOS_DENSITY):.3f} V, "
              f"gm/ID {gm_id_at(table, NMOS_DENSITY):.1f} /V, gm2 {gm2 * 1e6:.1f} uS")

    # COMPENSATION
    table = sweep("nmos", NMOS_LENGTH, "typical", vds=0.3)
    gm2 = STAGE2_CURRENT * gm_id_at(table, NMOS_DENSITY)
    pair = sweep("pmos", 1e-6, "typical", vds=0.3, vsb=0.5)
    gm1 = PAIR_CURRENT * gm_id_at(pair, PAIR_CURRENT / PAIR_WIDTH)
    nulling = NULLING_SQUARES * RPPD_SHEET
    print(f"gm1 {gm1 * 1e6:.2f} uS, unity gain {gm1 / (2 * np.pi * COMPENSATION) / 1e3:.0f} kHz, "
          f"Rz {nulling / 1e3:.1f} kOhm = {nulling * gm2:.2f}/gm2")

    # TAIL AND PULL-UP UNITS
    tail = sweep("pmos", 4e-6, "slow", vds=0.2)
    print(f"tail unit 2 x 4 um at {TAIL_UNIT_CURRENT * 1e9:.0f} nA (ss, 0 C): "
          f"VSG {vgs_at(tail, TAIL_UNIT_CURRENT / 2):.3f} V")
    pullup = sweep("pmos", 2e-6, "slow", vds=0.5)
    per_unit = STAGE2_CURRENT / PULLUP_UNITS
    print(f"pull-up unit 2 x 2 um at {per_unit * 1e9:.0f} nA (ss, 0 C): "
          f"VSG {vgs_at(pullup, per_unit / 2):.3f} V")


if __name__ == "__main__":
    main()
