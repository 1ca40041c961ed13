Rastim model: gating cell and ring driven by set window pairs, for the model's counting law

.param period=10n

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 rastim_bias

* clock through 50 Ohm, 50 ps edges
vck ckin_s 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
xclock ck_in vbn vbp 0 ck ckd rst vdd 0 rastim_clock

* pulse pairs through inverters sized as the XNOR output buffer
rpp pp_s pp 50
rpn pn_s pn 50
xpp1 pulsep pp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp2 pulsep pp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn1 pulsen pn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn2 pulsen pn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cpp pulsep 0 2f
cpn pulsen 0 2f

* blocks under test
xgate pulsep pulsen ck gp gn en both vdd 0 rastim_gate
xorder gp gn rst sl sr vdd 0 rastim_order
xring en rst vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd 0 rastim_ring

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

.nodeset v(iref)=0.89 v(vbn)=0.69 v(vbp)=0.41 v(xbias.vbpc)=0.21
.nodeset v(en)=0 v(both)=0

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(pulsep) v(pulsen) v(both) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
tran 20p @STOP@
wrdata @WAVE@ v(ck) v(pulsep) v(pulsen) v(both) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
quit
.endc
.end
