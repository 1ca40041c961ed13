Rastim model: stage delay of the free-running ring on its own bias

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 rastim_bias

* reset for 1 ns, then run freely
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
ven en 0 pwl(0 0 1.5n 0 1.55n {vdd})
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

.nodeset v(iref)=0.89 v(vbn)=0.69 v(vbp)=0.41 v(xbias.vbpc)=0.21

.control
set wr_singlescale
set wr_vecnames
save v(tap12) i(ven)
tran 10p @STOP@
wrdata ring.txt v(tap12) i(ven)
quit
.endc
.end
