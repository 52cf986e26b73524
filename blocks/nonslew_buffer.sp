.subckt nonslew_buffer VDD VDDT VSS INP FB OUT IMON IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD CK

* INPUT PAIR
* 5 x 4 um per side at L 1 um runs 125 nA per side at 6 nA/um, deep in weak inversion.
* The wells sit near VDD, so body effect lifts the tail most at 0.1 V in (the drains keep about
* 0.3 V at ff 70 C) and least at 0.5 V in, where the tail still keeps 0.21 V at ss 1.08 V 0 C.
* Their own well PWELL is not VDD itself through the hold, because the pair's gate-to-well
* capacitance put about 1% of every supply step on the hold node.
XM1A STAGE1 INP TAIL PWELL sg13_lv_pmos w=4u l=1u
XM1B STAGE1 INP TAIL PWELL sg13_lv_pmos w=4u l=1u
XM1C STAGE1 INP TAIL PWELL sg13_lv_pmos w=4u l=1u
XM1D STAGE1 INP TAIL PWELL sg13_lv_pmos w=4u l=1u
XM1E STAGE1 INP TAIL PWELL sg13_lv_pmos w=4u l=1u
XM2A MIRROR FB TAIL PWELL sg13_lv_pmos w=4u l=1u
XM2B MIRROR FB TAIL PWELL sg13_lv_pmos w=4u l=1u
XM2C MIRROR FB TAIL PWELL sg13_lv_pmos w=4u l=1u
XM2D MIRROR FB TAIL PWELL sg13_lv_pmos w=4u l=1u
XM2E MIRROR FB TAIL PWELL sg13_lv_pmos w=4u l=1u

* MIRROR LOAD
* 50 nA/um at L 2 um, the density and length of the second-stage units, so STAGE1 rests
* at the level of MIRROR and the pair sees no systematic imbalance
XM3 MIRROR MIRROR VSS VSS sg13_lv_nmos w=2.5u l=2u
XM4 STAGE1 MIRROR VSS VSS sg13_lv_nmos w=2.5u l=2u

* TAIL UNITS
* eleven identical units, 2 x 4 um for matching between the tail and the monitor copy
XT0 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT1 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT2 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT3 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT4 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT5 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT6 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT7 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT8 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XT9 TAIL IBT VDDT VDDT sg13_lv_pmos w=2u l=4u
XTM MONITOR IBT VDDT VDDT sg13_lv_pmos w=2u l=4u

* MONITOR CASCODE
* Outside TM 01 nothing sinks IMON, so the channel sits at VDD and its gate capacitance
* couples every supply step into OUT. The device is kept small for that. Its source then
* sits apart from the tail node, which moved the copy by under 0.5% on the schematic.
XMC IMON OUT MONITOR PWELL sg13_lv_pmos w=0.5u l=0.5u

* TAIL BIAS
* two units take IBT, so each tail unit carries 25 nA and the tail 250 nA.
* The limiter's pull on IBT is multiplied by five as well, which sets the tail peak near 2.7 uA.
XTD0 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u
XTD1 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u

* SECOND STAGE
* twelve mirror units carry the 1.5 uA pull-up current at the mirror's density
XM6A OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6B OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6C OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6D OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6E OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6F OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6G OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6H OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6I OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6J OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6K OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
XM6L OUT STAGE1 VSS VSS sg13_lv_nmos w=2.5u l=2u
* 1.5 uA quiescent, six times the tail, keeps the output pole clear of the crossover with the test bus on OUT.
* Keep the pull-up at L 2 um because L 4 um doubles the gate load on IB2 and leaves a 1 us tail after a boost.
XP2D IB2 IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP00 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP01 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP02 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP03 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP04 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP05 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP06 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP07 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP08 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP09 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP10 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP11 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP12 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP13 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP14 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP15 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP16 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP17 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP18 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP19 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP20 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP21 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP22 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP23 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP24 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP25 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP26 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP27 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP28 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP29 PULLMID IB2 VDD VDD sg13_lv_pmos w=2u l=2u

* PULL-UP CASCODE
* A 20 mV supply step changed the pull-up's current through its output resistance and
* through its drain junctions and gate overlap on OUT. The cascode's gate follows VDD, so
* the pull-up keeps its VSD, and only 8 um of drain and gate overlap sits on OUT.
XPC0 OUT VCASP PULLMID VDD sg13_lv_pmos w=2u l=0.5u
XPC1 OUT VCASP PULLMID VDD sg13_lv_pmos w=2u l=0.5u
XPC2 OUT VCASP PULLMID VDD sg13_lv_pmos w=2u l=0.5u
XPC3 OUT VCASP PULLMID VDD sg13_lv_pmos w=2u l=0.5u
* XCPD sits 0.5 V below VDD at the 40 nA of four peak-reference units, near strong inversion
XCPD VCASP VCASP VDD VDD sg13_lv_pmos w=0.3u l=10u
XCPC VDD VCASP VDD VDD sg13_lv_pmos w=5u l=5u $ holds VCASP to VDD through a step, against the gate overlap on OUT
XCPN0 VCASP PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XCPN1 VCASP PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XCPN2 VCASP PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XCPN3 VCASP PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u

* PAIR WELL
* The pair's own well is tied to VDD while the switch tracks and floats on XCW through the
* hold, so a supply step in the hold reaches neither the wells nor, through them, the hold
* node, and the WTA's kicks into the well come back out once the output has settled. Through
* a resistor instead, the well followed VDD within its time constant or relaxed from each
* kick into the exthold bench's window (0.7 and 2.8 MOhm were tried). Floating, it drifts
* with its own leakage, so nothing else may leak into it, and a hold far longer than the
* extended hold lets it sink.
XWS PWELL CKB VDD VDD sg13_lv_pmos w=0.3u l=5u $ long and narrow against its leakage, since a 0.5 um switch and a diode from VDD failed the exthold bench at fast
XCKP CKB CK VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XCKN CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XCW PWELL VSS cap_cmim w=63.5u l=10.5u $ 1 pF over the second-stage row, which sets how far a kick or the leakage moves the well

* COMPENSATION
* Cc of 1.5 pF against the 250 nA tail keeps the crossover near 380 kHz and lowers kT/Cc noise.
* Rz of 120 squares (31 kOhm, about 1.3/gm2) moves the zero into the left half plane and
* keeps its own noise small, because its noise reaches OUT unattenuated from the crossover up to gm2/CL.
XRZ STAGE1 NULLING VSS rppd w=0.5u l=60u
XCC NULLING OUT cap_cmim w=31.6u l=31.6u

* WTA BIAS
XWD0 IBW IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWD1 IBW IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWD2 IBW IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWD3 IBW IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWD4 IBW IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWT0 WTAIL IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWT1 WTAIL IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWT2 WTAIL IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWT3 WTAIL IBW VDD VDD sg13_lv_pmos w=1u l=2u
XWT4 WTAIL IBW VDD VDD sg13_lv_pmos w=1u l=2u

* WTA SENSE PAIR
* each side splits 1:3 into a reference diode and a comparator branch
XWIA SENSEINP INP WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWI0 WINDOWN INP WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWI1 WINDOWN INP WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWI2 WINDOWN INP WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWFA SENSEFB FB WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWF0 WINUP FB WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWF1 WINUP FB WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u
XWF2 WINUP FB WTAIL WTAIL sg13_lv_pmos w=0.8u l=1u

* WTA COMPARATORS
* nine units against three set the dead zone at a current ratio of 3
XNIA SENSEINP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNFA SENSEFB SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU0 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU1 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU2 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU3 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU4 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU5 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU6 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU7 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XNU8 WINUP SENSEINP VSS VSS sg13_lv_nmos w=0.5u l=2u
XND0 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND1 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND2 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND3 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND4 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND5 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND6 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND7 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u
XND8 WINDOWN SENSEFB VSS VSS sg13_lv_nmos w=0.5u l=2u

* PEAK REFERENCE
* 40 nA in four units charges XKC about 2 us after power-down, which the pull-up's cascode waits for
XKD0 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD1 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD2 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD3 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD4 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKM0 PEAKREF IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKM1 PEAKREF IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKM2 PEAKREF IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKM3 PEAKREF IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKN0 PEAKREF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XKN1 PEAKREF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XKN2 PEAKREF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XKN3 PEAKREF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
* holds the limiter gate against the kick through 49 fingers when the switches close
XKC PEAKREF VSS cap_cmim w=12u l=12u

* BOOST DRIVERS
* the comparator nodes swing only up to the WTA tail, so each one is inverted to a full-swing gate
* that drives PMOS switches, which stay reverse biased and leak nothing at ff 70 C when idle
XGU WINUPB WINUP VSS VSS sg13_lv_nmos w=1u l=1u
XGD WINDOWNB WINDOWN VSS VSS sg13_lv_nmos w=1u l=1u
XHU0 WINUPB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHU1 WINUPB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHU2 WINUPB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHU3 WINUPB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHD0 WINDOWNB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHD1 WINDOWNB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHD2 WINDOWNB IBW VDD VDD sg13_lv_pmos w=1u l=2u
XHD3 WINDOWNB IBW VDD VDD sg13_lv_pmos w=1u l=2u

* BOOST OUTPUTS
* limiters are fingered copies of one 10 nA peak-reference unit, 30 for the tail (about 2.7 uA with two bias units)
* and 15 for the pull-up (about 8 uA), because a stronger pull-up outruns the Miller node and crowbars the second stage
XSU LIMTAIL WINUPB IBT VDD sg13_lv_pmos w=2u l=0.5u
XSD LIMTAIL WINDOWNB IBT VDD sg13_lv_pmos w=2u l=0.5u
XLT LIMTAIL PEAKREF VSS VSS sg13_lv_nmos w=15u l=2u ng=30
XSP LIMPULL WINUPB IB2 VDD sg13_lv_pmos w=2u l=0.5u
XLP LIMPULL PEAKREF VSS VSS sg13_lv_nmos w=7.5u l=2u ng=15

* FORCE AND ENABLE
XFU VDD WFORCE WINUP VSS sg13_lv_nmos w=0.3u l=1u
XFD VDD WFORCEFB WINDOWN VSS sg13_lv_nmos w=0.3u l=1u
XEW IBW WEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XEU WINUP WENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XED WINDOWN WENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XEUB WINUPB WEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XEDB WINDOWNB WEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XENP WENB WEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XENN WENB WEN VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* POWER-DOWN
XPDP PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XOT IBT PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XO2 IB2 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XOW IBW PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XOK IBPK PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XOR PEAKREF PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XOU WINUP PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XOD WINDOWN PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XOUB WINUPB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XODB WINDOWNB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XOS STAGE1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XOO OUT PD VSS VSS sg13_lv_nmos w=1u l=0.5u

.ends nonslew_buffer
