* Rastim logic as d_cosim with Icarus, for the long whole-chain benches
* Stands in for the standard-cell netlist, whose transient costs about 20 s of CPU per ns.

.subckt rastim_logic TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 SL SR BOTH CK RST RANGE RESET_B
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD VSS

* input pin loads of the standard-cell netlist
ct0 TAP0 VSS 6f
ct1 TAP1 VSS 6f
ct2 TAP2 VSS 6f
ct3 TAP3 VSS 6f
ct4 TAP4 VSS 6f
ct5 TAP5 VSS 6f
ct6 TAP6 VSS 6f
ct7 TAP7 VSS 6f
ct8 TAP8 VSS 6f
ct9 TAP9 VSS 6f
ct10 TAP10 VSS 6f
ct11 TAP11 VSS 6f
ct12 TAP12 VSS 10f
csl SL VSS 3f
csr SR VSS 3f
cboth BOTH VSS 30f
cck CK VSS 80f
crst RST VSS 20f

* thresholds at half the supply, no added delay
aadc [TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 SL SR BOTH CK RST RANGE RESET_B]
+ [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

acosim [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19] [q0 q1 q2 q3 q4 q5] logic_sim

* outputs with 50 ps edges
adac [q0 q1 q2 q3 q4 q5] [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)

.ends rastim_logic
