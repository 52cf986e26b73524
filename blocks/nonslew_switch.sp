.subckt nonslew_switch VDD VSS VIN HOLD GUARD CK THRU

* CLOCK CHAIN
* hold5 rises right after hold3 but falls about 0.5 ns after it, because track4
* is pulled up by the weak XCKP4 into XCKLOAD. The bottom plate is then
* released only once the gate has turned XINPUT on, so the boost capacitor is
* not pulled below VSS. XCKN5 stays short because a long device there kicks
* hold5 below VSS through its gate overlap.
XCKN1 hold1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKP1 hold1 CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XCKN2 track2 hold1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKP2 track2 hold1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XCKN3 hold3 track2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCKP3 hold3 track2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XCKN4 track4 hold3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCKP4 track4 hold3 VDD VDD sg13_lv_pmos w=0.15u l=0.4u $ weak pull-up sets the release delay
XCKLOAD VSS track4 VSS VSS sg13_lv_nmos w=1u l=1u $ about 15 fF gate load
XCKN5 hold5 track4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKP5 hold5 track4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* THROUGH MODE LOGIC
XTHN1 thru_n THRU VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTHP1 thru_n THRU VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XTHN2 thru_p thru_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTHP2 thru_p thru_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* BOOST ENABLE
* Three-input NOR of hold1, hold3 and thru_p. It falls with hold1 ahead of the
* gate discharge and rises only after hold3 has released the gate.
XENN1 boost hold1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN2 boost hold3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN3 boost thru_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENP1 enable1 hold1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENP2 enable2 hold3 enable1 VDD sg13_lv_pmos w=0.6u l=0.13u
XENP3 boost thru_p enable2 VDD sg13_lv_pmos w=0.6u l=0.13u

* BOOST CAPACITOR
XCB TOP BOTTOM cap_cmim w=11.5u l=11.5u $ 0.2 pF against about 20 fF on the gate
XCHARGE VDD GATE TOP TOP sg13_lv_pmos w=0.3u l=0.5u $ small and long so it barely conducts while the gate falls
XBOTTOM BOTTOM hold5 VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds BOTTOM near VSS while the gate charges
XINPUT VIN GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u $ only charges BOTTOM, so it is kept small

* GATE CONNECTION
XCONNECT GATE CONNECT TOP TOP sg13_lv_pmos w=0.15u l=0.13u $ weak, so VIN and HOLD share charge before the gate is fully boosted
XCONUP CONNECT boost VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XCONDN CONNECT boost BOTTOM VSS sg13_lv_nmos w=0.15u l=0.13u

* GATE DISCHARGE
* The cascode holds the boosted gate off the drain of the clocked devices.
* Every leak from GATE or TOP in track is drawn from VIN through the boost
* capacitor, so the clocked devices are stacked to cut their off current.
XDISC GATE VDD discharge VSS sg13_lv_nmos w=1u l=0.13u $ gate falls in about 0.1 ns
XDISD1 discharge hold3 discharge2 VSS sg13_lv_nmos w=1u l=0.13u
XDISD2 discharge2 hold3 VSS VSS sg13_lv_nmos w=1u l=0.13u

* THROUGH MODE PULL-UP
* thru_gate follows TOP outside through mode, so both pull-ups stay off while
* the gate is boosted. In through mode it falls and ties GATE and TOP to VDD.
* long, because their off current in track is drawn from VIN
XTHRU VDD thru_gate GATE TOP sg13_lv_pmos w=0.15u l=0.5u
XTHRUTOP VDD thru_gate TOP TOP sg13_lv_pmos w=0.15u l=0.5u
XFOLLOW thru_gate thru_select TOP TOP sg13_lv_pmos w=0.3u l=0.13u
XSELDN thru_select thru_n BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u
XSELUP thru_select thru_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XTIEC thru_gate VDD tie VSS sg13_lv_nmos w=0.3u l=0.13u
XTIED1 tie thru_p tie2 VSS sg13_lv_nmos w=0.3u l=0.13u
XTIED2 tie2 thru_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* T-SWITCH
XOUTER VIN GATE MID VSS sg13_lv_nmos w=2u l=0.13u $ most of the on-conductance
* 0.5 um inner device leaks about 2 pA at ff 70 C with 10 mV across
XINNER MID GATE HOLD VSS sg13_lv_nmos w=0.5u l=0.13u
XGUARD MID hold5 GUARD VSS sg13_lv_nmos w=0.3u l=0.13u $ carries only the outer device's leakage

.ends nonslew_switch
