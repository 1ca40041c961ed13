# Rastim VTC core layout

# Device sizes in um, one group per leaf cell (W L for MOS, W L of the MIM for caps)
set sizes {
  fstage {
    MCKP 2 0.13   MCKN 1 0.13
    MGS1 4 0.13   MGS2 2 0.13   MGS3 0.5 0.13  MGS4 0.5 0.13
    MGDP 2 0.13   MGDN 1 0.13
    MPB 2 0.5     MPS 1 0.13
    MSW 4 0.26    MSD 4 0.26
    MIN 2 8       MFX 3 8
    CL 2.6 2.6    CR 3.5 3.5    MRG 2 0.13
    MK1 1 0.13    MK2 1 0.13
    MI1P 2 0.5    MI1N 1 1      MI2P 1 0.13  MI2N 1 0.26
  }
  rstage {
    MCKP 2 0.13   MCKN 1 0.13
    MGS1 4 0.13   MGS2 2 0.13   MGS3 0.5 0.13  MGS4 0.5 0.13
    MGDP 2 0.13   MGDN 1 0.13
    MPB 2 0.5     MPS 1 0.13
    MSW 4 0.26    MSD 4 0.26
    MIN 2 8       MFX 3 8
    CL 2.6 2.6    CR 3.5 3.5    MRG 2 0.13
    MK1 1 0.13    MK2 1 0.13
    MI1P 2 0.5    MI1N 1 1      MI2P 1 0.13  MI2N 1 0.26
    MI3P 2 0.13   MI3N 1 0.13
  }
  xnor {
    MAIP 2 0.13   MAIN 1 0.13    MBIP 2 0.13  MBIN 1 0.13
    MN1 2 0.13    MN2 2 0.13     MN3 2 0.13   MN4 2 0.13
    MP1 4 0.13    MP2 4 0.13     MP3 4 0.13   MP4 4 0.13
    MO1P 2 0.13   MO1N 1 0.13    MO2P 4 0.13  MO2N 2 0.13
  }
  gate {
    MGP1 4 0.13   MGP2 4 0.13    MGP3 4 0.13  MGP4 4 0.13
    MGN1 4 0.13   MGN2 4 0.13    MGN3 4 0.13  MGN4 4 0.13
    MIPP 8 0.13   MIPN 6 0.13    MINP 8 0.13  MINN 6 0.13
    MX1 2 0.13    MX2 2 0.13     MX3 2 0.13   MX4 2 0.13
    MX5 4 0.13    MX6 4 0.13     MX7 4 0.13   MX8 4 0.13
    MEN1P 4 0.13  MEN1N 2 0.13   MEN2P 6 0.13 MEN2N 3 0.13
    MB1 4 0.13    MB2 4 0.13     MB3 1 0.13   MB4 1 0.13
    MD1P 1 0.8    MD1N 0.5 0.8   MD2P 2 0.5   MD2N 1 0.5
    MD3P 2 0.13   MD3N 1 0.13    MD4P 2 0.13  MD4N 1 0.13
  }
  order {
    MLQP1 2 0.13  MLQP2 2 0.13   MLQP3 0.5 0.13  MLQP4 0.5 0.13
    MLBP1 2 0.13  MLBP2 2 0.13   MLBP3 0.5 0.13  MLBP4 0.5 0.13
    MLQN1 2 0.13  MLQN2 2 0.13   MLQN3 0.5 0.13  MLQN4 0.5 0.13
    MLBN1 2 0.13  MLBN2 2 0.13   MLBN3 0.5 0.13  MLBN4 0.5 0.13
    MAP1 1 0.13   MAP2 1 0.13    MAP3 1 0.13     MAP4 1 0.13
    MAN1 1 0.13   MAN2 1 0.13    MAN3 1 0.13     MAN4 1 0.13
    MSLP 1 0.13   MSLN 0.5 0.13  MSLDP 1 0.13    MSLDN 0.5 0.13
    MFDP1 2 0.13  MFDP2 2 0.13   MFDP3 0.5 0.13  MFDP4 0.5 0.13
    MFDN1 2 0.13  MFDN2 2 0.13   MFDN3 0.5 0.13  MFDN4 0.5 0.13
    MTRP1 1 0.13  MTRP2 1 0.13   MTRP3 1 0.13    MTRP4 1 0.13
    MTRN1 1 0.13  MTRN2 1 0.13   MTRN3 1 0.13    MTRN4 1 0.13
    MSRP 1 0.13   MSRN 0.5 0.13  MSRDP 1 0.13    MSRDN 0.5 0.13
  }
}

set sizes [dict map {cell list} $sizes {
  set table [dict create]
  foreach {name w l} $list { dict set table $name [list $w $l] }
  set table
}]

# Floorplan
# Core P is placed left of the axis and core N is its mirror image on the right. The
# input devices and fixed sources of the four stages sit in arrays across the axis, all
# in one orientation with dummies at the ends. Each array has an F row and an
# R row, and a core's F and R devices share a column, so a linear gradient moves both
# edges of a pulse alike and drops out of the differential width.
set left {xfp xrp xpp}
set right {xfn xrn xpn}
set matched {MIN MFX}
set matched_row {fstage matched_f rstage matched_r}
set mirrored_rows {island_f matched_f matched_r island_r core_pmos core_nmos gate_pmos gate_nmos logic_pmos logic_nmos}
set logic_cells {xorder}
set gate_cell xgate

# Each starved node X and its range node XR stay inside an island, above the matched rows
# for the F stages and below them for the R stages, with the X and XR via stacks and the
# loads at its outer end. From the axis the island holds the PMOS that touch neither X nor
# XR, the precharge switch and first-inverter PMOS, then the NMOS: the steering pair with
# its NOR2 and dump-gate inverter beside it, the latch, the first and second inverters and
# the range switch. X and XR run on Metal1 below the devices and start at the precharge
# switch, so no track of another net passes over them and every riser that must cross an
# island row keeps to the corridor between the axis and that switch. TAIL stays between
# the matched rows and the islands, so that no edge elsewhere in the block kicks it, and
# the second inverter drives the long wire out of the island.
set island {MI2P MGS1 MGS2 MGDP MPS MI1P MGDN MGS3 MGS4 MSD MSW MK2 MK1 MI1N MI2N MRG}
set island_row {fstage island_f rstage island_r}
set island_gap 0.9
set island_corridor 1.2

# The gating and order cells are mirrored too: a device whose name begins with the first
# prefix of a pair is placed left of the axis, its partner with the second prefix at the
# mirrored place, and the devices without a partner in the middle
set logic_pairs {
  MGP MGN  MIP MIN
  MLQP MLQN  MLBP MLBN  MAP MAN  MFDP MFDN  MTRP MTRN
  MSLP MSLDP  MSLN MSLDN  MSRP MSRDP  MSRN MSRDN
}

# Drawing rules used by the wiring
set pitch 0.46
set gap 0.4
set tap_every 6
set channel_margin 0.6

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
random seed 1

# Read netlists
proc read_lines {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  regsub -all {\n\+} $text " " text
  return [split $text "\n"]
}

proc number {text} {
  if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $text -> value unit]} { error "bad number $text" }
  set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0]
  return [expr {$value * [dict get $scale $unit] * 1e6}]
}

set top_ports {}
set instances {}
foreach line [read_lines [file join $root spice rastim_vtc.spice]] {
  set words [regexp -all -inline {\S+} $line]
  if {[lindex $words 0] eq ".subckt"} { set top_ports [lrange $words 2 end] }
  if {[string match -nocase x* [lindex $words 0]]} {
    lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [string map {rastim_ ""} [lindex $words end]]]
  }
}

# Flatten: every device with its nets, size and kind
set devices {}
foreach instance $instances {
  lassign $instance iname inets cell
  set path [file join $root build spice rastim_$cell.spice]
  set map [dict create VDD VDD VSS VSS]
  foreach line [read_lines $path] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
      foreach port [lrange $words 2 end] net $inets { dict set map $port $net }
      continue
    }
    if {![string match X* [lindex $words 0]]} continue
    set name [string range [lindex $words 0] 1 end]
    if {![dict exists $sizes $cell $name]} { error "$cell.$name has no size in the layout table" }
    set model [lsearch -inline -glob $words {sg13_lv_*}]
    if {$model eq ""} { set model [lsearch -inline -glob $words cap_cmim] }
    set count [expr {$model eq "cap_cmim" ? 2 : 4}]
    set nets {}
    foreach pin [lrange $words 1 $count] {
      if {[dict exists $map $pin]} { lappend nets [dict get $map $pin] } else { lappend nets $iname/$pin }
    }
    lassign [dict get $sizes $cell $name] w l
    foreach word $words {
      if {[regexp {^(w|l)=(.*)$} $word -> key value] && abs([number $value] - [set $key]) > 1e-3} {
        puts "warning: $iname.$name $key is [number $value] in the schematic and [set $key] in the layout table"
      }
    }
    lappend devices [dict create inst $iname cell $cell name $name model $model nets $nets w $w l $l]
  }
}
puts "layout: [llength $devices] devices in [llength $instances] instances"

# Geometry helpers
proc um {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
  paint $layer
}
proc via {kind x y {size 0.2}} {
  set half [expr {$size / 2.0}]
  box [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
  units internal
  sg13g2::${kind}_draw
  units microns
}

# Generate each device size once, then place copies by their origin
set generated [dict create]
proc place {kind w l x y {gate top}} {
  global generated
  set key "$kind $w $l $gate"
  box [um $x]um [um $y]um [um $x]um [um $y]um
  if {![dict exists $generated $key]} {
    set before [cellname list children rastim_vtc]
    if {$kind eq "cap_cmim"} {
      set parameters [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l]]
    } else {
      set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] [dict create w $w l $l topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] viagate 0]]
    }
    box 0 0 0 0
    magic::gencell sg13g2::[expr {$kind eq "cap_cmim" ? "cap_cmim" : "sg13_lv_$kind"}] generated_[dict size $generated] {*}$parameters
    set made [lindex [lmap child [cellname list children rastim_vtc] {expr {$child in $before ? [continue] : $child}}] 0]
    select cell generated_[dict size $generated]
    delete
    dict set generated $key $made
    box [um $x]um [um $y]um [um $x]um [um $y]um
  }
  getcell [dict get $generated $key] child 0 0
}

load rastim_vtc
box 0 0 0 0

# Assign rows
set rows [dict create island_f {} island_r {} core_pmos {} core_nmos {} matched_f {} matched_r {} gate_pmos {} gate_nmos {} logic_pmos {} logic_nmos {}]
set loads {}
foreach device $devices {
  set inst [dict get $device inst]
  if {$inst eq $gate_cell} { continue }
  set name [dict get $device name]
  set kind [expr {[string match *pmos [dict get $device model]] ? "pmos" : "nmos"}]
  if {[dict get $device model] eq "cap_cmim"} {
    lappend loads $device
  } elseif {$name in $matched} {
    dict lappend rows [dict get $matched_row [dict get $device cell]] $device
  } elseif {$name in $island && [dict exists $island_row [dict get $device cell]]} {
    dict lappend rows [dict get $island_row [dict get $device cell]] $device
  } elseif {$inst in $logic_cells} {
    dict lappend rows logic_$kind $device
  } else {
    dict lappend rows core_$kind $device
  }
}

# Pack devices outward from start (direction +1 or -1), with a tap after every few devices
proc pack {devices start direction {every 0}} {
  global gap tap_every
  if {$every == 0} { set every $tap_every }
  set placed {}
  set edge $start
  set count 0
  foreach device $devices {
    set half [expr {[dict get $device l] / 2.0 + 0.34}]
    set x [expr {$edge + $direction * $half}]
    lappend placed [list $device $x]
    set edge [expr {$x + $direction * ($half + $gap)}]
    incr count
    if {$count % $every == 0 && $count < [llength $devices]} {
      lappend placed [list tap [expr {$edge + $direction * 0.22}]]
      set edge [expr {$edge + $direction * (0.44 + $gap)}]
    }
  }
  lappend placed [list tap [expr {$edge + $direction * 0.22}]]
  return $placed
}

# Place rows in x; mirrored rows get a tap on the axis
set axis_tap [list tap 0.0]
set start [expr {0.22 + $gap}]
set placements [dict create]
foreach kind {pmos nmos} {
  set members [dict create]
  foreach device [dict get $rows core_$kind] { dict lappend members [dict get $device inst] $device }
  set left_devices [concat {*}[lmap inst $left {expr {[dict exists $members $inst] ? [dict get $members $inst] : {}}}]]
  set right_devices [concat {*}[lmap inst $right {expr {[dict exists $members $inst] ? [dict get $members $inst] : {}}}]]
  dict set placements core_$kind [concat [list $axis_tap] [pack $left_devices -$start -1] [pack $right_devices $start 1]]
}
foreach row {matched_f matched_r} {
  foreach side {left right} direction {-1 1} {
    set sequence {}
    foreach name $matched {
      foreach device [dict get $rows $row] {
        if {[dict get $device inst] in [set $side] && [dict get $device name] eq $name} { lappend sequence $device }
      }
    }
    lappend sequence [dict replace [lindex $sequence end] inst dummy name dummy nets {VSS VSS VSS VSS}]
    dict lappend placements $row {*}[pack $sequence [expr {$direction * $start}] $direction 99]
  }
  dict set placements $row [concat [list $axis_tap] [dict get $placements $row]]
}

# Mirror the paired devices of a logic row about the axis, with the others in the middle
set logic_mirror {}
proc place_logic {row} {
  global rows logic_pairs logic_mirror placements gap
  set members [dict create]
  foreach device [dict get $rows $row] { dict set members "[dict get $device inst] [dict get $device name]" $device }
  set centre {}
  set lefts {}
  set rights {}
  foreach device [dict get $rows $row] {
    set name [dict get $device name]
    set role centre
    foreach {one other} $logic_pairs {
      set partner "[dict get $device inst] $other[string range $name [string length $one] end]"
      if {[string match $one* $name] && [dict exists $members $partner]} {
        lappend lefts $device
        lappend rights [dict get $members $partner]
        lappend logic_mirror [list $device [dict get $members $partner]]
        set role pair
        break
      }
      if {[string match $other* $name] && [dict exists $members "[dict get $device inst] $one[string range $name [string length $other] end]"]} {
        set role pair
        break
      }
    }
    if {$role eq "centre"} { lappend centre $device }
  }
  if {[llength $centre] == 0} {
    set placed [list [list tap 0.0]]
    set edge [expr {0.22 + $gap}]
  } else {
    set placed [lrange [pack $centre 0.0 1 99] 0 end-1]
    set width [expr {[lindex $placed end 1] + [dict get [lindex $placed end 0] l] / 2.0 + 0.34}]
    set placed [lmap entry $placed {list [lindex $entry 0] [expr {[lindex $entry 1] - $width / 2.0}]}]
    set edge [expr {$width / 2.0 + $gap}]
  }
  dict set placements $row [concat $placed [pack $lefts -$edge -1] [pack $rights $edge 1]]
}

# Order cell
place_logic logic_pmos
place_logic logic_nmos

# Gating cell
# rastim_gate has a PMOS and an NMOS row of its own between the cores and the order cell,
# and only this part and the gate group of the size table place them, so that the cell
# can be redrawn alone. The tracks and risers below wire its rows with the others.
foreach kind {pmos nmos} {
  foreach device $devices {
    if {[dict get $device inst] eq $gate_cell && [string match *$kind [dict get $device model]]} {
      dict lappend rows gate_$kind $device
    }
  }
  place_logic gate_$kind
}

# Place the islands outward from an n-tap on the axis, with room for risers beside it
set island_edge [dict create]
foreach row {island_f island_r} {
  set entries [list [list ntap 0.0]]
  foreach side {-1 1} members [list $left $right] {
    set edge [expr {0.22 + $island_corridor}]
    set previous pmos
    foreach name $island {
      set device [lsearch -inline -nocase [lmap device [dict get $rows $row] {
        expr {[dict get $device inst] in $members && [dict get $device name] eq $name ? $device : [continue]}
      }] *]
      if {$device eq ""} { continue }
      set model [expr {[string match *pmos [dict get $device model]] ? "pmos" : "nmos"}]
      if {$model ne $previous} { set edge [expr {$edge + $island_gap}] }
      set previous $model
      set half [expr {[dict get $device l] / 2.0 + 0.34}]
      lappend entries [list $device [expr {$side * ($edge + $half)}]]
      set edge [expr {$edge + 2.0 * $half + $gap}]
    }
    lappend entries [list ptap [expr {$side * ($edge + 0.22)}]]
    dict set island_edge $row [expr {$edge + 0.44}]
  }
  dict set placements $row $entries
}
set row_order {island_f matched_f matched_r island_r core_pmos core_nmos gate_pmos gate_nmos logic_pmos logic_nmos}
set row_kind {island_f island core_pmos pmos core_nmos nmos matched_f nmos matched_r nmos gate_pmos pmos gate_nmos nmos logic_pmos pmos logic_nmos nmos island_r island}

# Nets that stay inside an island
proc local {net} { return [regexp {/XR?$} $net] }

# Pins: x, net, row, side (up to the gate channel, down to the diffusion channel) and height above the row base
set pins {}
foreach row $row_order {
  foreach entry [dict get $placements $row] {
    lassign $entry device x
    if {$device in {tap ntap ptap}} {
      set net [expr {$device eq "ntap" || ($device eq "tap" && [dict get $row_kind $row] eq "pmos") ? "VDD" : "VSS"}]
      lappend pins [list $x $net $row down 0.1]
      continue
    }
    lassign [dict get $device nets] drain gate source
    set l [dict get $device l]

    # The devices are symmetric, so on the right of the axis the drain is taken on the
    # right-hand diffusion and every pin lies at the mirror image of its partner's.
    # A device gated by X takes its drain and source up, so that its output never crosses
    # the X line below it.
    if {$row in $mirrored_rows && $x > 0} { lassign [list $source $drain] drain source }
    set away [expr {[local $gate] ? "up" : "down"}]
    foreach pin [list \
        [list [expr {$x - $l / 2.0 - 0.19}] $drain $row $away 0.135] \
        [list [expr {$x + $l / 2.0 + 0.19}] $source $row $away 0.135] \
        [list $x $gate $row up [expr {[dict get $device w] + 0.62}]]] {
      if {![local [lindex $pin 1]]} { lappend pins $pin }
    }
  }
}

# Loads beside each island, from the axis outward: X stack, CR over the XR stack, CL.
# The X line runs 0.75 um below the row base, the XR line 0.5 um below it, and the loads
# are centred 0.9 um above the X line.
set x_drop 0.75
set xr_drop 0.5
set load_rise 0.9
set mim_edge 0.6
set column_gap 1.0
set tm1 1.64
set cl_w [tcl::mathfunc::max {*}[lmap device $loads {expr {[dict get $device name] eq "CL" ? [dict get $device w] : [continue]}}]]
set cr_w [tcl::mathfunc::max {*}[lmap device $loads {expr {[dict get $device name] eq "CR" ? [dict get $device w] : [continue]}}]]
set cl_half [expr {$cl_w / 2.0 + $mim_edge}]
set cr_half [expr {$cr_w / 2.0 + $mim_edge}]
set load_half [expr {max($cl_half, $cr_half)}]
set island_loads [dict create]
dict for {row edge} $island_edge {
  set stack_x [expr {$edge + 1.1}]
  set cr_x [expr {$stack_x + 1.1 + $cr_half}]
  set cl_x [expr {$cr_x + $cr_half + $column_gap + $cl_half}]
  dict set island_loads $row [dict create stack $stack_x range [expr {$cr_x - $cr_half + 0.5}] \
    CR $cr_x CL $cl_x ground [expr {$cl_x - $cl_half + 0.5}]]
}

# Take each CL bottom plate down to the VSS track of its island
dict for {row places} $island_loads {
  foreach side {-1 1} {
    lappend pins [list [expr {$side * [dict get $places ground]}] VSS $row down [expr {-$x_drop - $xr_drop}]]
  }
}

# Risers of island nets stay clear of the stacks and loads
set island_limit [expr {[tcl::mathfunc::min {*}[dict values $island_edge]] - 0.35}]

# Find the corridor: inside the first drain or gate on X of either island
set corridor_limit 1e9
foreach row {island_f island_r} {
  foreach entry [dict get $placements $row] {
    lassign $entry device x
    if {$device in {tap ntap ptap}} { continue }
    lassign [dict get $device nets] drain gate
    if {[local $drain]} { set corridor_limit [expr {min($corridor_limit, abs($x) + [dict get $device l] / 2.0 + 0.19 - 0.4)}] }
    if {[local $gate]} { set corridor_limit [expr {min($corridor_limit, abs($x) - [dict get $device l] / 2.0 - 0.4)}] }
  }
}
set risers [dict create]

# Mirror image of every net of core P in core N, and of the paired gating and order devices
set mirror [dict create]
foreach first $devices {
  set index [lsearch $left [dict get $first inst]]
  if {$index < 0} { continue }
  foreach second $devices {
    if {[dict get $second inst] ne [lindex $right $index] || [dict get $second name] ne [dict get $first name]} { continue }
    foreach one [dict get $first nets] other [dict get $second nets] {
      if {$one ne $other} {
        dict set mirror $one $other
        dict set mirror $other $one
      }
    }
  }
}
foreach pair $logic_mirror {
  foreach one [dict get [lindex $pair 0] nets] other [dict get [lindex $pair 1] nets] {
    if {$one ne $other && ![dict exists $mirror $one] && ![dict exists $mirror $other]} {
      dict set mirror $one $other
      dict set mirror $other $one
    }
  }
}

# Nets that both cores share
set sides [dict create]
foreach device $devices {
  set inst [dict get $device inst]
  if {$inst ni $left && $inst ni $right} { continue }
  foreach net [dict get $device nets] { dict set sides $net [expr {$inst in $left ? "left" : "right"}] 1 }
}
set shared [lmap net [dict keys $sides] {expr {[dict size [dict get $sides $net]] == 2 && ![dict exists $mirror $net] ? $net : [continue]}}]

# Risers elsewhere: nets that reach more than one channel take the free slot nearest their
# pins. The mirror image of a core net takes the mirrored slot, and a net that both cores
# share gets a riser on either side, so that each core sees the same coupling.
set pin_x [dict create]
set reach [dict create]
foreach pin $pins {
  lassign $pin x net row side
  dict lappend pin_x $net $x
  dict set reach $net "$row $side" 1
}
set used {}
proc free {x span {local 0}} {
  global used pitch
  foreach other $used {
    lassign $other other_x low high
    if {$local && ($high < [lindex $span 0] || $low > [lindex $span 1])} { continue }
    if {abs($other_x - $x) < $pitch - 1e-6} { return 0 }
  }
  return 1
}

# Rows that a net's tracks lie in
proc row_span {net} {
  global reach row_order
  set indices [lmap key [dict keys [dict get $reach $net]] {lsearch $row_order [lindex $key 0]}]
  return [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}
set island_nets [lsort -unique [lmap pin $pins {expr {[lindex $pin 2] in {island_f island_r} ? [lindex $pin 1] : [continue]}}]]
set passing {}
set split [lsearch $row_order island_r]
foreach net [lsort [dict keys $reach]] {
  set keys [dict keys [dict get $reach $net]]

  # Let quiet nets cross. TAIL counts as one, because the dump device holds it while its
  # current is not steered into X, and its riser would otherwise double its wiring.
  if {$net in {VDD VSS VBN VBP} || [string match */TAIL $net]} { continue }
  set above [llength [lmap key $keys {expr {[lsearch $row_order [lindex $key 0]] < $split || $key eq "island_r up" ? $key : [continue]}}]]
  set below [llength [lmap key $keys {expr {[lsearch $row_order [lindex $key 0]] > $split || $key eq "island_r down" ? $key : [continue]}}]]
  if {($above && $below) || ("island_f up" in $keys && [llength $keys] > 1)} { lappend passing $net }
}
puts "layout: [llength $passing] nets rise past an island, within [format %.2f $corridor_limit] um of the axis"
set others [lmap net [lsort [dict keys $reach]] {expr {$net in $island_nets || $net in $passing ? [continue] : $net}}]
set island_nets [lmap net $island_nets {expr {$net in $passing ? [continue] : $net}}]

# Place the gating cell's inner risers last, each beside its pins. They may share a slot with
# a riser that ends above the gating rows, because slots kept free over the whole height
# pushed them past the row ends and made their wiring two to three times heavier.
set gate_nets [lmap net $others {expr {[string match $gate_cell/* $net] ? $net : [continue]}}]
set others [lmap net $others {expr {$net in $gate_nets ? [continue] : $net}}]
foreach net [concat $passing $island_nets $others $gate_nets] {
  if {[dict exists $risers $net] || [dict size [dict get $reach $net]] < 2} { continue }
  set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
  set span [row_span $net]
  set local [expr {$net in $gate_nets}]
  set limit [expr {$net in $passing ? $corridor_limit : $net in $island_nets ? $island_limit : 1e9}]
  set xs [dict get $pin_x $net]
  set slot [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs]) / $pitch)}]
  for {set step 0} {$step < 1000} {incr step} {
    set candidate [expr {($slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $pitch}]
    if {abs($candidate) > $limit || ![free $candidate $span $local]} { continue }
    if {$partner ne "" && (abs($candidate) < $pitch / 2.0 || ![free [expr {-$candidate}] $span $local])} { continue }
    break
  }
  if {$step == 1000} { error "no riser slot for $net" }
  if {$net in $shared} {
    set candidate $pitch
    while {![free $candidate $span $local] || ![free [expr {-$candidate}] $span $local]} {
      set candidate [expr {$candidate + $pitch}]
    }
    if {$candidate > $limit} { error "no riser slot for $net" }
    dict set risers $net [list $candidate [expr {-$candidate}]]
    lappend used [list $candidate {*}$span] [list [expr {-$candidate}] {*}$span]
    continue
  }
  dict set risers $net [list $candidate]
  lappend used [list $candidate {*}$span]
  if {$partner ne "" && [dict exists $reach $partner] && ![dict exists $risers $partner]} {
    dict set risers $partner [list [expr {-$candidate}]]
    lappend used [list [expr {-$candidate}] {*}[row_span $partner]]
  }
}

# Tracks: each net's extent in a channel; nets that do not overlap share a track, and in the
# mirrored rows a core net and its mirror image take the same track
set extent [dict create]
foreach pin $pins {
  lassign $pin x net row side
  set key "$row $side"
  set xs [list $x]
  if {[dict exists $risers $net]} { lappend xs {*}[dict get $risers $net] }
  if {[dict exists $extent $key $net]} { lappend xs {*}[dict get $extent $key $net] }
  dict set extent $key $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc by_low {nets one two} {
  expr {[lindex [dict get $nets [lindex $one 0]] 0] < [lindex [dict get $nets [lindex $two 0]] 0] ? -1 : 1}
}
proc fits {occupied spans} {
  foreach span $spans {
    lassign $span low high
    foreach other $occupied {
      lassign $other other_low other_high
      if {$low < $other_high + 0.3 && $other_low < $high + 0.3} { return 0 }
    }
  }
  return 1
}
set track_index [dict create]
set track_count [dict create]
dict for {key nets} $extent {
  set row [lindex $key 0]
  set nets [dict map {net span} $nets {
    lassign $span low high
    set low [expr {$low - 0.245}]
    list $low [expr {max($high + 0.245, $low + 0.8)}]
  }]
  dict set extent $key $nets
  set single {}
  set pairs {}
  dict for {net span} $nets {
    set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
    if {$row in $mirrored_rows && $partner ne "" && [dict exists $nets $partner]
        && [fits [list $span] [list [dict get $nets $partner]]]} {
      if {[lindex $span 0] < [lindex [dict get $nets $partner] 0]} { lappend pairs [list $net $partner] }
    } else {
      lappend single [list $net]
    }
  }
  set groups [concat [lsort -command [list by_low $nets] $single] [lsort -command [list by_low $nets] $pairs]]
  set occupied {}
  foreach group $groups {
    set spans [lmap net $group {dict get $nets $net}]
    set index 0
    while {$index < [llength $occupied] && ![fits [lindex $occupied $index] $spans]} { incr index }
    if {$index == [llength $occupied]} { lappend occupied {} }
    lset occupied $index [concat [lindex $occupied $index] $spans]
    foreach net $group { dict set track_index $key $net $index }
  }
  dict set track_count $key [llength $occupied]
}

# Rows and their channels from the top down
set y 0.0
set track_y [dict create]
foreach row $row_order {
  set kind [dict get $row_kind $row]
  set entries [dict get $placements $row]
  set start $y

  # gate channel
  set count [expr {[dict exists $track_count "$row up"] ? [dict get $track_count "$row up"] : 0}]
  set top [expr {$y - $channel_margin}]
  dict set channel_top $row $top
  set y [expr {$top - $count * $pitch - $channel_margin}]
  set tallest [tcl::mathfunc::max {*}[lmap entry $entries {expr {[lindex $entry 0] in {tap ntap ptap} ? 0.6 : [dict get [lindex $entry 0] w]}}]]
  set base [expr {$y - $tallest - 0.72}]
  if {$kind eq "island"} {
    set base [expr {min($base, $start - 0.8 - $load_half + $x_drop - $load_rise)}]
  }
  dict set row_base $row $base

  # devices and taps
  set xmin 1e9
  set xmax -1e9
  set nwell_edge 0.22
  set nwell_top 0.6
  foreach entry $entries {
    lassign $entry device x
    if {$device in {tap ntap ptap}} {
      set n [expr {$device eq "ntap" || ($device eq "tap" && $kind eq "pmos")}]
      rect [expr {$n ? "nsc" : "psc"}] [expr {$x - 0.15}] $base [expr {$x + 0.15}] [expr {$base + 0.6}]
      rect [expr {$n ? "nsd" : "psd"}] [expr {$x - 0.22}] [expr {$base - 0.07}] [expr {$x + 0.22}] [expr {$base + 0.67}]
      rect m1 [expr {$x - 0.15}] [expr {$base - 0.05}] [expr {$x + 0.15}] [expr {$base + 0.65}]
      via via1 $x [expr {$base + 0.1}]
      set xmin [expr {min($xmin, $x - 0.22)}]
      set xmax [expr {max($xmax, $x + 0.22)}]
      continue
    }
    set w [dict get $device w]
    set l [dict get $device l]
    set model [expr {[string match *pmos [dict get $device model]] ? "pmos" : "nmos"}]
    set xmin [expr {min($xmin, $x - $l / 2.0 - 0.34)}]
    set xmax [expr {max($xmax, $x + $l / 2.0 + 0.34)}]
    if {$kind eq "island" && $model eq "pmos"} {
      set nwell_edge [expr {max($nwell_edge, abs($x) + $l / 2.0 + 0.34)}]
      set nwell_top [expr {max($nwell_top, $w)}]
    }

    # Contact a gate on X from below, where the X line runs
    if {[local [lindex [dict get $device nets] 1]]} {
      place $model $w $l $x [expr {$base + $w / 2.0 - 0.095}] bottom
      rect m1 [expr {$x - 0.1}] [expr {$base - $x_drop}] [expr {$x + 0.1}] [expr {$base - 0.14}]
      continue
    }
    set centre [expr {$base + $w / 2.0 + 0.095}]
    place $model $w $l $x $centre

    # Lift the gate via 0.4 um above the poly contact, because on narrow devices the
    # generator's own gate via sits too close to the drain and source vias.
    rect m1 [expr {$x - 0.1}] [expr {$centre + $w / 2.0 + 0.125}] [expr {$x + 0.1}] [expr {$centre + $w / 2.0 + 0.625}]
    via via1 $x [expr {$centre + $w / 2.0 + 0.525}]
  }
  if {$kind eq "pmos"} {
    rect nwell [expr {$xmin - 0.31}] [expr {$base - 0.31}] [expr {$xmax + 0.31}] [expr {$base + $tallest + 0.31}]
  }
  if {$kind eq "island"} {
    rect nwell [expr {-$nwell_edge - 0.31}] [expr {$base - 0.31}] [expr {$nwell_edge + 0.31}] [expr {$base + $nwell_top + 0.31}]
  }

  # diffusion channel, below the X and XR lines in an island
  set count [expr {[dict exists $track_count "$row down"] ? [dict get $track_count "$row down"] : 0}]
  set top [expr {$base - 0.31 - $channel_margin}]
  if {$kind eq "island"} { set top [expr {$base - $x_drop - $xr_drop - 1.05}] }
  set y [expr {$top - $count * $pitch - $channel_margin}]
  if {$kind eq "island"} {
    set y [expr {min($y, $base - $x_drop + $load_rise - $load_half - 0.8)}]
  }
  foreach side {up down} {
    set first [expr {$side eq "up" ? [dict get $channel_top $row] : $top}]
    if {![dict exists $track_index "$row $side"]} { continue }
    dict for {net index} [dict get $track_index "$row $side"] {
      dict set track_y "$row $side" $net [expr {$first - $index * $pitch}]
    }
  }
  puts "layout: row $row with [llength $entries] devices and taps on [dict get $track_count "$row up"] + [dict get $track_count "$row down"] tracks"
}

# Islands: X and XR lines on Metal1, their stacks, and the loads beside them
set quiet_lines {}
set crossings {}
proc stack {x y kinds} {
  foreach kind $kinds {
    via $kind $x $y
  }

  # Pad the middle metals to their minimum area
  foreach layer {m2 m3 m4} { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
}
foreach row {island_f island_r} {
  set base [dict get $row_base $row]
  set places [dict get $island_loads $row]
  set x_line [expr {$base - $x_drop}]
  set xr_line [expr {$x_line - $xr_drop}]
  set load_y [expr {$x_line + $load_rise}]
  foreach side {-1 1} members [list $left $right] {
    set stack_x [expr {$side * [dict get $places stack]}]
    set range_x [expr {$side * [dict get $places range]}]
    set inner $stack_x

    # drains on X and XR down to their lines
    foreach entry [dict get $placements $row] {
      lassign $entry device x
      if {$device in {tap ntap ptap} || $side * $x < 0} { continue }
      set drain [lindex [dict get $device nets] 0]
      if {![local $drain]} { continue }
      set pin [expr {$x + $side * ([dict get $device l] / 2.0 + 0.19)}]
      set line [expr {[string match */XR $drain] ? $xr_line : $x_line}]
      rect m2 [expr {$pin - 0.1}] [expr {$line - 0.1}] [expr {$pin + 0.1}] [expr {$base + 0.2}]
      via via1 $pin $line
      if {$line == $x_line} { set inner [expr {$side < 0 ? max($inner, $pin) : min($inner, $pin)}] }
      if {$line == $xr_line} { set range_start $pin }
    }
    foreach entry [dict get $placements $row] {
      lassign $entry device x
      if {$device in {tap ntap ptap} || $side * $x < 0} { continue }
      if {[local [lindex [dict get $device nets] 1]]} {
        set inner [expr {$side < 0 ? max($inner, $x) : min($inner, $x)}]
      }
    }
    rect m1 [expr {min($inner, $stack_x) - 0.1}] [expr {$x_line - 0.1}] [expr {max($inner, $stack_x) + 0.1}] [expr {$x_line + 0.1}]
    rect m1 [expr {min($range_start, $range_x) - 0.1}] [expr {$xr_line - 0.1}] [expr {max($range_start, $range_x) + 0.1}] [expr {$xr_line + 0.1}]
    lappend quiet_lines [list [expr {min($inner, $stack_x) - 0.1}] [expr {max($inner, $stack_x) + 0.1}] $x_line]
    lappend quiet_lines [list [expr {min($range_start, $range_x) - 0.1}] [expr {max($range_start, $range_x) + 0.1}] $xr_line]

    # X up to TopMetal1 beside the loads, XR up to the bottom plate of CR
    stack $stack_x $x_line {via1 via2 via3 via4}
    rect m5 [expr {$stack_x - 0.5}] [expr {$x_line - 0.3}] [expr {$stack_x + 0.5}] [expr {$load_y + 0.5}]
    via via5 $stack_x $load_y 1.0
    stack $range_x $xr_line {via1 via2 via3 via4}
    set cl_end [expr {$side * ([dict get $places CL] - $cl_half + $mim_edge + 0.8)}]
    rect m6 [expr {min($stack_x, $cl_end) - 0.5}] [expr {$load_y - $tm1 / 2}] [expr {max($stack_x, $cl_end) + 0.5}] [expr {$load_y + $tm1 / 2}]

    # CL bottom plate down to the VSS stub
    set ground_x [expr {$side * [dict get $places ground]}]
    stack $ground_x $xr_line {via2 via3 via4}

    # loads of this core
    foreach device $loads {
      if {[dict get $device inst] ni $members || [dict get $island_row [dict get $device cell]] ne $row} { continue }
      set name [dict get $device name]
      place cap_cmim [dict get $device w] [dict get $device l] [expr {$side * [dict get $places $name]}] $load_y
    }
  }
}

# Stubs on Metal2 from every pin to its net's track
foreach pin $pins {
  lassign $pin x net row side height
  set y [expr {[dict get $row_base $row] + $height}]
  set ty [dict get $track_y "$row $side" $net]
  if {$side eq "up"} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.145}]
  } else {
    rect m2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
  via via2 $x $ty
}

# Tracks on Metal3
dict for {key nets} $extent {
  dict for {net span} $nets {
    lassign $span low high
    set ty [dict get $track_y $key $net]
    rect m3 $low [expr {$ty - 0.1}] $high [expr {$ty + 0.1}]
  }
}

# Risers on Metal4, with a via onto every track of their net
dict for {net xs} $risers {
  set ys {}
  set keys {}
  dict for {key nets} $track_y {
    if {[dict exists $nets $net]} {
      lappend ys [dict get $nets $net]
      lappend keys $key
    }
  }
  set low [tcl::mathfunc::min {*}$ys]
  set high [tcl::mathfunc::max {*}$ys]
  foreach x $xs {
    rect m4 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
    foreach line $quiet_lines {
      lassign $line line_low line_high line_y
      if {$x + 0.1 > $line_low && $x - 0.1 < $line_high && $low - 0.145 < $line_y && $line_y < $high + 0.145} {
        lappend crossings $net
      }
    }
    foreach key $keys { via via3 $x [dict get $track_y $key $net] }
  }
}

# Report risers across a starved node or a range node
puts "layout: [llength [lsort -unique $crossings]] nets rise across an X or XR line [lsort -unique $crossings]"

# Port labels on a track of each port
foreach port $top_ports {
  set key [lindex [lmap {key nets} $track_y {expr {[dict exists $nets $port] ? $key : [continue]}}] 0]
  if {$key eq ""} { error "port $port has no track" }
  lassign [dict get $extent $key $port] low high
  set y [dict get $track_y $key $port]
  box [um [expr {$low + 0.1}]]um [um $y]um [um [expr {$low + 0.1}]]um [um $y]um
  label $port c metal3
  port make
}

# Write the GDS
select top cell
puts "layout: [box width] x [box height] um, [llength $pins] pins, [dict size $risers] nets with risers"
gds write [file join $out rastim_vtc.gds]
puts "layout: wrote [file join $out rastim_vtc.gds]"
quit -noprompt
