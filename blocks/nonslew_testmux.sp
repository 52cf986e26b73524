.subckt nonslew_testmux VDD VSS OUT IMON ATB SOUT SMON

* OUT GATE DRIVE
XMOUTINVN SOUTB SOUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMOUTINVP SOUTB SOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OUT GATE
* Three minimum NMOS in series keep the off leak under 50 pA at ff 70 C with ATB at 0 V,
* where a single device leaks about 190 pA. The series resistance of 10 to 30 kOhm at
* typical also keeps the 10 pF bus away from the buffer's output pole.
XMOUTN1 OUT SOUT OUTN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMOUTN2 OUTN1 SOUT OUTN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMOUTN3 OUTN2 SOUT ATB VSS sg13_lv_nmos w=0.15u l=0.13u
* 2 um PMOS carries the top of the range at ss 0 C, where the NMOS stack is off above 0.4 V
XMOUTP OUT SOUTB ATB VDD sg13_lv_pmos w=2u l=0.5u

* IMON GATE DRIVE
XMMONINVN SMONB SMON VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMMONINVP SMONB SMON VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* IMON GATE
XMMONN1 IMON SMON IMONN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMMONN2 IMONN1 SMON IMONN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMMONN3 IMONN2 SMON ATB VSS sg13_lv_nmos w=0.15u l=0.13u
* 0.5 um PMOS passes the monitor current at 0.6 V and leaks little at VSG = 0 when IMON sits at VDD
XMMONP IMON SMONB ATB VDD sg13_lv_pmos w=1u l=0.5u

.ends nonslew_testmux
