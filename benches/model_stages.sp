Rastim model: starving current of the F and R stages and its noise
* Both stages are held in the precharge phase, where the dump device carries the whole
* starving current from the stage's own supply, so that supply reads I(v). The extraction
* of the core is capacitance only, so these leaves carry the same currents as the drawn core.

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 rastim_bias

* stages in precharge, each on its own supply
vck ck 0 0
vrange range 0 0
vin vin 0 dc {vcm} ac 1
vsupf vddf 0 {vdd}
vsupr vddr 0 {vdd}
xf ck vin vbn vbp range af vddf 0 rastim_fstage
xr ck vin vbn vbp range br vddr 0 rastim_rstage
caf af 0 5f
cbr br 0 5f

* supply currents as voltages for .noise, 1 V per A
hf sensef 0 vsupf 1
hr senser 0 vsupr 1

.control
set wr_singlescale
set wr_vecnames
dc vin @VSTART@ @VSTOP@ @VSTEP@
let current_f = -i(vsupf)
let current_r = -i(vsupr)
wrdata stages_dc.txt current_f current_r
ac lin 1 1meg 1meg
let load = -imag(i(vin)) / (2 * pi * 1e6)
wrdata stages_ac.txt load
noise v(sensef) vin dec 20 1k 100g
setplot noise1
wrdata stages_noise_f.txt onoise_spectrum
noise v(senser) vin dec 20 1k 100g
setplot noise3
wrdata stages_noise_r.txt onoise_spectrum
quit
.endc
.end
