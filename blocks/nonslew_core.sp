.subckt nonslew_core VDD VDDT VSS VIN VOUT FB CK THRU IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD IMON
* guard follows the output so the inner switch sees only the offset in hold
Xswitch VDD VSS VIN HOLD VOUT CK THRU nonslew_switch
Xhold HOLD VSS nonslew_hold
Xbuffer VDD VDDT VSS HOLD FB VOUT IMON IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD CK nonslew_buffer
.ends nonslew_core
