Rastim startup: whole converter from a supply ramp to its first settled code
.include $ROOT/spice/rastim.spice
.include $ROOT/spice/rastim_vtc.spice
.include $ROOT/build/spice/rastim_fstage.spice
.include $ROOT/build/spice/rastim_rstage.spice
.include $ROOT/build/spice/rastim_xnor.spice
.include $ROOT/build/spice/rastim_gate.spice
.include $ROOT/build/spice/rastim_order.spice
.include $ROOT/build/spice/rastim_bias.spice
.include $ROOT/build/spice/rastim_clock.spice
.include $ROOT/build/spice/rastim_ring.spice
.include $ROOT/benches/logic_cosim.spice

.param period=10n range=0 ramp=10n vin=0.15

* logic as Icarus co-simulation, see benches/logic_cosim.spice
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rastim_logic.vvp"] delay=1e-12

* supplies ramped from zero, every node starts at zero
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
iref vdda iref 20u
rref vdda iref 1meg

* clock from the end of the ramp, 50 Ohm and 50 ps edges
vck ckin_s 0 pulse(0 {vdd} {ramp} 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
vrange range 0 {range*vdd}

* reset released one period after the ramp
vrb resetb_s 0 pwl(0 0 {ramp+period/2} 0 {ramp+period/2+100p} {vdd})
rrb resetb_s resetb 50

* column lines at a constant +150 mV, ramped with the supply
vinp vinp_s 0 pwl(0 0 {ramp} {0.85+vin/2})
vinn vinn_s 0 pwl(0 0 {ramp} {0.85-vin/2})
rcp vinp_s vinp 2k
ccp vinp 0 500f
rcn vinn_s vinn 2k
ccn vinn 0 500f

* converter, each code bit loaded by a flip-flop input
xdut vinp vinn ck_in iref range resetb code0 code1 code2 code3 code4 code5 vdda vddd 0 rastim
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ck) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.vbn) v(xdut.vbp)
tran 20p 200n uic
let ck = v(xdut.ck)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
wrdata startup.txt ck v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) vbn vbp
.endc
.end
