Rastim power: whole converter at 100 MS/s, each block from its own supply
.include $ROOT/spice/rastim_vtc.spice
.include $ROOT/build/spice/rastim_fstage.spice
.include $ROOT/build/spice/rastim_rstage.spice
.include $ROOT/build/spice/rastim_xnor.spice
.include $ROOT/build/spice/rastim_gate.spice
.include $ROOT/build/spice/rastim_order.spice
.include $ROOT/build/spice/rastim_bias.spice
.include $ROOT/build/spice/rastim_clock.spice
.include $ROOT/build/spice/rastim_ring.spice
.include $ROOT/build/spice/rastim_logic.spice
.include $ROOT/build/stimulus/power.inc

.param period=10n range=0

* one source for each block, all at the supply, as the top level joins them on VDDA and VDDD
* The logic supply rises from zero after the operating point, because that point does not
* converge with the standard cells powered; RESET_B holds the logic until the clock starts.
vbias vdd_bias 0 {vdd}
vclock vdd_clock 0 {vdd}
vvtc vdd_vtc 0 {vdd}
vring vdd_ring 0 {vdd}
vlogic vdd_logic 0 pwl(0 0 0.5n {vdd})
iref vdd_bias iref 20u
rref vdd_bias iref 1meg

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

* converter as in the top level
xbias iref vbn vbp vdd_bias 0 rastim_bias
xclock ck_in vbn vbp range ck ckd rst vdd_clock 0 rastim_clock
xvtc vinp vinn ck ckd rst vbn vbp range en both sl sr pulsep pulsen vdd_vtc 0 rastim_vtc
xring en rst vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd_ring 0 rastim_ring
xlogic tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 sl sr both ck rst range resetb
+ code0 code1 code2 code3 code4 code5 vdd_logic 0 rastim_logic

* each code bit loaded by a flip-flop input
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

* bias guess for the operating point, which can fail at the slow corner
.nodeset v(iref)=0.89 v(vbn)=0.69 v(vbp)=0.41 v(xbias.vbpc)=0.21
.nodeset v(xvtc.xfp.x)=1.2 v(xvtc.xrp.x)=1.2 v(xvtc.xfn.x)=1.2 v(xvtc.xrn.x)=1.2

.control
save i(vbias) i(vclock) i(vvtc) i(vring) i(vlogic) v(vdd_bias)
tran 20p 40n
let supply_volts = v(vdd_bias)[length(v(vdd_bias)) - 1]

* average two settled conversions, -300 mV then +300 mV, after a warm-up
* Preset each average positive, because a failed measure keeps its old value.
let i_bias = 1
let i_clock = 1
let i_vtc = 1
let i_ring = 1
let i_logic = 1
meas tran i_bias avg i(vbias) from=20n to=40n
meas tran i_clock avg i(vclock) from=20n to=40n
meas tran i_vtc avg i(vvtc) from=20n to=40n
meas tran i_ring avg i(vring) from=20n to=40n
meas tran i_logic avg i(vlogic) from=20n to=40n
if i_bias < 0 & i_clock < 0 & i_vtc < 0 & i_ring < 0 & i_logic < 0
  let bias_uw = -i_bias * supply_volts * 1e6
  let clock_uw = -i_clock * supply_volts * 1e6
  let vtc_uw = -i_vtc * supply_volts * 1e6
  let ring_uw = -i_ring * supply_volts * 1e6
  let logic_uw = -i_logic * supply_volts * 1e6
  let power_mw = (bias_uw + clock_uw + vtc_uw + ring_uw + logic_uw) / 1000
  echo "bias_uw = $&bias_uw"
  echo "clock_uw = $&clock_uw"
  echo "vtc_uw = $&vtc_uw"
  echo "ring_uw = $&ring_uw"
  echo "logic_uw = $&logic_uw"
  echo "power_mw = $&power_mw"
else
  echo "power: a block's average supply current was not measured"
end
.endc
.end
