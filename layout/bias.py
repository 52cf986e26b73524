import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import Block, Row, extent  # noqa: E402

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
    left = 8.0          # row start, right of the risers that leave at the left and bottom edges
    bottom = 0.19
    outputs = list(OUTPUTS.values())
    middles = [f"{net}_MID" for net in outputs]

    # ROW BASELINES
    # The cascode gate tracks continue the mirror's on one 0.62 um pitch, and the switch
    # row's strip tracks are those four lines carried on past the last dummy.
    mirror_y = 5.0
    cascode_y = mirror_y + 4.56
    switch_y = mirror_y + 0.6

    # MIRROR UNITS
    # The dummies have every terminal on VSS, so LVS drops them.
    mirror = Row(block, mirror_y, 0.4, strips=middles, gates=["DIODE", "GATE"], rail=("ptap1", "VSS"), x=left)
    mirror.device("bias_mirror", ["VSS", "VSS"], tie=[0])
    for unit in ORDER:
        if unit == "D":
            mirror.device("bias_mirror", ["VSS", None], "DIODE", tie=[1])
        else:
            mirror.device("bias_mirror", ["VSS", f"{OUTPUTS[unit]}_MID"], "GATE")
    mirror.device("bias_mirror", ["VSS", "VSS"], tie=[0])
    mirror_end = mirror.x - mirror.gap

    # CASCODES
    # each one above its mirror unit
    pitch = extent(UNITS["bias_mirror"]) + 0.6
    gap = pitch - extent(UNITS["bias_cascode"])
    cascode = Row(block, cascode_y, 0.3, strips=["DIODE"] + middles + outputs, gates=["IREF", "CASCODE"],
                  flip=True, rail=("ptap1", "VSS"), x=left)
    cascode.device("bias_cascode", ["VSS", "VSS"], tie=[0], gap=gap)
    for unit in ORDER:
        if unit == "D":
            cascode.device("bias_cascode", ["DIODE", None], "IREF", tie=[1], gap=gap)
        else:
            net = OUTPUTS[unit]
            cascode.device("bias_cascode", [f"{net}_MID", net], "CASCODE", gap=gap)
    cascode.device("bias_cascode", ["VSS", "VSS"], tie=[0], gap=gap)
    cascode.close(begin=0.1)

    # POWER-DOWN SWITCHES
    # beyond the right-hand dummy, on a baseline of their own
    vss_x = mirror_end + 1.0
    mirror.close(begin=0.1, end=vss_x + 0.5)
    switch_strips = ["DIODE", "GATE", "CASCODE", "IREF", "RUN"]
    switch_gates = ["PD", "RUN"]
    nswitch = Row(block, switch_y, 0.3, strips=switch_strips, gates=switch_gates, flip=True,
                  rail=("ptap1", "VSS"), x=vss_x + 1.0)
    nswitch.device("bias_switch_n", ["VSS", "RUN"], "PD")
    nswitch.device("bias_switch_n", ["VSS", "GATE"], "PD")
    nswitch.device("bias_switch_n", ["DIODE", "GATE"], "RUN")
    nswitch.device("bias_switch_n", ["IREF", "CASCODE"], "RUN")
    nswitch.device("bias_switch_n", ["VSS", "CASCODE"], "PD")
    nswitch.close(begin=vss_x - 0.5)
    pswitch = Row(block, switch_y, 0.3, strips=switch_strips, gates=switch_gates, flip=True,
                  rail=("ntap1", "VDD"), x=nswitch.x + 2.0)
    pswitch.device("bias_switch_p", ["VDD", "RUN"], "PD")
    pswitch.device("bias_switch_p", ["IREF", "CASCODE"], "PD")
    right = pswitch.x - pswitch.gap + 1.0
    pswitch.close(end=right + 2.6)

    # RISERS
    # The VSS tap strips reach into the left margin, where the VSS riser lands on them.
    ports = {"VSS": 0.6, "PD": right + 0.7, "IREF": right + 1.4, "VDD": right + 2.1}
    ports.update((net, 4.8 + 0.7 * index) for index, net in enumerate(outputs))
    block.riser("VSS", ports["VSS"], [mirror.rail(), cascode.rail(), (bottom, 2)])
    block.riser("DIODE", 1.3, [mirror.gate("DIODE"), cascode.strip("DIODE")])
    for index, net in enumerate(middles):
        block.riser(net, 2.0 + 0.7 * index, [mirror.strip(net), cascode.strip(net)])
    for net in outputs:
        block.riser(net, ports[net], [cascode.strip(net), (bottom, 2)])
    block.riser("VSS", vss_x, [mirror.rail(), nswitch.rail()])
    block.riser("RUN", right, [nswitch.gate("RUN"), nswitch.strip("RUN")])
    block.riser("PD", ports["PD"], [nswitch.gate("PD"), (bottom, 2)])
    block.riser("IREF", ports["IREF"], [nswitch.strip("IREF"), (bottom, 2)])
    block.riser("VDD", ports["VDD"], [pswitch.rail(), (bottom, 2)])

    # PORTS
    for net, x in ports.items():
        block.port(net, x, bottom, kit.METAL3, labels)

    block.finish()
    return block.cell, block.ports


if __name__ == "__main__":
    kit.write(draw()[0])
