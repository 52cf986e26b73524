.subckt nonslew_bias VDD VSS IREF PD IBT IB2 IBW IBPK

* INPUT STACK
* The reference drives 15 units against 7 per output. A ratio of 2.14 centres the copies on
* 50 nA between a bare 100 nA (47 nA out) and the bench reference, whose 100 MOhm shunt adds
* 5 to 11 nA at the pin's 0.2 to 0.56 V (53 nA out).
* In power-down the stack stays on and the pin keeps its working voltage, so the
* reference current still flows to VSS here and the mirror wakes within 2 us.
* 0.4 x 10 um units run at about 10 nA with the diode above 4 kT/q at ff 70 C and
* 28 um2 per output, a compromise between matching and the charge the pin must refill.
* 0.3 x 0.5 um cascodes hold each copy within 1% from 0.5 to 0.9 V.
XMIC1 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC2 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC3 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC4 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC5 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC6 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC7 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC8 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC9 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC10 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC11 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC12 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC13 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC14 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIC15 IREF IREF DIODE VSS sg13_lv_nmos w=0.3u l=0.5u
XMIB1 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB2 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB3 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB4 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB5 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB6 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB7 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB8 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB9 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB10 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB11 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB12 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB13 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB14 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMIB15 DIODE DIODE VSS VSS sg13_lv_nmos w=0.4u l=10u

* REFERENCE CAPACITOR
* The reference's own capacitance to VDD puts a pulse on IREF at every supply step, and
* the cascode line, which sits at IREF's level, carried it to every output's mirror
* drain within about 1 us. The stack keeps the pin charged in power-down, so the
* capacitor costs no wake time there.
XCREF VSS IREF cap_cmim w=75.5u l=17.5u $ 2 pF drawn below the mirror, IREF on the bottom plate

* POWER-DOWN
* Power-down grounds the cascode line, which cuts every output, and leaves the gate
* line on the diode, so the outputs come back as soon as the cascodes do. Note that the
* cut cascodes then leak about 45 nA at ff 70 C, since the mirror units stay on.
* Minimum 0.13 um devices leak least at ff 70 C, and the lines carry no DC current.
XMINVN RUN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMINVP RUN PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPASSCN IREF RUN CASCODE VSS sg13_lv_nmos w=0.3u l=0.13u
XMPASSCP IREF PD CASCODE VDD sg13_lv_pmos w=0.3u l=0.13u
XMOFFC CASCODE PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* GATE LINE FILTER
* The bench reference's 1 pF to VDD drives the diode above 100 kHz. The output gates
* take the diode's level through four thick-oxide devices, because a thin-oxide
* megohm passes nanoamps of gate current into the line at ff 70 C. With XCFILT the
* corner is 36 kHz at typical, 13 kHz at slow and 62 kHz at fast.
XMFILT1 DIODE SMOOTH FILTER1 VSS sg13_hv_nmos w=0.3u l=10u $ 0.75 MOhm with the line at 0.17 V, 3 at slow, 0.45 at fast
XMFILT2 FILTER1 SMOOTH FILTER2 VSS sg13_hv_nmos w=0.3u l=10u
XMFILT3 FILTER2 SMOOTH FILTER3 VSS sg13_hv_nmos w=0.3u l=10u
XMFILT4 FILTER3 SMOOTH GATE VSS sg13_hv_nmos w=0.3u l=10u
XCFILT VSS GATE cap_cmim w=52u l=20u $ as large as the mirror it covers, GATE on the bottom plate
* The filter's gates put whatever SMOOTH carries onto the gate line through their
* capacitance, so SMOOTH is VDD through 2.4 MOhm of thick oxide, low-passed near
* 1 MHz. It stays up in power-down, and the filter with it.
XMFEED1 FEED VSS VDD VDD sg13_hv_pmos w=0.3u l=10u $ 1.2 MOhm, 1.0 to 1.7 over the corners
XMFEED2 SMOOTH VSS FEED VDD sg13_hv_pmos w=0.3u l=10u

* FILTER BYPASS
* The gate line is shorted to the diode while PD is high and for about 20 us after RUN
* rises, at power-up and at each release of PD. Alone, the filter would take over 120 us
* to charge the line at slow, and the release of PD kicks the line by 4 mV as the middle
* nodes rise, which it would take 40 us to settle.
XMSHORTPD DIODE PD GATE VSS sg13_lv_nmos w=0.3u l=0.13u
XMSHORTUP DIODE WAKE GATE VSS sg13_lv_nmos w=0.3u l=0.13u
XCWAKE WAKE RUN cap_cmim w=12u l=12u $ 0.2 pF, linear where a MOS capacitor would be depleted with WAKE high
XMWAKE WAKE GATE VSS VSS sg13_lv_nmos w=0.3u l=10u $ three quarters of a mirror unit, so WAKE falls over about 20 us
XMWTIE WAKE VSS WAKE VSS sg13_lv_nmos w=1u l=0.13u $ antenna tie, held off with both diffusions on WAKE: the wake plate on the short switch's gate, with one small drain

* TAIL OUTPUT
XMTB1 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB2 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB3 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB4 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB5 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB6 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTB7 IBT_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMTC1 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC2 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC3 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC4 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC5 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC6 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMTC7 IBT CASCODE IBT_MID VSS sg13_lv_nmos w=0.3u l=0.5u

* SECOND STAGE OUTPUT
XMSB1 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB2 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB3 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB4 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB5 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB6 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSB7 IB2_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMSC1 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC2 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC3 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC4 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC5 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC6 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMSC7 IB2 CASCODE IB2_MID VSS sg13_lv_nmos w=0.3u l=0.5u

* WTA OUTPUT
XMWB1 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB2 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB3 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB4 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB5 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB6 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWB7 IBW_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMWC1 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC2 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC3 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC4 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC5 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC6 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMWC7 IBW CASCODE IBW_MID VSS sg13_lv_nmos w=0.3u l=0.5u

* WTA PEAK OUTPUT
XMKB1 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB2 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB3 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB4 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB5 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB6 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKB7 IBPK_MID GATE VSS VSS sg13_lv_nmos w=0.4u l=10u
XMKC1 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC2 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC3 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC4 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC5 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC6 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u
XMKC7 IBPK CASCODE IBPK_MID VSS sg13_lv_nmos w=0.3u l=0.5u

.ends nonslew_bias
