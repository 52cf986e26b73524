.subckt nonslew_hold HOLD VSS

* HOLD CAPACITOR
* One 51.6 um square MIM gives 4.0 pF with its perimeter term. The kit's
* PCell allows up to 8 pF in one device.
XCH HOLD VSS cap_cmim w=51.6u l=51.6u

.ends nonslew_hold
