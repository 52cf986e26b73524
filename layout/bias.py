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
    "bias_filter": ("nmosHV", 0.3, 10, 1),
    "bias_feed": ("pmosHV", 0.3, 10, 1),
    "bias_wake": ("nmos", 0.3, 10, 1),
    "bias_wake_tie": ("nmos", 1, 0.13, 1),
}
FILTER_CAP = (52, 20)
WAKE_CAP = (12, 12)
REFERENCE_CAP = (75.5, 17.5)
PASSIVES = {
    "bias_reference_cap": ("cmim", {"w": f"{REFERENCE_CAP[0]}u", "l": f"{REFERENCE_CAP[1]}u"}),
    "bias_filter_cap": ("cmim", {"w": f"{FILTER_CAP[0]}u", "l": f"{FILTER_CAP[1]}u"}),
    "bias_wake_cap": ("cmim", {"w": f"{WAKE_CAP[0]}u", "l": f"{WAKE_CAP[1]}u"}),
}

# MIRROR ORDER
# D is a diode unit and every other letter a unit of one output. Each group's centroid falls
# exactly on the middle place, no two units of an output sit side by side, and no output
# leaves more than eight places between two of its units.
ORDER = "WDTSDKSDTWDKDKSDWTDWSDKTDKTDWSDTDWKDSKDSTDW"
OUTPUTS = {"T": "IBT", "S": "IB2", "W": "IBW", "K": "IBPK"}

# CAPACITOR STRAPS
# A top plate leaves on TopMetal1 to a Metal5 island beside its bottom plate, as in the core.
ISLAND = 1.6        # island width
ISLAND_GAP = 0.7    # bottom plate to island
STACK = 0.3         # island's far edge to its via stack
TOPVIA = 0.42
TOPVIA_MIM = 1.69   # MIM edge to the TopVia1 cut
TOPVIA_TOPMETAL = 0.42
TOPMETAL = 1.64     # TopMetal1 minimum width


def strap(block, mim_edge, y, stack_x, towards):
    """TopMetal1 from a MIM's top plate to a TopVia1 on the Metal5 island that holds a via stack at
    stack_x. towards is +1 when the island lies to the right of the MIM edge, -1 to the left."""
    near = mim_edge + towards * TOPVIA_MIM
    far = near + towards * TOPVIA
    block.rect(kit.TOPVIA1, near, y - TOPVIA / 2, far, y + TOPVIA / 2)
    block.rect(kit.TOPMETAL1, mim_edge - towards * 1.0, y - TOPMETAL / 2, far + towards * TOPVIA_TOPMETAL,
               y + TOPMETAL / 2)
    island = mim_edge + towards * (0.6 + ISLAND_GAP)
    block.rect(kit.METAL5, island, y - 0.7, island + towards * ISLAND, y + 0.7)
    if abs(stack_x - (island + towards * (ISLAND - STACK))) > 1e-6:
        raise ValueError(f"the via stack at x {stack_x} misses its island")


def draw(labels=True):
    block = Block("nonslew_bias", UNITS, PASSIVES, prefix="bias")
    outputs = list(OUTPUTS.values())
    middles = [f"{net}_MID" for net in outputs]
    # The middle nodes follow the cascode line, which follows the reference pin and with it VDD, so their
    # tracks lie between CASCODE and the cascode row. Facing VSS or DIODE instead, IBT_MID drew up to 70%
    # more current per volt of VDD at 1 MHz on the extracted block.
    shared = ["DIODE", "VSS", "CASCODE"] + middles

    # FLOORPLAN
    # The units are turned so that their 10 um channels run across the row. The row goes on past the
    # right-hand dummy with the wake discharge, the thick-oxide filter and its thick-oxide feed, and the
    # switches sit past those. Every port leaves at the top edge. The capacitors lie over the rows.
    left = 2.0          # first unit's centre, right of the VSS riser
    pitch = 1.2
    mirror_y = 1.8
    switch_y = mirror_y + 3.9
    places = len(ORDER) + 2
    place_x = [left + index * pitch for index in range(places + 10)]
    wake_x = place_x[places + 1]
    filter_x = place_x[places + 3:places + 7]
    feed_x = place_x[places + 8:places + 10]
    well = (feed_x[0] - 0.15 - 0.62, feed_x[1] + 0.15 + 0.62)    # the feed's NWell
    vss_x = well[1] + 1.5
    nswitch = Row(block, switch_y, 0.3, strips=["DIODE", "GATE", "CASCODE", "IREF", "RUN"],
                  gates=["PD", "RUN", "WAKE"], flip=True, rail=("ptap1", "VSS"), x=vss_x + 1.0)

    # TURNED ROW
    # The gate track of the mirror is the switches' GATE strip track carried across the row. Above the row
    # the filter's nets take the track heights of the mirror's inner nets, which end before the filter.
    # The dummies have every terminal on VSS, so LVS drops them.
    gate_y = nswitch.strip("GATE")[0] - mirror_y
    smooth_y = 7.8      # filter gates, above the GATE track
    feed_gate_y = 9.04  # the feed's gates on VSS, clear of the switch rows' tracks on the way to the VSS riser
    above = ["DIODE", "VSS FILTER2", "CASCODE", "IBT_MID GATE", "IB2_MID WAKE", "IBW_MID", "IBPK_MID"]
    row = TurnedRow(block, mirror_y, extent(UNITS["bias_mirror"]), above=above,
                    gates={"GATE": gate_y, "SMOOTH": smooth_y, "VSS": feed_gate_y}, rail=("ptap1", "VSS"),
                    x=left, pitch=pitch)
    row.device("bias_mirror", ["VSS", "VSS"], tie=[0])
    for unit in ORDER:
        if unit == "D":
            row.device("bias_mirror", ["VSS", "DIODE"], tie=[1])
        else:
            row.device("bias_mirror", ["VSS", f"{OUTPUTS[unit]}_MID"], "GATE")
    row.device("bias_mirror", ["VSS", "VSS"], tie=[0])

    # WAKE DISCHARGE
    # Its gate sits on the GATE track, which equals the diode while the filter is bypassed.
    row.x = wake_x
    row.device("bias_wake", ["VSS", "WAKE"], "GATE")
    tap_end = well[0] - 0.65
    row.close(begin=0.1, end=tap_end)
    block.wire(kit.METAL1, [(tap_end - 0.5, row.rail_y), (vss_x, row.rail_y)], 0.3)     # VSS under the well

    # FILTER
    # The chain runs DIODE, FILTER1, FILTER2, FILTER3, GATE. Its lower joints are Metal1 bars between the
    # active ends and the tap strip, and its upper joint is a track.
    height = extent(UNITS["bias_filter"])
    bottom_y, top_y = mirror_y + 0.15, mirror_y + height - 0.15
    bar_y = mirror_y - 0.3
    row.x = filter_x[0]
    for top in ["DIODE", "FILTER2", "FILTER2", "GATE"]:
        row.device("bias_filter", [None, top], "SMOOTH")
    for first, second in ((0, 1), (2, 3)):
        block.wire(kit.METAL1, [(filter_x[first], bottom_y), (filter_x[first], bar_y), (filter_x[second], bar_y),
                                (filter_x[second], bottom_y)])

    # FEED
    # The lower ends are joined by a Metal1 bar like the filter's. VDD enters at the upper end of the first,
    # from the well tap above it, and SMOOTH leaves at the upper end of the second on its riser. The tap
    # keeps 0.27 um from the devices' ThickGateOx.
    row.x = feed_x[0]
    for _ in range(2):
        row.device("bias_feed", [None, None], "VSS")
    block.wire(kit.METAL1, [(feed_x[0], bottom_y), (feed_x[0], bar_y), (feed_x[1], bar_y), (feed_x[1], bottom_y)])
    tap_y = mirror_y + height + 0.62 + 0.27
    block.wire(kit.METAL1, [(feed_x[0], top_y), (feed_x[0], tap_y + 0.5)])
    smooth_pad_y = top_y + 0.2
    block.place(block.tap("ntap1", 1.0), feed_x[0] - 0.5, tap_y)
    block.rect(kit.NWELL, well[0], mirror_y - 0.62, well[1], tap_y + 1.24)
    block.rect(kit.PSD, feed_x[0] - 0.45, mirror_y - 0.3, feed_x[1] + 0.75, mirror_y + height + 0.3)

    # CASCODES
    # Each one sits above its mirror unit, half a pitch to the right, so that the mirror drains and
    # the cascode sources reach the tracks between the rows in columns of their own.
    height = extent(UNITS["bias_cascode"])
    cascode = TurnedRow(block, row.beyond(), height, below=shared[::-1], above=["IREF"] + outputs,
                        gates={"CASCODE": height / 2}, x=left + pitch / 2, pitch=pitch)
    cascode.device("bias_cascode", ["VSS", None], tie=[0, 1])
    for unit in ORDER:
        if unit == "D":
            cascode.device("bias_cascode", ["DIODE", "IREF"], tie=[1])
        else:
            net = OUTPUTS[unit]
            cascode.device("bias_cascode", [f"{net}_MID", net], "CASCODE")
    cascode.device("bias_cascode", ["VSS", None], tie=[0, 1])

    # SWITCHES
    # The PMOS have a row of their own above the NMOS.
    nswitch.device("bias_switch_n", ["VSS", "RUN"], "PD")
    nswitch.device("bias_switch_n", ["DIODE", "GATE"], "PD")
    nswitch.device("bias_switch_n", ["DIODE", "GATE"], "WAKE")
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

    # CAPACITORS
    # The filter capacitor covers the mirror with GATE on its bottom plate, so that the top plate on VSS
    # screens the gate line from anything routed over the block. Its bottom plate drops onto the GATE
    # track past the right-hand dummy. The wake capacitor covers the feed and the switches with its bottom
    # plate on RUN, which meets it on the RUN riser.
    filter_origin = (1.5, 1.0)
    block.place("bias_filter_cap", *filter_origin)
    filter_edge = filter_origin[0] + FILTER_CAP[0]
    gate_track_y = row.gate("GATE")[0]
    gate_stack_x = filter_edge + 1.1
    block.rect(kit.METAL5, filter_edge, gate_track_y - 0.4, gate_stack_x + 0.3, gate_track_y + 0.4)
    block.via(gate_stack_x, gate_track_y, 2, 5)
    block.track("GATE", gate_stack_x, gate_track_y)
    vss_y = row.strip("VSS")[0]
    vss_stack_x = filter_edge + 0.6 + ISLAND_GAP + ISLAND - STACK
    strap(block, filter_edge, vss_y, vss_stack_x, 1)
    block.via(vss_stack_x, vss_y, 2, 5)
    block.track("VSS", vss_stack_x, vss_y)

    # The reference capacitor lies below the block, with IREF on its bottom plate, which meets the IREF
    # riser on a Metal5 tongue above the plate, clear of the filter capacitor's plate. Its VSS top plate
    # leaves on the left to the VSS riser.
    reference_origin = (3.2, filter_origin[1] - 0.6 - 0.7 - 0.6 - REFERENCE_CAP[1])
    block.place("bias_reference_cap", *reference_origin)
    reference_top = reference_origin[1] + REFERENCE_CAP[1] + 0.6
    reference_strap_y = reference_origin[1] + REFERENCE_CAP[1] / 2
    strap(block, reference_origin[0], reference_strap_y, 0.6, -1)
    block.via(0.6, reference_strap_y, 3, 5)
    iref_tongue_y = reference_top + 0.3

    wake_origin = (well[0] + 2.3, 2.0)
    block.place("bias_wake_cap", *wake_origin)
    wake_riser_x = wake_origin[0] - 0.6 - ISLAND_GAP - ISLAND + STACK
    wake_strap_y = 12.0
    strap(block, wake_origin[0], wake_strap_y, wake_riser_x, -1)
    block.via(wake_riser_x, wake_strap_y, 3, 5)
    block.via(right, wake_strap_y, 3, 5)

    # RISERS
    # The outputs leave from the middle of the row, towards the buffer.
    top = cascode.beyond()
    middle = left + len(ORDER) / 2 * pitch
    ports = {"VSS": 0.6, "IREF": vss_x - 0.7, "PD": right + 0.7, "VDD": right + 1.4}
    ports.update((net, middle + 0.7 * (index - 1.5)) for index, net in enumerate(outputs))
    block.riser("VSS", ports["VSS"], [(reference_strap_y, 3), row.rail(), row.strip("VSS"), (top, 2)])
    block.riser("VSS", vss_x, [row.rail(), nswitch.rail(), row.gate("VSS")])
    block.riser("DIODE", place_x[places + 2], [row.strip("DIODE"), nswitch.strip("DIODE")])
    block.riser("GATE", filter_x[2] + pitch / 2, [row.strip("GATE"), row.gate("GATE")])
    block.riser("WAKE", wake_riser_x, [row.strip("WAKE"), (wake_strap_y, 3), nswitch.gate("WAKE")])
    block.riser("SMOOTH", feed_x[1], [(smooth_pad_y, 1), row.gate("SMOOTH")])
    vdd_link_y = cascode.strip("IB2")[0]
    block.riser("VDD", feed_x[0], [(tap_y + 0.5, 1), (vdd_link_y, 2)])
    block.track("CASCODE", left, row.strip("CASCODE")[0])         # the whole length of the middle tracks
    block.riser("CASCODE", vss_x - 1.4, [cascode.gate("CASCODE"), row.strip("CASCODE"), pswitch.strip("CASCODE"),
                                         nswitch.strip("CASCODE")])
    block.riser("IREF", ports["IREF"], [(iref_tongue_y, 3), cascode.strip("IREF"), pswitch.strip("IREF"),
                                        nswitch.strip("IREF"), (top, 2)])
    block.rect(kit.METAL5, ports["IREF"] - 0.4, reference_top - 0.1, ports["IREF"] + 0.4, iref_tongue_y + 0.4)
    block.via(ports["IREF"], iref_tongue_y, 3, 5)
    for net in outputs:
        block.riser(net, ports[net], [cascode.strip(net), (top, 2)])
    block.riser("RUN", right, [nswitch.gate("RUN"), nswitch.strip("RUN"), (wake_strap_y, 3), pswitch.strip("RUN")])
    block.riser("PD", ports["PD"], [nswitch.gate("PD"), pswitch.gate("PD"), (top, 2)])
    block.riser("VDD", ports["VDD"], [pswitch.rail(), (vdd_link_y, 2), (top, 2)])

    # ANTENNA TIE
    # WAKE's only diffusion is the small drain of the wake discharge, and the wake capacitor's top plate
    # would charge the gate of the short switch far past the kit's antenna ratio. An NMOS held off, with
    # both diffusions on WAKE, gives the line 0.68 um2 of junction that the MOS model already describes,
    # and passes no channel current. It sits under the switch row's WAKE gate track, with its gate on
    # the mirror row's VSS rail, which runs to it from the VSS riser.
    wake_track_y = nswitch.gate("WAKE")[0]
    tie_x, tie_y = nswitch.start + 0.43, wake_track_y - 1.96
    block.place("bias_wake_tie", tie_x, tie_y)
    for strip in (0.07, 0.58):
        block.rect(kit.METAL1, tie_x + strip, tie_y, tie_x + strip + 0.16, wake_track_y)
    block.rect(kit.METAL1, tie_x + 0.07, wake_track_y - 0.56, tie_x + 0.74, wake_track_y + 0.19)
    block.via(tie_x + 0.405, wake_track_y, 1, 2)
    gate_x, gate_y = tie_x + 0.405, row.rail()[0]
    block.rect(kit.GATPOLY, gate_x - 0.065, gate_y, gate_x + 0.065, tie_y - 0.18)
    kit.poly_contact(block.cell, gate_x, gate_y)
    block.rect(kit.METAL1, vss_x, gate_y - 0.155, gate_x, gate_y + 0.155)

    # PORTS
    for net, x in ports.items():
        block.port(net, x, top, kit.METAL3, labels)

    block.finish()
    return block.cell, block.ports


if __name__ == "__main__":
    kit.write(draw()[0])
