Rastim model: VTC staircase for the model's edge charges and its sensitivity

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg

* clock through 50 Ohm, 50 ps edges
vck ckin_s 0 pulse(0 {vdd} {first} 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
vrange range 0 {range*vdd}

* column lines
rcp vinp_s vinp 2k
ccp vinp 0 500f
rcn vinn_s vinn 2k
ccn vinn 0 500f

* converter blocks
xbias iref vbn vbp vdd 0 rastim_bias
xclock ck_in vbn vbp range ck ckd rst vdd 0 rastim_clock
xvtc vinp vinn ck ckd rst vbn vbp range en both sl sr pulsep pulsen vdd 0 rastim_vtc

* ring switch line as its load, measured in the ring deck, because the running ring costs twenty times the rest of this deck
cen en 0 {cen}

* logic input pins, estimated from the standard-cell netlist
cboth both 0 30f
csl sl 0 3f
csr sr 0 3f
cck ck 0 80f
crst rst 0 20f

* The deck runs at reltol 1e-3 to save a third of its CPU; at tt the differential widths
* moved by less than 0.5 ps against reltol 1e-4.
.option reltol=1e-3

* bias and starved-node guesses for the operating point, which can fail at the slow corner
.nodeset v(iref)=0.89 v(vbn)=0.69 v(vbp)=0.41 v(xbias.vbpc)=0.21
.nodeset v(xvtc.xfp_x)=1.2 v(xvtc.xrp_x)=1.2 v(xvtc.xfn_x)=1.2 v(xvtc.xrn_x)=1.2

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(ckd) v(pulsep) v(pulsen) v(vinp) v(vinn)
tran 20p @STOP@
wrdata @WAVE@ v(ck) v(ckd) v(pulsep) v(pulsen) v(vinp) v(vinn)
quit
.endc
.end
