Rastim chain: whole converter over +-300 mV at 100 MS/s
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
.include $ROOT/build/stimulus/chain.inc

.param period=10n range=0

* logic as Icarus co-simulation, see benches/logic_cosim.spice
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rastim_logic.vvp"] delay=1e-12

* supply and reference
* supply ramped up from zero, because the operating point fails at the slow corner
vdd vdd 0 pwl(0 0 1n {vdd})
iref vdd iref 20u
rref vdd iref 1meg

* clock through 50 Ohm, 50 ps edges
vck ckin_s 0 pulse(0 {vdd} {period} 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
vrange range 0 {range*vdd}

* reset released before the warm-up conversion
vrb resetb_s 0 pwl(0 0 3n 0 3.1n {vdd})
rrb resetb_s resetb 50

* column lines
rcp vinp_s vinp 2k
ccp vinp 0 500f
rcn vinn_s vinn 2k
ccn vinn 0 500f

* converter, each code bit loaded by a flip-flop input
xdut vinp vinn ck_in iref range resetb code0 code1 code2 code3 code4 code5 vdd 0 rastim
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

* replica of the ring with its own bias, free-running during the warm-up only, for the stage delay
ven2 en2 0 pwl(0 0 2n 0 2.05n {vdd} 9n {vdd} 9.05n 0)
venb2 enb2 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 9n 0 9.05n {vdd})
iref2 vdd iref2 20u
rref2 vdd iref2 1meg
xbias2 iref2 vbn2 vbp2 vdd 0 rastim_bias
xring2 en2 enb2 0 vbn2 vbp2 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 ringtap vdd 0 rastim_ring
cr0 r0 0 6f
cr1 r1 0 6f
cr2 r2 0 6f
cr3 r3 0 6f
cr4 r4 0 6f
cr5 r5 0 6f
cr6 r6 0 6f
cr7 r7 0 6f
cr8 r8 0 6f
cr9 r9 0 6f
cr10 r10 0 6f
cr11 r11 0 6f
cr12 ringtap 0 10f

* bias near its typical operating point, so that it settles within the warm-up after the supply ramp
.ic v(iref)=0.89 v(xdut.vbn)=0.69 v(xdut.vbp)=0.41 v(xdut.xbias.vbpc)=0.21

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ck) v(xdut.pulsep) v(xdut.pulsen) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ringtap)
tran 20p 260n uic
let ck = v(xdut.ck)
let pulsep = v(xdut.pulsep)
let pulsen = v(xdut.pulsen)
wrdata chain.txt ck pulsep pulsen v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ringtap)
.endc
.end
