Rastim power: whole converter from its supply at 100 MS/s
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
.include $ROOT/build/spice/rastim_logic.spice
.include $ROOT/build/stimulus/power.inc

.param period=10n range=0

* supply and reference
* supply ramped up, because the operating point of the cell netlist does not converge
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

* bias near its typical operating point, so that it settles within the warm-up after the supply ramp
.ic v(iref)=0.89 v(xdut.vbn)=0.69 v(xdut.vbp)=0.41 v(xdut.xbias.vbpc)=0.21

.control
save i(vdd) v(vdd)
tran 20p 40n uic
meas tran supply avg i(vdd) from=20n to=40n
if supply < 0
  let supply_volts = v(vdd)[length(v(vdd)) - 1]
  let power_mw = -supply * supply_volts * 1000
  echo "power_mw = $&power_mw"
end
.endc
.end
