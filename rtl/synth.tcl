# Rastim logic synthesis

set rtl_dir   [file dirname [file normalize [info script]]]
set build_dir [file normalize [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "$rtl_dir/../build"}]]
set cell_dir  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cell_dir/spice/sg13g2_stdcell.spice
set top rastim_logic

# Subcircuit ports, as the SystemVerilog names them and as the decks do
set port_map {}
for {set i 0} {$i < 13} {incr i} { lappend port_map "tap\[$i\]" TAP$i }
foreach name {sl sr both ck rst range reset_b} { lappend port_map $name [string toupper $name] }
for {set i 0} {$i < 6} {incr i} { lappend port_map "code\[$i\]" CODE$i }

file mkdir $build_dir/rtl $build_dir/spice

# Read the kit's cell pins and transistor counts
set pins [dict create]
set transistors [dict create]
set handle [open $cell_spice r]
set cell ""
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set ports [regexp -all -inline {\S+} $ports]
        if {[lrange $ports end-1 end] ne {VDD VSS}} {
            error "$cell does not end in VDD VSS"
        }
        dict set pins $cell [lrange $ports 0 end-2]
        dict set transistors $cell 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp {^X\S*\s.*\ssg13_lv_[np]mos\s} $line]} {
        dict incr transistors $cell
    }
}
close $handle
puts "Read [dict size $pins] cells from $cell_spice"

# Elaborate and map
yosys read_liberty -lib $liberty
yosys read_slang $rtl_dir/rastim_logic.sv
yosys hierarchy -check -top $top
yosys synth -flatten -top $top
yosys dfflibmap -liberty $liberty -dont_use sg13g2_sdf*
yosys abc -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dlygate* -dont_use sg13g2_lgcp* -dont_use sg13g2_slgcp*
yosys opt_clean -purge

# Tie constants
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build_dir/rtl/rastim_logic.stat stat -liberty $liberty

# Write the gate netlist
yosys write_verilog -noattr -noexpr $build_dir/rtl/rastim_logic.v

# Load the cells as black boxes with the pin order of their SPICE models
set stub_file [file tempfile stub_name /tmp/rastim_cells.v]
foreach cell [dict keys $pins] {
    set cell_pins [dict get $pins $cell]
    puts $stub_file "(* blackbox *) module $cell ([join $cell_pins {, }]);"
    foreach pin $cell_pins {
        puts $stub_file "  inout $pin;"
    }
    puts $stub_file "endmodule"
}
close $stub_file
yosys delete =sg13g2_*
yosys read_verilog -lib $stub_name
file delete $stub_name

# Number the internal nets and write raw SPICE
yosys splitnets -ports
yosys rename -hide w:*
yosys opt_clean -purge
set raw_spice $build_dir/spice/rastim_logic.raw.spice
yosys write_spice -neg VSS -pos VDD -top $top $raw_spice

# Name the port nets as in the subcircuit
set net_names [dict create]
set port_list {}
foreach {name upper} $port_map {
    dict set net_names [string map {[ _ ] _} $name] $upper
    lappend port_list $upper
}
lappend port_list VDD VSS

# Rewrite the instances with the power pins
set instances {}
set cell_count 0
set transistor_count 0
array set used {}
set handle [open $raw_spice r]
while {[gets $handle line] >= 0} {
    if {$line eq "" || [string match {\**} $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    if {![string match X* [lindex $fields 0]]} {
        error "unexpected line in $raw_spice: $line"
    }
    set cell [lindex $fields end]
    if {![dict exists $pins $cell]} {
        error "cell $cell has no SPICE model"
    }
    set nets {}
    foreach net [lrange $fields 1 end-1] {
        if {[dict exists $net_names $net]} {
            lappend nets [dict get $net_names $net]
        } elseif {$net in {VDD VSS}} {
            error "constant on a pin of $cell: $line"
        } elseif {[regexp {^[0-9.]+$} $net]} {
            lappend nets n[string map {. _} $net]
        } elseif {[string match _NC* $net]} {
            lappend nets [string tolower $net]
        } else {
            error "unexpected net $net in $raw_spice"
        }
    }
    if {[llength $nets] != [llength [dict get $pins $cell]]} {
        error "pin count of $cell: $line"
    }
    incr cell_count
    incr transistor_count [dict get $transistors $cell]
    incr used($cell)
    lappend instances "X$cell_count [join $nets] VDD VSS $cell"
}
close $handle
file delete $raw_spice

# Write the subcircuit
set handle [open $build_dir/spice/rastim_logic.spice w]
puts $handle "* Rastim logic on sg13g2 standard cells"
puts $handle "* $cell_count cells, $transistor_count transistors"
puts $handle ""
puts $handle ".subckt $top [join $port_list]"
foreach instance $instances {
    puts $handle $instance
}
puts $handle ".ends $top"
close $handle

puts "Cells used:"
foreach cell [lsort [array names used]] {
    puts [format "  %-20s %4d" $cell $used($cell)]
}
puts "Wrote $build_dir/spice/rastim_logic.spice: $cell_count cells, $transistor_count transistors"
