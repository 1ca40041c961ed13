* Rastim VTC: two cores, gating and order flip-flops

.subckt rastim_vtc VINP VINN CK CKD RST VBN VBP RANGE EN ENB BOTH SL SR PULSEP PULSEN VDD VSS

* core P: F edge starved by VINP, R edge by VINN
xfp CK VINP VBN VBP RANGE AP VDD VSS rastim_fstage
xrp CKD VINN VBN VBP RANGE BP VDD VSS rastim_rstage
xpp AP BP PULSEP VDD VSS rastim_xnor

* core N: mirror image
xfn CK VINN VBN VBP RANGE AN VDD VSS rastim_fstage
xrn CKD VINP VBN VBP RANGE BN VDD VSS rastim_rstage
xpn AN BN PULSEN VDD VSS rastim_xnor

* ring gating and order
xgate PULSEP PULSEN CK GP GN EN ENB BOTH VDD VSS rastim_gate
xorder GP GN RST SL SR VDD VSS rastim_order

.ends rastim_vtc
