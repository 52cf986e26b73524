"""gm/ID sizing of the nonslew_buffer input pair and main devices."""

import numpy as np

from gmid import sweep

PAIR_CURRENT = 50e-9  # per side, quiescent
PAIR_VSG_MAX = 0.33  # ss, 0 C, well on the common source
TAIL_UNIT_CURRENT = 10e-9
STAGE2_CURRENT = 1.5e-6
PULLUP_UNITS = 30


def density_at(table, vgs):
    return float(np.interp(vgs, table[:, 0], table[:, 1]))


def vgs_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 0]))


def gm_id_at(table, density):
    return float(np.interp(np.log(density), np.log(table[:, 1]), table[:, 2]))


def main():
    # INPUT PAIR
    pair_slow = sweep("pmos", 1e-6, "slow", vds=0.3)
    density = density_at(pair_slow, PAIR_VSG_MAX)
    width = PAIR_CURRENT / density * 1e-6
    print(f"pair L 1 um: {density * 1e9:.2f} nA/um at VSG {PAIR_VSG_MAX} V (ss, 0 C), "
          f"{width * 1e6:.1f} um per side for {PAIR_CURRENT * 1e9:.0f} nA")
    chosen = 8.0
    for corner in ("slow", "typical", "fast"):
        table = pair_slow if corner == "slow" else sweep("pmos", 1e-6, corner, vds=0.3)
        per_um = PAIR_CURRENT / chosen
        print(f"  {corner}: W {chosen} um, VSG {vgs_at(table, per_um):.3f} V, "
              f"gm/ID {gm_id_at(table, per_um):.1f} /V")

    # TAIL UNITS
    tail = sweep("pmos", 4e-6, "slow", vds=0.2)
    for current in (TAIL_UNIT_CURRENT, 10 * TAIL_UNIT_CURRENT):
        print(f"tail unit 2 x 4 um at {current * 1e9:.0f} nA (ss, 0 C): "
              f"VSG {vgs_at(tail, current / 2):.3f} V")

    # MIRROR LOAD AND SECOND STAGE
    # the kit's NMOS output resistance is set by drain-induced threshold shift, so its
    # intrinsic gain stays near 30 to 45 whatever the length, and L is chosen for that
    for length, width, current, name in ((8e-6, 1.0, PAIR_CURRENT, "mirror"),
                                         (2e-6, 5.0, STAGE2_CURRENT, "second stage")):
        table = sweep("nmos", length, "typical", vds=0.2)
        per_um = current / width
        print(f"{name} {width:g} x {length * 1e6:g} um at {current * 1e9:.0f} nA: "
              f"VGS {vgs_at(table, per_um):.3f} V, gm/ID {gm_id_at(table, per_um):.1f} /V")

    # PULL-UP
    pullup = sweep("pmos", 2e-6, "slow", vds=0.5)
    per_unit = STAGE2_CURRENT / PULLUP_UNITS
    print(f"pull-up unit 2 x 2 um at {per_unit * 1e9:.0f} nA (ss, 0 C): "
          f"VSG {vgs_at(pullup, per_unit / 2):.3f} V")


if __name__ == "__main__":
    main()
