.subckt nonslew_buffer VDD VDDT VSS INP FB OUT IMON IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD

* INPUT PAIR
* 8 um per side at L 1 um keeps VSG under 0.33 V at 50 nA in ss 0 C, with each well on the tail node
XM1A STAGE1 INP TAIL TAIL sg13_lv_pmos w=4u l=1u
XM1B STAGE1 INP TAIL TAIL sg13_lv_pmos w=4u l=1u
XM2A MIRROR FB TAIL TAIL sg13_lv_pmos w=4u l=1u
XM2B MIRROR FB TAIL TAIL sg13_lv_pmos w=4u l=1u

* MIRROR LOAD
* 8 um length because the kit's NMOS output resistance grows only slowly with length
XM3 MIRROR MIRROR VSS VSS sg13_lv_nmos w=1u l=8u
XM4 STAGE1 MIRROR VSS VSS sg13_lv_nmos w=1u l=8u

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
* one fifth of a pair side at the same L, so its source sits where the tail node sits
XMC IMON OUT MONITOR MONITOR sg13_lv_pmos w=1.6u l=1u

* TAIL BIAS
* five units take IBT, so each tail unit carries one fifth of it
XTD0 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u
XTD1 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u
XTD2 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u
XTD3 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u
XTD4 IBT IBT VDD VDD sg13_lv_pmos w=2u l=4u

* SECOND STAGE
* 1.5 uA quiescent, 15 times the tail, keeps the output pole clear of the crossover with the test bus on OUT
XM6 OUT STAGE1 VSS VSS sg13_lv_nmos w=5u l=2u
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

* COMPENSATION
* Rz of about 130 kOhm, several times 1/gm2, puts a left-half-plane zero near the crossover at the
* FB-wins peak, where gm1 is ten times quiescent and the pull-up is not boosted
XRZ STAGE1 NULLING VSS rppd w=0.5u l=250u
XCC NULLING OUT cap_cmim w=20u l=20u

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
* limiters are fingered copies of the 10 nA peak reference, 30 for the tail (about 1 uA) and 15 for
* the pull-up (about 8 uA), because a stronger pull-up outruns the Miller node and crowbars the second stage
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

* WIRE LOADS
XWL1 OUT VSS cparasitic c=10f
XWL2 STAGE1 VSS cparasitic c=5f

.ends nonslew_buffer
