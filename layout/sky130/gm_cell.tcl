package require json

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# SETTINGS
set kit [expr {[info exists env(GM_KIT)] ? $env(GM_KIT) : "sky130"}]
set sizes_path [expr {[info exists env(GM_SIZES)] ? $env(GM_SIZES) : "design/$kit/sizes.json"}]
set out [expr {[info exists env(GM_OUT)] ? $env(GM_OUT) : "build/$kit"}]
if {$kit ne "sky130"} {fail "unknown kit '$kit' (this script draws sky130 only)"}

# SIZES
if {[catch {open $sizes_path} handle]} {fail "$sizes_path: file is missing"}
set text [read $handle]
close $handle
if {[catch {json::json2dict $text} sizes]} {fail "$sizes_path: not valid JSON"}
if {[catch {dict get $sizes kit} value] || $value ne $kit} {fail "$sizes_path: key 'kit' is not '$kit'"}
if {[catch {dict get $sizes form} value] || $value ne "folded"} {fail "$sizes_path: key 'form' must be 'folded'"}
if {![dict exists $sizes devices]} {fail "$sizes_path: key 'devices' is missing"}

proc number {table key where {whole 0}} {
    if {![dict exists $table $key]} {fail "$where: key '$key' is missing"}
    set value [dict get $table $key]
    if {![string is double -strict $value] || $value <= 0} {fail "$where: key '$key' is not a positive number ($value)"}
    if {$whole && $value != int($value)} {fail "$where: key '$key' must be a whole number ($value)"}
    return $value
}

# drain gate source
set terminals {
    M1 {n3 inp s1}       M2 {n4 inn s2}
    M3 {n3 n3 t1}        M4 {n4 n4 t1}
    M5 {d5 n3 t2}        M6 {d6 n4 t2}
    M7 {outp ibc d5}     M8 {outn ibc d6}
    M9 {outp cmfb_i vdd} M10 {outn cmfb_i vdd}
    M11 {c1 ib1 vdd}     M12 {t2 ib2 vss}
    M13 {x outp tc1}     M14 {cmfb_o vcm tc1}
    M15 {x outn tc2}     M16 {cmfb_o vcm tc2}
    M17 {tc1 ib2 vss}    M18 {tc2 ib2 vss}
    M19 {x x vdd}        M20 {cmfb_o cmfb_o vdd}
    MB1 {ib1 ib1 vdd}    MB2 {ib2 ib2 vss}
    MC1 {ibc ibc nbc}    MC2 {nbc nbc vss}
    M21 {outp ccp outp}  M22 {outn ccn outn}
    M23 {cmfb_i ccp cmfb_i} M24 {cmfb_i ccn cmfb_i}
    M25 {ccp vss vdd}    M26 {ccn vss vdd}
}

set devices [dict get $sizes devices]
foreach {name nets} $terminals {
    if {![dict exists $devices $name]} {fail "devices: key '$name' is missing"}
    set entry [dict get $devices $name]
    foreach key {w l} {number $entry $key "devices.$name"}
    foreach key {nf count} {number $entry $key "devices.$name" 1}
    if {![dict exists $entry type] || [dict get $entry type] ni {nfet pfet}} {fail "devices.$name: key 'type' must be nfet or pfet"}
}
foreach name {R1a R1b R2} {
    if {![dict exists $devices $name]} {fail "devices: key '$name' is missing"}
    set entry [dict get $devices $name]
    foreach key {w l} {number $entry $key "devices.$name"}
    number $entry segments "devices.$name" 1
    if {[dict get $entry w] != 1.41} {fail "devices.$name: key 'w' must be 1.41 for this layout"}
}
foreach name {R1a R1b} {
    if {[dict get $devices $name l] != [dict get $devices R2 l]} {fail "devices.R2: key 'l' must equal the R1 segment length"}
}

# GEOMETRY HELPERS
# Coordinates are in microns on the 5 nm grid.
set nwell_space 1.27            ;# um, between n-wells
set nwell_tap_enclosure 0.18    ;# um, n-well around an n-tap
proc grid {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

set tracks {}   ;# net -> list of {y xleft xright}

proc track {net y x1 x2} {
    global tracks
    dict lappend tracks $net [list $y $x1 $x2]
}

# UNIT CELLS
# Each distinct device size is drawn once by the kit's generator, centred on its origin.
proc unit_cell {type w l nf} {
    global out_dir
    set name [string map {. p} "u_${type}_w${w}_l${l}_nf${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -force
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 1]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        save $name
    }
    return $name
}

proc res_cell {l} {
    global out_dir
    set name [string map {. p} "u_res_w1p41_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -force
        set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list l $l nx 1 guard 0]]
        sky130::sky130_fd_pr__res_high_po_1p41_draw $parameters
        save $name
    }
    return $name
}

# outline of a cell in um
proc cell_box {cell} {
    load $cell
    select top cell
    set outline {}
    foreach value [box values] {lappend outline [expr {$value / 200.0}]}
    load $::top
    return $outline
}

proc place {cell x y} {
    global top
    load $top
    box position 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# TAP RING
# A 0.17 um tap line with contacts and local interconnect, as the kit's generator draws
# its own guard rings, and metal1 on the right side where the rail track is joined.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psubdiff; set contact psubdiffcont} else {set diff nsubdiff; set contact nsubdiffcont}
    set t 0.17
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
    }
    rect $contact [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + $t}]
    rect $contact [expr {$x1 + 0.48}] [expr {$y2 - $t}] [expr {$x2 - 0.48}] $y2
    rect $contact $x1 [expr {$y1 + 0.48}] [expr {$x1 + $t}] [expr {$y2 - 0.48}]
    rect $contact [expr {$x2 - $t}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
    rect viali [expr {$x2 - $t}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
    rect metal1 [expr {$x2 - 0.2}] [expr {$y1 + 0.42}] [expr {$x2 + 0.03}] [expr {$y2 - 0.42}]
}

# TRANSISTOR ARRAY
# units: list of {device w l nf}; device DUMMY ties every terminal to the rail.
# Source and drain tracks run in metal2 across the diffusion, gate tracks below it.
# With wells "own", each run of one device gets an n-well tied to its source (a dummy's
# to the rail), and the ring is a substrate tap on vss.
proc mos_array {type units x0 y0 {wells shared}} {
    global terminals nwell_space nwell_tap_enclosure
    if {$type eq "nfet"} {set rail vss; set kind p} else {set rail vdd; set kind n}
    set own [expr {$wells eq "own"}]
    if {$own && $type ne "pfet"} {fail "array of [lindex $units 1 0]: wells of their own need pfet units"}
    if {$own} {set kind p}
    set w [lindex $units 0 1]
    foreach unit $units {
        if {[lindex $unit 1] != $w} {fail "array of [lindex $units 1 0]: units differ in width"}
    }

    # nets of every stripe and gate
    set sd_nets {}
    set gate_nets {}
    set plan {}
    foreach unit $units {
        lassign $unit device uw l nf
        if {$device eq "DUMMY"} {
            lassign [list $rail $rail $rail] drain gate source
        } else {
            lassign [dict get $terminals $device] drain gate source
        }
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$k % 2 ? $drain : $source}]
        }
        foreach net $stripes {if {$net ni $sd_nets} {lappend sd_nets $net}}
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        lappend plan [list $device $l $nf $stripes $gate $source]
    }
    set capacity [expr {int(floor(($w - 0.72) / 0.6)) + 1}]
    if {[llength $sd_nets] > $capacity} {fail "array of [lindex $units 1 0]: [llength $sd_nets] source and drain nets, room for $capacity"}

    # vertical plan, diffusion centre at cy
    set gates [llength $gate_nets]
    set bottom [expr {$y0 + 0.17 + 0.5}]
    set lowest [expr {$bottom + 0.16}]
    set cy [expr {$lowest + ($gates - 1) * 0.6 + 0.75 + $w / 2.0}]
    foreach net $sd_nets {
        dict set sd_y $net [expr {$cy + ([lsearch $sd_nets $net] - ([llength $sd_nets] - 1) / 2.0) * 0.6}]
    }
    foreach net $gate_nets {
        dict set gate_y $net [expr {$cy - $w / 2.0 - 0.75 - [lsearch $gate_nets $net] * 0.6}]
    }

    # units left to right
    set x [expr {$x0 + 0.17 + 0.5}]
    set runs {}   ;# {device bulk well_left well_right well_bottom well_top}
    foreach unit $units step $plan {
        lassign $unit device uw l nf
        lassign $step device l nf stripes gate source
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set cell [unit_cell $type $uw $l $nf]
        if {$own} {
            # the generator's n-well is the unit cell's outline
            lassign [cell_box $cell] bx1 by1 bx2 by2
            if {[llength $runs] && [lindex $runs end 0] ne $device} {
                set x [expr {max($x, [lindex $runs end 3] + $nwell_space - $bx1 - $half)}]
            }
        }
        set cx [expr {$x + $half}]
        place $cell $cx $cy
        set k 0
        foreach net $stripes {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            via1 $sx [dict get $sd_y $net]
            track $net [dict get $sd_y $net] $sx $sx
            incr k
        }
        set left [expr {$cx - $nf * $pitch / 2.0 + 0.145 + 0.02}]
        set right [expr {$cx + $nf * $pitch / 2.0 - 0.145 - 0.02}]
        set pad_top [expr {$cy - $w / 2.0 - 0.16}]
        rect metal1 $left [expr {$pad_top - 0.23}] $right $pad_top
        # the top gate pads are widened to the metal1 minimum area
        rect metal1 $left [expr {$cy + $w / 2.0 + 0.16}] $right [expr {$cy + $w / 2.0 + 0.55}]
        set gx [expr {$cx - ($nf - 1) * $pitch / 2.0}]
        set gy [dict get $gate_y $gate]
        rect metal1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] $pad_top
        via1 $gx $gy
        track $gate $gy $gx $gx
        if {$own} {
            set well [list [expr {$cx + $bx1}] [expr {$cx + $bx2}] [expr {$cy + $by1}] [expr {$cy + $by2}]]
            if {[llength $runs] && [lindex $runs end 0] eq $device} {
                lset runs end 3 [lindex $well 1]
            } else {
                lappend runs [concat [list $device $source] $well]
            }
        }
        set x [expr {$cx + $half + 0.6}]
    }
    set x2 [expr {$x - 0.6 + 0.5 + 0.17}]

    if {!$own} {
        # ring, rail joined on its right side
        set y2 [expr {$cy + $w / 2.0 + 0.44 + 0.5 + 0.17}]
        ring $kind $x0 $y0 $x2 $y2
        set ry [dict get $sd_y $rail]
        via1 [expr {$x2 - 0.085}] $ry
        track $rail $ry $x2 $x2
        return [list $x2 $y2]
    }

    # wells and well taps
    # The taps sit above the diffusion and never beside a unit, because a tap in the gate band
    # would split the row for the layout check. Above them runs a metal2 row for each well net.
    set tap_y [expr {$cy + $w / 2.0 + 0.95}]
    set rows {}
    foreach run $runs {
        set net [lindex $run 1]
        if {$net ne $rail && $net ni $rows} {lappend rows $net}
    }
    lappend rows vss
    foreach net $rows {
        dict set row_y $net [expr {$tap_y + 0.085 + ([lsearch $rows $net] + 1) * 0.6}]
    }
    foreach run $runs {
        lassign $run device net well_left well_right well_bottom well_top
        set well_top [expr {max($well_top, $tap_y + 0.17 + $nwell_tap_enclosure)}]
        rect nwell $well_left $well_bottom $well_right $well_top
        set tap_left [expr {$well_left + $nwell_tap_enclosure}]
        set tap_right [expr {$well_right - $nwell_tap_enclosure}]
        rect nsubdiff $tap_left $tap_y $tap_right [expr {$tap_y + 0.17}]
        rect locali $tap_left $tap_y $tap_right [expr {$tap_y + 0.17}]
        rect nsubdiffcont [expr {$tap_left + 0.12}] $tap_y [expr {$tap_right - 0.12}] [expr {$tap_y + 0.17}]
        rect viali [expr {$tap_left + 0.12}] $tap_y [expr {$tap_right - 0.12}] [expr {$tap_y + 0.17}]
        rect metal1 [expr {$tap_left + 0.06}] [expr {$tap_y - 0.03}] [expr {$tap_right - 0.06}] [expr {$tap_y + 0.2}]
        set mx [expr {($well_left + $well_right) / 2.0}]
        if {$device eq "DUMMY"} {
            # a dummy's gate is on the rail, so its tap joins the top gate pad below it
            rect metal1 [expr {$mx - 0.16}] [expr {$cy + $w / 2.0 + 0.3}] [expr {$mx + 0.16}] [expr {$tap_y + 0.1}]
        } else {
            set ry [dict get $row_y $net]
            rect metal1 [expr {$mx - 0.16}] $tap_y [expr {$mx + 0.16}] $ry
            via1 $mx $ry
            track $net $ry $mx $mx
        }
    }

    # substrate ring, vss joined on its right side
    set ry [dict get $row_y vss]
    set y2 [expr {$ry + 0.16 + 0.5 + 0.17}]
    ring p $x0 $y0 $x2 $y2
    via1 [expr {$x2 - 0.085}] $ry
    track vss $ry $x2 $x2
    return [list $x2 $y2]
}

# RESISTOR ARRAY
# segments: list of {net_top net_bottom}; pads are joined by metal1 stubs to metal2 tracks
# above and below the array.
proc res_array {l segments x0 y0} {
    set cell [res_cell $l]
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set reach [expr {$by2 / 200.0}]
    load $::top
    set top_nets {}
    set bottom_nets {}
    foreach segment $segments {
        lassign $segment a b
        if {$a ni $top_nets} {lappend top_nets $a}
        if {$b ni $bottom_nets} {lappend bottom_nets $b}
    }
    set below [llength $bottom_nets]
    set cy [expr {$y0 + 0.17 + 0.5 + 0.16 + ($below - 1) * 0.6 + 0.6 + $reach}]
    set pitch 2.4
    set x [expr {$x0 + 0.17 + 0.5 + 0.8}]
    foreach segment $segments {
        lassign $segment a b
        place $cell $x $cy
        set pad [expr {$reach - 0.03}]
        set ya [expr {$cy + $reach + 0.6 + [lsearch $top_nets $a] * 0.6}]
        rect metal1 [expr {$x - 0.16}] [expr {$cy + $pad - 0.3}] [expr {$x + 0.16}] [expr {$ya + 0.16}]
        via1 $x $ya
        track $a $ya $x $x
        set yb [expr {$cy - $reach - 0.6 - [lsearch $bottom_nets $b] * 0.6}]
        rect metal1 [expr {$x - 0.16}] [expr {$yb - 0.16}] [expr {$x + 0.16}] [expr {$cy - $pad + 0.3}]
        via1 $x $yb
        track $b $yb $x $x
        set x [expr {$x + $pitch}]
    }
    set x2 [expr {$x - $pitch + 0.8 + 0.5 + 0.17}]
    set y2 [expr {$cy + $reach + 0.6 + ([llength $top_nets] - 1) * 0.6 + 0.16 + 0.5 + 0.17}]
    ring p $x0 $y0 $x2 $y2
    set ry [lindex [dict get $::tracks vss] end 0]
    via1 [expr {$x2 - 0.085}] $ry
    track vss $ry $x2 $x2
    return [list $x2 $y2]
}

# NARROW ROW
# Units too narrow for tracks across their diffusion (M25, M26) are placed end to end in an
# n-tap ring. Each source and drain pad is taken out sideways and down to a metal2 track of its
# own below the row, and the gate to a track on the lower gate pad. A dummy takes its drain and
# gate down to the rail track instead, because the gate track of the row carries vss.
proc narrow_row {units x0 y0} {
    global terminals
    set count [llength [lsearch -all -exact -index 0 -not $units DUMMY]]
    set bottom [expr {$y0 + 0.17 + 0.5 + 0.16}]
    set gate_y [expr {$bottom + 0.6 * ($count + 1)}]
    set cy [expr {$gate_y + 0.53}]
    set rail_y [expr {$gate_y - 0.6}]
    set x [expr {$x0 + 0.17 + 0.5 + 0.16}]
    set index 0
    foreach unit $units {
        lassign $unit device w l nf
        if {$nf != 1} {fail "narrow row: $device must have one finger"}
        set dummy [expr {$device eq "DUMMY"}]
        if {$dummy} {
            lassign {vdd vdd vdd} drain gate source
        } else {
            lassign [dict get $terminals $device] drain gate source
        }
        # the ring's tap joins the source track, so the source must be the well's rail
        if {$source ne "vdd"} {fail "narrow row: $device has its source on $source, not on vdd"}
        set half [expr {($l + 0.29) / 2.0}]
        set cx [expr {$x + 0.6 + $half}]
        place [unit_cell pfet $w $l $nf] $cx $cy

        # source left, drain right, each on its own track
        set drain_y [expr {$dummy ? $rail_y : $bottom + 0.6 * $index}]
        foreach {pad side net ty} [list [expr {$cx - $half}] -1 $source $rail_y [expr {$cx + $half}] 1 $drain $drain_y] {
            set out [expr {$pad + $side * 0.6}]
            rect metal1 [expr {min($pad - $side * 0.115, $out + $side * 0.16)}] [expr {$cy - 0.21}] \
                [expr {max($pad - $side * 0.115, $out + $side * 0.16)}] [expr {$cy + 0.21}]
            rect metal1 [expr {$out - 0.16}] [expr {$ty - 0.16}] [expr {$out + 0.16}] $cy
            via1 $out $ty
            track $net $ty $out $out
        }
        if {$dummy} {
            rect metal1 [expr {$cx - 0.16}] [expr {$rail_y - 0.16}] [expr {$cx + 0.16}] [expr {$gate_y + 0.16}]
            via1 $cx $rail_y
            track vdd $rail_y $cx $cx
        } else {
            via1 $cx $gate_y
            track $gate $gate_y $cx $cx
            incr index
        }
        set x [expr {$cx + $half + 0.6 + 0.16 + 1.0}]
    }
    set x2 [expr {$x - 1.0 + 0.5 + 0.17}]
    set y2 [expr {$cy + 0.71 + 0.5 + 0.17}]
    ring n $x0 $y0 $x2 $y2
    via1 [expr {$x2 - 0.085}] $rail_y
    track vdd $rail_y $x2 $x2
    return [list $x2 $y2]
}

# ORDERS
proc units_of {name} {
    global devices
    set entry [dict get $devices $name]
    return [list $name [dict get $entry w] [dict get $entry l] [dict get $entry nf]]
}

proc repeat {name times} {
    set list {}
    for {set i 0} {$i < $times} {incr i} {lappend list [units_of $name]}
    return $list
}

proc count {name} {return [dict get $::devices $name count]}

proc dummy_like {name} {
    lassign [units_of $name] device w l nf
    return [list DUMMY $w $l $nf]
}

# palindrome of a half pattern, so every device has its centroid on the array centre
proc mirror {half} {return [concat $half [lreverse $half]]}

foreach pair {{M1 M2} {M3 M4} {M5 M6} {M9 M10} {R1a R1b}} {
    lassign $pair a b
    set key [expr {[string match R* $a] ? "segments" : "count"}]
    if {[dict get $devices $a $key] != [dict get $devices $b $key]} {fail "devices.$b: key '$key' must equal that of $a"}
    if {[dict get $devices $a $key] % 2} {fail "devices.$a: key '$key' must be even for a common-centroid array"}
}
foreach pair {{M3 M5} {M12 MB2} {M11 MB1} {M9 M19} {M13 M14}} {
    lassign $pair a b
    foreach key {w l} {
        if {[dict get $devices $a $key] != [dict get $devices $b $key]} {fail "devices.$b: key '$key' must equal that of $a in its array"}
    }
}

# M1, M2: ABBA ABBA ... mirrored
set half {}
for {set i 0} {$i < [count M1]} {incr i} {
    lappend half [units_of [lindex {M1 M2 M2 M1} [expr {$i % 4}]]]
}
set input_units [concat [list [dummy_like M1]] [mirror $half] [list [dummy_like M1]]]

# M3 to M6: pairs of M3, M4 spread evenly among pairs of M5, M6, then mirrored
set half {}
set inner_pairs [expr {[count M3] / 2}]
set slots [expr {$inner_pairs + [count M5] / 2}]
for {set i 0} {$i < $slots} {incr i} {
    set inner [expr {($i * $inner_pairs) / $slots != (($i + 1) * $inner_pairs) / $slots}]
    set pair [expr {$inner ? {M3 M4} : {M5 M6}}]
    if {$i % 2} {set pair [lreverse $pair]}
    foreach device $pair {lappend half [units_of $device]}
}
set core_units [concat [list [dummy_like M3]] [mirror $half] [list [dummy_like M3]]]

# tails: mirror reference in the centre
set tail2_units [concat [list [dummy_like M12]] [repeat M12 [expr {[count M12] / 2}]] \
    [list [units_of M17] [units_of MB2] [units_of M18]] [repeat M12 [expr {[count M12] / 2}]] [list [dummy_like M12]]]
set tail1_units [concat [list [dummy_like M11]] [repeat M11 [expr {[count M11] / 2}]] \
    [list [units_of MB1]] [repeat M11 [expr {[count M11] / 2}]] [list [dummy_like M11]]]

# loads: M9, M10 ABBA, CMFB diodes at the ends
set half {}
for {set i 0} {$i < [count M9]} {incr i} {
    lappend half [units_of [lindex {M9 M10 M10 M9} [expr {$i % 4}]]]
}
set load_units [concat [list [dummy_like M9] [units_of M19]] [mirror $half] [list [units_of M20] [dummy_like M9]]]

set cmfb_units [list [dummy_like M13] [units_of M13] [units_of M14] [units_of M16] [units_of M15] [dummy_like M13]]
# Miller capacitors of the common-mode loop, each in a well of its own, and their gate bias
set compensation_units [list [dummy_like M21] [units_of M21] [units_of M23] [units_of M24] [units_of M22] [dummy_like M21]]
set bias_units [list [dummy_like M25] [units_of M25] [units_of M26] [dummy_like M25]]
set cascode_units [list [dummy_like MC1] [units_of MC1] [units_of M7] [units_of M8] [units_of MC2] [dummy_like MC1]]

# R1a, R1b segments ABBA, R2 beside them, dummies outside
proc chain {name from to} {
    set n [dict get $::devices $name segments]
    set nodes [list $from]
    for {set i 1} {$i < $n} {incr i} {lappend nodes "[string tolower $name]_$i"}
    lappend nodes $to
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        # alternate the orientation so that series joins fall on one side
        if {$i % 2} {
            lappend list [list [lindex $nodes [expr {$i + 1}]] [lindex $nodes $i]]
        } else {
            lappend list [list [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]]]
        }
    }
    return $list
}
set r1a [chain R1a c1 s1]
set r1b [chain R1b c1 s2]
set r2 [chain R2 t1 vss]
set half {}
set ia 0
set ib 0
for {set i 0} {$i < [dict get $devices R1a segments]} {incr i} {
    if {[lindex {0 1 1 0} [expr {$i % 4}]] == 0} {
        lappend half [lindex $r1a $ia]; incr ia
    } else {
        lappend half [lindex $r1b $ib]; incr ib
    }
}
set rest_a [lrange $r1a $ia end]
set rest_b [lrange $r1b $ib end]
# second half mirrors the first in device, not in node order
set second {}
foreach segment [lreverse $half] {
    if {[lsearch -exact $r1a $segment] >= 0} {
        lappend second [lindex $rest_a 0]; set rest_a [lrange $rest_a 1 end]
    } else {
        lappend second [lindex $rest_b 0]; set rest_b [lrange $rest_b 1 end]
    }
}
set r2_half [expr {[llength $r2] / 2}]
set resistor_segments [concat [list {vss vss}] [lrange $r2 0 [expr {$r2_half - 1}]] $half $second \
    [lrange $r2 $r2_half end] [list {vss vss}]]

# DRAW
set out_dir $out
file mkdir $out_dir
cd $out_dir
# load would read back an earlier run's cells and paint over them
foreach old [glob -nocomplain gm_cell.mag gm_cell.gds u_*.mag] {file delete $old}
set top gm_cell
load $top -force
snap internal

set y 0.0
set widths {}
foreach {type units} [list nfet $cascode_units nfet $cmfb_units nfet $tail2_units nfet $core_units] {
    lassign [mos_array $type $units 0.0 $y] x2 y2
    lappend widths $x2
    set y [expr {$y2 + 1.0}]
}
lassign [res_array [dict get $devices R1a l] $resistor_segments 0.0 $y] x2 y2
lappend widths $x2
set nwell_bottom [expr {$y2 + 2.0}]
set y [expr {$nwell_bottom + 0.3}]
# the shared n-well spans the rows it holds only: past their taps Magic finds no tap for it (nwell.4)
set shared_widths {}
foreach units [list $tail1_units $load_units] {
    lassign [mos_array pfet $units 0.0 $y] x2 y2
    lappend widths $x2
    lappend shared_widths $x2
    set y [expr {$y2 + 1.0}]
}
lassign [narrow_row $bias_units 0.0 $y] x2 y2
lappend widths $x2
lappend shared_widths $x2
set y [expr {$y2 + 1.0}]
set nwell_top [expr {$y2 + 0.3}]

# Miller capacitors and input pair in wells of their own, outside the shared well
foreach units [list $compensation_units $input_units] {
    lassign [mos_array pfet $units 0.0 $y own] x2 y2
    lappend widths $x2
    set y [expr {$y2 + 1.0}]
}

set width [tcl::mathfunc::max {*}$widths]
rect nwell -0.3 $nwell_bottom [expr {[tcl::mathfunc::max {*}$shared_widths] + 0.3}] $nwell_top

# SPINES
# One metal3 spine per net to the right of the arrays; every track of the net ends on it.
set pins {inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss}
set internal {}
foreach net [dict keys $tracks] {
    if {$net ni $pins && ![string match r1?_* $net] && ![string match r2_* $net]} {lappend internal $net}
}
set x [expr {$width + 1.5}]
foreach net [concat $pins $internal] {
    if {![dict exists $tracks $net]} {fail "net $net has no track"}
    set ys {}
    foreach piece [dict get $tracks $net] {
        lassign $piece ty tx1 tx2
        dict lappend rows $net:$ty $tx1 $tx2
        lappend ys $ty
    }
    foreach key [dict keys $rows $net:*] {
        set ty [lindex [split $key :] 1]
        set xs [dict get $rows $key]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.185}] [expr {$ty + 0.16}]
        via2 $x $ty
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high - $low < 0.6} {set high [expr {$low + 0.6}]}
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    dict set spine $net [list $x $low $high]
    set x [expr {$x + 1.0}]
}

# local nets of the resistor array stay in metal2
foreach net [dict keys $tracks] {
    if {![string match r1?_* $net] && ![string match r2_* $net]} continue
    foreach piece [dict get $tracks $net] {
        lassign $piece ty tx1 tx2
        dict lappend local $net:$ty $tx1 $tx2
    }
}
foreach key [dict keys $local] {
    set ty [lindex [split $key :] end]
    set xs [dict get $local $key]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.16}]
}

# PINS
set order 1
foreach net $pins {
    lassign [dict get $spine $net] px low high
    box [grid [expr {$px - 0.2}]]um [grid $low]um [grid [expr {$px + 0.2}]]um [grid [expr {$low + 0.4}]]um
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $order
    incr order
}

# WRITE
select top cell
save $top
gds write $top.gds
puts "wrote $out_dir/$top.gds"
exit 0
