* ADC SAMPLING LOAD
* The ADC's 2 pF MIM behind a kit transmission gate of about 1 kOhm, closed
* while ACQ is high. Between windows it keeps the previous sample.
.subckt bench_adc OUT ACQ VDRV VSS
Xinvert ACQ_N ACQ VDRV VSS sg13g2_inv_1
Xpass_n OUT ACQ SAMPLE VSS sg13_lv_nmos w=4u l=0.13u
Xpass_p OUT ACQ_N SAMPLE VDRV sg13_lv_pmos w=8u l=0.13u
Xsample SAMPLE VSS cap_cmim w=36.5u l=36.5u
.ends bench_adc

* REFERENCE CURRENT
* 100 nA from VDD, with the resistance and capacitance of a bench reference
.subckt bench_iref VDD IREF
Iref VDD IREF 100n
Rshunt VDD IREF 100meg
Cshunt VDD IREF 1p
.ends bench_iref

* CHANNEL SOURCE
* multiplexer output: 20 kOhm with 0.5 pF at the node
.subckt bench_source SOURCE VIN VSS
Rsource SOURCE VIN 20k
Cmux VIN VSS 0.5p
.ends bench_source

* TEST BUS METER
.subckt bench_meter ATB VSS
Rmeter ATB VSS 10meg
Cbus ATB VSS 10p
.ends bench_meter

* PIN DRIVERS
* Each digital pin is driven by a kit inverter, so every bench source is the
* complement of its pin. Benches of the normal modes leave CLK low, because
* only the extended hold uses the test clock.
.subckt bench_pins VDRV VSS TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD
Xtrack TRACK TRACK_N VDRV VSS sg13g2_inv_1
Xclock CLK CLK_N VDRV VSS sg13g2_inv_1
Xreset RST_N RST_N_N VDRV VSS sg13g2_inv_1
Xmode0 TM0 TM0_N VDRV VSS sg13g2_inv_1
Xmode1 TM1 TM1_N VDRV VSS sg13g2_inv_1
Xpower PD PD_N VDRV VSS sg13g2_inv_1
.ends bench_pins

* SUPPLIES
* VDD through 1 Ohm, the pin drivers' own supply and the reference, all ramped
* from zero so every transient starts from a defined state (uic). A ripple
* amplitude puts a 1 kHz sine in series with VDD only. A bounce amplitude puts
* a square wave of that peak-to-peak value, centred on zero and with 2 ns
* edges, in series with VDD from bounce_start on. The default start of 1 s lies
* beyond every run, so decks without a bounce get no extra breakpoints.
* steps is a string of PWL points (time and voltage pairs, as a .param of the
* deck) put in series with VDD only. Its default is a single point at zero,
* which adds no breakpoint.
.subckt bench_supply VDD VDRV IREF ramp=0.2u ripple=0 bounce=0 bounce_start=1 bounce_period=1u
+ steps={"0 0"}
Vsupply VDDS RIPPLE pwl(0 0 {ramp} {vdd})
Vripple RIPPLE SQUARE sin(0 {ripple} 1k)
Vsquare SQUARE CENTRE pulse(0 {bounce} {bounce_start} 2n 2n {bounce_period/2-2n} {bounce_period})
Vcentre CENTRE STEP pwl(0 0 {bounce_start} 0 {bounce_start+2n} {-bounce/2})
Vstep STEP 0 pwl({steps})
Rsupply VDDS VDD 1
Vdrive VDRV 0 pwl(0 0 {ramp} {vdd})
Xref VDD IREF bench_iref
.ends bench_supply
