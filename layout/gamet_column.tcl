# ---------------------------------------------------------------------------
# gamet_column.tcl  drawn read column on the kit's device generators
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gamet_column.tcl

set top      gamet_column
set out_dir  build/layout
set gds_file $out_dir/$top.gds

file mkdir $out_dir
file delete -force $gds_file
drc off
snap internal

# ===========================================================================
# Shapes
# ===========================================================================

# Magic's internal unit is 5 nm with the kit's magicrc.
proc nm {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
               [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# li to metal 1
proc mcon_at {x y} {
    centred m1   $x $y 0.26 0.36
    centred mcon $x $y 0.17 0.17
}

# metal 1 to metal 2; each metal runs on past the cut along its own direction
proc via1_at {x y {m1_dir v} {m2_dir v}} {
    set size(v) {0.26 0.32}
    set size(h) {0.32 0.26}
    centred m1 $x $y {*}$size($m1_dir)
    centred m2 $x $y {*}$size($m2_dir)
    centred via1 $x $y 0.26 0.26
}

# metal 2 to metal 3
proc via2_at {x y {dir h}} {
    if {$dir eq "v"} {set size {0.28 0.37}} else {set size {0.37 0.28}}
    centred m2 $x $y {*}$size
    centred m3 $x $y 0.34 0.34
    centred via2 $x $y 0.28 0.28
}

proc pin {name layer x y} {
    centred $layer $x $y 0.14 0.14
    box values [nm [expr {$x - 0.07}]] [nm [expr {$y - 0.07}]] [nm [expr {$x + 0.07}]] [nm [expr {$y + 0.07}]]
    label $name c $layer
}

# ===========================================================================
# Transistors
# ===========================================================================
# Every transistor is one cell drawn by the kit's generator, without a guard
# ring. The cell's origin sits at the middle of its gate in x, and the
# generator shifts the diffusion in y when only one gate contact is drawn.

proc tag {value} {
    return [string map {. p} [format %g $value]]
}

# kind nfet or pfet, contacts "top", "bottom" or "both", vias {drain source gate}
proc transistor {kind w l nf {contacts top} {vias {100 100 100}}} {
    global transistors
    set name [format "%s_w%s_l%s_n%d_%s_%s" $kind [tag $w] [tag $l] $nf $contacts [join $vias ""]]
    if {[info exists transistors($name)]} {
        return $name
    }
    if {$l < 0.26 && $nf > 1} {
        error "$name: the generator staggers gate contacts below 0.26 um, draw single fingers"
    }
    set topc [expr {$contacts ne "bottom"}]
    set botc [expr {$contacts ne "top"}]
    lassign $vias drain source gate
    set generator sky130::sky130_fd_pr__${kind}_01v8
    set params [dict merge [${generator}_defaults] [list w $w l $l nf $nf guard 0 \
        topc $topc botc $botc viadrn $drain viasrc $source viagate $gate]]
    load $name
    ${generator}_draw $params
    load $::editing

    # geometry for routing, in the cell's own coordinates
    set gate_to_contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set shift [expr {ceil(($gate_to_contact + 0.035) * 100.0 - 1e-6) / 200.0}]
    switch $contacts {
        top    {set centre [expr {-$shift}]}
        bottom {set centre $shift}
        both   {set centre 0.0}
    }
    set pitch [expr {$l + 0.29}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set diffusions {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffusions [expr {[lindex $gates 0] - $pitch / 2.0 + $i * $pitch}]
    }
    set transistors($name) [dict create kind $kind w $w l $l nf $nf \
        centre $centre pad [expr {$centre + $w / 2.0 + $gate_to_contact}] \
        gates $gates diffusions $diffusions \
        left [expr {[lindex $diffusions 0] - 0.145}] right [expr {[lindex $diffusions end] + 0.145}] \
        reach [expr {$w / 2.0 + $gate_to_contact + 0.165}]]
    return $name
}

proc shape {name key} {
    global transistors
    return [dict get $transistors($name) $key]
}

# place a transistor cell with the middle of its diffusion at (x, y); flip v turns it upside down
proc place {name x y {flip ""}} {
    set centre [shape $name centre]
    if {$flip eq "v"} {
        getcell $name v child 0 0 parent [nm $x] [nm [expr {$y + $centre}]]
    } else {
        getcell $name child 0 0 parent [nm $x] [nm [expr {$y - $centre}]]
    }
}

# ===========================================================================
# Schematic
# ===========================================================================
# The periphery is drawn from the schematic's own devices, so a resized
# device needs no edit here. Only the floorplan table below names them.

proc read_subcircuits {files} {
    set found [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set found $current ports [lrange $words 2 end]
                dict set found $current elements {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string match x* $first]} {
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lassign [split $word =] key value
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                dict with found $current {
                    lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
                }
            }
        }
    }
    return $found
}

# devices of the listed instances of the column, with nets named as in the column
proc periphery_devices {subcircuits column instances} {
    set devices [dict create]
    foreach element [dict get $subcircuits $column elements] {
        lassign $element instance nodes model params
        if {$instance ni $instances} {
            continue
        }
        set map [dict create]
        foreach port [dict get $subcircuits $model ports] node $nodes {
            dict set map $port $node
        }
        foreach device [dict get $subcircuits $model elements] {
            lassign $device name terminals kit sizes
            if {![regexp {sky130_fd_pr__([np]fet)_01v8$} $kit -> kind]} {
                error "$instance/$name: no generator for $kit"
            }
            set nets {}
            foreach terminal $terminals {
                lappend nets [expr {[dict exists $map $terminal] ? [dict get $map $terminal] : "$instance/$terminal"}]
            }
            set nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
            if {$nf != 1 || [dict exists $sizes m]} {
                error "$instance/$name: nf and m are not drawn"
            }
            lassign $nets drain gate source body
            if {$body ne [expr {$kind eq "nfet" ? "VSS" : "VDD"}]} {
                error "$instance/$name: body on $body, only VSS and VDD are tapped"
            }
            dict set devices "$instance/$name" [dict create kind $kind \
                drain $drain gate $gate source $source \
                w [dict get $sizes w] l [dict get $sizes l]]
        }
    }
    return $devices
}

proc edit {name} {
    set ::editing $name
    load $name
}

# ===========================================================================
# Bit cell
# ===========================================================================
# One 3T1D cell a row. The word lines cross it in metal 1, WBL, RBL and the
# two VSS shields run down it in metal 2, and the cell's own substrate tap
# feeds the right-hand shield. Device sizes are checked against the
# schematic because the placements below are worked out for them.

set cell_width  5.71
set cell_height 2.76

set wbl_x   0.295
set vss_l_x 3.155
set rbl_x   4.82
set vss_r_x 5.41
set wwl_y   0.25
set rwl_y   2.45

set bit_devices {
    XMW {0.42 1}
    XMR {1.5  0.3}
    XMS {1    0.15}
    XMD {0.6  0.3}
}

set subcircuits [read_subcircuits [glob cells/*.spice]]
foreach element [dict get $subcircuits gamet_cell elements] {
    lassign $element name nodes model sizes
    if {![dict exists $bit_devices $name]} {
        error "gamet_cell $name is not in the drawn bit cell"
    }
    lassign [dict get $bit_devices $name] w l
    if {$w != [dict get $sizes w] || $l != [dict get $sizes l]} {
        error "gamet_cell $name differs from the drawn bit cell"
    }
}

edit gamet_bit

# write device: WBL on the left, SN on the right, WWL contact below
place [transistor nfet 0.42 1 1 bottom {100 0 100}] 0.94 0.735

# gated diode: both ends on RWL, gate on SN
place [transistor nfet 0.6 0.3 1 top {100 100 0}] 2.25 1.75

# read drive: VSS on the left, X on the right, gate on SN
place [transistor nfet 1.5 0.3 1 top {100 0 0}] 3.45 1.3

# read select: X on the left, RBL on the right, gate on RWL
place [transistor nfet 1 0.15 1 top {0 100 100}] 4.6 1.675

# word lines
rect m1 0 [expr {$wwl_y - 0.115}] $cell_width [expr {$wwl_y + 0.115}]
rect m1 0 [expr {$rwl_y - 0.115}] $cell_width [expr {$rwl_y + 0.115}]

# gated diode ends up to RWL
rect m1 1.84 2.0 2.07 $rwl_y
rect m1 2.43 2.0 2.66 $rwl_y

# storage node in li
rect li 1.5 0.9 1.67 2.41
rect li 1.5 2.24 3.615 2.41

# X between read drive and read select
rect li 3.66 1.25 4.465 1.55

# bit line and shield contacts
via1_at $wbl_x 0.735
via1_at $vss_l_x 1.3
via1_at $rbl_x 1.675

# substrate tap under the right-hand shield
rect psd 5.265 0.735 5.555 1.265
rect psc 5.325 0.855 5.495 1.145
rect li  5.325 0.775 5.495 1.225
mcon_at $vss_r_x 1.0
via1_at $vss_r_x 1.0

# ===========================================================================
# Array
# ===========================================================================
# Rows are stacked without mirroring, row 0 at the bottom next to the
# periphery. The word lines are labelled at the column's left edge so that
# columns can abut.

set rows 16
set array_height [expr {$rows * $cell_height}]

edit $top
for {set row 0} {$row < $rows} {incr row} {
    getcell gamet_bit child 0 0 parent 0 [nm [expr {$row * $cell_height}]]
    pin WWL$row m1 0.07 [expr {$row * $cell_height + $wwl_y}]
    pin RWL$row m1 0.07 [expr {$row * $cell_height + $rwl_y}]
}

foreach x [list $wbl_x $vss_l_x $rbl_x $vss_r_x] {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $array_height
}
pin WBL m2 $wbl_x [expr {$array_height - 0.2}]
pin RBL m2 $rbl_x [expr {$array_height - 0.2}]

# ===========================================================================
# Periphery floorplan
# ===========================================================================
# Rows from the array down. A row holds one kind of transistor and faces its
# gate contacts up or down. Each strip is one generator cell: its instance,
# then one entry a finger naming the device (- is a dummy finger, tied off
# to the row's supply). A device's fingers share its width equally. Taps
# are ntap or ptap.

set floorplan {
    {pfet up   {ntap} {XPRE XMP} {XMUX XMP}}
    {nfet down {ptap} {XMUX XMN}}
    {nfet up   {ptap}
               {XSA - XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 -}
               {XSA XMZ1} {XSA XMZ2} {XSA XMB1N} {XSA XMB2N} {XSA XMB2N}
               {ptap}}
    {nfet down {ptap}
               {XSA XMS1} {XSA XMS2}
               {XSA XM3 XM3 XM3 XM3} {XSA XM4 XM4 XM4 XM4}
               {XSA XMIAN} {XSA XMIBN} {XSA XMPD} {XSA XMKN1} {XSA XMKN2}
               {ptap}}
    {pfet up   {ntap}
               {XSA XMB1P} {XSA XMB2P} {XSA XMB2P} {XSA XMB2P}
               {XSA XMR1} {XSA XM5} {XSA XM6} {XSA XM6} {XSA XM5} {XSA XMR2}
               {XSA XMPA} {XSA XMPU} {XSA XMPU} {XSA XMPA}
               {XSA XMIAP} {XSA XMIBP} {XSA XMKP1} {XSA XMKP2}
               {ntap}}
}

# nets whose tracks lie between two supply tracks wherever they run sideways
set shielded {RBL MUXOUT REF}

# ===========================================================================
# Periphery placement
# ===========================================================================
# Every contact is brought up to metal 1 by the generator and runs straight
# to a metal 2 track beside its row, gates to one side and diffusions to the
# other. Nets that reach more than one band of tracks join on a vertical
# metal 3 line.

set track_pitch  0.44
set track_height 0.30
set band_gap     0.30
set strip_gap    0.35
set spine_pitch  1.00

set devices [periphery_devices $subcircuits gamet_column {XPRE XMUX XSA}]
set column_ports [dict get $subcircuits gamet_column ports]

# fingers of each device over the whole floorplan
set fingers [dict create]
foreach row $floorplan {
    foreach strip [lrange $row 2 end] {
        foreach finger [lrange $strip 1 end] {
            if {$finger ne "-"} {
                dict incr fingers "[lindex $strip 0]/$finger"
            }
        }
    }
}
foreach device [dict keys $devices] {
    if {![dict exists $fingers $device]} {
        error "$device is in the schematic but not in the floorplan"
    }
}

# diffusion nets of a strip, so that neighbouring fingers share a net
proc strip_diffusions {ends} {
    foreach start [lindex $ends 0] {
        set nets [list $start]
        set net $start
        foreach pair $ends {
            lassign $pair a b
            if {$net eq $a} {
                set net $b
            } elseif {$net eq $b} {
                set net $a
            } else {
                set nets {}
                break
            }
            lappend nets $net
        }
        if {$nets ne {}} {
            return $nets
        }
    }
    return {}
}

proc add_contact {band net x} {
    global contacts band_nets
    dict lappend contacts "$band $net" $x
    if {![dict exists $band_nets $band] || $net ni [dict get $band_nets $band]} {
        dict lappend band_nets $band $net
    }
}

# strips left to right in each row
set contacts  [dict create]
set band_nets [dict create strap VSS]
set rows_drawn {}
set row_index 0
foreach row $floorplan {
    set kind   [lindex $row 0]
    set facing [lindex $row 1]
    set supply [expr {$kind eq "nfet" ? "VSS" : "VDD"}]
    set x 0.3
    set items {}
    foreach strip [lrange $row 2 end] {
        if {$items ne {}} {
            set x [expr {$x + $strip_gap}]
        }
        if {[lindex $strip 0] in {ntap ptap}} {
            set centre [expr {$x + 0.145}]
            lappend items [list tap $centre $supply [lindex $strip 0]]
            add_contact diffusion$row_index $supply $centre
            set x [expr {$x + 0.29}]
            continue
        }
        set instance [lindex $strip 0]
        set gates {}
        set ends {}
        set width ""
        set length ""
        foreach finger [lrange $strip 1 end] {
            if {$finger eq "-"} {
                lappend gates $supply
                lappend ends [list $supply $supply]
                continue
            }
            set device [dict get $devices "$instance/$finger"]
            if {[dict get $device kind] ne $kind} {
                error "$instance/$finger is not an $kind"
            }
            set finger_width [expr {[dict get $device w] / double([dict get $fingers "$instance/$finger"])}]
            if {$width eq ""} {
                set width $finger_width
                set length [dict get $device l]
            } elseif {abs($width - $finger_width) > 1e-6 || $length != [dict get $device l]} {
                error "strip $strip mixes finger sizes"
            }
            lappend gates [dict get $device gate]
            lappend ends [list [dict get $device drain] [dict get $device source]]
        }
        set diffusions [strip_diffusions $ends]
        if {$diffusions eq {}} {
            error "strip $strip: neighbouring fingers share no net"
        }
        set width [expr {round($width * 1000.0) / 1000.0}]
        set name [transistor $kind $width $length [llength $gates]]
        set origin [expr {$x - [shape $name left]}]
        foreach offset [shape $name gates] net $gates {
            add_contact gate$row_index $net [expr {$origin + $offset}]
        }
        foreach offset [shape $name diffusions] net $diffusions {
            add_contact diffusion$row_index $net [expr {$origin + $offset}]
        }
        lappend items [list strip $origin $name $gates $diffusions]
        set x [expr {$origin + [shape $name right]}]
    }
    lappend rows_drawn [list $kind $facing $items $x $supply]
    incr row_index
}

# bands from the array down: the VSS strap, then each row between its two bands
set bands {strap}
set row_index 0
foreach row $rows_drawn {
    if {[lindex $row 1] eq "up"} {
        lappend bands gate$row_index row$row_index diffusion$row_index
    } else {
        lappend bands diffusion$row_index row$row_index gate$row_index
    }
    incr row_index
}

# a supply track on each side of a shielded net
set shield_supply [dict create]
set row_index 0
foreach row $rows_drawn {
    foreach band [list gate$row_index diffusion$row_index] {
        if {![dict exists $band_nets $band]} {
            dict set band_nets $band {}
        }
        foreach net $shielded {
            if {$net in [dict get $band_nets $band]} {
                dict set shield_supply $band [lindex $row 4]
                if {[lindex $row 4] ni [dict get $band_nets $band]} {
                    dict lappend band_nets $band [lindex $row 4]
                }
            }
        }
    }
    incr row_index
}

# ===========================================================================
# Spine
# ===========================================================================
# One metal 3 line a net, placed near the net's own contacts. RBL comes down
# from the array on its own line, with a VSS line on each side.

set taken [list [expr {$rbl_x - 0.7}] $rbl_x [expr {$rbl_x + 0.7}]]
set spine [dict create RBL $rbl_x]
set net_bands [dict create]
dict for {band nets} $band_nets {
    foreach net $nets {
        dict lappend net_bands $net $band
    }
}
proc contacts_of {net} {
    global contacts net_bands
    set xs {}
    foreach band [dict get $net_bands $net] {
        if {[dict exists $contacts "$band $net"]} {
            lappend xs {*}[dict get $contacts "$band $net"]
        }
    }
    return $xs
}

set spine_nets {}
foreach net [dict keys $net_bands] {
    if {$net ne "RBL" && [llength [dict get $net_bands $net]] > 1} {
        lappend spine_nets [list [expr {$net in $shielded}] [llength [contacts_of $net]] $net]
    }
}
foreach entry [lsort -decreasing -index 1 [lsort -decreasing -index 0 $spine_nets]] {
    set net [lindex $entry 2]
    set xs [lsort -real [contacts_of $net]]
    set target [expr {[llength $xs] ? [lindex $xs [expr {[llength $xs] / 2}]] : 0.6}]
    for {set step 0} {1} {incr step} {
        set x [expr {round(($target + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05) * 200.0) / 200.0}]
        if {$x < 0.5} continue
        set free 1
        foreach other $taken {
            if {abs($x - $other) < $spine_pitch - 1e-6} {set free 0; break}
        }
        foreach via $xs {
            if {abs($x - $via) < 0.35} {set free 0; break}
        }
        if {$free} break
    }
    dict set spine $net $x
    lappend taken $x
}

set right_edge $cell_width
foreach row $rows_drawn {
    set right_edge [expr {max($right_edge, [lindex $row 3] + 0.3)}]
}
foreach x [dict values $spine] {
    set right_edge [expr {max($right_edge, $x + 0.5)}]
}
set right_edge [expr {ceil($right_edge * 20.0) / 20.0}]

# ===========================================================================
# Tracks
# ===========================================================================
# Each band's tracks are listed from its row outwards: the shielded nets
# first between supply tracks, then the other nets packed end to end.

set labelled {RBL}
set lanes [dict create]
set lane_of [dict create]
foreach band $bands {
    if {[string match row* $band]} continue
    set spans {}
    foreach net [dict get $band_nets $band] {
        set xs [expr {[dict exists $contacts "$band $net"] ? [dict get $contacts "$band $net"] : {}}]
        if {[dict exists $spine $net]} {
            lappend xs [dict get $spine $net]
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in $column_ports && $net ni $labelled} {
            set left 0
            lappend labelled $net
        }
        dict set spans $net [list $left $right]
    }

    set band_lanes {}
    set packed [dict get $band_nets $band]
    if {[dict exists $shield_supply $band]} {
        set supply [dict get $shield_supply $band]
        set packed [lsearch -all -inline -not -exact $packed $supply]
        lappend band_lanes [list [list $supply 0 $right_edge]]
        dict set lane_of "$band $supply" 0
        foreach net $shielded {
            if {$net in $packed} {
                set packed [lsearch -all -inline -not -exact $packed $net]
                dict set lane_of "$band $net" [llength $band_lanes]
                lappend band_lanes [list [list $net {*}[dict get $spans $net]]]
                lappend band_lanes [list [list $supply 0 $right_edge]]
            }
        }
    }
    set ordered {}
    foreach net $packed {
        lappend ordered [list $net {*}[dict get $spans $net]]
    }
    set first_packed [llength $band_lanes]
    foreach span [lsort -real -index 1 $ordered] {
        lassign $span net left right
        set lane $first_packed
        while {$lane < [llength $band_lanes] && [lindex $band_lanes $lane end 2] + 0.2 > $left} {
            incr lane
        }
        if {$lane == [llength $band_lanes]} {
            lappend band_lanes [list $span]
        } else {
            lset band_lanes $lane [concat [lindex $band_lanes $lane] [list $span]]
        }
        dict set lane_of "$band $net" $lane
    }
    dict set lanes $band $band_lanes
}

# heights from the array's bottom edge down; a band above its row lists its lanes bottom up
set lane_y [dict create]
set row_baseline [dict create]
set y -0.85
foreach band $bands {
    if {[string match row* $band]} {
        set row_index [string range $band 3 end]
        lassign [lindex $rows_drawn $row_index] kind facing items
        set reach 0.53
        foreach item $items {
            if {[lindex $item 0] eq "strip"} {
                set name [lindex $item 2]
                set reach [expr {max($reach, [shape $name reach] + [shape $name w] / 2.0)}]
            }
        }
        if {$facing eq "up"} {
            set baseline [expr {$y - $reach}]
            dict set row_baseline $row_index [list $baseline [expr {$baseline - 0.13}] $y]
            set y [expr {$baseline - 0.13 - $band_gap}]
        } else {
            set baseline [expr {$y - 0.13}]
            dict set row_baseline $row_index [list $baseline [expr {$baseline - $reach}] $y]
            set y [expr {$baseline - $reach - $band_gap}]
        }
        continue
    }
    set count [llength [dict get $lanes $band]]
    if {$count == 0} continue
    set index [lsearch $bands $band]
    set above_row [expr {$band ne "strap" && [string match row* [lindex $bands [expr {$index + 1}]]]}]
    set centre [expr {$y - $track_height / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set lane [expr {$above_row ? $count - 1 - $i : $i}]
        dict set lane_y "$band $lane" $centre
        set centre [expr {$centre - $track_pitch}]
    }
    set y [expr {$centre + $track_pitch - $track_height / 2.0 - $band_gap}]
}
set periphery_bottom $y

proc track_y {band net} {
    global lane_y lane_of
    return [dict get $lane_y "$band [dict get $lane_of "$band $net"]"]
}

# ===========================================================================
# Periphery drawing
# ===========================================================================

edit $top

proc stub {x from track_centre} {
    # metal 1 from a contact to its track, ending 30 nm past the via
    set end [expr {$track_centre > $from ? $track_centre + 0.16 : $track_centre - 0.16}]
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $end
    via1_at $x $track_centre v h
}

set row_index 0
foreach row $rows_drawn {
    lassign $row kind facing items row_right
    lassign [dict get $row_baseline $row_index] baseline low high
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set flip [expr {$facing eq "up" ? "" : "v"}]

    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - x net tap
            set diffusion [expr {$tap eq "ntap" ? "nsd" : "psd"}]
            set contact [expr {$tap eq "ntap" ? "nsc" : "psc"}]
            set middle [expr {$baseline + $sign * 0.265}]
            centred $diffusion $x $middle 0.29 0.53
            centred $contact   $x $middle 0.17 0.29
            centred li         $x $middle 0.17 0.45
            mcon_at $x $middle
            stub $x $middle [track_y diffusion$row_index $net]
            continue
        }
        lassign $item - origin name gates diffusions
        set w [shape $name w]
        place $name $origin [expr {$baseline + $sign * $w / 2.0}] $flip
        set pad [expr {$baseline + $sign * ($w / 2.0 + [shape $name pad] - [shape $name centre])}]
        foreach offset [shape $name gates] net $gates {
            stub [expr {$origin + $offset}] $pad [track_y gate$row_index $net]
        }
        foreach offset [shape $name diffusions] net $diffusions {
            stub [expr {$origin + $offset}] [expr {$baseline + $sign * 0.1}] [track_y diffusion$row_index $net]
        }
    }

    if {$kind eq "pfet"} {
        rect nwell 0.1 [expr {$low - 0.2}] [expr {$row_right + 0.2}] [expr {$high + 0.2}]
    }
    incr row_index
}

# tracks, with their labels at the left edge
set labelled {RBL}
dict for {band band_lanes} $lanes {
    set lane 0
    foreach spans $band_lanes {
        set centre [dict get $lane_y "$band $lane"]
        foreach span $spans {
            lassign $span net left right
            rect m2 $left [expr {$centre - $track_height / 2.0}] $right [expr {$centre + $track_height / 2.0}]
            if {[dict exists $spine $net]} {
                via2_at [dict get $spine $net] $centre
            }
            if {$net in $column_ports && $net ni $labelled} {
                pin $net m2 0.07 $centre
                lappend labelled $net
            }
        }
        incr lane
    }
}

# metal 3 lines from the top track of each net to its bottom one
dict for {net x} $spine {
    set ys {}
    dict for {key centre} $lane_y {
        lassign $key band lane
        foreach span [lindex [dict get $lanes $band] $lane] {
            if {[lindex $span 0] eq $net} {lappend ys $centre}
        }
    }
    set high [expr {$net eq "RBL" ? -0.45 : [tcl::mathfunc::max {*}$ys]}]
    rect m3 [expr {$x - 0.17}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.17}] $high
    if {$net eq "RBL"} {
        set rbl_bottom [tcl::mathfunc::min {*}$ys]
    }
}

# array to periphery: RBL drops to metal 3 between two VSS lines, the
# array's shields join the strap
set strap_y [dict get $lane_y "strap 0"]
rect m2 [expr {$rbl_x - 0.13}] -0.45 [expr {$rbl_x + 0.13}] 0
via2_at $rbl_x -0.45 v
foreach x [list [expr {$rbl_x - 0.7}] [expr {$rbl_x + 0.7}]] {
    rect m3 [expr {$x - 0.17}] $rbl_bottom [expr {$x + 0.17}] -0.3
    via2_at $x $strap_y
}
foreach x [list $vss_l_x $vss_r_x] {
    rect m2 [expr {$x - 0.13}] $strap_y [expr {$x + 0.13}] 0
}

# ===========================================================================
# Output
# ===========================================================================

edit $top
gds write $gds_file
quit -noprompt
