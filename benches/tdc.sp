Rastim tdc: gating, order flip-flops, ring and logic driven by set pulse windows
.include $ROOT/build/spice/rastim_gate.spice
.include $ROOT/build/spice/rastim_order.spice
.include $ROOT/build/spice/rastim_ring.spice
.include $ROOT/build/spice/rastim_bias.spice
.include $ROOT/build/spice/rastim_clock.spice
.include $ROOT/benches/logic_cosim.spice
.include $ROOT/build/stimulus/tdc.inc

.param period=10n

* Centre the pulse pairs on the VTC's own width at this corner, so that BOTH lasts as long as in
* the converter: the narrowest pulse of lin100 plus half of its full-scale D (870 + 395 ps at tt,
* 1464 + 426 ps at ss_cold, 580 + 380 ps at ff_hot). The corners differ in supply alone.
.param pulse_width={vdd < 1.14 ? 1890p : vdd > 1.26 ? 960p : 1265p}

* logic as Icarus co-simulation, see benches/logic_cosim.spice
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rastim_logic.vvp"] delay=1e-12

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 rastim_bias

* clock through 50 Ohm, 50 ps edges, and the clock block for CK and RST
vck ckin_s 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
rck ckin_s ck_in 50
xclock ck_in vbn vbp 0 ck ckd rst vdd 0 rastim_clock

* reset released before the first conversion
vrb resetb_s 0 pwl(0 0 1n 0 1.05n {vdd})
rrb resetb_s resetb 50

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
xlogic tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 sl sr both ck rst 0 resetb
+ code0 code1 code2 code3 code4 code5 vdd 0 rastim_logic
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

* bias guess for the operating point
.nodeset v(iref)=0.89 v(vbn)=0.69 v(vbp)=0.41 v(xbias.vbpc)=0.21

* idle gating state
.nodeset v(en)=0 v(both)=0

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(pulsep) v(pulsen) v(both) v(xring.eni) v(xring.enb)
+ v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20p $&tdc_stop

* the switch lines inside the ring
let en = v(xring.eni)
let enb = v(xring.enb)
wrdata tdc.txt v(ck) v(pulsep) v(pulsen) v(both) en enb v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
+ v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
