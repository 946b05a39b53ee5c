# bias_path: the bias DAC, the comparator and the six level shifters, from the kit's device generators
# Run from build/layout/bias_path: magic -dnull -noconsole -rcfile <kit magicrc> bias_path.tcl
# The bent rppd come from layout/pcells.py (cell=bias_path), because Magic's bent rppd
# fails the kit's DRC deck.

# Device sizes, in um, from circuits/ through layout/sizes.py: mos(BLOCK.NAME) as
# {w per finger, l, nf}, res(BLOCK.NAME) as {w l b}, cap(BLOCK.NAME) as a square side,
# and the matched units copy_unit, dac_unit, dac_cascode and pair.
source sizes.tcl
source pcells.tcl

# drawing helpers, all in um; on_grid, square, stack and contact come from draw.tcl
source [file join [file dirname [info script]] draw.tcl]

# While a row is recorded, shapes and cells are kept in its list and drawn once the
# row's height is known.
set recording 0
proc rect {layer x1 y1 x2 y2} {
    global recording row
    if {$recording} {
        lappend row(ops) [list rect $layer $x1 $y1 $x2 $y2]
        return
    }
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {level x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect metal$level [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect metal$level [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# stacked 1 um vias, four cuts a level, where a rail or the DAC's output joins its trunk
proc stack_wide {x y lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} { square metal$level $x $y 1.4 }
    for {set level $lo} {$level < $hi} {incr level} { square via$level $x $y 1.0 }
}

proc port_label {name level x1 y1 x2 y2} {
    rect metal$level $x1 $y1 $x2 $y2
    label $name c metal$level
    port make
}

# device cells: generated once for each size, placed by their own origin
proc cell_info {cell} {
    global bbox fixed terminal
    load $cell
    select top cell
    set bbox($cell) [box values]
    set fixed($cell) $bbox($cell)
    catch {set fixed($cell) [property FIXED_BBOX]}
    foreach name {G G0 B D S D0 S1 R1 R2 C1 C2} {
        box values -999 -999 -999 -999
        findlabel $name
        set found [box values]
        if {[lindex $found 0] != -999} { set terminal($cell,$name) [lrange $found 0 1] }
    }
    load bias_path
}

proc generate {type args} {
    global made
    set key "$type $args"
    if {[info exists made($key)]} { return $made($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    cell_info $cell
    set made($key) $cell
    return $cell
}

proc mos_cell {type size {gates 1}} {
    return [generate $type w [dict get $size w] l [dict get $size l] nf [dict get $size nf] \
        guard 1 conn_gates $gates viasrc 0 viadrn 0]
}

proc put {name cell x y} {
    global origin cellof recording row
    set x [on_grid $x]
    set y [on_grid $y]
    set origin($name) [list $x $y]
    set cellof($name) $cell
    if {$recording} {
        lappend row(ops) [list put $name $cell $x $y]
        return
    }
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc at {name label} {
    global origin cellof terminal
    set local $terminal($cellof($name),$label)
    return [list [expr {[lindex $origin($name) 0] + [lindex $local 0]}] \
                 [expr {[lindex $origin($name) 1] + [lindex $local 1]}]]
}
proc x {point} { return [lindex $point 0] }
proc y {point} { return [lindex $point 1] }
proc edge {name side} {
    global origin cellof fixed
    set box $fixed($cellof($name))
    switch $side {
        left { return [expr {[lindex $origin($name) 0] + [lindex $box 0]}] }
        bottom { return [expr {[lindex $origin($name) 1] + [lindex $box 1]}] }
        right { return [expr {[lindex $origin($name) 0] + [lindex $box 2]}] }
        top { return [expr {[lindex $origin($name) 1] + [lindex $box 3]}] }
    }
}
proc outer_top {name} {
    global origin cellof bbox
    return [expr {[lindex $origin($name) 1] + [lindex $bbox($cellof($name)) 3]}]
}

# source and drain strips of a placed MOS, left to right
proc strips {name nf} {
    if {$nf == 1} { return [list [x [at $name D]] [x [at $name S]]] }
    set first [x [at $name D0]]
    set pitch [expr {[x [at $name S1]] - $first}]
    set found {}
    for {set k 0} {$k <= $nf} {incr k} { lappend found [expr {$first + $k * $pitch}] }
    return $found
}

# --- rows and channels
# Devices stand in rows over a Metal1 rail, the row's body net, which the guard rings
# touch. Every other terminal rises on Metal3 to its net's Metal4 track in the channel
# above the row. A net in more than one row, and every port, has a Metal5 trunk that
# crosses the rows near its taps; the supplies have wide Metal5 trunks at the left.
# Rows are drawn in their own coordinates, rail at 0.5 um, and stacked at the end.
set column 1.2
set track_pitch 1.1
array set supply_x {gnd -12 vdd33 -9 vcc -6}
set ports {iref x vref isrc vb vrep bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5}
set rows {}

# The DAC's output carries up to 0.58 mA, more than a 0.4 um wire or one cut takes at
# the kit's 1 mA/um and 0.4 mA a cut, so it runs on two tracks' room and a 1.2 um trunk.
set wide_nets {x}

proc begin_row {rail} {
    global row recording
    array unset row
    set row(rail) $rail
    set row(y_rail) 0.5
    set row(y_base) 2.0
    set row(cursor) 0
    set row(top) $row(y_base)
    set row(taps) {}
    set row(ops) {}
    set recording 1
}

proc up {net x y} {
    global row
    stack $x $y 2 3
    lappend row(taps) [list $net $x $y]
}

proc down {x y} {
    global row
    wire 2 $x $y $x $row(y_rail)
    stack $x $row(y_rail) 1 2
}

proc connect {net x y} {
    global row
    if {$net eq $row(rail)} { down $x $y } else { up $net $x $y }
}

proc end_row {} {
    global row rows recording
    set recording 0
    lappend rows [array get row]
    puts "row [llength $rows]: $row(rail), [format %.1f $row(cursor)] um wide"
}

# body: the guard ring's bottom edge down to the rail on Metal1
proc body {name} {
    global row
    set p [at $name B]
    rect metal1 [expr {[x $p] - 0.4}] $row(y_rail) [expr {[x $p] + 0.4}] [expr {[y $p] + 0.05}]
}

# places a cell in the row with its guard ring's left edge at x
proc place {name cell x} {
    global row fixed bbox
    put $name $cell [expr {$x - [lindex $fixed($cell) 0]}] [expr {$row(y_base) - [lindex $fixed($cell) 1]}]
    set row(top) [expr {max($row(top), [outer_top $name] + 1.5)}]
}

# A device: drains on the even strips, sources on the odd ones. Drains leave to a column
# left of the device, sources to one right of it, the gate up from its top bar.
proc mos {name type size d g s} {
    global row column
    set nf [dict get $size nf]
    set cell [mos_cell $type $size]
    set x_drain [expr {$row(cursor) + $column}]
    place $name $cell [expr {$x_drain + 0.7}]
    set x_source [expr {[edge $name right] + 0.7}]
    set row(cursor) $x_source
    set y_mid [y [at $name D[expr {$nf > 1 ? 0 : ""}]]]
    set xs [strips $name $nf]
    if {$nf == 1} {
        set y_drain $y_mid
        set y_source $y_mid
    } else {
        set y_drain [expr {$y_mid + 1}]
        set y_source [expr {$y_mid - 1}]
    }
    set last_drain $x_drain
    set first_source $x_source
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        if {$k % 2 == 0} {
            contact $xk $y_drain
            set last_drain $xk
        } else {
            contact $xk $y_source
            set first_source [expr {min($first_source, $xk)}]
        }
    }
    wire 2 $x_drain $y_drain $last_drain $y_drain
    wire 2 $first_source $y_source $x_source $y_source
    connect $d $x_drain $y_drain
    connect $s $x_source $y_source
    gate_up $name $g [x [at $name G]]
    # the bottom gate pad of one finger is under Metal2's least area (M2.d)
    if {$nf == 1} {
        set xg [x [at $name G]]
        set y_pad [expr {2 * $y_mid - [y [at $name G]]}]
        rect metal2 [expr {$xg - 0.3}] [expr {$y_pad - 0.145}] [expr {$xg + 0.3}] [expr {$y_pad + 0.145}]
    }
    body $name
}

proc gate_up {name net xg} {
    global terminal cellof
    set p [at $name [expr {[info exists terminal($cellof($name),G)] ? "G" : "G0"}]]
    set y_out [expr {[outer_top $name] + 0.6}]
    wire 2 $xg [y $p] $xg $y_out
    up $net $xg $y_out
}

# A row of fingers that share one diffusion, with a net for every strip. The gates
# that the list marks 1 are joined on a Metal2 bar over their top pads, those marked
# 0 are dummies, whose pads drop on Metal2 to the rail strap. A dummy must stand
# between two rail strips.
proc fingers {name type size nets gates} {
    global row column
    set nf [dict get $size nf]
    set cell [mos_cell $type $size 0]
    place $name $cell [expr {$row(cursor) + $column + 0.7}]
    set x_rail [expr {[edge $name right] + 0.7}]
    set row(cursor) $x_rail
    set xs [strips $name $nf]
    set y_mid [y [at $name D0]]
    set y_gate [y [at $name G0]]
    set pad [expr {[dict get $size l] / 2.0 - 0.11}]
    set first_rail {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        set net [lindex $nets $k]
        if {$net eq $row(rail)} {
            contact $xk [expr {$y_mid - 1}]
            if {$first_rail eq ""} { set first_rail $xk }
        } else {
            contact $xk [expr {$y_mid + 1}]
            up $net $xk [expr {$y_mid + 1}]
        }
    }
    wire 2 $first_rail [expr {$y_mid - 1}] $x_rail [expr {$y_mid - 1}]
    down $x_rail [expr {$y_mid - 1}]
    set on {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}]
        if {[lindex $gates $k]} {
            lappend on $xg
        } else {
            wire 2 $xg $y_gate $xg [expr {$y_mid - 1}]
        }
    }
    rect metal2 [expr {[lindex $on 0] - $pad}] [expr {$y_gate - 0.145}] [expr {[lindex $on end] + $pad}] [expr {$y_gate + 0.145}]
    body $name
    return $xs
}

# a device with every strip, its gates and its guard ring on the ring's net
proc dummy {name type size x} {
    set cell [mos_cell $type $size]
    place $name $cell $x
    set nf [dict get $size nf]
    set y_mid [y [at $name D0]]
    set y_gate [y [at $name G]]
    set strip_top [expr {$y_mid + [dict get $size w] / 2.0 - 0.07}]
    foreach xk [strips $name $nf] {
        rect metal1 [expr {$xk - 0.13}] [expr {$strip_top - 0.1}] [expr {$xk + 0.13}] [expr {$y_gate}]
    }
    set xm [x [at $name B]]
    rect metal1 [expr {$xm - 0.15}] $y_gate [expr {$xm + 0.15}] [expr {[edge $name top] + 0.05}]
    body $name
}

# a resistor standing in the row, its ends led out on Metal2 to a column either side
proc resistor {name cell r1 r2} {
    global row column bbox x_zero_end rows
    set x_left [expr {$row(cursor) + $column}]
    put $name $cell [expr {$x_left + 0.75 - [lindex $bbox($cell) 0]}] [expr {$row(y_base) - [lindex $bbox($cell) 1]}]
    set row(top) [expr {max($row(top), [outer_top $name] + 1.5)}]
    set x_right [expr {$x_left + 1.5 + [lindex $bbox($cell) 2] - [lindex $bbox($cell) 0]}]
    set row(cursor) $x_right
    foreach end {R1 R2} net [list $r1 $r2] x_out [list $x_left $x_right] {
        set p [at $name $end]
        if {[string match rppd_dac_* $cell]} {
            # the kit's PCell has its contacts on Metal1 only
            rect via1 [expr {[x $p] - 0.13}] [expr {[y $p] - 0.1}] [expr {[x $p] + 0.13}] [expr {[y $p] + 0.1}]
            rect metal2 [expr {[x $p] - 0.2}] [expr {[y $p] - 0.25}] [expr {[x $p] + 0.2}] [expr {[y $p] + 0.25}]
        }
        wire 2 [x $p] [y $p] $x_out [y $p]
        if {$net eq "x_zero"} {
            stack $x_out [y $p] 2 6
            set x_zero_end [list $x_out [y $p] [llength $rows]]
        } else {
            connect $net $x_out [y $p]
        }
    }
}

drc off
cellname create bias_path
load bias_path
gds readonly true
foreach name [array names res] {
    if {[dict get $res($name) b] > 0} {
        set cell rppd_[string map {. _} $name]
        gds read $cell.gds
        load $cell
        select top cell
        set bbox($cell) [box values]
    }
}
load bias_path

# --- vcc row: the resistors, then the BIAS_OK pull-ups and the lv PMOS
# The ends of XRzero's plate side rise to TopMetal1 for the zero caps left of the row.
begin_row vcc
set cell_rzero [generate rppd w [dict get $res(dac.xrzero) w] l [dict get $res(dac.xrzero) l] bar 0 guard 0]
resistor XRN rppd_dac_xrn iref n_gate
resistor XRP rppd_dac_xrp p_gate p_casc
resistor XRH rppd_dac_xrh vdd33 limit
resistor XRD rppd_dac_xrd vcc iref_low
resistor XRzero $cell_rzero x x_zero

# BIAS_OK logic pull-ups
mos XI1P sg13_hv_pmos $mos(dac.xi1p) headroom_bad headroom_ok vcc
mos XI2P sg13_hv_pmos $mos(dac.xi2p) iref_low_b iref_low vcc
mos XI3P sg13_hv_pmos $mos(dac.xi3p) iref_bad iref_low_b vcc
mos XNORPA sg13_hv_pmos $mos(dac.xnorpa) nor_mid headroom_bad vcc
mos XNORPB sg13_hv_pmos $mos(dac.xnorpb) ok iref_bad nor_mid
mos XI4PA sg13_hv_pmos $mos(dac.xi4pa) ok_b ok vcc
mos XI5P sg13_hv_pmos $mos(dac.xi5p) bias_ok ok_b vcc

# comparator latch, resets and gates, and the shifters' input inverters
mos XM5 sg13_lv_pmos $mos(cmp.xm5) lat_p lat_n vcc
mos XM6 sg13_lv_pmos $mos(cmp.xm6) lat_n lat_p vcc
mos XM7 sg13_lv_pmos $mos(cmp.xm7) lat_p cmp_clk vcc
mos XM8 sg13_lv_pmos $mos(cmp.xm8) lat_n cmp_clk vcc
mos XM9 sg13_lv_pmos $mos(cmp.xm9) int_p cmp_clk vcc
mos XM10 sg13_lv_pmos $mos(cmp.xm10) int_n cmp_clk vcc
mos XISP sg13_lv_pmos $mos(cmp.xisp) set lat_p vcc
mos XIRP sg13_lv_pmos $mos(cmp.xirp) reset lat_n vcc
mos XPQA sg13_lv_pmos $mos(cmp.xpqa) q_mid reset vcc
mos XPQB sg13_lv_pmos $mos(cmp.xpqb) cmp cmp_b q_mid
mos XPBA sg13_lv_pmos $mos(cmp.xpba) qb_mid set vcc
mos XPBB sg13_lv_pmos $mos(cmp.xpbb) cmp_b cmp qb_mid
for {set k 0} {$k < 6} {incr k} {
    mos XINVP$k sg13_lv_pmos $mos(ls.xinvp) inb$k code$k vcc
}

# the pull-ups of the DAC-live and VCC detectors' logic, after the comparator's devices
# so that those stand where they stood before the detectors were added
mos XI4PB sg13_hv_pmos $mos(dac.xi4pb) ok_b live_ok vcc
mos XI6P sg13_hv_pmos $mos(dac.xi6p) dac_dead dac_live vcc
mos XNOR2PA sg13_hv_pmos $mos(dac.xnor2pa) nor2_mid dac_dead vcc
mos XNOR2PB sg13_hv_pmos $mos(dac.xnor2pb) live_ok vcc_low nor2_mid
end_row

# --- gnd row: the comparator's pair, latch and gates, the shifters' input inverters,
# then the hv BIAS_OK logic and pull-downs
# XM1 (A) and XM2 (B) are drain pairs in the order A B B A repeated, on common tail
# strips. A dummy finger beside a tail strip would keep a terminal on the tail, so the
# dummies are two-finger devices of their own at both ends, shorted to gnd.
begin_row gnd
set pair_fingers [dict get $pair nf]
set order {}
for {set k 0} {$k < $pair_fingers} {incr k} {
    lappend order [lindex {A B B A} [expr {$k % 4}]]
}
set pair_size [dict replace $pair nf [expr {2 * $pair_fingers}]]
set dummy_size [dict replace $pair nf 2]
set x_int_p [expr {$row(cursor) + $column}]
set x_inn [expr {$x_int_p + $column}]
set cell_pair [mos_cell sg13_lv_nmos $pair_size 0]
dummy XMDL sg13_lv_nmos $dummy_size [expr {$x_inn + 0.7}]
set x_pair [expr {[edge XMDL right] + 1.0}]
place XMPAIR $cell_pair $x_pair
dummy XMDR sg13_lv_nmos $dummy_size [expr {[edge XMPAIR right] + 1.0}]
set x_int_n [expr {[edge XMDR right] + 0.7}]
set x_tail [expr {$x_int_n + $column}]
set row(cursor) $x_tail
body XMPAIR
set xs [strips XMPAIR [expr {2 * $pair_fingers}]]
set y_mid [y [at XMPAIR D0]]
set y_gate [y [at XMPAIR G0]]
set y_p [expr {$y_mid + 1.5}]
set y_n [expr {$y_mid + 0.5}]
set y_tail [expr {$y_mid - 1.0}]
set a_gates {}
set b_gates {}
for {set k 0} {$k < [llength $order]} {incr k} {
    set xd [lindex $xs [expr {2 * $k + 1}]]
    foreach finger [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
        set xg [expr {([lindex $xs $finger] + [lindex $xs [expr {$finger + 1}]]) / 2.0}]
        if {[lindex $order $k] eq "A"} { lappend a_gates $xg } else { lappend b_gates $xg }
    }
    if {[lindex $order $k] eq "A"} { contact $xd $y_p } else { contact $xd $y_n }
}
for {set k 0} {$k <= 2 * $pair_fingers} {incr k 2} { contact [lindex $xs $k] $y_tail }
wire 2 $x_int_p $y_p [lindex $xs end-1] $y_p
wire 2 [lindex $xs 1] $y_n $x_int_n $y_n
wire 2 [lindex $xs 0] $y_tail $x_tail $y_tail
up int_p $x_int_p $y_p
up int_n $x_int_n $y_n
up cmp_tail $x_tail $y_tail
# gates: A on a Metal3 bar over the top pads, B on one over the bottom pads; every
# pad is widened, because the generator's own is under Metal2's least area (M2.d)
set y_bottom_gate [expr {2 * $y_mid - $y_gate}]
foreach xg [concat $a_gates $b_gates] {
    square metal2 $xg $y_gate 0.4
    square metal2 $xg $y_bottom_gate 0.4
}
foreach xg $a_gates { square via2 $xg $y_gate 0.2 }
foreach xg $b_gates { square via2 $xg $y_bottom_gate 0.2 }
wire 3 [lindex $a_gates 0] $y_gate [lindex $a_gates end] $y_gate 0.4
wire 3 $x_inn $y_bottom_gate [lindex $b_gates end] $y_bottom_gate 0.4
set x_inp [lindex $a_gates [expr {[llength $a_gates] / 2}]]
wire 3 $x_inp $y_gate $x_inp [expr {[outer_top XMPAIR] + 0.6}]
lappend row(taps) [list vrep $x_inp [expr {[outer_top XMPAIR] + 0.6}]]
lappend row(taps) [list vref $x_inn $y_bottom_gate]
stack $x_inn $y_bottom_gate 3 3

mos XM0 sg13_lv_nmos $mos(cmp.xm0) cmp_tail cmp_clk gnd
mos XM3 sg13_lv_nmos $mos(cmp.xm3) lat_p lat_n int_p
mos XM4 sg13_lv_nmos $mos(cmp.xm4) lat_n lat_p int_n
mos XISN sg13_lv_nmos $mos(cmp.xisn) set lat_p gnd
mos XIRN sg13_lv_nmos $mos(cmp.xirn) reset lat_n gnd
mos XNQA sg13_lv_nmos $mos(cmp.xnqa) cmp reset gnd
mos XNQB sg13_lv_nmos $mos(cmp.xnqb) cmp cmp_b gnd
mos XNBA sg13_lv_nmos $mos(cmp.xnba) cmp_b set gnd
mos XNBB sg13_lv_nmos $mos(cmp.xnbb) cmp_b cmp gnd
for {set k 0} {$k < 6} {incr k} {
    mos XINVN$k sg13_lv_nmos $mos(ls.xinvn) inb$k code$k gnd
}

# BIAS_OK logic and the shifters' pull-downs, hv
mos XI1N sg13_hv_nmos $mos(dac.xi1n) headroom_bad headroom_ok gnd
mos XI2N sg13_hv_nmos $mos(dac.xi2n) iref_low_b iref_low gnd
mos XI3N sg13_hv_nmos $mos(dac.xi3n) iref_bad iref_low_b gnd
mos XNORNA sg13_hv_nmos $mos(dac.xnorna) ok headroom_bad gnd
mos XNORNB sg13_hv_nmos $mos(dac.xnornb) ok iref_bad gnd
mos XI6N sg13_hv_nmos $mos(dac.xi6n) dac_dead dac_live gnd
mos XNOR2NA sg13_hv_nmos $mos(dac.xnor2na) live_ok dac_dead gnd
mos XNOR2NB sg13_hv_nmos $mos(dac.xnor2nb) live_ok vcc_low gnd
mos XI4NA sg13_hv_nmos $mos(dac.xi4na) ok_b ok nand_mid
mos XI4NB sg13_hv_nmos $mos(dac.xi4nb) nand_mid live_ok gnd
mos XI5N sg13_hv_nmos $mos(dac.xi5n) bias_ok ok_b gnd
for {set k 0} {$k < 6} {incr k} {
    mos XPDN$k sg13_hv_nmos $mos(ls.xpdn) dn$k code$k gnd
    mos XPDP$k sg13_hv_nmos $mos(ls.xpdp) d$k inb$k gnd
}
end_row

# --- hv NMOS: the copy group, its cascodes and the BIAS_OK detectors' sinks
# XMN1 to XMN4 (A to D) are drawn as drain pairs of copy_unit in the order
# A B C D D C B A, so all four share one centroid and XMN1 sits beside XMN2 twice,
# with a dummy finger at each end.
begin_row gnd
set copy_nets {A n_ref_mid B n_copy_mid C n_sink_mid D n_pref_mid}
set nets {gnd gnd}
set gates {0}
foreach unit {A B C D D C B A} {
    lappend nets [dict get $copy_nets $unit] gnd
    lappend gates 1 1
}
lappend gates 0
lappend nets gnd
set copy_size [dict replace $copy_unit nf [expr {[llength $gates]}]]
set xs [fingers XMcopy sg13_hv_nmos $copy_size $nets $gates]
gate_up XMcopy n_gate [lindex $xs [expr {[llength $gates] / 2}]]
mos XMNC1 sg13_hv_nmos $mos(dac.xmnc1) n_gate iref n_ref_mid
mos XMNC2 sg13_hv_nmos $mos(dac.xmnc2) vref iref n_copy_mid
mos XMNC3 sg13_hv_nmos $mos(dac.xmnc3) vb iref n_sink_mid
mos XMNC4 sg13_hv_nmos $mos(dac.xmnc4) p_casc iref n_pref_mid
mos XMN8 sg13_hv_nmos $mos(dac.xmn8) iref_low n_gate gnd
mos XMN6 sg13_hv_nmos $mos(dac.xmn6) limit n_gate gnd
mos XMN6H sg13_hv_nmos $mos(dac.xmn6h) hyst_mid n_gate gnd
mos XMNH sg13_hv_nmos $mos(dac.xmnh) limit headroom_bad hyst_mid
mos XMN5 sg13_hv_nmos $mos(dac.xmn5) sense_tail n_gate gnd
mos XMA sg13_hv_nmos $mos(dac.xma) sense_load x sense_tail
mos XMB sg13_hv_nmos $mos(dac.xmb) sense_out limit sense_tail
mos XMN7 sg13_hv_nmos $mos(dac.xmn7) headroom_ok n_gate gnd
mos XMN9 sg13_hv_nmos $mos(dac.xmn9) dac_live n_gate gnd
# XMVS takes its gate from VCC, whose Metal4 track runs the channel from the supply
# trunks at the left to the device. In the comparator's row it ran over the pair and
# loaded int_p with 4 fF more than int_n, which moved the trip by 0.4%.
mos XMVS sg13_hv_nmos $mos(dac.xmvs) vcc_low vcc gnd
end_row

# level shifter latches, two in each vdd33 row
proc latches {first last} {
    global mos
    for {set k $first} {$k <= $last} {incr k} {
        mos XLATB$k sg13_hv_pmos $mos(ls.xlatb) dn$k d$k vdd33
        mos XLAT$k sg13_hv_pmos $mos(ls.xlat) d$k dn$k vdd33
    }
}

# --- the DAC's bit units
# Bit k has 2^k units of dac_unit. Units of one bit come in pairs that share a drain
# strip, and every pair sits across a vdd33 source strip from its neighbours, so the
# bits can be spread along the row. Bit 0, a single unit, ends the left half, whose
# last strip is its drain; the right half starts with bit 1. Each half is mirrored
# about the middle (bit 5 in every other pair, bit 4 in every fourth), and dummies
# close the outer ends and the right half's inner end.
begin_row vdd33
proc dac_half {name pairs before after} {
    global dac_unit
    set nets [concat $before]
    set gates {}
    if {[llength $before] == 2} { lappend gates 0 }
    foreach bit $pairs {
        lappend nets p_bit${bit}_mid vdd33
        lappend gates 1 1
    }
    foreach net $after {
        lappend nets $net
        lappend gates [expr {$net eq "vdd33" ? 0 : 1}]
    }
    set size [dict create w [dict get $dac_unit w] l [dict get $dac_unit l] nf [llength $gates]]
    set xs [fingers $name sg13_hv_pmos $size $nets $gates]
    gate_up $name p_gate [lindex $xs [expr {2 * ([llength $gates] / 4) + 1}]]
}
set dac_order {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}
dac_half XMdacl $dac_order {vdd33 vdd33} {p_bit0_mid}
dac_half XMdacr [concat 1 $dac_order] {vdd33 vdd33} {vdd33}
for {set k 5} {$k >= 0} {incr k -1} {
    set size [dict create w [dict get $dac_cascode w] l [dict get $dac_cascode l] nf [expr {1 << $k}]]
    mos XMPCB$k sg13_hv_pmos $size bit$k p_casc p_bit${k}_mid
}
mos XMP1 sg13_hv_pmos $mos(dac.xmp1) p_ref_mid p_gate vdd33
mos XMPC1 sg13_hv_pmos $mos(dac.xmpc1) p_gate p_casc p_ref_mid
mos XMP2 sg13_hv_pmos $mos(dac.xmp2) p_src_mid p_gate vdd33
mos XMPC2 sg13_hv_pmos $mos(dac.xmpc2) isrc p_casc p_src_mid
latches 0 1
end_row

# --- the DAC's fixed part in four devices, which LVS merges
set parts 4
if {[dict get $mos(dac.xmpf) nf] % $parts || [dict get $mos(dac.xmpcf) nf] % $parts} {
    error "bias_path.tcl: the fixed part's finger count does not split in $parts"
}
set fixed_size [dict replace $mos(dac.xmpf) nf [expr {[dict get $mos(dac.xmpf) nf] / $parts}]]
set fixed_cascode [dict replace $mos(dac.xmpcf) nf [expr {[dict get $mos(dac.xmpcf) nf] / $parts}]]
begin_row vdd33
for {set k 0} {$k < $parts} {incr k} {
    mos XMPF$k sg13_hv_pmos $fixed_size p_fixed_mid p_gate vdd33
}
latches 2 3
end_row

# --- the fixed part's cascodes
begin_row vdd33
for {set k 0} {$k < $parts} {incr k} {
    mos XMPCF$k sg13_hv_pmos $fixed_cascode x p_casc p_fixed_mid
}

# switches, dumps, the headroom sense loads, and the DAC-live and VCC detectors' sources
for {set k 0} {$k < 6} {incr k} {
    mos XMPS$k sg13_hv_pmos $mos(dac.xmps$k) x dn$k bit$k
    mos XMPD$k sg13_hv_pmos $mos(dac.xmpd$k) gnd d$k bit$k
}
mos XMLA sg13_hv_pmos $mos(dac.xmla) sense_load sense_load vdd33
mos XMLB sg13_hv_pmos $mos(dac.xmlb) sense_out sense_load vdd33
mos XMG sg13_hv_pmos $mos(dac.xmg) headroom_ok sense_out vdd33
mos XMPL sg13_hv_pmos $mos(dac.xmpl) p_live_mid p_gate vdd33
mos XMPCL sg13_hv_pmos $mos(dac.xmpcl) dac_live p_casc p_live_mid
mos XMPV sg13_hv_pmos $mos(dac.xmpv) vcc_low p_gate vdd33
latches 4 5
end_row
# --- trunks
# Each trunk takes the free slot on the column pitch nearest the middle of its taps.
# The slots over XRzero's TopMetal1 stack stay free of them.
set rows_seen {}
foreach data $rows {
    array set one $data
    foreach tap $one(taps) {
        lassign $tap net x
        if {[info exists supply_x($net)]} { continue }
        lappend tap_x($net) $x
        set in_row($net,[llength $rows_seen]) 1
    }
    lappend rows_seen 1
}
# The detectors' nets take their trunks after all others, so that adding them moved no
# other trunk: the comparator's balance rests on the wiring beside VREF and VREP.
set late_nets {dac_dead dac_live live_ok vcc_low}
set trunk_order {}
foreach net [lsort [array names tap_x]] {
    if {[lsearch -exact $late_nets $net] < 0} { lappend trunk_order $net }
}
foreach net $late_nets {
    if {[info exists tap_x($net)]} { lappend trunk_order $net }
}
foreach net $trunk_order {
    set count [llength [array names in_row $net,*]]
    if {$count < 2 && [lsearch -exact $ports $net] < 0} { continue }
    set xs [lsort -real $tap_x($net)]
    set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column)}]
    set room [expr {[lsearch -exact $wide_nets $net] >= 0 ? 1 : 0}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$want + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        set x_slot [expr {$slot * $column + 0.6}]
        set free [expr {$slot - $room >= 0 && abs($x_slot - [x $x_zero_end]) > 2.5 + $room}]
        for {set k [expr {$slot - $room}]} {$k <= $slot + $room} {incr k} {
            if {[info exists taken($k)]} { set free 0 }
        }
        if {$free} { break }
    }
    for {set k [expr {$slot - $room}]} {$k <= $slot + $room} {incr k} { set taken($k) $net }
    set trunk($net) $x_slot
}

# --- tracks: each row's nets packed on as few tracks as their spans allow
set y_row 0
set row_index 0
foreach data $rows {
    array unset row
    array set row $data
    array unset low
    array unset high
    foreach tap $row(taps) {
        lassign $tap net x
        if {![info exists low($net)]} { set low($net) $x; set high($net) $x }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set spans {}
    foreach net [array names low] {
        if {[info exists supply_x($net)]} {
            set low($net) $supply_x($net)
        } elseif {[info exists trunk($net)]} {
            set low($net) [expr {min($low($net), $trunk($net))}]
            set high($net) [expr {max($high($net), $trunk($net))}]
        } elseif {$low($net) == $high($net)} {
            error "bias_path.tcl: $net has one tap only"
        }
        lappend spans [list $net $low($net) $high($net)]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set room [expr {[lsearch -exact $wide_nets $net] >= 0 ? 2 : 1}]
        set k 0
        while {1} {
            set free 1
            for {set j $k} {$j < $k + $room} {incr j} {
                if {$j < [llength $ends] && [lindex $ends $j] + 1.3 > $lo} { set free 0 }
            }
            if {$free} { break }
            incr k
        }
        for {set j $k} {$j < $k + $room} {incr j} {
            while {[llength $ends] <= $j} { lappend ends -1e9 }
            lset ends $j $hi
        }
        set track($net) [expr {$k + ($room - 1) / 2.0}]
    }

    # the row's shapes and cells, shifted into place
    foreach op $row(ops) {
        switch [lindex $op 0] {
            rect {
                lassign $op kind layer x1 y1 x2 y2
                rect $layer $x1 [expr {$y1 + $y_row}] $x2 [expr {$y2 + $y_row}]
            }
            put {
                lassign $op kind name cell x y
                put $name $cell $x [expr {$y + $y_row}]
            }
        }
    }
    set y0 [expr {$y_row + $row(top) + 1.5}]
    foreach tap $row(taps) {
        lassign $tap net x y
        set y_track [expr {$y0 + $track($net) * $track_pitch}]
        wire 3 $x [expr {$y + $y_row}] $x $y_track
        stack $x $y_track 3 4
    }
    array unset pads
    foreach tap $row(taps) {
        lappend pads([lindex $tap 0]) [lindex $tap 1]
    }
    foreach net [array names low] {
        set y_track [expr {$y0 + $track($net) * $track_pitch}]
        set wide [expr {[lsearch -exact $wide_nets $net] >= 0}]
        wire 4 $low($net) $y_track $high($net) $y_track [expr {$wide ? 1.2 : 0.4}]
        if {[info exists supply_x($net)]} {
            stack $supply_x($net) $y_track 4 5
        } elseif {$wide} {
            stack_wide $trunk($net) $y_track 4 5
            lappend trunk_y($net) $y_track
            lappend pads($net) $trunk($net)
        } elseif {[info exists trunk($net)]} {
            stack $trunk($net) $y_track 4 5
            lappend trunk_y($net) $y_track
            lappend pads($net) $trunk($net)
        }
        # pads of one net closer than a column leave a notch between them
        set xs [lsort -real $pads($net)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < $column} { rect metal4 $a [expr {$y_track - 0.4}] $b [expr {$y_track + 0.4}] }
        }
    }
    set y_rail [expr {$y_row + $row(y_rail)}]
    set x_rail $supply_x($row(rail))
    rect metal1 [expr {$x_rail - 1}] [expr {$y_rail - 0.5}] $row(cursor) [expr {$y_rail + 0.5}]
    stack_wide $x_rail $y_rail 1 5
    if {[lindex $x_zero_end 2] == $row_index} {
        set x_zero_end [list [x $x_zero_end] [expr {[y $x_zero_end] + $y_row}]]
    }
    set y_row [expr {$y0 + [llength $ends] * $track_pitch + 1.0}]
    incr row_index
}
set y_top $y_row

foreach net [array names trunk] {
    set ys [lsort -real $trunk_y($net)]
    set y_high [expr {[lindex $ys end] + 1.5}]
    set half [expr {[lsearch -exact $wide_nets $net] >= 0 ? 0.6 : 0.2}]
    wire 5 $trunk($net) [lindex $ys 0] $trunk($net) $y_high [expr {2 * $half}]
    if {[lsearch -exact $ports $net] >= 0} {
        port_label $net 5 [expr {$trunk($net) - $half}] [expr {$y_high - 0.8}] [expr {$trunk($net) + $half}] $y_high
    }
}
foreach net {gnd vdd33 vcc} {
    set xs $supply_x($net)
    wire 5 $xs -2 $xs [expr {$y_top + 2}] 2.0
    port_label $net 5 [expr {$xs - 1}] [expr {$y_top}] [expr {$xs + 1}] [expr {$y_top + 2}]
}

# --- zero caps left of the supply trunks: bottom plates to gnd on Metal5, top plates
# to XRzero on TopMetal1
set cell_zero [generate cap_cmim w $cap(dac.xczero1) l $cap(dac.xczero1) wmax 75 lmax 75]
if {$cap(dac.xczero2) != $cap(dac.xczero1)} { error "bias_path.tcl: the zero caps differ" }
set cap_half [expr {([lindex $bbox($cell_zero) 2] - [lindex $bbox($cell_zero) 0]) / 2.0}]
set x_cap [expr {$supply_x(gnd) - 4 - $cap_half}]
set y_cap 0
foreach name {XCzero1 XCzero2} {
    set y_cap [expr {$y_cap + $cap_half}]
    put $name $cell_zero $x_cap $y_cap
    rect metal5 [expr {$x_cap + $cap_half - 2}] [expr {$y_cap - 2}] $supply_x(gnd) [expr {$y_cap + 2}]
    set y_cap [expr {$y_cap + $cap_half + 3}]
}
set top1 [at XCzero1 C1]
set top2 [at XCzero2 C1]
wire 6 [x $top1] [y $x_zero_end] [x $top1] [y $top2] 2.0
wire 6 [x $top1] [y $x_zero_end] [x $x_zero_end] [y $x_zero_end] 2.0

save bias_path
gds write ../bias_path.gds
