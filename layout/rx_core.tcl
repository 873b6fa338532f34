# rx_core layout

set pitch_track 0.6
set pitch_trunk 1.0
set row_gap 0.6

# guard rings of neighbours stay apart, so their contacts need not line up
set device_gap 0.5

# .mag units per micron (magscale 1 2)
set scale 200.0

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x0 y0 x1 y1} {
    set x0 [on_grid $x0]; set y0 [on_grid $y0]; set x1 [on_grid $x1]; set y1 [on_grid $y1]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# read a cell's rectangles by layer, and its fixed bounding box, in microns
proc read_cell {cell} {
    global scale
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set rects [dict create]
    set bbox {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 / $scale}] [expr {$y0 / $scale}] \
                [expr {$x1 / $scale}] [expr {$y1 / $scale}]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            set bbox [list [expr {$x0 / $scale}] [expr {$y0 / $scale}] \
                [expr {$x1 / $scale}] [expr {$y1 / $scale}]]
        }
    }
    return [list $rects $bbox]
}

# draw a device cell once from the kit's generator, then sort its contacts
# Every device is its own cell, read back from its .mag file for the places
# of its contacts. A MOS has its gate contacts in the top row and its guard
# ring contacts on the left; a resistor array has its upper ends as "gates"
# and its lower ends as "strips".
proc device {cell type params} {
    global devices
    if {[info exists devices($cell)]} return
    load $cell
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $cell
    lassign [read_cell $cell] rects bbox
    set info [dict create bbox $bbox]
    if {[string match *cap_mim* $type]} {
        dict set info top [lindex [dict get $rects mimcapcontact] 0]
        set plate {1e9 1e9 -1e9 -1e9}
        foreach rect [dict get $rects metal3] {
            lassign $rect x0 y0 x1 y1
            set plate [list [expr {min([lindex $plate 0], $x0)}] [expr {min([lindex $plate 1], $y0)}] \
                [expr {max([lindex $plate 2], $x1)}] [expr {max([lindex $plate 3], $y1)}]]
        }
        dict set info plate $plate
        set capm_right -1e9
        foreach rect [dict get $rects mimcap] {
            set capm_right [expr {max($capm_right, [lindex $rect 2])}]
        }
        set strip_left [lindex [lindex [dict get $rects via3] 0] 0]
        dict set info via_x [expr {($capm_right + $strip_left) / 2.0}]
        set devices($cell) $info
        return
    }
    set contacts [dict get $rects viali]
    set left 1e9
    foreach rect $contacts {
        set left [expr {min($left, [lindex $rect 0])}]
    }
    set guard {}
    set rest {}
    foreach rect $contacts {
        lassign $rect x0 y0 x1 y1
        if {abs($x0 - $left) < 0.001} {
            lappend guard $rect
        } else {
            lappend rest $rect
        }
    }
    set guard_y0 1e9
    set guard_y1 -1e9
    foreach rect $guard {
        set guard_y0 [expr {min($guard_y0, [lindex $rect 1])}]
        set guard_y1 [expr {max($guard_y1, [lindex $rect 3])}]
    }
    dict set info guard [list [expr {$left + 0.085}] $guard_y0 $guard_y1]
    set top -1e9
    foreach rect $rest {
        set top [expr {max($top, ([lindex $rect 1] + [lindex $rect 3]) / 2.0)}]
    }
    set gates {}
    set strips {}
    foreach rect [lsort -real -index 0 $rest] {
        lassign $rect x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        if {[string match *res_* $type]} {
            if {$y0 > 0} {lappend gates [list $x $y0 $y1]} else {lappend strips [list $x $y0 $y1]}
        } elseif {abs(($y0 + $y1) / 2.0 - $top) < 0.001} {
            lappend gates [list $x $y0 $y1]
        } else {
            lappend strips [list $x $y0 $y1]
        }
    }
    dict set info gates $gates
    dict set info strips $strips
    set devices($cell) $info
}

# list the gate and diffusion nets of dummy, unit, unit, ..., dummy fingers
# Each unit is two fingers of one device around its own drain, with the
# sources shared. The dummies have drain and source on the source net, and
# their gate on it too where LVS must drop them as shorted.
proc units {source dummy_gate unit_list} {
    set gates [list $dummy_gate]
    set strips [list $source $source]
    foreach unit $unit_list {
        lassign $unit gate drain
        lappend gates $gate $gate
        lappend strips $drain $source
    }
    lappend gates $dummy_gate
    lappend strips $source
    return [list $gates $strips]
}

# Metal1 stubs run up from the gates and down from the diffusions into the
# channels above and below each row, metal2 tracks run along the channels,
# and metal3 trunks join a net's tracks. Metal4 carries the MIM's top plate
# and the long resistor column's ends.

# remember a stub end on a channel track
proc tap {channel net x} {
    global taps
    if {![dict exists $taps $channel $net]} {
        dict set taps $channel $net {}
    }
    dict set taps $channel $net [concat [dict get $taps $channel $net] [list $x]]
}

proc track_y {channel net} {
    global tracks
    if {![dict exists $tracks $channel $net]} {
        error "net $net has no track in channel $channel"
    }
    return [dict get $tracks $channel $net]
}

# run a metal1 stub from (x, y_from) to a track, with its via1
proc stub {channel net x y_from} {
    set x [on_grid $x]
    set y [track_y $channel $net]
    if {$y < $y_from} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y_from
    } else {
        paint_box metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    tap $channel $net $x
}

# place one row: gate tracks above, devices, diffusion tracks below
# Each device is {cell gate_nets strip_nets body_net}; a single gate net serves every finger.
proc row {name gate_nets strip_nets device_list} {
    global devices tracks cursor_y row_x right_x pitch_track row_gap device_gap
    load rx_core
    puts "rx_core: row $name"
    set y $cursor_y
    set index 0
    foreach net $gate_nets {
        dict set tracks $name.gate $net [on_grid [expr {$y - 0.4 - $index * $pitch_track}]]
        incr index
    }
    set y [expr {$y - 0.4 - $index * $pitch_track - 0.3}]

    set height 0
    foreach entry $device_list {
        lassign [dict get $devices([lindex $entry 0]) bbox] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }

    set strip_y [expr {$y - $height - 0.3}]
    set index 0
    foreach net $strip_nets {
        dict set tracks $name.strip $net [on_grid [expr {$strip_y - 0.4 - $index * $pitch_track}]]
        incr index
    }
    set cursor_y [expr {$strip_y - 0.4 - $index * $pitch_track - $row_gap}]

    set x $row_x
    foreach entry $device_list {
        lassign $entry cell gates strips body
        set info $devices($cell)
        lassign [dict get $info bbox] x0 y0 x1 y1
        set origin_x [on_grid [expr {$x - $x0}]]
        set origin_y [on_grid [expr {$y - $y1}]]
        box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
        getcell $cell child 0 0

        set gate_list [dict get $info gates]
        if {[llength $gates] == 1} {
            set gates [lrepeat [llength $gate_list] [lindex $gates 0]]
        }
        if {[llength $gates] != [llength $gate_list]} {
            error "$cell has [llength $gate_list] gates, [llength $gates] nets given"
        }
        foreach contact $gate_list net $gates {
            lassign $contact cx cy0 cy1
            stub $name.gate $net [expr {$origin_x + $cx}] [expr {$origin_y + ($cy0 + $cy1) / 2.0}]
        }
        set strip_list [dict get $info strips]
        if {[llength $strips] != [llength $strip_list]} {
            error "$cell has [llength $strip_list] diffusions, [llength $strips] nets given"
        }
        foreach contact $strip_list net $strips {
            lassign $contact cx cy0 cy1
            stub $name.strip $net [expr {$origin_x + $cx}] [expr {$origin_y + ($cy0 + $cy1) / 2.0}]
        }
        lassign [dict get $info guard] gx gy0 gy1
        stub $name.strip $body [expr {$origin_x + $gx}] [expr {$origin_y + $gy0 + 0.1}]
        set x [expr {$x + $x1 - $x0 + $device_gap}]
    }
    set right_x [expr {max($right_x, $x)}]
}

# draw every track, and every trunk with its vias
proc wire_up {edge_ports top_y} {
    global tracks taps trunk_x trunk_top extra_y
    set trunk_order [lsort [array names trunk_x]]
    set span [dict create]
    dict for {channel nets} $tracks {
        dict for {net y} $nets {
            if {![dict exists $taps $channel $net]} {
                error "track $net in channel $channel has no stub"
            }
            set xs [dict get $taps $channel $net]
            if {[info exists trunk_x($net)]} {
                lappend xs $trunk_x($net)
                dict lappend span $net $y
            }
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            paint_box metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
        }
    }
    foreach net $trunk_order {
        set ys [dict get $span $net]
        if {[info exists extra_y($net)]} {
            set ys [concat $ys $extra_y($net)]
        }
        if {[lsearch $edge_ports $net] >= 0} {
            lappend ys $top_y
        }
        set x $trunk_x($net)
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        paint_box metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        set trunk_top($net) $y1
        foreach y [dict get $span $net] {
            paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
    set count [dict create]
    dict for {channel nets} $tracks {
        foreach net [dict keys $nets] {
            dict incr count $net
        }
    }
    dict for {net number} $count {
        if {$number > 1 && ![info exists trunk_x($net)]} {
            error "net $net has tracks in $number channels but no trunk"
        }
    }
}

# label the ports on the trunks' top ends
proc label_ports {ports} {
    global trunk_x trunk_top
    set index 1
    foreach net $ports {
        set x $trunk_x($net)
        set y $trunk_top($net)
        paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        box values [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$y - 0.6}]]um \
            [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$y + 0.2}]]um
        label $net c metal3
        port make $index
        incr index
    }
}

# place a resistor array right of the rows
# Neighbouring bars of one net are joined on metal1 at their ends. A net
# that leaves the column (named in trunk_x) climbs to metal4 and runs left
# to its trunk; the two such ends at one side of the column sit at
# different heights.
proc column {cell x y top_nets bottom_nets body} {
    global devices trunk_x extra_y
    load rx_core
    set info $devices($cell)
    lassign [dict get $info bbox] x0 y0 x1 y1
    set origin_x [on_grid [expr {$x - $x0}]]
    set origin_y [on_grid [expr {$y - $y1}]]
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    getcell $cell child 0 0

    foreach side {gates strips} nets [list $top_nets $bottom_nets] {
        set previous ""
        set exits 0
        foreach contact [dict get $info $side] net $nets {
            lassign $contact cx cy0 cy1
            set cx [expr {$origin_x + $cx}]
            set cy [expr {$origin_y + ($cy0 + $cy1) / 2.0}]
            set cx [on_grid $cx]
            set cy [on_grid $cy]
            if {$previous ne "" && [lindex $previous 0] eq $net} {
                paint_box metal1 [expr {[lindex $previous 1] - 0.13}] [expr {$cy - 0.15}] \
                    [expr {$cx + 0.13}] [expr {$cy + 0.15}]
            }
            if {[info exists trunk_x($net)]} {
                climb $net $cx [expr {$cy + 0.5 - $exits}]
                incr exits
            }
            set previous [list $net $cx]
        }
    }
    lassign [dict get $info guard] gx gy0 gy1
    climb $body [expr {$origin_x + $gx}] [expr {$origin_y + ($gy0 + $gy1) / 2.0}]
}

# climb from metal1 at (x, y) to metal4, then run left to the net's trunk
proc climb {net x y} {
    global trunk_x extra_y
    set x [on_grid $x]
    set y [on_grid $y]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    set trunk $trunk_x($net)
    paint_box metal4 [expr {$trunk - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via3 [expr {$trunk - 0.16}] [expr {$y - 0.16}] [expr {$trunk + 0.16}] [expr {$y + 0.16}]
    lappend extra_y($net) $y
}

# draw a MOS cell of nf fingers, each w wide
proc mos {kind w l nf} {
    set cell [string map {. p} "${kind}_w${w}_l${l}_nf${nf}"]
    device $cell sky130_fd_pr__$kind [list w $w l $l nf $nf botc 0 viagl 100]
    return $cell
}

# place a MIM over a channel track
# Its bottom plate drops to the track through a via2 beside the capacitor
# proper, and its top plate goes up and over on metal4 to its net's trunk.
proc cap {cell x channel bottom_net top_net} {
    global devices trunk_x extra_y
    set info $devices($cell)
    lassign [dict get $info plate] px0 py0 px1 py1
    set track [track_y $channel $bottom_net]
    set origin_x [on_grid [expr {$x - $px0}]]
    set origin_y [on_grid [expr {$track - 0.6 - $py0}]]
    load rx_core
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    getcell $cell child 0 0

    set via_x [on_grid [expr {$origin_x + [dict get $info via_x]}]]
    paint_box via2 [expr {$via_x - 0.14}] [expr {$track - 0.14}] [expr {$via_x + 0.14}] [expr {$track + 0.14}]
    tap $channel $bottom_net $via_x

    lassign [dict get $info top] tx0 ty0 tx1 ty1
    set plate_x [on_grid [expr {$origin_x + ($tx0 + $tx1) / 2.0}]]
    set over_y [expr {$origin_y + $py1 + 1.0}]
    set trunk $trunk_x($top_net)
    paint_box metal4 [expr {$plate_x - 0.25}] [expr {$origin_y + $ty0}] [expr {$plate_x + 0.25}] [expr {$over_y + 0.25}]
    paint_box metal4 [expr {min($plate_x, $trunk) - 0.25}] [expr {$over_y - 0.25}] \
        [expr {max($plate_x, $trunk) + 0.25}] [expr {$over_y + 0.25}]
    paint_box via3 [expr {$trunk - 0.16}] [expr {$over_y - 0.16}] [expr {$trunk + 0.16}] [expr {$over_y + 0.16}]
    lappend extra_y($top_net) $over_y
}

set tracks [dict create]
set taps [dict create]
set cursor_y 0.0
set right_x 0.0

# port trunks along the left edge, where the ports are labelled at the top
# The OTA output amp is labelled on its own trunk instead, which stays
# short because every femtofarad on it slows the loop.
set ports {sum vcm amp vth trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 rx_data ibias_ota ibias_slc vdd vss}
set edge_ports {vss vdd sum vcm ibias_ota vth trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 rx_data ibias_slc}
set index 0
foreach net $edge_ports {
    set trunk_x($net) [expr {$index * $pitch_trunk}]
    incr index
}
set row_x [expr {$index * $pitch_trunk + 2.0}]

# inner trunks, each near the middle of its net's stubs
array set trunk_x {
    slc_tap_hi30    17.0
    slc_tap_hi20    18.0
    slc_tap_hi40    19.0
    slc_tap_hi50    20.0
    slc_hi_a        21.0
    slc_hi_b        23.5
    slc_out_b       24.5
    slc_tail_aux    27.0
    slc_hi_sel      27.0
    slc_tap_mid     28.0
    slc_hys_gate    29.0
    ota_tail        29.0
    slc_hys1_b      30.0
    slc_hys0_b      31.0
    slc_sign_b      32.0
    slc_tap_lo20    32.0
    slc_tap_lo40    33.0
    slc_tap_lo50    34.0
    slc_tap_lo30    35.0
    slc_stage2      35.5
    ota_bias_p      35.5
    slc_lo_sel      36.0
    slc_lo_a        37.0
    slc_lo_b        39.5
    ota_fold_p      45.5
    slc_stage1      46.0
    slc_tail_main   47.0
    slc_mirror      48.0
    slc_trim_unit0  49.5
    ota_fold_n      50.5
    ota_mirror      58.0
    slc_trim_unit1  59.5
    ota_cas_n       64.0
    slc_trim_unit2  69.5
    amp             70.0
    ota_cas_p       77.0
}

# OTA pfets on vdd: bias diodes, tail, top mirror and cascodes
row ota_p {vdd ota_bias_p ota_cas_p ota_mirror} \
    {vdd ota_bias_p ota_tail ota_cas_n ota_cas_p ota_top_p ota_mirror ota_top_n amp} [list \
    [list [mos pfet_01v8 2 4 1] ota_bias_p {vdd ota_bias_p} vdd] \
    [list [mos pfet_01v8 2 4 6] {*}[units vdd vdd {{ota_bias_p ota_tail} {ota_bias_p ota_tail}}] vdd] \
    [list [mos pfet_01v8 2 4 1] ota_bias_p {vdd ota_cas_n} vdd] \
    [list [mos pfet_01v8 0.5 6 1] ota_cas_p {vdd ota_cas_p} vdd] \
    [list [mos pfet_01v8 4 1 1] ota_cas_p {ota_top_p ota_mirror} vdd] \
    [list [mos pfet_01v8 2 4 6] {*}[units vdd vdd {{ota_mirror ota_top_p} {ota_mirror ota_top_n}}] vdd] \
    [list [mos pfet_01v8 4 1 1] ota_cas_p {ota_top_n amp} vdd] \
]

# OTA input pair, crossed over two rows in its own well on the tail
row ota_pair_a {ota_tail vcm sum} {ota_tail ota_fold_p ota_fold_n} [list \
    [list [mos pfet_01v8_lvt 6 4 6] {*}[units ota_tail ota_tail {{vcm ota_fold_p} {sum ota_fold_n}}] ota_tail] \
]
row ota_pair_b {ota_tail vcm sum} {ota_tail ota_fold_p ota_fold_n} [list \
    [list [mos pfet_01v8_lvt 6 4 6] {*}[units ota_tail ota_tail {{sum ota_fold_n} {vcm ota_fold_p}}] ota_tail] \
]

# OTA nfets on vss: bias diode, folding sinks, cascodes and cascode bias
row ota_n {vss ibias_ota ota_cas_n} \
    {vss ibias_ota ota_bias_p ota_cas_p ota_fold_p ota_mirror ota_fold_n amp ota_cas_n} [list \
    [list [mos nfet_01v8 1 4 1] ibias_ota {vss ibias_ota} vss] \
    [list [mos nfet_01v8 1 4 1] ibias_ota {vss ota_bias_p} vss] \
    [list [mos nfet_01v8 2 1 1] ota_cas_n {ota_fold_p ota_mirror} vss] \
    [list [mos nfet_01v8 1 4 10] {*}[units vss vss {{ibias_ota ota_fold_p} {ibias_ota ota_fold_n} \
        {ibias_ota ota_fold_n} {ibias_ota ota_fold_p}}] vss] \
    [list [mos nfet_01v8 2 1 1] ota_cas_n {ota_fold_n amp} vss] \
    [list [mos nfet_01v8 1 4 1] ibias_ota {vss ota_cas_p} vss] \
    [list [mos nfet_01v8 0.5 14 1] ota_cas_n {vss ota_cas_n} vss] \
]

# MIM load on the OTA output, right of the input pair over the OTA's vss track
device mim_w5p6_l5p6 sky130_fd_pr__cap_mim_m3_1 {w 5.6 l 5.6}
cap mim_w5p6_l5p6 82.0 ota_n.gate vss amp

# slicer pfets on vdd: inverters, second stage, load mirror
row slc_p {vdd slc_mirror slc_stage1 slc_stage2 slc_out_b hys0 hys1 trim_os3} \
    {vdd slc_mirror slc_stage1 slc_stage2 slc_out_b rx_data slc_hys0_b slc_hys1_b slc_sign_b} [list \
    [list [mos pfet_01v8 0.84 0.5 1] slc_stage2 {vdd slc_out_b} vdd] \
    [list [mos pfet_01v8 1 0.15 1] slc_out_b {vdd rx_data} vdd] \
    [list [mos pfet_01v8 0.84 0.15 1] hys0 {vdd slc_hys0_b} vdd] \
    [list [mos pfet_01v8 0.84 0.15 1] hys1 {vdd slc_hys1_b} vdd] \
    [list [mos pfet_01v8 0.84 0.15 1] trim_os3 {vdd slc_sign_b} vdd] \
    [list [mos pfet_01v8 2 8 1] slc_stage1 {vdd slc_stage2} vdd] \
    [list [mos pfet_01v8 2 8 6] {*}[units vdd vdd {{slc_mirror slc_mirror} {slc_mirror slc_stage1}}] vdd] \
]

# slicer hysteresis pair (left) and main pair (right), crossed over two rows
set pair_gates {slc_tail_main amp vth slc_hys_gate slc_tap_mid slc_tail_aux}
set pair_strips {vss slc_tail_main slc_mirror slc_stage1 slc_tail_aux}
set pair [mos nfet_01v8 2 2 10]
row slc_pair_a $pair_gates $pair_strips [list \
    [list $pair {*}[units slc_tail_aux slc_tail_aux {{slc_hys_gate slc_mirror} {slc_tap_mid slc_stage1} \
        {slc_tap_mid slc_stage1} {slc_hys_gate slc_mirror}}] vss] \
    [list $pair {*}[units slc_tail_main slc_tail_main {{amp slc_mirror} {vth slc_stage1} {vth slc_stage1} {amp slc_mirror}}] vss] \
]
row slc_pair_b $pair_gates $pair_strips [list \
    [list $pair {*}[units slc_tail_aux slc_tail_aux {{slc_tap_mid slc_stage1} {slc_hys_gate slc_mirror} \
        {slc_hys_gate slc_mirror} {slc_tap_mid slc_stage1}}] vss] \
    [list $pair {*}[units slc_tail_main slc_tail_main {{vth slc_stage1} {amp slc_mirror} {amp slc_mirror} {vth slc_stage1}}] vss] \
]

# slicer bias: termination, tails, second stage sink, trim sources
row slc_n {vss ibias_slc} \
    {vss ibias_slc slc_tail_main slc_tail_aux slc_stage2 slc_trim_unit0 slc_trim_unit1 slc_trim_unit2} [list \
    [list [mos nfet_01v8 2 4 1] ibias_slc {vss ibias_slc} vss] \
    [list [mos nfet_01v8 2 4 6] {*}[units vss vss {{ibias_slc slc_tail_main} {ibias_slc slc_tail_aux}}] vss] \
    [list [mos nfet_01v8 2 4 1] ibias_slc {vss slc_stage2} vss] \
    [list [mos nfet_01v8 0.5 16 1] ibias_slc {vss slc_trim_unit0} vss] \
    [list [mos nfet_01v8 1 16 1] ibias_slc {vss slc_trim_unit1} vss] \
    [list [mos nfet_01v8 2 16 1] ibias_slc {vss slc_trim_unit2} vss] \
]

# slicer nfet logic: inverters, trim switches and sign
set switch [mos nfet_01v8 0.42 0.15 1]
row slc_logic_n {slc_stage2 slc_out_b hys0 hys1 trim_os3 trim_os0 trim_os1 trim_os2 slc_sign_b} \
    {vss slc_out_b rx_data slc_hys0_b slc_hys1_b slc_sign_b slc_trim_unit0 slc_trim_unit1 slc_trim_unit2
        slc_trim_sum slc_mirror slc_stage1} [list \
    [list [mos nfet_01v8 0.42 0.5 1] slc_stage2 {vss slc_out_b} vss] \
    [list [mos nfet_01v8 0.5 0.15 1] slc_out_b {vss rx_data} vss] \
    [list $switch hys0 {vss slc_hys0_b} vss] \
    [list $switch hys1 {vss slc_hys1_b} vss] \
    [list $switch trim_os3 {vss slc_sign_b} vss] \
    [list $switch trim_os0 {slc_trim_unit0 slc_trim_sum} vss] \
    [list $switch trim_os1 {slc_trim_unit1 slc_trim_sum} vss] \
    [list $switch trim_os2 {slc_trim_unit2 slc_trim_sum} vss] \
    [list $switch trim_os3 {slc_trim_sum slc_mirror} vss] \
    [list $switch slc_sign_b {slc_trim_sum slc_stage1} vss] \
]

# hysteresis tap select and feedback, pfets then nfets
set select_strips {slc_tap_hi20 slc_tap_hi30 slc_tap_hi40 slc_tap_hi50 slc_hi_a slc_hi_b slc_hi_sel
    slc_hys_gate slc_lo_sel slc_lo_a slc_lo_b slc_tap_lo20 slc_tap_lo30 slc_tap_lo40 slc_tap_lo50}
set switch [mos pfet_01v8 0.42 0.15 1]
row slc_select_p {hys0 slc_hys0_b hys1 slc_hys1_b rx_data slc_out_b} [concat vdd $select_strips] [list \
    [list $switch hys0 {slc_tap_hi20 slc_hi_a} vdd] \
    [list $switch slc_hys0_b {slc_tap_hi30 slc_hi_a} vdd] \
    [list $switch hys0 {slc_tap_hi40 slc_hi_b} vdd] \
    [list $switch slc_hys0_b {slc_tap_hi50 slc_hi_b} vdd] \
    [list $switch hys1 {slc_hi_a slc_hi_sel} vdd] \
    [list $switch slc_hys1_b {slc_hi_b slc_hi_sel} vdd] \
    [list $switch rx_data {slc_hi_sel slc_hys_gate} vdd] \
    [list $switch slc_out_b {slc_lo_sel slc_hys_gate} vdd] \
    [list $switch hys1 {slc_lo_a slc_lo_sel} vdd] \
    [list $switch slc_hys1_b {slc_lo_b slc_lo_sel} vdd] \
    [list $switch hys0 {slc_tap_lo20 slc_lo_a} vdd] \
    [list $switch slc_hys0_b {slc_tap_lo30 slc_lo_a} vdd] \
    [list $switch hys0 {slc_tap_lo40 slc_lo_b} vdd] \
    [list $switch slc_hys0_b {slc_tap_lo50 slc_lo_b} vdd] \
]
set switch [mos nfet_01v8 0.42 0.15 1]
row slc_select_n {hys0 slc_hys0_b hys1 slc_hys1_b rx_data slc_out_b} [concat vss $select_strips] [list \
    [list $switch slc_hys0_b {slc_tap_hi20 slc_hi_a} vss] \
    [list $switch hys0 {slc_tap_hi30 slc_hi_a} vss] \
    [list $switch slc_hys0_b {slc_tap_hi40 slc_hi_b} vss] \
    [list $switch hys0 {slc_tap_hi50 slc_hi_b} vss] \
    [list $switch slc_hys1_b {slc_hi_a slc_hi_sel} vss] \
    [list $switch hys1 {slc_hi_b slc_hi_sel} vss] \
    [list $switch slc_out_b {slc_hi_sel slc_hys_gate} vss] \
    [list $switch rx_data {slc_lo_sel slc_hys_gate} vss] \
    [list $switch slc_hys1_b {slc_lo_a slc_lo_sel} vss] \
    [list $switch hys1 {slc_lo_b slc_lo_sel} vss] \
    [list $switch slc_hys0_b {slc_tap_lo20 slc_lo_a} vss] \
    [list $switch hys0 {slc_tap_lo30 slc_lo_a} vss] \
    [list $switch slc_hys0_b {slc_tap_lo40 slc_lo_b} vss] \
    [list $switch hys0 {slc_tap_lo50 slc_lo_b} vss] \
]

# hysteresis string, 10 kohm steps, bars joined in series through the tracks
device res_w0p35_l9p07 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 9.07 nx 10 viagl 100}
row slc_string {slc_tap_hi50 slc_tap_hi30 slc_hi10 slc_lo10 slc_tap_lo30 slc_tap_lo50} \
    {vss slc_tap_hi40 slc_tap_hi20 slc_tap_mid slc_tap_lo20 slc_tap_lo40} [list \
    [list res_w0p35_l9p07 \
        {slc_tap_hi50 slc_tap_hi30 slc_tap_hi30 slc_hi10 slc_hi10 slc_lo10 slc_lo10 slc_tap_lo30 slc_tap_lo30 slc_tap_lo50} \
        {slc_tap_hi40 slc_tap_hi40 slc_tap_hi20 slc_tap_hi20 slc_tap_mid slc_tap_mid slc_tap_lo20 slc_tap_lo20 slc_tap_lo40 slc_tap_lo40} \
        vss] \
]

# long ends of the string, right of the rows from the top
device res_w0p35_l169p66 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 169.66 nx 10 viagl 100}
column res_w0p35_l169p66 [expr {$right_x + 3.0}] 0.0 \
    {vdd top2 top2 top4 top4 bottom4 bottom4 bottom2 bottom2 vss} \
    {top1 top1 top3 top3 slc_tap_hi50 slc_tap_lo50 bottom3 bottom3 bottom1 bottom1} vss

# ports on the trunks' top ends
load rx_core
set top_y 1.0
wire_up $edge_ports $top_y
label_ports $ports
save rx_core
gds write rx_core
puts "rx_core: written"
quit -noprompt
