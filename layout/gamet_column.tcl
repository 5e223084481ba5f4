# ---------------------------------------------------------------------------
# gamet_column.tcl  drawn read column on the kit's device generators
# ---------------------------------------------------------------------------
# From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gamet_column.tcl

# Magic exits with status 0 after an error in its script, so the script runs
# itself under catch and exits with 1 instead.
if {![info exists column_guarded]} {
    set column_guarded 1
    if {[catch {source [info script]} problem]} {
        puts stderr "gamet_column.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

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

# Magic's internal unit is 5 nm with the kit's magicrc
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

# metal 1 to metal 2, each metal running on past the cut along its own direction
proc via1_at {x y {m1_direction v} {m2_direction v}} {
    set size(v) {0.26 0.32}
    set size(h) {0.32 0.26}
    centred m1   $x $y {*}$size($m1_direction)
    centred m2   $x $y {*}$size($m2_direction)
    centred via1 $x $y 0.26 0.26
}

# metal 2 to metal 3
proc via2_at {x y {m2_direction h}} {
    set size(v) {0.28 0.37}
    set size(h) {0.37 0.28}
    centred m2   $x $y {*}$size($m2_direction)
    centred m3   $x $y 0.34 0.34
    centred via2 $x $y 0.28 0.28
}

proc pin {name layer x y} {
    centred $layer $x $y 0.14 0.14
    label $name c $layer
}

proc edit {name} {
    set ::editing $name
    load $name
}

# ===========================================================================
# Transistors
# ===========================================================================
# Every transistor is a cell of its own, drawn by the kit's generator without
# a guard ring and with its gate contacts on one side. The cell's origin lies
# at the middle of its gates in x. In y the generator centres the gates from
# the contact's far edge to the bare poly end, 0.13 um past the diffusion,
# so the diffusion sits off the origin by half the difference, rounded
# outwards to the 5 nm grid.

proc tag {value} {
    return [string map {. p} [format %g $value]]
}

# model as in the schematic without sky130_fd_pr__, gate contacts top or
# bottom, vias {drain source gate} in percent of each contact
proc transistor {model w l nf {contacts top} {vias {100 100 100}}} {
    global transistors
    set name [format "%s_w%s_l%s_n%d_%s_%s" $model [tag $w] [tag $l] $nf $contacts [join $vias ""]]
    if {[info exists transistors($name)]} {
        return $name
    }

    # below 0.26 um the generator staggers the gate contacts of neighbouring fingers
    if {$l < 0.26 && $nf > 1} {
        error "$name: draw gates shorter than 0.26 um as single fingers"
    }
    set pmos [expr {[string index $model 0] eq "p"}]
    if {$pmos && $contacts eq "bottom"} {
        error "$name: the rounding of a PMOS with bottom contacts is not worked out here"
    }
    lassign $vias drain source gate
    set generator sky130::sky130_fd_pr__$model
    set params [dict merge [${generator}_defaults] [list w $w l $l nf $nf guard 0 \
        topc [expr {$contacts eq "top"}] botc [expr {$contacts eq "bottom"}] \
        viadrn $drain viasrc $source viagate $gate]]
    load $name
    ${generator}_draw $params
    load $::editing

    # geometry in the cell's coordinates; the contact's pad is 0.33 um square
    set to_contact [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {ceil(($to_contact + 0.165 - 0.13) * 100.0 - 1e-6) / 200.0}]
    set side [expr {$contacts eq "top" ? 1 : -1}]
    set pitch [expr {$l + 0.29}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set diffusions {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffusions [expr {[lindex $gates 0] + ($i - 0.5) * $pitch}]
    }
    set transistors($name) [dict create w $w \
        centre [expr {-$side * $shift}] pad [expr {$side * ($w / 2.0 + $to_contact - $shift)}] \
        gates $gates diffusions $diffusions \
        left [expr {[lindex $diffusions 0] - 0.145}] right [expr {[lindex $diffusions end] + 0.145}] \
        height [expr {$w + $to_contact + 0.165}]]
    return $name
}

proc shape {name key} {
    global transistors
    return [dict get $transistors($name) $key]
}

# a transistor cell with the middle of its diffusion at (x, y), upside down with flip v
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
# device needs no edit here. Only the floorplan below names them.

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

# transistors of the listed instances, with nets named as in the column
proc periphery_devices {subcircuits column instances} {
    set devices [dict create]
    foreach element [dict get $subcircuits $column elements] {
        lassign $element instance nodes subcircuit
        if {$instance ni $instances} {
            continue
        }
        set map [dict create]
        foreach port [dict get $subcircuits $subcircuit ports] node $nodes {
            dict set map $port $node
        }
        foreach device [dict get $subcircuits $subcircuit elements] {
            lassign $device name terminals kit sizes
            if {![regexp {^sky130_fd_pr__(([np])fet_01v8(_lvt|_hvt)?)$} $kit -> model polarity]} {
                error "$instance/$name: no generator is used for $kit"
            }
            if {[dict exists $sizes m] || ([dict exists $sizes nf] && [dict get $sizes nf] != 1)} {
                error "$instance/$name: give fingers in the floorplan, not as nf or m"
            }
            set nets {}
            foreach terminal $terminals {
                lappend nets [expr {[dict exists $map $terminal] ? [dict get $map $terminal] : "$instance/$terminal"}]
            }
            lassign $nets drain gate source body
            set supply [expr {$polarity eq "n" ? "VSS" : "VDD"}]
            if {$body ne $supply} {
                error "$instance/$name: body on $body, but only $supply is tapped"
            }
            dict set devices $instance/$name [dict create model $model kind ${polarity}fet \
                drain $drain gate $gate source $source w [dict get $sizes w] l [dict get $sizes l]]
        }
    }
    return $devices
}

set subcircuits [read_subcircuits [glob cells/*.spice]]

# ===========================================================================
# Bit cell
# ===========================================================================
# One 3T1D cell a row. The word lines cross it in metal 1, while WBL, RBL
# and the two VSS shields run down it in metal 2, RBL with a shield on each
# side. The cell's own substrate tap feeds the right-hand shield. The
# placements are worked out for these sizes, so the schematic is checked
# against them.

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

foreach element [dict get $subcircuits gamet_cell elements] {
    lassign $element name nodes kit sizes
    if {![dict exists $bit_devices $name] || $kit ne "sky130_fd_pr__nfet_01v8"} {
        error "gamet_cell $name is not in the drawn bit cell"
    }
    lassign [dict get $bit_devices $name] w l
    if {$w != [dict get $sizes w] || $l != [dict get $sizes l]} {
        error "gamet_cell $name differs from the drawn bit cell"
    }
}

edit gamet_bit

# write device: WBL on the left, SN on the right, WWL contact below
place [transistor nfet_01v8 0.42 1 1 bottom {100 0 100}] 0.94 0.735

# gated diode: both ends on RWL, gate on SN
place [transistor nfet_01v8 0.6 0.3 1 top {100 100 0}] 2.25 1.75

# read drive: VSS on the left, X on the right, gate on SN
place [transistor nfet_01v8 1.5 0.3 1 top {100 0 0}] 3.45 1.3

# read select: X on the left, RBL on the right, gate on RWL
place [transistor nfet_01v8 1 0.15 1 top {0 100 100}] 4.6 1.675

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
# periphery. The word lines reach both edges and are labelled at the left
# one, so that columns can abut.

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
# Rows from the array down: precharge and mux switch inside the column's
# width, then the sense amplifier. A row holds one polarity and faces its
# gate contacts up or down. Each strip is one generator cell, given as its
# instance followed by one entry a finger naming the device. A dummy finger
# (-) has its gate and both ends on the net of the diffusion beside it, so
# LVS drops it. A device's fingers share its width equally. ntap and ptap
# are well and substrate taps.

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
    {nfet up   {ptap}
               {XSA XMQ1} {XSA XMQ2} {XSA XMDP} {XSA XMDQ}
               {ptap}}
    {pfet down {ntap}
               {XSA - XMP1 XMP2 XMP2 XMP1 -} {XSA XMPT}
               {XSA XMIAP} {XSA XMIBP} {XSA XMKP1} {XSA XMKP2}
               {ntap}}
    {pfet up   {ntap}
               {XSA XMB1P} {XSA XMB2P} {XSA XMB2P} {XSA XMB2P}
               {XSA XMR1} {XSA XM5} {XSA XM6} {XSA XM6} {XSA XM5} {XSA XMR2}
               {XSA XMPA} {XSA XMPU} {XSA XMPU} {XSA XMPA}
               {ntap}}
}

# nets whose tracks run between two supply tracks
set shielded {RBL MUXOUT REF}

# ===========================================================================
# Periphery placement
# ===========================================================================
# The generator brings every contact up to metal 1, and each contact runs
# straight to a metal 2 track in the band beside its row, gates on one side
# and diffusions on the other. A net that reaches more than one band joins
# on a vertical metal 3 line.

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
                dict incr fingers [lindex $strip 0]/$finger
            }
        }
    }
}
foreach device [dict keys $devices] {
    if {![dict exists $fingers $device]} {
        error "$device is in the schematic but not in the floorplan"
    }
}
foreach device [dict keys $fingers] {
    if {![dict exists $devices $device]} {
        error "$device is in the floorplan but not in the schematic"
    }
}

# diffusion nets of a strip, so that neighbouring fingers share one; a dummy
# finger ({}) keeps the net on both its sides
proc strip_diffusions {ends} {
    set starts [lsearch -inline -not -exact $ends {}]
    foreach start $starts {
        set nets [list $start]
        set net $start
        foreach pair $ends {
            if {$pair ne {}} {
                lassign $pair a b
                if {$net eq $a} {
                    set net $b
                } elseif {$net eq $b} {
                    set net $a
                } else {
                    set nets {}
                    break
                }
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

# strips left to right
set contacts  [dict create]
set band_nets [dict create]
set rows_placed {}
set row_index 0
foreach row $floorplan {
    lassign $row kind facing
    set supply [expr {$kind eq "nfet" ? "VSS" : "VDD"}]
    dict set band_nets gate$row_index {}
    dict set band_nets diffusion$row_index {}
    set x 0.3
    set items {}
    foreach strip [lrange $row 2 end] {
        if {$items ne {}} {
            set x [expr {$x + $strip_gap}]
        }
        set instance [lindex $strip 0]
        if {$instance in {ntap ptap}} {
            set centre [expr {$x + 0.145}]
            lappend items [list tap $centre $supply $instance]
            add_contact diffusion$row_index $supply $centre
            set x [expr {$x + 0.29}]
            continue
        }

        set gates {}
        set ends {}
        set sizes {}
        foreach finger [lrange $strip 1 end] {
            if {$finger eq "-"} {
                lappend gates {}
                lappend ends {}
                continue
            }
            set device [dict get $devices $instance/$finger]
            if {[dict get $device kind] ne $kind} {
                error "$instance/$finger is no $kind"
            }
            set width [expr {round(1000.0 * [dict get $device w] / [dict get $fingers $instance/$finger]) / 1000.0}]
            lappend sizes [list [dict get $device model] $width [dict get $device l]]
            lappend gates [dict get $device gate]
            lappend ends [list [dict get $device drain] [dict get $device source]]
        }
        if {[llength [lsort -unique $sizes]] != 1} {
            error "strip $strip mixes models or finger sizes: [lsort -unique $sizes]"
        }
        set diffusions [strip_diffusions $ends]
        if {$diffusions eq {}} {
            error "strip $strip: neighbouring fingers share no net"
        }
        for {set i 0} {$i < [llength $gates]} {incr i} {
            if {[lindex $gates $i] eq {}} {
                lset gates $i [lindex $diffusions $i]
            }
        }

        set name [transistor {*}[lindex $sizes 0] [llength $gates]]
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
    lappend rows_placed [list $kind $facing $supply $items $x]
    incr row_index
}

# bands from the array down: the VSS strap under the array, then each row between its two bands
set bands {strap}
for {set row_index 0} {$row_index < [llength $rows_placed]} {incr row_index} {
    if {[lindex $rows_placed $row_index 1] eq "up"} {
        lappend bands gate$row_index row$row_index diffusion$row_index
    } else {
        lappend bands diffusion$row_index row$row_index gate$row_index
    }
}

# the array's shields and RBL's metal 3 shields land on the strap
set rbl_shields [list [expr {$rbl_x - 0.7}] [expr {$rbl_x + 0.7}]]
foreach x [list $vss_l_x $vss_r_x {*}$rbl_shields] {
    add_contact strap VSS $x
}

# a band that carries a shielded net gets the row's supply as shield tracks
set shield_supply [dict create]
for {set row_index 0} {$row_index < [llength $rows_placed]} {incr row_index} {
    set supply [lindex $rows_placed $row_index 2]
    foreach band [list gate$row_index diffusion$row_index] {
        foreach net $shielded {
            if {$net in [dict get $band_nets $band]} {
                dict set shield_supply $band $supply
                if {$supply ni [dict get $band_nets $band]} {
                    dict lappend band_nets $band $supply
                }
            }
        }
    }
}

# ===========================================================================
# Spine
# ===========================================================================
# Each metal 3 line is placed near the middle of its net's contacts, kept
# clear of the metal 1 vias on its own tracks. RBL comes down from the array
# on its own line between two VSS lines.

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
    return [lsort -real $xs]
}

set spine [dict create RBL $rbl_x]
set taken [list $rbl_x {*}$rbl_shields]
set waiting {}
dict for {net bands_of_net} $net_bands {
    if {$net ne "RBL" && [llength $bands_of_net] > 1} {
        lappend waiting [list [expr {$net in $shielded}] [llength [contacts_of $net]] $net]
    }
}
foreach entry [lsort -decreasing -index 0 [lsort -decreasing -index 1 $waiting]] {
    set net [lindex $entry 2]
    set xs [contacts_of $net]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set x [expr {round(200.0 * ($middle + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05)) / 200.0}]
        if {$x < 0.5} continue
        set free 1
        foreach other $taken {
            if {abs($x - $other) < $spine_pitch - 1e-6} {set free 0}
        }
        foreach via $xs {
            if {abs($x - $via) < 0.35} {set free 0}
        }
        if {$free} break
    }
    dict set spine $net $x
    lappend taken $x
}

set right_edge $cell_width
foreach row $rows_placed {
    set right_edge [expr {max($right_edge, [lindex $row 4] + 0.3)}]
}
foreach x $taken {
    set right_edge [expr {max($right_edge, $x + 0.5)}]
}
set right_edge [expr {ceil($right_edge * 20.0) / 20.0}]

# ===========================================================================
# Tracks
# ===========================================================================
# A band lists its tracks from its row outwards: the shielded nets first,
# each between two supply tracks, then the other nets packed end to end.
# A port's first track runs to the left edge for its label.

set lanes [dict create]
set lane_of [dict create]
set labels [dict create]
foreach band $bands {
    if {[string match row* $band]} continue

    set spans [dict create]
    foreach net [dict get $band_nets $band] {
        set xs [expr {[dict exists $contacts "$band $net"] ? [dict get $contacts "$band $net"] : {}}]
        if {[dict exists $spine $net]} {
            lappend xs [dict get $spine $net]
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in $column_ports && $net ne "RBL" && ![dict exists $labels $net]} {
            set left 0
            dict set labels $net $band
        }
        dict set spans $net [list $net $left $right]
    }

    set band_lanes {}
    set packed [dict get $band_nets $band]
    if {[dict exists $shield_supply $band]} {
        set supply [dict get $shield_supply $band]
        set shield [list $supply 0 $right_edge]
        set packed [lsearch -all -inline -not -exact $packed $supply]
        dict set lane_of "$band $supply" 0
        lappend band_lanes [list $shield]
        foreach net $shielded {
            if {$net in $packed} {
                set packed [lsearch -all -inline -not -exact $packed $net]
                dict set lane_of "$band $net" [llength $band_lanes]
                lappend band_lanes [list [dict get $spans $net]] [list $shield]
            }
        }
    }

    set first [llength $band_lanes]
    set ordered {}
    foreach net $packed {
        lappend ordered [dict get $spans $net]
    }
    foreach span [lsort -real -index 1 $ordered] {
        lassign $span net left
        set lane $first
        while {$lane < [llength $band_lanes] && [lindex $band_lanes $lane end 2] + 0.2 > $left} {
            incr lane
        }
        if {$lane == [llength $band_lanes]} {
            lappend band_lanes {}
        }
        lset band_lanes $lane [concat [lindex $band_lanes $lane] [list $span]]
        dict set lane_of "$band $net" $lane
    }
    dict set lanes $band $band_lanes
}

# heights from the array's bottom edge down; a band above its row lists its tracks upwards
set lane_y [dict create]
set row_y [dict create]
set y -0.85
foreach band $bands {
    if {[string match row* $band]} {
        set row_index [string range $band 3 end]
        lassign [lindex $rows_placed $row_index] kind facing supply items
        set height 0.53
        foreach item $items {
            if {[lindex $item 0] eq "strip"} {
                set height [expr {max($height, [shape [lindex $item 2] height])}]
            }
        }
        if {$facing eq "up"} {
            set baseline [expr {$y - $height}]
            dict set row_y $row_index [list $baseline [expr {$baseline - 0.13}] $y]
            set y [expr {$baseline - 0.13 - $band_gap}]
        } else {
            set baseline [expr {$y - 0.13}]
            dict set row_y $row_index [list $baseline [expr {$baseline - $height}] $y]
            set y [expr {$baseline - $height - $band_gap}]
        }
        continue
    }

    set count [llength [dict get $lanes $band]]
    set next [lindex $bands [expr {[lsearch $bands $band] + 1}]]
    set above_row [expr {$band ne "strap" && [string match row* $next]}]
    set centre [expr {$y - $track_height / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        dict set lane_y "$band [expr {$above_row ? $count - 1 - $i : $i}]" $centre
        set centre [expr {$centre - $track_pitch}]
    }
    set y [expr {$centre + $track_pitch - $track_height / 2.0 - $band_gap}]
}

proc track_y {band net} {
    global lane_y lane_of
    return [dict get $lane_y "$band [dict get $lane_of "$band $net"]"]
}

# ===========================================================================
# Periphery drawing
# ===========================================================================

edit $top

# metal 1 from a contact to its track, ending 30 nm past the via
proc stub {x from track} {
    set end [expr {$track > $from ? $track + 0.16 : $track - 0.16}]
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $end
    via1_at $x $track v h
}

set row_index 0
foreach row $rows_placed {
    lassign $row kind facing supply items right
    lassign [dict get $row_y $row_index] baseline low high
    set sign [expr {$facing eq "up" ? 1 : -1}]

    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - x net tap
            set middle [expr {$baseline + $sign * 0.265}]
            centred [expr {$tap eq "ntap" ? "nsd" : "psd"}] $x $middle 0.29 0.53
            centred [expr {$tap eq "ntap" ? "nsc" : "psc"}] $x $middle 0.17 0.29
            centred li $x $middle 0.17 0.45
            mcon_at $x $middle
            stub $x $middle [track_y diffusion$row_index $net]
            continue
        }

        lassign $item - origin name gates diffusions
        set w [shape $name w]
        place $name $origin [expr {$baseline + $sign * $w / 2.0}] [expr {$facing eq "up" ? "" : "v"}]
        set pad [expr {$baseline + $sign * ($w / 2.0 + [shape $name pad] - [shape $name centre])}]
        foreach offset [shape $name gates] net $gates {
            stub [expr {$origin + $offset}] $pad [track_y gate$row_index $net]
        }
        foreach offset [shape $name diffusions] net $diffusions {
            stub [expr {$origin + $offset}] [expr {$baseline + $sign * 0.1}] [track_y diffusion$row_index $net]
        }
    }

    if {$kind eq "pfet"} {
        rect nwell 0.1 [expr {$low - 0.2}] [expr {$right + 0.2}] [expr {$high + 0.2}]
    }
    incr row_index
}

# tracks and their labels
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
            if {$left == 0 && [dict exists $labels $net] && [dict get $labels $net] eq $band} {
                pin $net m2 0.07 $centre
                dict unset labels $net
            }
        }
        incr lane
    }
}

# metal 3 lines from each net's top track to its bottom one
dict for {net x} $spine {
    set ys {}
    dict for {key centre} $lane_y {
        lassign $key band lane
        foreach span [lindex [dict get $lanes $band] $lane] {
            if {[lindex $span 0] eq $net} {
                lappend ys $centre
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    if {$net eq "RBL"} {
        set rbl_low $low
        set high -0.45
    } else {
        set high [tcl::mathfunc::max {*}$ys]
    }
    rect m3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
}

# RBL drops to metal 3 between two VSS lines, and the array's shields join the strap
set strap_y [track_y strap VSS]
rect m2 [expr {$rbl_x - 0.13}] -0.45 [expr {$rbl_x + 0.13}] 0
via2_at $rbl_x -0.45 v
foreach x $rbl_shields {
    rect m3 [expr {$x - 0.17}] $rbl_low [expr {$x + 0.17}] -0.3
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
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "wrote %s, %.2f x %.2f um" $gds_file [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
