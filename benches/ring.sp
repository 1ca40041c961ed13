Rastim ring: free-running period of the gated ring
.include $ROOT/build/spice/rastim_ring.spice

* supply, and half of it for the crossings
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* make VBN and VBP with diodes at 10 uA
ibn vdd vbn 10u
xdn vbn vbn 0 0 sg13_lv_nmos w=2u l=8u
ibp vbp 0 10u
xdp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u

* reset for 1 ns, then run freely
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
ven en 0 pwl(0 0 1.5n 0 1.55n {vdd})
venb enb 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)

xring en enb rst vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vdd 0 rastim_ring

* load every tap like three flip-flop inputs
ct0 tap0 0 10f
ct1 tap1 0 10f
ct2 tap2 0 10f
ct3 tap3 0 10f
ct4 tap4 0 10f
ct5 tap5 0 10f
ct6 tap6 0 10f
ct7 tap7 0 10f
ct8 tap8 0 10f
ct9 tap9 0 10f
ct10 tap10 0 10f
ct11 tap11 0 10f
ct12 tap12 0 10f

.control
set num_threads=1
save v(tap12) v(half)

* run 16 ns, since the slow corner reaches its seventh TAP12 edge near 15 ns
tran 3p 16n

* average five periods after the first whole one
* Preset both times, because a failed measure keeps the value that it had.
let first = -1
let last = -1
meas tran first when v(tap12)=v(half) rise=2
meas tran last when v(tap12)=v(half) rise=7
if first > 0 & last > first
  let period_ps = (last - first) / 5 * 1e12
  let tau_ps = period_ps / 26
  echo "period_ps = $&period_ps"
  echo "tau_ps = $&tau_ps"
else
  echo "ring: fewer than seven TAP12 rising edges, no period printed"
end
.endc
.end
