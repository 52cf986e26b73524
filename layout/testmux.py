import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import Block, Row, strip_x  # noqa: E402

# DEVICES
# name: (pcell, total width, length, fingers), sizes in um
UNITS = {
    "mux_inverter_n": ("nmos", 0.15, 0.13, 1),
    "mux_inverter_p": ("pmos", 0.3, 0.13, 1),
    "mux_stack": ("nmos", 0.45, 0.13, 3),
    "mux_out_p": ("pmos", 2, 0.5, 1),
    "mux_monitor_p": ("pmos", 1, 0.5, 1),
}


def stack(row, drain, source, gate):
    """Three series NMOS as one three-finger device. The inner strips stay unconnected, and get
    Metal1 towards the tracks only to meet the area rule."""
    x = row.x
    row.device("mux_stack", [drain, None, None, source], gate)
    _, width, length, fingers = UNITS["mux_stack"]
    for index in (1, 2):
        u = x + strip_x(length, index, width / fingers)
        row.block.rect(kit.METAL1, u - 0.08, row.at(0.14), u + 0.08, row.at(-0.4))


def draw(labels=True):
    block = Block("nonslew_testmux", UNITS, prefix="mux")

    # FLOORPLAN
    # The NMOS row sits below the PMOS row with both strip sides and tap strips in the middle, so
    # OUT, ATB and IMON cross only the taps, and the gate tracks lie on the outer edges.
    left = 3.4              # row start, right of the risers that leave at the left and bottom edges
    nmos_y = 2.2
    pmos_y = nmos_y + 6.78
    bottom = 0.19

    # NMOS ROW
    strips = ["OUT ATB IMON", "SOUTB SMONB"]
    nmos = Row(block, nmos_y, 0.3, strips=strips, gates=["SOUT SMON"], flip=True, rail=("ptap1", "VSS"), x=left)
    nmos.device("mux_inverter_n", ["VSS", "SOUTB"], "SOUT")
    stack(nmos, "OUT", "ATB", "SOUT")
    stack(nmos, "ATB", "IMON", "SMON")
    nmos.device("mux_inverter_n", ["SMONB", "VSS"], "SMON")
    nmos.close(begin=1.0)

    # PMOS ROW
    # The two gates' PMOS face each other across one ATB column above the NMOS stacks' ATB ends.
    pmos = Row(block, pmos_y, 2, strips=strips, gates=["SOUT SMON", "SOUTB SMONB"], rail=("ntap1", "VDD"),
               x=left)
    pmos.device("mux_inverter_p", ["VDD", "SOUTB"], "SOUT", gap=1.49)
    pmos.device("mux_out_p", ["OUT", "ATB"], "SOUTB")
    pmos.device("mux_monitor_p", ["ATB", "IMON"], "SMONB", gap=1.43)
    pmos.device("mux_inverter_p", ["SMONB", "VDD"], "SMON")
    pmos.close(begin=1.7)

    # BUS
    for net, x in (("OUT", left + 2.0), ("ATB", left + 3.78), ("IMON", left + 5.5)):
        block.riser(net, x, [nmos.strip(net), pmos.strip(net)])
        block.port(net, x, (nmos_y + pmos_y) / 2, kit.METAL3, labels)

    # GATE DRIVES AND SUPPLIES
    right = left + 8.3
    block.riser("SOUT", 0.6, [nmos.gate("SOUT"), pmos.gate("SOUT"), (bottom, 2)])
    block.riser("VSS", 1.3, [nmos.rail(), (bottom, 2)])
    block.riser("VDD", 2.0, [pmos.rail(), (bottom, 2)])
    block.riser("SOUTB", 2.7, [nmos.strip("SOUTB"), pmos.strip("SOUTB"), pmos.gate("SOUTB")])
    block.riser("SMONB", right, [nmos.strip("SMONB"), pmos.strip("SMONB"), pmos.gate("SMONB")])
    block.riser("SMON", right + 0.7, [nmos.gate("SMON"), pmos.gate("SMON"), (bottom, 2)])
    for net, x in (("SOUT", 0.6), ("VSS", 1.3), ("VDD", 2.0), ("SMON", right + 0.7)):
        block.port(net, x, bottom, kit.METAL3, labels)

    block.finish()
    return block.cell, block.ports


if __name__ == "__main__":
    kit.write(draw()[0])
