Rastim offset: zero-input differential width, param wide selects the mode
.include $ROOT/spice/rastim_vtc.spice
.include $ROOT/build/spice/rastim_fstage.spice
.include $ROOT/build/spice/rastim_rstage.spice
.include $ROOT/build/spice/rastim_xnor.spice
.include $ROOT/build/spice/rastim_gate.spice
.include $ROOT/build/spice/rastim_order.spice
.include $ROOT/build/spice/rastim_bias.spice
.include $ROOT/build/spice/rastim_clock.spice
.include $ROOT/build/spice/rastim_ring.spice

.param wide=0
.param period={10n+30n*wide} range={wide}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg

* clock through 50 Ohm, 50 ps edges
vck ckin_s 0 pulse(0 {vdd} {period} 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
vrange range 0 {range*vdd}

* column lines at zero input
vinp vinp_s 0 0.85
vinn vinn_s 0 0.85
rcp vinp_s vinp 2k
ccp vinp 0 500f
rcn vinn_s vinn 2k
ccn vinn 0 500f

* converter blocks
xbias iref vbn vbp vdd 0 rastim_bias
xclock ck_in vbn vbp range ck ckd rst vdd 0 rastim_clock
xvtc vinp vinn ck ckd rst vbn vbp range en enb both sl sr pulsep pulsen vdd 0 rastim_vtc
xring en enb rst vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd 0 rastim_ring

* logic input pins, estimated from the standard-cell netlist
ctap0 tap0 0 6f
ctap1 tap1 0 6f
ctap2 tap2 0 6f
ctap3 tap3 0 6f
ctap4 tap4 0 6f
ctap5 tap5 0 6f
ctap6 tap6 0 6f
ctap7 tap7 0 6f
ctap8 tap8 0 6f
ctap9 tap9 0 6f
ctap10 tap10 0 6f
ctap11 tap11 0 6f
ctap12 tap12 0 10f
cboth both 0 30f
csl sl 0 3f
csr sr 0 3f
cck ck 0 80f
crst rst 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(pulsep) v(pulsen) v(range) v(vdd)
op
let tstop = 26n + 78n * v(range) / v(vdd)
tran 20p $&tstop
wrdata offset.txt v(ck) v(pulsep) v(pulsen)
.endc
.end
