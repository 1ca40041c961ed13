* Rastim top level

.subckt rastim VINP VINN CK_IN IREF RANGE RESET_B CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS

xbias IREF VBN VBP VDD VSS rastim_bias
xclock CK_IN VBN VBP RANGE CK CKD RST VDD VSS rastim_clock
xvtc VINP VINN CK CKD RST VBN VBP RANGE EN ENB BOTH SL SR PULSEP PULSEN VDD VSS rastim_vtc
xring EN ENB RST VBN VBP TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 VDD VSS rastim_ring
xlogic TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 SL SR BOTH CK RST RANGE RESET_B
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS rastim_logic

.ends rastim
