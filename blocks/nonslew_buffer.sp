.subckt nonslew_buffer VDD VDDT VSS INP FB OUT IMON IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD

* INPUT PAIR
* 5 x 4 um per side at L 1 um runs 125 nA per side at 6 nA/um, deep in weak inversion.
* The wells sit on VDD, so body effect lifts the tail most at 0.1 V in (the drains keep about
* 0.3 V at ff 70 C) and least at 0.5 V in, where the tail still keeps 0.21 V at ss 1.08 V 0 C.
XM1A STAGE1 INP TAIL VDD sg13_lv_pmos w=4u l=1u
XM1B STAGE1 INP TAIL VDD sg13_lv_pmos w=4u l=1u
XM1C STAGE1 INP TAIL VDD sg13_lv_pmos w=4u l=1u
XM1D STAGE1 INP TAIL VDD sg13_lv_pmos w=4u l=1u
XM1E STAGE1 INP TAIL VDD sg13_lv_pmos w=4u l=1u
XM2A MIRROR FB TAIL VDD sg13_lv_pmos w=4u l=1u
XM2B MIRROR FB TAIL VDD sg13_lv_pmos w=4u l=1u
XM2C MIRROR FB TAIL VDD sg13_lv_pmos w=4u l=1u
XM2D MIRROR FB TAIL VDD sg13_lv_pmos w=4u l=1u
XM2E MIRROR FB TAIL VDD sg13_lv_pmos w=4u l=1u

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
* one fifth of a pair side with its well on VDD as well, so its source sits where the tail node sits
XMC IMON OUT MONITOR VDD sg13_lv_pmos w=4u l=1u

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
XP00 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP01 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP02 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP03 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP04 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP05 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP06 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP07 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP08 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP09 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP10 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP11 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP12 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP13 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP14 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP15 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP16 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP17 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP18 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP19 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP20 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP21 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP22 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP23 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP24 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP25 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP26 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP27 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP28 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u
XP29 OUT IB2 VDD VDD sg13_lv_pmos w=2u l=2u

* PULL-UP GATE DECOUPLING
* IB2 carries the bias mirror's current, which the reference's capacitance to VDD
* modulates above 100 kHz, so the pull-up's gate is held to VDD by XCD. XSC opens
* while the pull-up is boosted, so the boost moves IB2 alone, and on release XCD
* puts back the quiescent level it kept.
XCD DECAP VDD cap_cmim w=51.6u l=51.6u
XSC0 IB2 DECOFF DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSC1 IB2 DECOFF DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSC2 IB2 DECOFF DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSC3 IB2 DECOFF DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
* WINUPB falls only to about 0.4 V in a boost, so an inverter would leave XSC half on.
* XDP against the 10 nA of XDN turns XSC off as WINUPB leaves VDD, before XSP
* conducts. XDN closes XSC again about 1 us after the boost, once IB2 has
* recovered on its own, so that XCD and IB2 share little charge.
XDP DECOFF WINUPB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* XLK gives DECAP a DC level while a boost is held, without which the stability
* bench's operating point fails. As a diode from DECAP it conducts only the boost's
* drop on IB2 below threshold, so a real boost takes little charge from XCD.
XLK DECAP DECAP IB2 VSS sg13_lv_nmos w=0.3u l=5u
XDN DECOFF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u

* DECOUPLING CHARGE AT WAKE
* XCD starts from 0 V after power-down, which the 50 nA bias alone would take
* tens of microseconds to charge. Until two pull-up units on IB2 carry more than
* the 10 nA of XDL, XSW keeps XCD on IB2 through the boosts as well, so the
* limiter charges it. A boost lowers IB2, which only holds XSW further off.
* The 0.5 um units fit the control row and have the pull-up's W/L.
XSW0 IB2 CHARGED DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSW1 IB2 CHARGED DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSW2 IB2 CHARGED DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XSW3 IB2 CHARGED DECAP VDD sg13_lv_pmos w=0.5u l=0.5u
XDT0 CHARGED IB2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XDT1 CHARGED IB2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XDL CHARGED PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
XOC CHARGED PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u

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
XKD0 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD1 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD2 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD3 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKD4 IBPK IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKM PEAKREF IBPK VDD VDD sg13_lv_pmos w=1u l=2u
XKN PEAKREF PEAKREF VSS VSS sg13_lv_nmos w=0.5u l=2u
* holds the limiter gate against the kick through 45 limiter fingers when the switches close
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
* limiters are fingered copies of the 10 nA peak reference, 30 for the tail (about 2.7 uA with two bias units)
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
