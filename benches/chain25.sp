Rastim chain25: whole converter over +-400 mV at 25 MS/s, wide range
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
.include $ROOT/build/stimulus/chain25.inc

.param period=40n range=1

* logic as Icarus co-simulation, see benches/logic_cosim.spice
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rastim_logic.vvp"] delay=1e-12

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 20u
rref vdda iref 1meg

* clock through 50 Ohm, 50 ps edges
vck ckin_s 0 pulse(0 {vdd} 10n 50p 50p {period/2-50p} {period})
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
xdut vinp vinn ck_in iref range resetb code0 code1 code2 code3 code4 code5 vdda vddd 0 rastim
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

* start from the operating point, with a bias guess because it can fail at the slow corner
.nodeset v(iref)=0.89 v(xdut.vbn)=0.69 v(xdut.vbp)=0.41 v(xdut.xbias.vbpc)=0.21
.nodeset v(xdut.xvtc.xfp.x)=1.2 v(xdut.xvtc.xrp.x)=1.2 v(xdut.xvtc.xfn.x)=1.2 v(xdut.xvtc.xrn.x)=1.2

* Name the starved nodes of the extracted core too, because sign-off renames the schematic's
* nets only one level down. The name that a netlist lacks is ignored with a warning.
.nodeset v(xdut.xvtc.xfp_x)=1.2 v(xdut.xvtc.xrp_x)=1.2 v(xdut.xvtc.xfn_x)=1.2 v(xdut.xvtc.xrn_x)=1.2

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ck) v(xdut.pulsep) v(xdut.pulsen) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12)
tran 20p 536n
let ck = v(xdut.ck)
let pulsep = v(xdut.pulsep)
let pulsen = v(xdut.pulsen)
let tap0 = v(xdut.tap0)
let tap1 = v(xdut.tap1)
let tap2 = v(xdut.tap2)
let tap3 = v(xdut.tap3)
let tap4 = v(xdut.tap4)
let tap5 = v(xdut.tap5)
let tap6 = v(xdut.tap6)
let tap7 = v(xdut.tap7)
let tap8 = v(xdut.tap8)
let tap9 = v(xdut.tap9)
let tap10 = v(xdut.tap10)
let tap11 = v(xdut.tap11)
let tap12 = v(xdut.tap12)
wrdata chain25.txt ck pulsep pulsen v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
.endc
.end
