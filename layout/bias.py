import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import Block, Row, TurnedRow, extent  # noqa: E402

# DEVICES
# name: (pcell, total width, length, fingers), sizes in um
UNITS = {
    "bias_mirror": ("nmos", 0.4, 10, 1),
    "bias_cascode": ("nmos", 0.3, 0.5, 1),
    "bias_switch_n": ("nmos", 0.3, 0.13, 1),
    "bias_switch_p": ("pmos", 0.3, 0.13, 1),
}

# MIRROR ORDER
# D is a diode unit and every other letter a unit of one output. Each group's centroid falls
# exactly on the middle place, no two units of an output sit side by side, and no output
# leaves more than eight places between two of its units.
ORDER = "WDTSDKSDTWDKDKSDWTDWSDKTDKTDWSDTDWKDSKDSTDW"
OUTPUTS = {"T": "IBT", "S": "IB2", "W": "IBW", "K": "IBPK"}


def draw(labels=True):
    block = Block("nonslew_bias", UNITS, prefix="bias")
    outputs = list(OUTPUTS.values())
    middles = [f"{net}_MID" for net in outputs]
    shared = ["VSS", "DIODE"] + middles

    # FLOORPLAN
    # The units are turned so that their 10 um channels run across the row. The switches sit past
    # the right-hand dummy, beside the mirror units, and every port leaves at the top edge.
    left = 2.0          # first unit's centre, right of the VSS riser
    pitch = 1.2
    mirror_y = 1.8
    switch_y = mirror_y + 3.9
    vss_x = left + (len(ORDER) + 1) * pitch + 2.7     # past the DIODE, CASCODE and IREF risers
    nswitch = Row(block, switch_y, 0.3, strips=["DIODE", "GATE", "CASCODE", "IREF", "RUN"], gates=["PD", "RUN"],
                  flip=True, rail=("ptap1", "VSS"), x=vss_x + 1.0)

    # MIRROR UNITS
    # The gate track is the switches' GATE strip track carried across the row. The dummies have every
    # terminal on VSS, so LVS drops them.
    gate_y = nswitch.strip("GATE")[0] - mirror_y
    mirror = TurnedRow(block, mirror_y, extent(UNITS["bias_mirror"]), above=shared, gates={"GATE": gate_y},
                       rail=("ptap1", "VSS"), x=left, pitch=pitch)
    mirror.device("bias_mirror", ["VSS", "VSS"], tie=[0])
    for unit in ORDER:
        if unit == "D":
            mirror.device("bias_mirror", ["VSS", "DIODE"], tie=[1])
        else:
            mirror.device("bias_mirror", ["VSS", f"{OUTPUTS[unit]}_MID"], "GATE")
    mirror.device("bias_mirror", ["VSS", "VSS"], tie=[0])
    mirror.close(begin=0.1, end=vss_x + 0.5)

    # CASCODES
    # Each one sits above its mirror unit, half a pitch to the right, so that the mirror drains and
    # the cascode sources reach the tracks between the rows in columns of their own.
    height = extent(UNITS["bias_cascode"])
    cascode = TurnedRow(block, mirror.beyond(), height, below=shared[::-1], above=["IREF"] + outputs,
                        gates={"CASCODE": height / 2}, x=left + pitch / 2, pitch=pitch)
    cascode.device("bias_cascode", ["VSS", None], tie=[0, 1])
    for unit in ORDER:
        if unit == "D":
            cascode.device("bias_cascode", ["DIODE", "IREF"], tie=[1])
        else:
            net = OUTPUTS[unit]
            cascode.device("bias_cascode", [f"{net}_MID", net], "CASCODE")
    cascode.device("bias_cascode", ["VSS", None], tie=[0, 1])

    # POWER-DOWN SWITCHES
    # The PMOS have a row of their own above the NMOS.
    nswitch.device("bias_switch_n", ["VSS", "RUN"], "PD")
    nswitch.device("bias_switch_n", ["VSS", "GATE"], "PD")
    nswitch.device("bias_switch_n", ["DIODE", "GATE"], "RUN")
    nswitch.device("bias_switch_n", ["IREF", "CASCODE"], "RUN")
    nswitch.device("bias_switch_n", ["VSS", "CASCODE"], "PD")
    nswitch.close(begin=vss_x - 0.5)
    right = nswitch.x - nswitch.gap + 1.0
    pswitch_y = nswitch.rail()[0] + 4.93      # NWell 0.6 um above the NMOS tap strip
    pswitch = Row(block, pswitch_y, 0.3, strips=["RUN", "IREF", "CASCODE"], gates=["PD"], rail=("ntap1", "VDD"),
                  x=vss_x + 1.0)
    pswitch.device("bias_switch_p", ["VDD", "RUN"], "PD")
    pswitch.device("bias_switch_p", ["IREF", "CASCODE"], "PD")
    pswitch.close(end=right + 1.9)

    # RISERS
    # The outputs leave from the middle of the row, towards the buffer.
    top = cascode.beyond()
    middle = left + len(ORDER) / 2 * pitch
    ports = {"VSS": 0.6, "IREF": vss_x - 0.7, "PD": right + 0.7, "VDD": right + 1.4}
    ports.update((net, middle + 0.7 * (index - 1.5)) for index, net in enumerate(outputs))
    block.riser("VSS", ports["VSS"], [mirror.rail(), mirror.strip("VSS"), (top, 2)])
    block.riser("VSS", vss_x, [mirror.rail(), nswitch.rail()])
    # The PMOS switches' tracks lie between those of the rows, so the CASCODE and IREF risers, to which
    # they run, must stay 0.7 um clear of the last cascode.
    block.riser("DIODE", vss_x - 2.5, [mirror.strip("DIODE"), nswitch.strip("DIODE")])
    block.riser("CASCODE", vss_x - 1.4, [cascode.gate("CASCODE"), pswitch.strip("CASCODE"),
                                         nswitch.strip("CASCODE")])
    block.riser("IREF", ports["IREF"], [cascode.strip("IREF"), pswitch.strip("IREF"), nswitch.strip("IREF"),
                                        (top, 2)])
    for net in outputs:
        block.riser(net, ports[net], [cascode.strip(net), (top, 2)])
    block.riser("RUN", right, [nswitch.gate("RUN"), nswitch.strip("RUN"), pswitch.strip("RUN")])
    block.riser("PD", ports["PD"], [nswitch.gate("PD"), pswitch.gate("PD"), (top, 2)])
    block.riser("VDD", ports["VDD"], [pswitch.rail(), (top, 2)])

    # PORTS
    for net, x in ports.items():
        block.port(net, x, top, kit.METAL3, labels)

    block.finish()
    return block.cell, block.ports


if __name__ == "__main__":
    kit.write(draw()[0])
