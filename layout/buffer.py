import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from rows import Block, Row, strip_x  # noqa: E402

# DEVICES
# name: (pcell, total width, length, fingers), sizes in um
UNITS = {
    "buf_pair": ("pmos", 4, 1, 1),
    "buf_tail": ("pmos", 2, 4, 1),
    "buf_mirror": ("nmos", 2.5, 2, 1),
    "buf_pullup": ("pmos", 30, 2, 15),
    "buf_pullup_diode": ("pmos", 2, 2, 1),
    "buf_cascode": ("pmos", 8, 0.5, 4),
    "buf_cascode_cap": ("pmos", 5, 5, 1),
    "buf_monitor": ("pmos", 0.5, 0.5, 1),
    "buf_cascode_diode": ("pmos", 0.3, 10, 1),
    "buf_pair_end": ("pmos", 1, 1, 1),
    "buf_well_switch": ("pmos", 0.3, 5, 1),
    "buf_wta_five": ("pmos", 5, 2, 5),
    "buf_wta_four": ("pmos", 4, 2, 4),
    "buf_sense": ("pmos", 0.8, 1, 1),
    "buf_boost": ("pmos", 2, 0.5, 1),
    "buf_plogic": ("pmos", 0.5, 0.5, 1),
    "buf_comparator": ("nmos", 4.5, 2, 9),
    "buf_comparator_one": ("nmos", 0.5, 2, 1),
    "buf_peak_four": ("nmos", 2, 2, 4),
    "buf_limit_tail": ("nmos", 15, 2, 30),
    "buf_limit_pull": ("nmos", 7.5, 2, 15),
    "buf_inverter": ("nmos", 1, 1, 1),
    "buf_force": ("nmos", 0.3, 1, 1),
    "buf_nlogic": ("nmos", 0.5, 0.5, 1),
    "buf_discharge": ("nmos", 1, 0.5, 1),
}
PASSIVES = {
    "buf_cc": ("cmim", {"w": "31.6u", "l": "31.6u"}),
    "buf_kc": ("cmim", {"w": "12u", "l": "12u"}),
    "buf_cw": ("cmim", {"w": "63.5u", "l": "10.5u"}),
    "buf_rz": ("rppd", {"w": "0.5u", "l": "60u", "b": "0"}),
}

def draw(labels=True):
    block = Block("nonslew_buffer", UNITS, PASSIVES, "buf")
    left = 6.6          # row start, right of the risers that leave at the left and bottom edges

    # ROW BASELINES
    control_y = 3.31
    limiter_y = control_y + 12.4
    comparator_y = limiter_y + 7.9
    sense_y = comparator_y + 11.2
    pullup_y = sense_y + 8.6
    second_y = pullup_y + 7.42
    pair_y = second_y + 9.2
    tail_y = pair_y + 10.0
    rz_y = tail_y + 4.0

    # TAIL UNITS
    tail = Row(block, tail_y, 2, strips=["TAIL", "MONITOR"], gates=["IBT"], rail=("ntap1", "VDDT"), x=left)
    for index in range(11):
        tail.device("buf_tail", ["VDDT", "MONITOR" if index == 5 else "TAIL"], "IBT")
    tail.close(begin=3.7)

    # INPUT PAIR
    # ABBAABBAAB leaves the two centroids 0.2 units apart, the closest that five and five allow in one row.
    # The row's well is PWELL, which XWS in the control row ties to VDD while the switch tracks. The tail
    # row's tap strip must keep its nBuLay 2.2 um from this well (NBL.d), and keeps 2.5 um.
    # The row starts at 14.88 to keep the pair under the tail row's risers.
    # The dummies have every terminal on PWELL, so LVS drops them.
    pair = Row(block, pair_y, 4, strips=["TAIL", "STAGE1", "MIRROR", "MONITOR IMON"],
               gates=["INP", "FB", "OUT"], rail=("ntap1", "PWELL"), x=14.88)
    pair.device("buf_pair_end", ["PWELL", "PWELL"], tie=[1])     # keeps the place of the former well diode
    pair.device("buf_pair", ["PWELL", "PWELL"], tie=[0])
    for side in "ABBAABBAAB":
        if side == "A":
            pair.device("buf_pair", ["TAIL", "STAGE1"], "INP")
        else:
            pair.device("buf_pair", ["TAIL", "MIRROR"], "FB")
    pair.device("buf_pair", ["PWELL", "PWELL"], tie=[0])
    pair.device("buf_monitor", ["MONITOR", "IMON"], "OUT")
    pair.close(end=56.0)

    # MIRROR LOAD AND SECOND STAGE
    # The PD devices sit at the left end, so that PD runs nowhere near the STAGE1 gate track.
    second = Row(block, second_y, 2.5, strips=["OUT", "STAGE1"], gates=["MIRROR PD", "STAGE1"],
                 rail=("ptap1", "VSS"), x=left)
    second.device("buf_nlogic", ["VSS", "STAGE1"], "PD")
    second.device("buf_discharge", ["VSS", "OUT"], "PD")
    for index in range(14):
        if index == 6:
            second.device("buf_mirror", ["VSS", None], "MIRROR", tie=[1])
        elif index == 7:
            second.device("buf_mirror", ["VSS", "STAGE1"], "MIRROR")
        else:
            second.device("buf_mirror", ["VSS", "OUT"], "STAGE1")
    second.close(begin=5.1)

    # PULL-UP AND CASCODE
    # The tail-bias diodes need a well on VDD, so they lead this row. PULLMID runs on the outer track.
    # The cascode sits at the right end with OUT on its two inner strips, and one riser takes them up
    # to the second stage. XCPC is a MOS capacitor from VCASP to the row's VDD.
    pullup = Row(block, pullup_y, 2, strips=["OUT IBT", "PULLMID"], gates=["IB2 VCASP"], flip=True,
                 rail=("ntap1", "VDD"), x=left)
    for _ in range(2):
        pullup.device("buf_tail", ["VDD", "IBT"], tie=[1])
    pullup.device("buf_pullup_diode", ["VDD", None], "IB2", tie=[1])
    for _ in range(2):
        pullup.device("buf_pullup", ["VDD", "PULLMID"] * 8, "IB2")
    pullup.device("buf_cascode", ["PULLMID", "OUT"] * 2 + ["PULLMID"], "VCASP")
    pullup.device("buf_cascode_diode", ["VDD", None], "VCASP", tie=[1])
    pullup.device("buf_cascode_cap", ["VDD", "VDD"], "VCASP")
    pullup.close(begin=4.4)
    # The row's VDD well reaches under its gate track, so that the wiring of IB2 couples to VDD and not to
    # the substrate. A lag of IB2 behind a supply step moves the pull-up's current.
    gate_track = pullup.tracks["gate", "IB2"]
    block.rect(kit.NWELL, 4.16, gate_track - 0.6, pullup.x - pullup.gap + 0.54, pullup.at(2.31))

    # WTA SENSE PAIR AND BIAS MIRRORS
    # Two wells share the baseline and the tracks. The nBuLay of their tap strips must stay 3.2 um apart (NBL.c).
    sense_strips = ["SENSEINP WTAIL PEAKREF", "WINDOWN WINUPB", "WINUP WINDOWNB", "SENSEFB", "IBT", "LIMTAIL",
                    "IB2 LIMPULL"]
    sense_gates = ["INP IBW", "FB IBPK", "WINUPB", "WINDOWNB"]
    sense = Row(block, sense_y, 2, strips=sense_strips, gates=sense_gates, rail=("ntap1", "WTAIL"), x=left)
    sense.device("buf_sense", ["WTAIL", "SENSEINP"], "INP")
    for _ in range(3):
        sense.device("buf_sense", ["WTAIL", "WINDOWN"], "INP")
    for _ in range(3):
        sense.device("buf_sense", ["WTAIL", "WINUP"], "FB")
    sense.device("buf_sense", ["WTAIL", "SENSEFB"], "FB")
    sense.close()
    bias = Row(block, sense_y, 2, strips=sense_strips, gates=sense_gates, rail=("ntap1", "VDD"), x=29.0)
    bias.device("buf_boost", ["IB2", "LIMPULL"], "WINUPB")
    bias.device("buf_wta_five", ["VDD", "WTAIL"] * 3, "IBW")
    bias.device("buf_wta_five", ["VDD", None] * 3, "IBW", tie=[1, 3, 5])
    bias.device("buf_wta_four", ["VDD", "WINUPB", "VDD", "WINUPB", "VDD"], "IBW")
    bias.device("buf_wta_four", ["VDD", "WINDOWNB", "VDD", "WINDOWNB", "VDD"], "IBW")
    bias.device("buf_wta_five", ["VDD", None] * 3, "IBPK", tie=[1, 3, 5])
    bias.device("buf_wta_four", ["VDD", "PEAKREF", "VDD", "PEAKREF", "VDD"], "IBPK")
    bias.device("buf_boost", ["IBT", "LIMTAIL"], "WINUPB")
    bias.device("buf_boost", ["IBT", "LIMTAIL"], "WINDOWNB")
    bias.close()

    # WTA COMPARATORS
    comparator = Row(block, comparator_y, 1,
                     strips=["WINUP SENSEFB WINUPB", "SENSEINP WINDOWNB LIMPULL", "WINDOWN"],
                     gates=["SENSEINP SENSEFB", "WINUP", "WINDOWN", "PEAKREF"], flip=True,
                     rail=("ptap1", "VSS"), x=left)
    comparator.device("buf_comparator", ["VSS", "WINUP"] * 5, "SENSEINP")
    comparator.device("buf_comparator_one", ["VSS", "SENSEINP"], "SENSEINP", tie=[1])
    comparator.device("buf_comparator_one", ["VSS", "SENSEFB"], "SENSEFB", tie=[1])
    comparator.device("buf_comparator", ["VSS", "WINDOWN"] * 5, "SENSEFB")
    comparator.device("buf_inverter", ["VSS", "WINUPB"], "WINUP")
    comparator.device("buf_inverter", ["VSS", "WINDOWNB"], "WINDOWN")
    comparator.device("buf_peak_four", ["VSS", None, "VSS", None, "VSS"], "PEAKREF", tie=[1, 3])
    comparator.device("buf_limit_pull", ["VSS", "LIMPULL"] * 8, "PEAKREF")
    comparator.close(begin=5.1)

    # LIMITER AND NMOS CONTROL
    limiter = Row(block, limiter_y, 0.5, strips=["VDD LIMTAIL", "WINUP VCASP", "WINDOWN", "WENB PDB CKB", "PEAKREF"],
                  gates=["PEAKREF WFORCE", "WFORCEFB WEN", "WENB CK", "PD"], rail=("ptap1", "VSS"), x=left)
    limiter.device("buf_force", ["VDD", "WINUP"], "WFORCE")
    limiter.device("buf_force", ["VDD", "WINDOWN"], "WFORCEFB")
    limiter.device("buf_nlogic", ["VSS", "WINUP"], "WENB")
    limiter.device("buf_nlogic", ["VSS", "WINDOWN"], "WENB")
    limiter.device("buf_nlogic", ["VSS", "WENB"], "WEN")
    limiter.device("buf_nlogic", ["VSS", "PDB"], "PD")
    limiter.device("buf_nlogic", ["VSS", "PEAKREF"], "PD")
    limiter.device("buf_nlogic", ["VSS", "WINUP"], "PD")
    limiter.device("buf_nlogic", ["VSS", "WINDOWN"], "PD")
    limiter.device("buf_nlogic", ["VSS", "CKB"], "CK")
    limiter.device("buf_limit_tail", ["VSS", "LIMTAIL"] * 15 + ["VSS"], "PEAKREF")
    # cascode bias sink, four peak-reference units
    limiter.device("buf_peak_four", ["VSS", "VCASP", "VSS", "VCASP", "VSS"], "PEAKREF")
    limiter.close(begin=5.1)

    # PMOS CONTROL
    control = Row(block, control_y, 0.5,
                  strips=["IBW", "WINUPB", "WINDOWNB", "IBT IBPK CKB", "IB2", "WENB PWELL", "PDB"],
                  gates=["WEN PDB CKB", "PD CK"], flip=True, rail=("ntap1", "VDD"), x=left)
    for drain in ("IBW", "WINUPB", "WINDOWNB", "WENB"):
        control.device("buf_plogic", ["VDD", drain], "WEN")
    control.device("buf_plogic", ["VDD", "PDB"], "PD")
    for drain in ("IBT", "IB2", "IBW", "IBPK", "WINUPB", "WINDOWNB"):
        control.device("buf_plogic", ["VDD", drain], "PDB")
    # the pair well's clock inverter and switch, far from IB2 and the pair
    control.device("buf_plogic", ["VDD", "CKB"], "CK")
    control.device("buf_well_switch", ["VDD", "PWELL"], "CKB")
    control.close(begin=4.4)

    # COMPENSATION
    # Rz is turned to lie along x. Its contact pads then sit 0.28 um beyond each end of the 60 um body.
    # Each top plate leaves through a TopMetal1 strap to a Metal5 island beside its bottom plate.
    # Cc stands clear above the pull-up row's right end, so no VDD shape lies under its OUT plate.
    rz_x, rz_mid = 80.0, rz_y + 0.25
    block.place("buf_rz", rz_x, rz_y, rotation=math.pi / 2)
    block.wire(kit.METAL1, [(19.0, rz_mid), (rz_x - 60.28, rz_mid)], 0.3)
    block.wire(kit.METAL1, [(rz_x + 0.28, rz_mid), (80.9, rz_mid)], 0.3)
    block.via(80.9, rz_mid, 1, 5)
    block.rect(kit.METAL5, 80.6, rz_mid - 0.7, 82.4, rz_mid + 0.7)
    block.rect(kit.TOPVIA1, 81.64, rz_mid - 0.21, 82.06, rz_mid + 0.21)
    cc_x, cc_y = 84.5, pullup.rail_y + 1.6
    block.place("buf_cc", cc_x, cc_y)
    block.rect(kit.TOPMETAL1, 81.03, rz_mid - 0.82, cc_x + 1.0, rz_mid + 0.82)
    out_y = second.tracks["strip", "OUT"]
    block.via(83.2, out_y, 2, 5)
    block.track("OUT", 83.2, out_y)
    block.rect(kit.METAL5, 83.0, out_y - 0.5, cc_x, out_y + 0.5)

    # PEAK REFERENCE CAPACITOR
    kc_x, kc_y = 103.5, limiter.rail_y + 1.6
    block.place("buf_kc", kc_x, kc_y)
    peak_y = comparator.tracks["gate", "PEAKREF"]
    block.via(100.9, peak_y, 2, 5)
    block.track("PEAKREF", 100.9, peak_y)
    block.rect(kit.METAL5, 100.6, peak_y - 0.7, 102.2, peak_y + 0.7)
    block.rect(kit.TOPVIA1, 101.39, peak_y - 0.21, 101.81, peak_y + 0.21)
    block.rect(kit.TOPMETAL1, 100.78, peak_y - 0.82, kc_x + 1.0, peak_y + 0.82)
    block.via(104.5, limiter.rail_y, 1, 5)
    block.rect(kit.METAL5, 104.2, limiter.rail_y - 0.3, 104.8, kc_y)

    # PAIR WELL CAPACITOR
    # XCW lies over the second-stage row, clear of Cc and of Rz's island, and above IB2's gate track.
    # Its VSS bottom plate lands on the second stage's tap strip, and its PWELL top plate leaves
    # downwards through a TopMetal1 strap to a Metal5 island on the PWELL riser. Under the plate only
    # tracks and risers of the amplifier lie, which gain a few fF to VSS.
    cw_x, cw_y = 15.4, gate_track + 2.17     # the bottom plate 1.57 um above IB2's gate track
    block.place("buf_cw", cw_x, cw_y)
    block.via(39.0, second.rail_y, 1, 5)
    island_y = cw_y - 0.6 - 0.7 - 0.7
    block.rect(kit.METAL5, 53.6, island_y - 0.7, 55.4, island_y + 0.7)
    block.rect(kit.TOPVIA1, 54.29, island_y - 0.21, 54.71, island_y + 0.21)
    block.rect(kit.TOPMETAL1, 53.68, island_y - 0.63, 55.32, cw_y + 1.0)

    # RISERS TO THE EDGES
    # The supply tap strips reach into the left margin, where the supply risers land on them.
    # A VDD well joins the control row's well to the pull-up's under the IBT and IB2 risers, for the
    # same reason as under the pull-up's gate track. It keeps 1.86 um from the WTA sense well (NW.b).
    bottom = 0.19
    block.rect(kit.NWELL, 2.3, control.at(-5.0), 4.2, pullup.at(2.31))
    block.riser("PD", 0.6, [second.gate("PD"), limiter.gate("PD"), control.gate("PD"), (bottom, 2)])
    block.riser("INP", 1.3, [pair.gate("INP"), sense.gate("INP")])
    block.riser("FB", 2.0, [pair.gate("FB"), sense.gate("FB")])
    block.riser("IBT", 2.7, [tail.gate("IBT"), pullup.strip("IBT"), sense.strip("IBT"), control.strip("IBT"),
                             (bottom, 2)])
    block.riser("IB2", 3.4, [pullup.gate("IB2"), control.strip("IB2"), (bottom, 2)])
    block.riser("VDDT", 4.1, [tail.rail(), (bottom, 2)])
    block.riser("VDD", 4.8, [pullup.rail(), limiter.strip("VDD"), control.rail(), (bottom, 2)])
    block.riser("VSS", 5.5, [second.rail(), comparator.rail(), limiter.rail(), (bottom, 2)])
    block.riser("WFORCE", 7.44, [limiter.gate("WFORCE"), (bottom, 2)])
    block.riser("WFORCEFB", 9.72, [limiter.gate("WFORCEFB"), (bottom, 2)])
    block.riser("WEN", 14.0, [limiter.gate("WEN"), control.gate("WEN"), (bottom, 2)])
    block.riser("IBPK", 25.3, [bias.gate("IBPK"), control.strip("IBPK"), (bottom, 2)])
    block.riser("IBW", 26.0, [bias.gate("IBW"), control.strip("IBW"), (bottom, 2)])
    block.riser("IMON", 47.7, [pair.strip("IMON"), (bottom, 2)])

    # AMPLIFIER RISERS
    block.riser("STAGE1", 19.0, [(rz_mid, 1), pair.strip("STAGE1"), second.gate("STAGE1"), second.strip("STAGE1")])
    for x in (24.3, 34.2):
        block.riser("TAIL", x, [tail.strip("TAIL"), pair.strip("TAIL")])
    block.riser("MONITOR", 43.3, [tail.strip("MONITOR"), pair.strip("MONITOR")])
    block.riser("MIRROR", 31.0, [pair.strip("MIRROR"), second.gate("MIRROR")])
    block.riser("OUT", 47.0, [pair.gate("OUT"), second.strip("OUT")])
    block.riser("OUT", 97.3, [second.strip("OUT"), pullup.strip("OUT")])
    block.riser("VDD", 40.0, [pullup.rail(), bias.rail()])
    # The pull-up's boost switch leads the bias row and rises straight to the gate track, so IB2 has no
    # track along the WTA rows.
    block.riser("IB2", 29.0 + strip_x(0.5, 0), [bias.strip("IB2"), pullup.gate("IB2")])

    # PAIR WELL SWITCH
    # CK enters at the bottom edge and stays below the WTA rows. PWELL rises from the switch to the
    # pair's tap strip and picks up XCW's island on the way.
    block.riser("CK", 31.5, [limiter.gate("CK"), control.gate("CK"), (bottom, 2)])
    block.riser("CKB", 30.5, [limiter.strip("CKB"), control.strip("CKB"), control.gate("CKB")])
    block.riser("PWELL", 54.5, [control.strip("PWELL"), (island_y, 3), pair.rail()])
    block.via(54.5, island_y, 3, 5)

    # WTA RISERS
    block.riser("SENSEINP", 8.8, [sense.strip("SENSEINP"), comparator.strip("SENSEINP")])
    block.riser("WINDOWN", 12.0, [sense.strip("WINDOWN"), comparator.strip("WINDOWN"), comparator.gate("WINDOWN"),
                                  limiter.strip("WINDOWN")])
    block.riser("WINUP", 20.5, [sense.strip("WINUP"), comparator.strip("WINUP"), comparator.gate("WINUP"),
                                limiter.strip("WINUP")])
    block.riser("WTAIL", 23.9, [sense.strip("WTAIL"), sense.rail()])
    block.riser("SENSEFB", 33.5, [sense.strip("SENSEFB"), comparator.strip("SENSEFB")])
    block.riser("WINUPB", 59.9, [bias.strip("WINUPB"), bias.gate("WINUPB"), comparator.strip("WINUPB"),
                                 control.strip("WINUPB")])
    block.riser("WINDOWNB", 66.5, [bias.strip("WINDOWNB"), bias.gate("WINDOWNB"), comparator.strip("WINDOWNB"),
                                   control.strip("WINDOWNB")])
    block.riser("PEAKREF", 90.5, [bias.strip("PEAKREF"), comparator.gate("PEAKREF"), limiter.gate("PEAKREF"),
                                  limiter.strip("PEAKREF")])
    block.riser("LIMTAIL", 93.4, [bias.strip("LIMTAIL"), limiter.strip("LIMTAIL")])
    block.riser("LIMPULL", 103.3, [bias.strip("LIMPULL"), comparator.strip("LIMPULL")])
    block.riser("WENB", 15.1, [limiter.gate("WENB"), limiter.strip("WENB"), control.strip("WENB")])
    block.riser("PDB", 18.1, [limiter.strip("PDB"), control.strip("PDB"), control.gate("PDB")])

    # CASCODE BIAS
    # VCASP rises past the right end of the WTA rows, under the VSS plate of the peak reference capacitor.
    block.riser("VCASP", 106.0, [limiter.strip("VCASP"), pullup.gate("VCASP")])

    # PORTS
    for net in ("INP", "FB"):
        block.track(net, 0.19, pair.tracks["gate", net])
        block.port(net, 0.19, pair.tracks["gate", net], kit.METAL2, labels)
    block.track("OUT", 0.19, out_y)
    block.port("OUT", 0.19, out_y, kit.METAL2, labels)
    for net, x in (("PD", 0.6), ("IBT", 2.7), ("IB2", 3.4), ("VDDT", 4.1), ("VDD", 4.8), ("VSS", 5.5),
                   ("WFORCE", 7.44), ("WFORCEFB", 9.72), ("WEN", 14.0), ("IBPK", 25.3), ("IBW", 26.0),
                   ("IMON", 47.7), ("CK", 31.5)):
        block.port(net, x, bottom, kit.METAL3, labels)

    block.finish()
    return block.cell, block.ports


def main():
    cell, _ = draw()
    kit.write(cell)


if __name__ == "__main__":
    main()
