set root [pwd]                 ;# make layout runs Magic from the project root
set work $root/build/magic
file mkdir $work $root/build/gds
cd $work

# SETTINGS
set top spazc_core
set cells {spazc_core spazc_bank spazc_zcd spazc_ramp spazc_bias spazc_boot spazc_refs}
set kit_models {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}
set summing {xap xan xbp xbn}
set track_pitch 0.8
set spine_pitch 1.0
set unit_gap 1.7

# Unit capacitor array, bottom row first. Each row is one top plate net, and the row of its
# mirror image carries the same net, so every group of units shares the centre of the array.
set array_rows {
    {xap {xbanka_XCFP0 xbanka_XCSP0 xbanka_XCSP2 xbanka_XCFP1}}
    {xbn {xbankb_XCFN0 xbankb_XCSN0 xbankb_XCSN2 xbankb_XCFN1}}
    {xan {xbanka_XCFN0 xbanka_XCSN0 xbanka_XCSN2 xbanka_XCFN1}}
    {xbp {xbankb_XCFP0 xbankb_XCSP0 xbankb_XCSP2 xbankb_XCFP1}}
    {xbp {xbankb_XCFP2 xbankb_XCSP3 xbankb_XCSP1 xbankb_XCFP3}}
    {xan {xbanka_XCFN2 xbanka_XCSN3 xbanka_XCSN1 xbanka_XCFN3}}
    {xbn {xbankb_XCFN2 xbankb_XCSN3 xbankb_XCSN1 xbankb_XCFN3}}
    {xap {xbanka_XCFP2 xbanka_XCSP3 xbanka_XCSP1 xbanka_XCFP3}}
}

# Device rows, top row first. Listed devices lead their row in this order; the rest of the
# block follows in netlist order. A name with a suffix .a or .b is half of a split device.
# Each bank starts with its lock and compensation, under the array, so that the summing nodes
# stay short, and each boost sits beside the switches that it drives.
set bank_order {
    XCBL XMLC1 XMLC2 XMLD1 XMLD2 XMLT1 XMLT2 XMLX1 XMLX2 XMLP XMLN
    XCCP XCCN XMCCPP XMCCPN XMCCNP XMCCNN
    XMR1PP XMR1NN XMR2PP XMR2NN XMOP1 XMOP2 XMOTP1 XMOTP3 XMOTP2 XMOXP1 XMOXP2 XMOCP1 XMOCP2 XMODP1 XMODP2 XCBOP
    XMR1PN XMR1NP XMR2PN XMR2NP XMON1 XMON2 XMOTN1 XMOTN3 XMOTN2 XMOXN1 XMOXN2 XMOCN1 XMOCN2 XMODN1 XMODN2 XRSD XMSD1 XMSD2 XMSD3 XMSD4 XCSD XCBON
}
set device_rows [list \
    [list xbanka_ $bank_order] \
    [list xbankb_ $bank_order] \
    {xzcd_ {XMA1.a XMA2.a XMA2.b XMA1.b XMB1.a XMB2.a XMB2.b XMB1.b}} \
    {xramp_ {XMDUMN XMP2 XMP1 XMN1 XMN2 XMDUMP}} \
    {xbias_ {XMREF XMNA XMNC XMREFC XMNAC XMNCC XMP1R XMP1N XMP2R XMP2N XMPC XMN1R XMN2R}} \
    {xboot {}} \
    {xrefs_ {XMTS XRT1 XRT2 XRT3 XRT4 XCDT.a XCDT.b XCDP.a XCDP.b XCDN.a XCDN.b XCDC.a XCDC.b}}]

# Input pairs drawn as two halves each, placed ABBA. The decoupling capacitors are wider than the
# 30 um that the kit's generator draws, so each is drawn as two squares of half its area.
set split_devices {xzcd_XMA1 xzcd_XMA2 xzcd_XMB1 xzcd_XMB2 xrefs_XCDT xrefs_XCDP xrefs_XCDN xrefs_XCDC}

# NETLIST
proc read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach line [split [read $handle] \n] {
            set line [string trim [lindex [split $line ";"] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -nocase -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    dict set subckts $name ports [lrange $words 2 end]
                    dict set subckts $name lines {}
                }
                .ends {}
                default {
                    set body [dict get $subckts $name lines]
                    lappend body $words
                    dict set subckts $name lines $body
                }
            }
        }
    }
    return $subckts
}

proc micron {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {return $number}
    return [expr {$value * 1e6}]
}

# Flat device list: name -> {model nets params}, nets named as in the parent or prefix_net
proc flatten {cell prefix netmap} {
    global subckts kit_models devices
    foreach words [dict get $subckts $cell lines] {
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        set name $prefix[lindex $words 0]
        if {[dict exists $subckts $model]} {
            set map [dict create]
            foreach port [dict get $subckts $model ports] net $nets {dict set map $port $net}
            flatten $model ${name}_ $map
        } elseif {$model in $kit_models} {
            dict set devices $name [dict create model $model nets $nets params $params]
        }
    }
}

set files {}
foreach cell $cells {lappend files $root/cells/$cell.spice}
set subckts [read_subckts $files]
set devices [dict create]
set ports [dict get $subckts $top ports]
set portmap [dict create]
foreach port $ports {dict set portmap $port $port}
flatten $top "" $portmap

# GEOMETRY HELPERS
proc snap {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc paint_rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Rectangles of a generated cell, by layer, in microns of the cell
proc cell_shapes {cell} {
    if {![file exists $::work/$cell.mag]} {
        load $cell -silent
        save $cell
        load $::top -silent
    }
    set handle [open $::work/$cell.mag]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                                            [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc extent {shapes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Generate a device with its lower left corner at x y and return its shapes and extent
proc generate {x y instance model args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$model $instance {*}$args
    select cell $instance
    move to [snap $x]um [snap $y]um
    set cell [instance list celldef]
    set shapes [cell_shapes $cell]
    return [list $shapes [extent $shapes]]
}

# PIN RECORDS
# A pin is {net x y kind direction extra instance}. Kind m2 is a Metal2 stub, strap the fingers in
# extra joined on Metal3, m5 a Metal5 tab, tm1 a TopMetal1 tab, m4 and tm2 the array's lines.
# Direction up or down names the channel that the pin reaches.
set row_pins [dict create]
set obstacles_m4 {}

proc add_pin {row net x y kind direction {extra {}}} {
    global row_pins current
    dict lappend row_pins $row [list $net $x $y $kind $direction $extra $current]
}

# DEVICES
# Rows are drawn apart at first and moved into place once the channels are sized.
proc row_y {row} {return [expr {-2000.0 * ($row + 1)}]}

proc mos_params {params} {
    set width [micron [dict get $params w]]
    set length [micron [dict get $params l]]
    set gates [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set finger [expr {round(double($width) / $gates * 100.0) / 100.0}]
    set fingers [expr {[dict exists $params m] ? $gates * [dict get $params m] : $gates}]
    return [list $finger $length $fingers]
}

# Place one device from x along its row, its well tie first. Returns the right edge.
proc place_device {row name x} {
    global devices placed
    set split ""
    regexp {^(.*)\.([ab])$} $name -> base split
    if {$split eq ""} {set base $name}
    set device [dict get $devices $base]
    set model [dict get $device model]
    set nets [dict get $device nets]
    set params [dict get $device params]
    set instance [string map {. _} $name]
    set ::current $instance
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign [mos_params $params] finger length fingers
            if {$split ne ""} {set fingers [expr {$fingers / 2}]}
            lassign $nets drain gate source bulk
            set tap_x [expr {$x + 0.5}]
            set device_x [expr {$tap_x + 1.2}]
            lassign [generate $device_x [row_y $row] $instance $model w $finger l $length nf $fingers guard 0 viagate 0 \
                         topc 0 botc 1 conn_gates 1] shapes extent
            lassign $extent ex0 ey0 ex1 ey1
            set dx [expr {$device_x - $ex0}]
            set dy [expr {-$ey0}]
            dict set placed $instance [list $row $device_x [expr {$ey1 - $ey0}]]

            # Source and drain strips alternate from the left, drain first
            set diffc [expr {$model eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
            set strips [lsort -real -index 0 [dict get $shapes $diffc]]
            set index 0
            set top_y -1e9
            set bottom_y 1e9
            set terminal {drain {} source {}}
            foreach strip $strips {
                lassign $strip sx0 sy0 sx1 sy1
                set center [expr {($sx0 + $sx1) / 2.0 + $dx}]
                dict lappend terminal [expr {$index % 2 ? "source" : "drain"}] [list $center [expr {$sy1 + $dy}]]
                if {$finger < 0.6} {
                    # A short strip's Metal1 is under the minimum area, so it is lengthened upwards
                    dict lappend ::pending_paint $instance [list metal1 [expr {$center - 0.15}] [expr {$sy0 + $dy}] \
                                                             [expr {$center + 0.15}] [expr {$sy1 + $dy + 0.25}]]
                }
                set top_y [expr {max($top_y, $sy1 + $dy)}]
                set bottom_y [expr {min($bottom_y, $sy0 + $dy)}]
                incr index
            }

            # Strips of one terminal join on a strap just above the device, drains on the lower
            # one, and a single stub goes on to the channel. Stubs of every finger running side by
            # side to the channel added tens of fF between drain and source.
            foreach {side slot} {drain 0 source 1} {
                set points [dict get $terminal $side]
                set net [set $side]
                if {[llength $points] == 1} {
                    add_pin $row $net {*}[lindex $points 0] m2 up
                } else {
                    set main [lindex $points [expr {$slot ? "end" : 0}] 0]
                    set strap_y [expr {$top_y + 0.6 + $slot * $::track_pitch}]
                    add_pin $row $net $main $strap_y strap up $points
                }
            }

            # Gate pad below the joined gate contacts
            set contacts [lsort -real -index 0 [dict get $shapes polycont]]
            lassign [lindex $contacts [expr {[llength $contacts] / 2}]] gx0 gy0 gx1 gy1
            set gate_x [expr {($gx0 + $gx1) / 2.0 + $dx}]
            set gate_y [expr {$gy0 + $dy}]
            dict lappend ::pending_paint $instance [list metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.75}] \
                                                     [expr {$gate_x + 0.15}] [expr {$gy1 + $dy}]]
            dict lappend ::pending_via1 $instance [list $gate_x [expr {$gate_y - 0.55}]]
            add_pin $row $gate $gate_x [expr {$gate_y - 0.55}] m2 down

            # Well tie on the left
            set tap_y0 [expr {min($bottom_y, $top_y - 0.6)}]
            set well {}
            if {[dict exists $shapes nwell]} {
                lassign [extent [dict create nwell [dict get $shapes nwell]]] wx0 wy0 wx1 wy1
                set well [list [expr {$wx0 + $dx}] [expr {$wy0 + $dy}] [expr {$wx1 + $dx}] [expr {$wy1 + $dy}]]
            }
            dict set ::taps $instance [list $model $tap_x $tap_y0 $top_y $well]
            add_pin $row $bulk [expr {$tap_x + 0.18}] [expr {$top_y - 0.25}] m2 up
            return [expr {$device_x + $ex1 - $ex0}]
        }
        cap_cmim {
            set width [micron [dict get $params w]]
            set length [micron [dict get $params l]]
            if {$split ne ""} {
                set width [expr {round(sqrt($width * $length / 2.0) * 100.0) / 100.0}]
                set length $width
            }
            lassign [generate $x [row_y $row] $instance cap_cmim w $width l $length] shapes extent
            lassign $extent ex0 ey0 ex1 ey1
            dict set placed $instance [list $row $x [expr {$ey1 - $ey0}]]
            set right [expr {$x + $ex1 - $ex0}]
            set height [expr {$ey1 - $ey0}]
            lassign $nets top_net bottom_net
            dict lappend ::pending_paint $instance [list metal6 $x 0 $right $height]
            add_pin $row $bottom_net [expr {$x + 0.45}] $height m5 up
            add_pin $row $top_net [expr {$right - 0.82}] $height tm1 up
            return $right
        }
        rppd {
            set width [micron [dict get $params w]]
            set length [micron [dict get $params l]]
            lassign [generate $x [row_y $row] $instance rppd w $width l $length bar 0] shapes extent
            lassign $extent ex0 ey0 ex1 ey1
            set dx [expr {$x - $ex0}]
            set dy [expr {-$ey0}]
            dict set placed $instance [list $row $x [expr {$ey1 - $ey0}]]
            lassign $nets end1 end2 bulk
            set contacts [lsort -real -index 1 [dict get $shapes polycont]]
            lassign [lindex $contacts end] cx0 cy0 cx1 cy1
            add_pin $row $end1 [expr {($cx0 + $cx1) / 2.0 + $dx}] [expr {$cy1 + $dy}] m2 up
            lassign [lindex $contacts 0] cx0 cy0 cx1 cy1
            add_pin $row $end2 [expr {($cx0 + $cx1) / 2.0 + $dx}] [expr {$cy0 + $dy}] m2 down

            # Guard ring tie at its upper left corner
            set ring [lindex [lsort -real -index 0 [dict get $shapes psubdiffcont]] 0]
            set ring_x [expr {([lindex $ring 0] + [lindex $ring 2]) / 2.0 + $dx}]
            set ring_y [expr {[lindex $ring 3] + $dy - 0.2}]
            dict lappend ::pending_paint $instance [list metal1 [expr {$ring_x - 0.15}] [expr {$ring_y - 0.15}] \
                                                     [expr {$ring_x + 0.15}] [expr {$ring_y + 0.15}]]
            dict lappend ::pending_via1 $instance [list $ring_x $ring_y]
            add_pin $row $bulk $ring_x $ring_y m2 up
            return [expr {$x + $ex1 - $ex0}]
        }
    }
}

# PLACEMENT OF THE ROWS
set placed [dict create]
set pending_paint [dict create]
set pending_via1 [dict create]
set taps [dict create]
set array_devices {}
foreach entry $array_rows {lappend array_devices {*}[lindex $entry 1]}

load $top -silent
set row_index 0
foreach entry $device_rows {
    lassign $entry prefix leading
    set names [lmap name $leading {string cat $prefix $name}]
    dict for {name device} $devices {
        if {[string first $prefix $name] != 0 || $name in $array_devices} continue
        if {$name in $split_devices} continue
        if {$name ni $names} {lappend names $name}
    }
    set x 0.0
    foreach name $names {
        set x [expr {[place_device $row_index $name $x] + 2.2}]
    }
    incr row_index
}

# Row heights from what was drawn. Devices hang from the top of their row, so that the stubs of
# their sources and drains stay short; each gate has a single stub down.
set row_height [dict create]
dict for {instance where} $placed {
    lassign $where row x height
    if {![dict exists $row_height $row] || [dict get $row_height $row] < $height} {
        dict set row_height $row $height
    }
}
set lift [dict create]
dict for {instance where} $placed {
    lassign $where row x height
    dict set lift $instance [expr {[dict get $row_height $row] - $height}]
}

# ARRAY
# Unit pitch leaves TopMetal1 of neighbouring rows 1.7 um apart. Core units are columns 1 to 4
# and rows 1 to 8; the ring around them holds the dummies.
set unit_size 9.36
set unit_pitch [expr {$unit_size + $unit_gap}]
set array_columns 6
set array_count [expr {[llength $array_rows] + 2}]

# Bottom plate lines under each column, one per net, and the top plate line of each net
set column_nets [dict create]
set top_nets {}
foreach entry $array_rows {
    lassign $entry net units
    if {$net ni $top_nets} {lappend top_nets $net}
    set column 1
    foreach unit $units {
        set bottom [lindex [dict get $devices $unit nets] 1]
        if {![dict exists $column_nets $column] || $bottom ni [dict get $column_nets $column]} {
            dict lappend column_nets $column $bottom
        }
        incr column
    }
}
if {[llength $top_nets] > 4} {error "one top plate line a core column"}

# VERTICAL PLAN
# Channels are sized from their nets: a list of tracks {net guard}, nearest the row first.
proc channel_tracks {pins} {
    global summing
    set others {}
    set sensitive {}
    set has_vss 0
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net eq "vss"} {
            set has_vss 1
        } elseif {$net in $summing} {
            if {$net ni $sensitive} {lappend sensitive $net}
        } elseif {$net ni $others} {
            lappend others $net
        }
    }
    set tracks {}
    foreach net $others {lappend tracks [list $net 0]}
    if {$has_vss || [llength $sensitive]} {lappend tracks [list vss [expr {!$has_vss}]]}

    # An empty slot on each side of a summing node keeps its grounded neighbours from adding
    # much to the summing node capacitance.
    foreach net [lsort $sensitive] {
        lappend tracks {{} 0} [list $net 0] {{} 0} [list vss 1]
    }
    return $tracks
}

# Pins of the array: bottom lines, top plate lines and the dummy ring tie
set array_row [llength $device_rows]
set array_pins {}
dict for {column nets} $column_nets {
    set index 0
    foreach net $nets {
        lappend array_pins [list $net $column $index m4 down]
        incr index
    }
}
set index 1
foreach net $top_nets {
    lappend array_pins [list $net $index 0 tm2 down]
    incr index
}
lappend array_pins [list vss 0 0 m5 down]

set channels [dict create]
foreach row [dict keys $row_pins] {
    set up {}
    set down {}
    foreach pin [dict get $row_pins $row] {
        if {[lindex $pin 4] eq "up"} {lappend up $pin} else {lappend down $pin}
    }
    dict set channels $row,up tracks [channel_tracks $up]
    dict set channels $row,down tracks [channel_tracks $down]
}
dict set channels $array_row,down tracks [channel_tracks $array_pins]

# Stack from the bottom: down channel, row, up channel; the array goes on top.
set y 0.0
set row_base [dict create]
for {set row [expr {[llength $device_rows] - 1}]} {$row >= 0} {incr row -1} {
    set count [llength [dict get $channels $row,down tracks]]
    set first [expr {$y + 1.0 + max(0, $count - 1) * $track_pitch}]
    dict set channels $row,down first $first
    dict set channels $row,down step [expr {-$track_pitch}]
    set base [expr {$first + 1.6}]
    dict set row_base $row $base
    set row_top [expr {$base + [dict get $row_height $row]}]
    set count [llength [dict get $channels $row,up tracks]]
    dict set channels $row,up first [expr {$row_top + 2.2}]
    dict set channels $row,up step $track_pitch
    set y [expr {$row_top + 2.2 + max(0, $count - 1) * $track_pitch + 1.0}]
}
set count [llength [dict get $channels $array_row,down tracks]]
set first [expr {$y + 1.2 + max(0, $count - 1) * $track_pitch}]
dict set channels $array_row,down first $first
dict set channels $array_row,down step [expr {-$track_pitch}]
set array_x 0.0
set array_y [expr {$first + 3.2}]

proc track_y {channel net {guard 0}} {
    global channels
    set index [lsearch -exact [dict get $channels $channel tracks] [list $net $guard]]
    if {$index < 0} {error "no track for $net in $channel"}
    return [expr {[dict get $channels $channel first] + $index * [dict get $channels $channel step]}]
}

# Move the rows into place
dict for {instance where} $placed {
    lassign $where row x
    select cell $instance
    move to [snap $x]um [snap [expr {[dict get $row_base $row] + [dict get $lift $instance]}]]um
}

# PAINT THE ARRAY
proc unit_origin {column row} {
    global array_x array_y unit_pitch
    return [list [expr {$array_x + $column * $unit_pitch}] [expr {$array_y + $row * $unit_pitch}]]
}

set dummy 0
for {set row 0} {$row < $array_count} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        lassign [unit_origin $column $row] x y
        set core [expr {$row > 0 && $row < $array_count - 1 && $column > 0 && $column < $array_columns - 1}]
        if {$core} {
            set instance [lindex $array_rows [expr {$row - 1}] 1 [expr {$column - 1}]]
        } else {
            set instance dummy[incr dummy]
        }
        generate $x $y $instance cap_cmim w 8.16 l 8.16
        paint_rect metal6 $x $y [expr {$x + $unit_size}] [expr {$y + $unit_size}]
    }
}

# Top plates joined along each core row
for {set row 1} {$row < $array_count - 1} {incr row} {
    for {set column 1} {$column < $array_columns - 2} {incr column} {
        lassign [unit_origin $column $row] x y
        paint_rect metal6 [expr {$x + $unit_size}] [expr {$y + 3.68}] [expr {$x + $unit_pitch}] [expr {$y + 5.68}]
    }
}

# Dummy ring: both plates joined all round and to each other, so the dummies are shorted
set ring {}
for {set column 0} {$column < $array_columns} {incr column} {lappend ring [list $column 0]}
for {set row 1} {$row < $array_count} {incr row} {lappend ring [list [expr {$array_columns - 1}] $row]}
for {set column [expr {$array_columns - 2}]} {$column >= 0} {incr column -1} {lappend ring [list $column [expr {$array_count - 1}]]}
for {set row [expr {$array_count - 2}]} {$row > 0} {incr row -1} {lappend ring [list 0 $row]}
lappend ring [list 0 0]
foreach from [lrange $ring 0 end-1] to [lrange $ring 1 end] {
    lassign [unit_origin {*}$from] x0 y0
    lassign [unit_origin {*}$to] x1 y1
    set cx [expr {(min($x0, $x1) + max($x0, $x1) + $unit_size) / 2.0}]
    set cy [expr {(min($y0, $y1) + max($y0, $y1) + $unit_size) / 2.0}]
    if {$y0 == $y1} {
        set left [expr {min($x0, $x1) + $unit_size}]
        paint_rect metal5 $left [expr {$cy - 0.5}] [expr {$left + $unit_gap}] [expr {$cy + 0.5}]
        paint_rect metal6 $left [expr {$cy - 1.0}] [expr {$left + $unit_gap}] [expr {$cy + 1.0}]
        cut via5 [expr {$left + $unit_gap / 2.0}] $cy 0.62
    } else {
        set bottom [expr {min($y0, $y1) + $unit_size}]
        paint_rect metal5 [expr {$cx - 0.5}] $bottom [expr {$cx + 0.5}] [expr {$bottom + $unit_gap}]
        paint_rect metal6 [expr {$cx - 1.0}] $bottom [expr {$cx + 1.0}] [expr {$bottom + $unit_gap}]
        cut via5 $cx [expr {$bottom + $unit_gap / 2.0}] 0.62
    }
}

# Bottom plate lines: Metal3 under each core column, a Via4 and a Via3 under each unit, and
# Metal4 from the edge of the array down. Metal3 sits twice as far below the plates as Metal4,
# which halves what each line adds to the load on out.
# Lines of a column spread over its first 6.6 um, clear of the top plate line
proc line_x {column index} {
    global column_nets
    lassign [unit_origin $column 0] x
    set count [llength [dict get $column_nets $column]]
    return [expr {$x + 0.6 + ($count > 1 ? $index * 6.0 / ($count - 1) : 0)}]
}
proc top_line_x {column} {
    lassign [unit_origin $column 0] x
    return [expr {$x + 8.1}]
}
set row 1
foreach entry $array_rows {
    lassign $entry net units
    set column 1
    foreach unit $units {
        set bottom [lindex [dict get $devices $unit nets] 1]
        set index [lsearch -exact [dict get $column_nets $column] $bottom]
        lassign [unit_origin $column $row] x y
        set lx [line_x $column $index]
        set ly [expr {$y + $unit_size / 2.0}]
        cut via4 $lx $ly 0.2
        paint_rect metal4 [expr {$lx - 0.2}] [expr {$ly - 0.2}] [expr {$lx + 0.2}] [expr {$ly + 0.2}]
        cut via3 $lx $ly 0.2
        incr column
    }
    incr row
}
set resolved_pins {}
foreach pin $array_pins {
    lassign $pin net column index kind
    switch $kind {
        m4 {
            set x [line_x $column $index]
            set highest 0
            set row 1
            foreach entry $array_rows {
                set unit [lindex $entry 1 [expr {$column - 1}]]
                if {[lindex [dict get $devices $unit nets] 1] eq $net} {set highest $row}
                incr row
            }
            lassign [unit_origin $column $highest] ux uy
            set edge [expr {$array_y - 0.8}]
            paint_rect metal3 [expr {$x - 0.15}] [expr {$edge - 0.2}] [expr {$x + 0.15}] [expr {$uy + $unit_size / 2.0 + 0.2}]
            cut via3 $x $edge 0.2
            paint_rect metal4 [expr {$x - 0.2}] [expr {$edge - 0.2}] [expr {$x + 0.2}] [expr {$edge + 0.2}]
            lappend resolved_pins [list $net $x $edge m4 down]
        }
        tm2 {
            set x [top_line_x $column]
            set rows {}
            set row 1
            foreach entry $array_rows {
                if {[lindex $entry 0] eq $net} {lappend rows $row}
                incr row
            }
            foreach row $rows {
                lassign [unit_origin $column $row] ux uy
                cut via6 $x [expr {$uy + $unit_size / 2.0}] 1.9
            }
            lassign [unit_origin $column [lindex $rows end]] ux uy
            lappend resolved_pins [list $net $x [expr {$uy + $unit_size / 2.0 + 1.0}] tm2 down]
        }
        m5 {
            lassign [unit_origin 0 0] ux uy
            lappend resolved_pins [list $net [expr {$ux + 4.68}] [expr {$uy + 0.3}] m5 down]
        }
    }
}
dict set row_pins $array_row $resolved_pins

# PINS TO TRACKS
# Pins of device rows were found with the bottom of their device at 0.
set pins_abs {}
dict for {row pins} $row_pins {
    set base [expr {$row == $array_row ? 0.0 : [dict get $row_base $row]}]
    foreach pin $pins {
        lassign $pin net x y kind direction extra instance
        set channel $row,$direction
        set offset [expr {$instance eq "" ? $base : $base + [dict get $lift $instance]}]
        set y [expr {$y + $offset}]
        if {$kind eq "strap"} {
            set x0 1e9
            set x1 -1e9
            foreach point $extra {
                lassign $point px py
                paint_rect metal2 [expr {$px - 0.1}] [expr {$py + $offset - 0.2}] [expr {$px + 0.1}] [expr {$y + 0.2}]
                cut via2 $px $y 0.2
                set x0 [expr {min($x0, $px)}]
                set x1 [expr {max($x1, $px)}]
            }
            paint_rect metal3 [expr {$x0 - 0.25}] [expr {$y - 0.15}] [expr {$x1 + 0.25}] [expr {$y + 0.15}]
            lappend pins_abs [list $net $x $y m2 $channel [track_y $channel $net]]
            continue
        }
        lappend pins_abs [list $net $x $y $kind $channel [track_y $channel $net]]
    }
}

proc stack_m4 {x y} {
    global obstacles_m4
    cut via4 $x $y 0.2
    paint_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y 0.2
    lappend obstacles_m4 [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
}

foreach pin $pins_abs {
    lassign $pin net x y kind channel ty
    set sign [expr {$ty > $y ? 1 : -1}]
    switch $kind {
        m2 {
            paint_rect metal2 [expr {$x - 0.1}] [expr {$y - $sign * 0.2}] [expr {$x + 0.1}] [expr {$ty + $sign * 0.2}]
            cut via2 $x $ty 0.2
        }
        m5 {
            paint_rect metal5 [expr {$x - 0.25}] [expr {$y - $sign * 0.3}] [expr {$x + 0.25}] [expr {$ty + $sign * 0.25}]
            stack_m4 $x $ty
        }
        tm1 {
            paint_rect metal6 [expr {$x - 0.82}] [expr {$y - $sign * 0.3}] [expr {$x + 0.82}] [expr {$ty + $sign * 0.82}]
            cut via5 $x $ty 0.62
            stack_m4 $x $ty
        }
        m4 {
            paint_rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.2}] [expr {$x + 0.15}] $y
            cut via3 $x $ty 0.2
            lappend obstacles_m4 [list [expr {$x - 0.15}] [expr {$ty - 0.2}] [expr {$x + 0.15}] $y]
        }
        tm2 {
            paint_rect metal7 [expr {$x - 1.0}] [expr {$ty - 0.95}] [expr {$x + 1.0}] $y
            cut via6 $x $ty 1.9
            cut via5 $x $ty 0.62
            stack_m4 $x $ty
        }
    }
}

# SPINES
# A net that reaches more than one channel gets a vertical Metal4 spine. Summing nodes get a
# grounded spine on each side, and their tracks a grounded track on each side, so that no
# wire of out runs beside them.
set layout_x0 1e9
set layout_x1 -1e9
foreach pin $pins_abs {
    set layout_x0 [expr {min($layout_x0, [lindex $pin 1])}]
    set layout_x1 [expr {max($layout_x1, [lindex $pin 1])}]
}

set net_tracks [dict create]
dict for {channel info} $channels {
    foreach track [dict get $info tracks] {
        lassign $track net guard
        if {$net eq ""} continue
        dict lappend net_tracks $net [list $channel $guard [track_y $channel $net $guard]]
    }
}
set net_pins [dict create]
foreach pin $pins_abs {dict lappend net_pins [lindex $pin 0] [lindex $pin 1]}

proc m4_free {x0 y0 x1 y1} {
    global obstacles_m4
    foreach rect $obstacles_m4 {
        lassign $rect a b c d
        if {$x0 < $c + 0.3 && $x1 > $a - 0.3 && $y0 < $d + 0.3 && $y1 > $b - 0.3} {return 0}
    }
    return 1
}

set spines {}
proc place_spine {net x0 y0 y1 offsets} {
    global obstacles_m4 spines spine_pitch layout_x0 layout_x1
    for {set step 0} {$step < 4000} {incr step} {
        set shift [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * $spine_pitch}]
        set x [expr {round(($x0 + $shift) * 200.0) / 200.0}]
        set free 1
        foreach offset $offsets {
            set cx [expr {$x + $offset * $spine_pitch}]
            if {![m4_free [expr {$cx - 0.15}] [expr {$y0 - 0.2}] [expr {$cx + 0.15}] [expr {$y1 + 0.2}]]} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the spine of $net"}
    foreach offset $offsets {
        set cx [expr {$x + $offset * $spine_pitch}]
        set name [expr {$offset == 0 ? $net : "vss"}]
        lappend spines [list $name $cx $y0 $y1]
    }

    # The span between the guards stays empty
    set low [expr {$x + [tcl::mathfunc::min {*}$offsets] * $spine_pitch}]
    set high [expr {$x + [tcl::mathfunc::max {*}$offsets] * $spine_pitch}]
    lappend obstacles_m4 [list [expr {$low - 0.15}] [expr {$y0 - 0.2}] [expr {$high + 0.15}] [expr {$y1 + 0.2}]]
    return $x
}

# Summing nodes first, so that their spines and guards find room near their pins
set order [lsort [dict keys $net_tracks]]
set order [concat [lmap net $order {expr {$net in $summing ? $net : [continue]}}] \
                  [lmap net $order {expr {$net in $summing ? [continue] : $net}}]]
set spine_x [dict create]
foreach net $order {
    set ys [lmap track [dict get $net_tracks $net] {lindex $track 2}]
    if {[llength [lsort -unique [lmap track [dict get $net_tracks $net] {lindex $track 0}]]] < 2} continue
    set xs [dict get $net_pins $net]
    set center [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    set offsets [expr {$net in $summing ? {0 -3 3} : {0}}]
    dict set spine_x $net [place_spine $net $center $y0 $y1 $offsets]
}

# TRACKS
set track_pins [dict create]
foreach pin $pins_abs {
    lassign $pin net x y kind channel
    dict lappend track_pins $channel,$net $x
}
dict for {channel info} $channels {
    foreach track [dict get $info tracks] {
        lassign $track net guard
        if {$net eq ""} continue
        set y [track_y $channel $net $guard]
        if {$guard} {
            set x0 [expr {$layout_x0 - 2.0}]
            set x1 [expr {$layout_x1 + 2.0}]
        } else {
            set xs [dict get $track_pins $channel,$net]
            if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 0.8)}]
        }
        paint_rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        dict lappend track_spans $net [list $x0 $x1 $y]
    }
}

foreach spine $spines {
    lassign $spine net x y0 y1
    paint_rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.2}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
    foreach span [dict get $track_spans $net] {
        lassign $span x0 x1 y
        if {$y >= $y0 - 0.01 && $y <= $y1 + 0.01 && $x > $x0 + 0.2 && $x < $x1 - 0.2} {
            cut via3 $x $y 0.2
        }
    }
}

# DEVICE DETAILS
dict for {instance rects} $pending_paint {
    lassign [dict get $placed $instance] row
    set base [expr {[dict get $row_base $row] + [dict get $lift $instance]}]
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        paint_rect $layer $x0 [expr {$y0 + $base}] $x1 [expr {$y1 + $base}]
    }
}
dict for {instance points} $pending_via1 {
    lassign [dict get $placed $instance] row
    set base [expr {[dict get $row_base $row] + [dict get $lift $instance]}]
    foreach point $points {
        lassign $point x y
        cut via1 $x [expr {$y + $base}] 0.2
    }
}

# Well ties
dict for {instance tap} $taps {
    lassign $tap model x y0 y1 well
    lassign [dict get $placed $instance] row
    set base [expr {[dict get $row_base $row] + [dict get $lift $instance]}]
    set y0 [expr {$y0 + $base}]
    set y1 [expr {$y1 + $base}]
    if {$model eq "sg13_lv_nmos"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
        lassign $well wx0 wy0 wx1 wy1
        paint_rect nwell [expr {$x - 0.4}] [expr {min($wy0 + $base, $y0 - 0.4)}] \
            [expr {$wx0 + 0.2}] [expr {max($wy1 + $base, $y1 + 0.4)}]
    }
    paint_rect $diff $x $y0 [expr {$x + 0.36}] $y1
    paint_rect $contact [expr {$x + 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.26}] [expr {$y1 - 0.1}]
    paint_rect metal1 [expr {$x + 0.05}] [expr {$y0 + 0.05}] [expr {$x + 0.31}] [expr {$y1 - 0.05}]
    cut via1 [expr {$x + 0.18}] [expr {$y1 - 0.25}] 0.2
}

# PORTS
set index 0
foreach port $ports {
    if {![dict exists $track_spans $port]} {error "port $port reaches no track"}
    lassign [lindex [dict get $track_spans $port] 0] x0 x1 y
    box [snap [expr {$x0 + 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x0 + 0.3}]]um [snap [expr {$y + 0.1}]]um
    label $port c metal3
    port make [incr index]
}

# OUTPUT
select top cell
gds write $root/build/gds/$top.gds
quit -noprompt
