# Rastim logic timing

# Load the ring period of the corner being timed
# The report loads one corner at a time and sets its own. The flow loads both and takes the fast
# period, so that it repairs the counters and the mid capture where they are tightest.
if {![info exists ring_period]} {
    set ring_period 0.400
}
set ck_period 10.0
set quiet_gap 0.5

# CK, and BOTH at its latest
# BOTH is formed from the CK-gated pulses, after the later leading edge (2.4 ns at ss_cold at the
# latest) and its own delay, so 3.5 ns after CK rises is taken as its latest rise.
create_clock -name ck   -period $ck_period -waveform [list 0 [expr {$ck_period / 2}]] [get_ports ck]
create_clock -name both -period $ck_period -waveform [list 3.5 [expr {$ck_period / 2}]] [get_ports both]

# Ring tap clocking the lap counters
create_clock -name ring -period $ring_period [get_ports {tap[12]}]

# Time the ring against the captures by its own stops alone
# The ring stops at least the quiet gap before CK falls and is reset only after CK falls. At the mid
# capture the encoder reads only a counter clocked eleven stages or more before the ring stopped.
# Neither kind of path has a hold check, because the ring moves again only in the next conversion.
set tap_inputs [get_ports {tap[0] tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7] tap[8] tap[9] tap[10] tap[11]}]
set_input_delay 0 -clock ring $tap_inputs
set_max_delay $quiet_gap -from [get_clocks ring] -to [get_clocks ck]
set_max_delay [expr {11 * $ring_period / 26}] -from [get_clocks ring] -to [get_clocks both]
set_false_path -hold -from [get_clocks ring] -to [get_clocks {ck both}]

# Order flip-flops settle before the quiet gap and clear after CK falls
set_input_delay -max [expr {$ck_period / 2 - $quiet_gap}] -clock ck [get_ports {sl sr}]
set_input_delay -min [expr {$ck_period / 2 + 1.0}] -clock ck [get_ports {sl sr}]

# RANGE changes only just after CK rises
set_input_delay 1.0 -clock ck [get_ports range]

# Leave the resets untimed
# RST is released as CK rises, and the ring's first transition comes after the earliest leading
# edge. RESET_B is asynchronous to the whole block.
set_false_path -from [get_ports {rst reset_b}]

set_output_delay 2.0 -clock ck [get_ports {code[*]}]
set_load 0.005 [get_ports {code[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
