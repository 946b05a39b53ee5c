# lna_core: the drawn core, built from the kit's device generators
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> lna_core.tcl
# The npn13G2 cells and the bent R_B unit (rppd_rb.gds) come from layout/pcells.py,
# because Magic's npn and its bent rppd both fail the kit's DRC deck.

# Device sizes, in um, from circuits/ through layout/sizes.py: npn_stage and npn_unit,
# the resistors rb_unit, r_unit, r_trim, r_collector and r_pad as {w l}, the square MIM
# sides c_base_damp, c_collector_damp, c_sense, c_sense_dummy, c_mirror and dc_block,
# the hv NMOS as {w per finger, l, nf}, and stage(1) to stage(4) for each stage's own parts.
source sizes.tcl

# drawing helpers, all in um; on_grid, square, stack and contact come from draw.tcl
source [file join [file dirname [info script]] draw.tcl]

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire on one metal between two points, horizontal or vertical
proc wire {level x1 y1 x2 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect metal$level [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect metal$level [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc port_label {name level x1 y1 x2 y2} {
    rect metal$level $x1 $y1 $x2 $y2
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    label $name c metal$level
    port make
}

# device cells: each generated once, then placed by its own origin
proc cell_info {cell} {
    global bbox terminal
    load $cell
    select top cell
    set bbox($cell) [box values]
    foreach name {R1 R2 C1 C2 G B D S D0 S1} {
        box values -999 -999 -999 -999
        findlabel $name
        set found [box values]
        if {[lindex $found 0] != -999} { set terminal($cell,$name) [lrange $found 0 1] }
    }
    load lna_core
}

proc generate {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    cell_info $cell
    return $cell
}

proc rppd {w l {bends 0}} {
    if {$bends > 0} {
        return [generate rppd w $w l $l nx [expr {$bends + 1}] snake 1 bar 0 guard 0]
    }
    return [generate rppd w $w l $l bar 0 guard 0]
}

proc cmim {side} {
    return [generate cap_cmim w $side l $side wmax 75 lmax 75]
}

# places an instance with its cell's origin at x y
proc put {name cell x y} {
    global bbox origin cellof terminal
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    set origin($name) [list $x $y]
    set cellof($name) $cell
    if {$cell eq "rppd_rb"} {
        foreach end {R1 R2} {
            set p [at $name $end]
            rect via1 [expr {[x $p] - 0.13}] [expr {[y $p] - 0.1}] [expr {[x $p] + 0.13}] [expr {[y $p] + 0.1}]
            rect metal2 [expr {[x $p] - 0.25}] [expr {[y $p] - 0.2}] [expr {[x $p] + 0.25}] [expr {[y $p] + 0.2}]
        }
    }
}

# absolute place of a terminal label of an instance
proc at {name label} {
    global origin cellof terminal
    set local $terminal($cellof($name),$label)
    return [list [expr {[lindex $origin($name) 0] + [lindex $local 0]}] \
                 [expr {[lindex $origin($name) 1] + [lindex $local 1]}]]
}

proc x {point} { return [lindex $point 0] }
proc y {point} { return [lindex $point 1] }
proc half {cell} {
    global bbox
    return [expr {([lindex $bbox($cell) 2] - [lindex $bbox($cell) 0]) / 2.0}]
}
proc top {cell} { global bbox; return [lindex $bbox($cell) 3] }
proc middle_x {cell} { global bbox; return [expr {([lindex $bbox($cell) 0] + [lindex $bbox($cell) 2]) / 2.0}] }
proc middle_y {cell} { global bbox; return [expr {([lindex $bbox($cell) 1] + [lindex $bbox($cell) 3]) / 2.0}] }
proc bottom {cell} { global bbox; return [lindex $bbox($cell) 1] }

# from a terminal out along metal2, up to a level, then a vertical jog there;
# the stub keeps the via pads of a short resistor's two ends apart
proc riser {point level y_to {width 2.0}} {
    set step [expr {$y_to > [y $point] ? 2.5 : -2.5}]
    set y_stack [expr {[y $point] + $step}]
    wire 2 [x $point] [y $point] [x $point] $y_stack 0.5
    stack [x $point] $y_stack 2 $level
    wire $level [x $point] $y_stack [x $point] $y_to $width
}

drc off
cellname create lna_core
load lna_core
gds readonly true
gds read npn13g2_x$npn_stage.gds
gds read npn13g2_x$npn_unit.gds
gds read rppd_rb.gds
load lna_core

# unit cells
set stage_npn npn13g2_x$npn_stage
set unit_npn npn13g2_x$npn_unit
foreach cell [list $stage_npn $unit_npn rppd_rb] {
    load $cell
    select top cell
    set bbox($cell) [box values]
}
load lna_core
# the kit cells' emitter strips and the bent rppd's two contacts, from pcells.py
set cell_rb rppd_rb
source pcells.tcl
set cell_unit [rppd [dict get $r_unit w] [dict get $r_unit l]]
set cell_trim [rppd [dict get $r_trim w] [dict get $r_trim l]]
set cell_rc [rppd [dict get $r_collector w] [dict get $r_collector l]]
set cell_pad [rppd [dict get $r_pad w] [dict get $r_pad l]]
set cell_cdb [cmim $c_base_damp]
set cell_cdc [cmim $c_collector_damp]
set cell_sense [cmim $c_sense]
set cell_sense_dummy [cmim $c_sense_dummy]
set cell_cx [cmim $c_mirror]
# The generator's full-length Via1 columns on the strips come within 0.15 um of its
# own gate bar on Metal2 (M2.b), so the strips are drawn bare and strapped here.
set mos_options {guard 1 conn_gates 1 viasrc 0 viadrn 0}
set cell_mcas [generate sg13_hv_nmos {*}$mos_cascode {*}$mos_options]
set cell_mcb [generate sg13_hv_nmos {*}$mos_cascode_bias {*}$mos_options]
set cell_mhlp [generate sg13_hv_nmos {*}$mos_helper {*}$mos_options]

# floorplan, in um
set y_vb_bus -52
set y_vcc_bus -60
set x_vb_trunk 3
set x_vcc_trunk 10
set x_row 40
set y_ground -7.5
set y_base -12
set y_collector 3.8
set collector_lead 4.0
set base_lead 2.0

# --- HBT row: the stages, the replica and Qref alike in orientation
set gap 3
set x $x_row
set order {1a 1b 2a 2b rep ref 3a 3b 4a 4b}
foreach q $order {
    if {$q eq "rep" || $q eq "ref"} { set cell $unit_npn } else { set cell $stage_npn }
    set x [expr {$x - [lindex $bbox($cell) 0]}]
    put Q$q $cell $x 0
    set emitter_left($q) [expr {$x + [lindex $emitter($cell) 0]}]
    set emitter_right($q) [expr {$x + [lindex $emitter($cell) 1]}]
    set x [expr {$x + [lindex $bbox($cell) 2] + $gap}]
}
set x_row_end $x

# emitters: each its own strap down to the ground bus
foreach q $order {
    set x1 $emitter_left($q)
    set x2 $emitter_right($q)
    rect via2 [expr {$x1 + 0.1}] -0.6 [expr {$x2 - 0.1}] 0.6
    rect metal3 $x1 0.75 $x2 [expr {$y_ground + 1.5}]
}

# collectors up and bases down on metal1, to metal2 pads
# Both leads are narrower than the emitter, and the collector pad sits close to
# the device, because the wiring capacitance on these ports costs gain. The
# base pad stays below the ground bus, clear of the emitter straps. A collector
# lead carries 2.5 mA: 4 um of Metal1 and two rows of Via1 keep it under the
# kit's 1 mA/um and 0.4 mA a cut.
foreach q $order {
    set x1 $emitter_left($q)
    set x2 $emitter_right($q)
    set xm [expr {($x1 + $x2) / 2.0}]
    set h [expr {min($collector_lead, $x2 - $x1) / 2.0}]
    rect metal1 [expr {$xm - $h}] 1.1 [expr {$xm + $h}] [expr {$y_collector + 0.8}]
    rect via1 [expr {$xm - $h + 0.2}] [expr {$y_collector - 0.6}] [expr {$xm + $h - 0.2}] [expr {$y_collector + 0.6}]
    rect metal2 [expr {$xm - $h}] [expr {$y_collector - 0.8}] [expr {$xm + $h}] [expr {$y_collector + 0.8}]
    set h [expr {min($base_lead, $x2 - $x1) / 2.0}]
    rect metal1 [expr {$xm - $h}] [expr {$y_base - 0.5}] [expr {$xm + $h}] -1.1
    rect via1 [expr {$xm - $h + 0.2}] [expr {$y_base - 0.3}] [expr {$xm + $h - 0.2}] [expr {$y_base + 0.3}]
    rect metal2 [expr {$xm - $h}] [expr {$y_base - 0.5}] [expr {$xm + $h}] [expr {$y_base + 0.5}]
}
foreach k {1 2 3 4} {
    set x1 $emitter_left(${k}a)
    set x2 $emitter_right(${k}b)
    set xa [expr {($x1 + $emitter_right(${k}a)) / 2.0}]
    set xb [expr {($emitter_left(${k}b) + $x2) / 2.0}]
    port_label c$k 2 $xa [expr {$y_collector - 0.5}] $xb [expr {$y_collector + 0.5}]
    port_label b$k 2 $xa [expr {$y_base - 0.5}] $xb [expr {$y_base + 0.5}]
}

# substrate tie under the ground bus
rect psd [expr {$x_row - 8}] [expr {$y_ground - 0.6}] [expr {$x_row - 2}] [expr {$y_ground + 0.6}]
rect psc [expr {$x_row - 7.7}] [expr {$y_ground - 0.3}] [expr {$x_row - 2.3}] [expr {$y_ground + 0.3}]
rect via1 [expr {$x_row - 7.5}] [expr {$y_ground - 0.3}] [expr {$x_row - 2.5}] [expr {$y_ground + 0.3}]
rect via2 [expr {$x_row - 7.5}] [expr {$y_ground - 0.3}] [expr {$x_row - 2.5}] [expr {$y_ground + 0.3}]

# --- supply trunks on TopMetal1, buses on TopMetal2 below the HBT row
# rows on a pitch of the tallest MIM cell (plate plus 0.6 um of Metal5 each side) and 6.5 um
set tallest [expr {max($c_base_damp, $c_collector_damp, $c_mirror)}]
for {set k 1} {$k <= 4} {incr k} {
    set tallest [expr {max($tallest, [dict get $stage($k) sb], [dict get $stage($k) sc])}]
}
set y_row 62
set row_pitch [expr {ceil($tallest + 7.7)}]
set y_top [expr {$y_row + 3 * $row_pitch + 38}]
wire 6 $x_vb_trunk $y_vb_bus $x_vb_trunk $y_top 3
wire 6 $x_vcc_trunk $y_vcc_bus $x_vcc_trunk $y_top 3
stack $x_vb_trunk $y_vb_bus 6 7
stack $x_vcc_trunk $y_vcc_bus 6 7

# --- stage rows: bias-line resistors, then the short and damping caps
# Resistor terminals rise to TopMetal1, run vertically there, and join the
# TopMetal2 tracks that reach the cap plates.
set x_caps 92
set x_rows_end 0
set x_cap_ground [expr {$x_caps - 6}]
wire 5 $x_cap_ground $y_ground $x_cap_ground $y_top 4
stack $x_cap_ground $y_ground 3 5
foreach k {1 2 3 4} {
    set yc [expr {$y_row + $row_pitch * ($k - 1)}]
    set p $stage($k)
    set cell_rdb [rppd [dict get $p rbw] [dict get $p rbl]]
    set cell_rdc [rppd [dict get $p rcw] [dict get $p rcl]]
    set cell_csb [cmim [dict get $p sb]]
    set cell_csc [cmim [dict get $p sc]]

    set x 22
    put Rb$k $cell_rb [expr {$x - [middle_x $cell_rb]}] [expr {$yc - [middle_y $cell_rb]}]
    set x [expr {$x + [half $cell_rb] + 6 + [half $cell_rdb]}]
    put Rdb$k $cell_rdb $x $yc
    set x [expr {$x + [half $cell_rdb] + 6 + [half $cell_rc]}]
    put Rc$k $cell_rc $x $yc
    set x [expr {$x + [half $cell_rc] + 6 + [half $cell_rdc]}]
    put Rdc$k $cell_rdc $x $yc

    set x $x_caps
    foreach {name cell} [list Csb $cell_csb Cdba $cell_cdb Cdbb $cell_cdb Csc $cell_csc Cdc $cell_cdc] {
        set x [expr {$x + [half $cell]}]
        put $name$k $cell $x $yc
        set cap_x($name) $x
        set x [expr {$x + [half $cell] + 4}]
    }
    set x_rows_end [expr {max($x_rows_end, $x - 4)}]
    # ground: bottom plates joined on Metal5 along the row
    rect metal5 $x_cap_ground [expr {$yc - 1}] [expr {$x - 4}] [expr {$yc + 1}]

    # tracks on TopMetal2
    set y_bs [expr {$yc + 3}]
    set y_cs [expr {$yc - 3}]
    set y_nrb [expr {$yc - 9}]
    set y_nrc [expr {$yc + 9}]

    # R_B: vb to bs
    set vb_end [at Rb$k R1]
    set bs_end [at Rb$k R2]
    riser $vb_end 6 [expr {$yc + 15}]
    stack [x $vb_end] [expr {$yc + 15}] 6 7
    stack $x_vb_trunk [expr {$yc + 15}] 6 7
    wire 7 $x_vb_trunk [expr {$yc + 15}] [x $vb_end] [expr {$yc + 15}] 2.5
    riser $bs_end 6 $y_bs
    stack [x $bs_end] $y_bs 6 7

    # Rdb: bs to nrb
    set top_end [at Rdb$k R1]
    set bottom_end [at Rdb$k R2]
    riser $top_end 6 $y_bs
    stack [x $top_end] $y_bs 6 7
    riser $bottom_end 6 $y_nrb
    stack [x $bottom_end] $y_nrb 6 7

    # R_C/10: vcc to cs, both ends taken down, apart in x
    set top_end [at Rc$k R1]
    set bottom_end [at Rc$k R2]
    set rc_half [expr {[dict get $r_collector w] / 2.0}]
    set vcc_end [list [expr {[x $top_end] - $rc_half + 2}] [y $top_end]]
    set cs_end [list [expr {[x $bottom_end] + $rc_half - 2}] [y $bottom_end]]
    rect metal2 [expr {[x $top_end] - $rc_half + 1}] [expr {[y $top_end] - 0.3}] [x $top_end] [expr {[y $top_end] + 0.3}]
    rect metal2 [x $bottom_end] [expr {[y $bottom_end] - 0.3}] [expr {[x $bottom_end] + $rc_half - 1}] [expr {[y $bottom_end] + 0.3}]
    riser $vcc_end 6 [expr {$yc - 15}]
    stack [x $vcc_end] [expr {$yc - 15}] 6 7
    stack $x_vcc_trunk [expr {$yc - 15}] 6 7
    wire 7 $x_vcc_trunk [expr {$yc - 15}] [x $vcc_end] [expr {$yc - 15}] 2.5
    riser $cs_end 6 $y_cs
    stack [x $cs_end] $y_cs 6 7

    # Rdc: cs to nrc
    set top_end [at Rdc$k R1]
    set bottom_end [at Rdc$k R2]
    riser $bottom_end 6 $y_cs
    stack [x $bottom_end] $y_cs 6 7
    riser $top_end 6 $y_nrc
    stack [x $top_end] $y_nrc 6 7

    # tracks to the cap plates
    set x_bs [x [at Rb$k R2]]
    wire 7 $x_bs $y_bs $cap_x(Csb) $y_bs 2.5
    square via6 $cap_x(Csb) $y_bs 2.4
    wire 7 [x [at Rdb$k R2]] $y_nrb $cap_x(Cdbb) $y_nrb 2.5
    square via6 $cap_x(Cdba) $y_nrb 2.4
    square via6 $cap_x(Cdbb) $y_nrb 2.4
    wire 7 [x $cs_end] $y_cs $cap_x(Csc) $y_cs 2.5
    square via6 $cap_x(Csc) $y_cs 2.4
    wire 7 [x [at Rdc$k R1]] $y_nrc $cap_x(Cdc) $y_nrc 2.5
    square via6 $cap_x(Cdc) $y_nrc 2.4

    port_label bs$k 7 [expr {$cap_x(Csb) - 1.25}] [expr {$y_bs - 1.25}] [expr {$cap_x(Csb) + 1.25}] [expr {$y_bs + 1.25}]
    port_label cs$k 7 [expr {$cap_x(Csc) - 1.25}] [expr {$y_cs - 1.25}] [expr {$cap_x(Csc) + 1.25}] [expr {$y_cs + 1.25}]
}

# --- R_B row: the replica's and the mirror's ten units, Rcb, a dummy at each end
set y_rb -30
set y_link [expr {$y_rb - [middle_y $cell_rb] + [lindex $terminal(rppd_rb,R2) 1] + 1.58}]
set y_ground_rail -46
rect metal3 31 $y_ground_rail 33 $y_ground
set rb_names {Drb0 Rrep1 Rrep2 Rrep3 Rrep4 Rrep5 Rrep6 Rrep7 Rrep8 Rrep9 Rrep10
              Rref1 Rref2 Rref3 Rref4 Rref5 Rref6 Rref7 Rref8 Rref9 Rref10 Rcb Drb1}
set x [expr {$x_row + [half $cell_rb]}]
foreach name $rb_names {
    put $name $cell_rb [expr {$x - [middle_x $cell_rb]}] [expr {$y_rb - [middle_y $cell_rb]}]
    set x [expr {$x + 2 * [half $cell_rb] + 2}]
}

# series links: R2 at the top right of one unit to R1 at the bottom left of the next
proc link {from to} {
    global y_link
    set a [at $from R2]
    set b [at $to R1]
    wire 2 [x $a] [y $a] [x $a] $y_link 0.4
    wire 2 [x $a] $y_link [x $b] $y_link 0.4
    wire 2 [x $b] $y_link [x $b] [y $b] 0.4
}
for {set i 1} {$i < 10} {incr i} {
    link Rrep$i Rrep[expr {$i + 1}]
    link Rref$i Rref[expr {$i + 1}]
}

# shorted dummies, both ends to ground
foreach name {Drb0 Drb1} {
    foreach end {R1 R2} {
        set p [at $name $end]
        stack [x $p] [y $p] 2 3
        wire 3 [x $p] [y $p] [x $p] $y_ground_rail 0.5
    }
}

# chain ends: vb into the replica's chain, vbs into the mirror's, bases at the far ends
set p [at Rrep1 R1]
stack [x $p] [y $p] 2 7
wire 7 [x $p] [y $p] [x $p] $y_vb_bus 2.5
set p [at Rref1 R1]
port_label vbs 2 [expr {[x $p] - 0.4}] [expr {[y $p] - 0.4}] [expr {[x $p] + 0.4}] [expr {[y $p] + 0.4}]
proc base_route {from q y_turn} {
    global origin y_base
    set p [at $from R2]
    set xq [lindex $origin($q) 0]
    wire 2 [x $p] [y $p] [x $p] $y_turn 0.4
    stack [x $p] $y_turn 2 3
    wire 3 [x $p] $y_turn $xq $y_turn 0.5
    stack $xq $y_turn 2 3
    wire 2 $xq $y_turn $xq $y_base 0.4
}
base_route Rrep10 Qrep -17
base_route Rref10 Qref -19.5

# Rcb: rcb to ground
set p [at Rcb R2]
stack [x $p] [y $p] 2 3
wire 3 [x $p] [y $p] [x $p] $y_ground 0.5

# --- R_C, R_REF and the sense resistor: one unit, interdigitated, a dummy at each end
set x_units [expr {$x + 10}]
set pattern {D C S R C S R C S R C S R C S R D}
set pitch 3.5
set i 0
set count(C) 0
set count(S) 0
set count(R) 0
foreach kind $pattern {
    set name U$i
    put $name $cell_unit [expr {$x_units + $i * $pitch}] $y_rb
    if {$kind ne "D"} {
        incr count($kind)
        set unit($kind$count($kind)) $name
    }
    set kind_of($i) $kind
    incr i
}
set y_top_end [y [at U0 R1]]
set y_bottom_end [y [at U0 R2]]
set y_vcc_rail [expr {$y_top_end + 2}]
set y_crep_rail [expr {$y_bottom_end - 2}]
set x_units_end [expr {$x_units + 16 * $pitch}]
wire 3 [expr {$x_units - 2}] $y_vcc_rail $x_units_end $y_vcc_rail 0.6
wire 3 [expr {$x_units - 4}] $y_crep_rail $x_units_end $y_crep_rail 0.6

# an end of a unit to a metal3 rail at y
proc to_rail {name end y} {
    set p [at $name $end]
    wire 2 [x $p] [y $p] [x $p] $y 0.4
    stack [x $p] $y 2 3
}
proc between {first second end y} {
    to_rail $first $end $y
    to_rail $second $end $y
    wire 3 [x [at $first $end]] $y [x [at $second $end]] $y 0.6
}
foreach n {1 2 3 4 5} {
    to_rail $unit(C$n) R1 $y_vcc_rail
    to_rail $unit(C$n) R2 $y_crep_rail
}
to_rail $unit(S1) R2 $y_crep_rail
between $unit(S1) $unit(S2) R1 [expr {$y_top_end + 4}]
between $unit(S2) $unit(S3) R2 [expr {$y_bottom_end - 4}]
between $unit(S3) $unit(S4) R1 [expr {$y_top_end + 4}]
between $unit(S4) $unit(S5) R2 [expr {$y_bottom_end - 4}]
to_rail $unit(R1) R1 $y_vcc_rail
between $unit(R1) $unit(R2) R2 [expr {$y_bottom_end - 6}]
between $unit(R2) $unit(R3) R1 [expr {$y_top_end + 6}]
between $unit(R3) $unit(R4) R2 [expr {$y_bottom_end - 6}]
between $unit(R4) $unit(R5) R1 [expr {$y_top_end + 6}]
foreach name {U0 U16} {
    set p [at $name R1]
    wire 2 [x $p] [y [at $name R2]] [x $p] $y_vcc_rail 0.4
    stack [x $p] $y_vcc_rail 2 3
}

# the two trims, then vrep and vref
set x_trim [expr {$x_units_end + 14}]
put Rs6 $cell_trim $x_trim [expr {$y_rb + 8}]
put Rr6 $cell_trim $x_trim [expr {$y_rb - 10}]
set y_sense_out [expr {$y_top_end + 8}]
to_rail $unit(S5) R1 $y_sense_out
set p [at Rs6 R1]
wire 3 [x [at $unit(S5) R1]] $y_sense_out [x $p] $y_sense_out 0.6
stack [x $p] $y_sense_out 2 3
wire 2 [x $p] $y_sense_out [x $p] [y $p] 0.4
set y_ref_out [expr {$y_bottom_end - 8}]
to_rail $unit(R5) R2 $y_ref_out
set p [at Rr6 R2]
wire 3 [x [at $unit(R5) R2]] $y_ref_out [x $p] $y_ref_out 0.6
stack [x $p] $y_ref_out 2 3
wire 2 [x $p] $y_ref_out [x $p] [y $p] 0.4

# vcc rail of the units down to the vcc bus on TopMetal1
set x_drop [expr {$x_units - 2}]
stack $x_drop $y_vcc_rail 3 6
wire 6 $x_drop $y_vcc_rail $x_drop $y_vcc_bus 2.0
stack $x_drop $y_vcc_bus 6 7

# crep rail up to the replica's collector on metal4
set x_crep [expr {$x_units - 4}]
set y_crep_route 14
stack $x_crep $y_crep_rail 3 4
wire 4 $x_crep $y_crep_rail $x_crep $y_crep_route 0.6
set xq [lindex $origin(Qrep) 0]
wire 4 $x_crep $y_crep_route $xq $y_crep_route 0.6
wire 4 $xq $y_crep_route $xq $y_collector 0.6
stack $xq $y_collector 2 4

# sense caps: Crep and Cref return to vcc, Cdum to ground
set x_sense [expr {$x_trim + 30}]
put Crep $cell_sense $x_sense -10
put Cref $cell_sense $x_sense -44
put Cdum $cell_sense_dummy [expr {$x_trim + 10}] -10
set p [at Rs6 R2]
stack [x $p] [y $p] 2 7
wire 7 [x $p] [y $p] [x $p] -10 2.5
wire 7 [x $p] -10 $x_sense -10 2.5
square via6 $x_sense -10 2.4
square via6 [expr {$x_trim + 10}] -10 2.4
port_label vrep 7 [expr {$x_sense - 1.25}] -11.25 [expr {$x_sense + 1.25}] -8.75
set p [at Rr6 R1]
stack [x $p] [y $p] 2 7
wire 7 [x $p] [y $p] [x $p] -44 2.5
wire 7 [x $p] -44 $x_sense -44 2.5
square via6 $x_sense -44 2.4
port_label vref 7 [expr {$x_sense - 1.25}] -45.25 [expr {$x_sense + 1.25}] -42.75
set tab [at Cdum C2]
rect metal5 [x $tab] [expr {[y $tab] - 1}] [expr {[x $tab] + 4}] [expr {[y $tab] + 1}]
rect metal5 [expr {[x $tab] + 2}] [expr {[y $tab] - 1}] [expr {[x $tab] + 4}] $y_ground
stack [expr {[x $tab] + 3}] $y_ground 3 5
set x_vcc_plates [expr {[x [at Crep C2]] + 3}]
foreach name {Crep Cref} {
    set tab [at $name C2]
    rect metal5 [x $tab] [expr {[y $tab] - 1}] [expr {$x_vcc_plates + 1}] [expr {[y $tab] + 1}]
}
wire 5 $x_vcc_plates -10 $x_vcc_plates $y_vcc_bus 2
stack $x_vcc_plates $y_vcc_bus 5 7

# --- mirror: cascode, its bias diode and the helper, then the four Cx plates
set y_mos -25
set x_mos [expr {$x_vcc_plates + 20}]
put Mcas $cell_mcas $x_mos $y_mos
put Mhlp $cell_mhlp [expr {$x_mos + 21}] $y_mos
put Mcb $cell_mcb [expr {$x_mos + 36}] $y_mos
# source and drain straps on Metal2: even strips above the middle, odd strips below
proc straps {name fingers y_even y_odd} {
    set first [x [at $name D0]]
    set step [expr {[x [at $name S1]] - $first}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$first + $k * $step}]
        if {$k % 2 == 0} { contact $xs $y_even } else { contact $xs $y_odd }
    }
    set last_even [expr {$first + ($fingers - $fingers % 2) * $step}]
    set last_odd [expr {$first + ($fingers - 1 + $fingers % 2) * $step}]
    wire 2 $first $y_even $last_even $y_even 0.3
    wire 2 [expr {$first + $step}] $y_odd $last_odd $y_odd 0.3
}
set nf_cas [dict get $mos_cascode nf]
set nf_hlp [dict get $mos_helper nf]
set y_drain [expr {$y_mos + 1}]
set y_source [expr {$y_mos - 1}]
straps Mcas $nf_cas $y_drain $y_source
straps Mhlp $nf_hlp $y_drain $y_source

# guard rings: their metal1 is too narrow for a via, so each is led out below
foreach name {Mcas Mhlp Mcb} {
    set p [at $name B]
    set y_out [expr {[y $p] - 1.2}]
    rect metal1 [expr {[x $p] - 0.4}] [expr {[y $p] + 0.05}] [expr {[x $p] + 0.4}] [expr {$y_out - 0.4}]
    stack [x $p] $y_out 1 3
    if {$name ne "Mhlp"} { wire 3 [x $p] $y_out [x $p] $y_ground 0.5 }
}

# The helper's guard ring taps an isolated p-well, so its body can sit on VB: nBuLay
# under the device and an n-well ring on VDD33 around it, 2.4 um clear of the guard.
set hlp_left [expr {[lindex $origin(Mhlp) 0] + [lindex $bbox($cell_mhlp) 0]}]
set hlp_right [expr {[lindex $origin(Mhlp) 0] + [lindex $bbox($cell_mhlp) 2]}]
set hlp_bottom [expr {$y_mos + [lindex $bbox($cell_mhlp) 1]}]
set hlp_top [expr {$y_mos + [lindex $bbox($cell_mhlp) 3]}]
set ring_gap 2.4
set ring_width 2.2
set xo1 [expr {$hlp_left - $ring_gap - $ring_width}]
set yo1 [expr {$hlp_bottom - $ring_gap - $ring_width}]
set xo2 [expr {$hlp_right + $ring_gap + $ring_width}]
set yo2 [expr {$hlp_top + $ring_gap + $ring_width}]
# a rectangular frame of one layer, whose strips are width wide and centred on the box
proc frame {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}
set m [expr {$ring_width / 2.0}]
set xt1 [expr {$xo1 + $m}]
set yt1 [expr {$yo1 + $m}]
set xt2 [expr {$xo2 - $m}]
set yt2 [expr {$yo2 - $m}]
frame nwell $xt1 $yt1 $xt2 $yt2 $ring_width
rect dnwell [expr {$xo1 + 0.3}] [expr {$yo1 + 0.3}] [expr {$xo2 - 0.3}] [expr {$yo2 - 0.3}]
# n tap along the middle of the ring, contacted all round
foreach {type width} {hvnsubdiff 0.8 metal1 0.8 hvnsubdiffcont 0.34} {
    frame $type $xt1 $yt1 $xt2 $yt2 $width
}

# cascode: drain x, gate isrc, source cref from Qref's collector on metal4
set p [at Mcas G]
set xg [x $p]
wire 2 $xg [y $p] $xg [expr {$y_mos + 8}] 0.5
port_label isrc 2 [expr {$xg - 0.25}] [expr {$y_mos + 7}] [expr {$xg + 0.25}] [expr {$y_mos + 8}]
set x_source [expr {$x_mos - 6.5}]
wire 2 $x_source $y_source [x [at Mcas S1]] $y_source 0.3
stack $x_source $y_source 2 4
set xq [lindex $origin(Qref) 0]
# Metal3 up from Qref, because the replica's collector crosses on Metal4
stack $xq $y_collector 2 3
wire 3 $xq $y_collector $xq 18 0.6
stack $xq 18 3 4
wire 4 $xq 18 $x_source 18 0.6
wire 4 $x_source 18 $x_source $y_source 0.6

# bias diode: drain and gate on isrc, source to Rcb on TopMetal2
set d [at Mcb D]
set g [at Mcb G]
set s [at Mcb S]
# the source leaves sideways, clear of the bottom gate bar and the guard's lead-out
set x_out [expr {[x $s] + ([x $s] > [x $g] ? 3 : -3)}]
contact [x $d] [expr {$y_mos + 0.4}]
contact [x $s] [expr {$y_mos - 0.4}]
wire 2 [x $d] [expr {$y_mos + 0.4}] [x $d] [expr {$y_mos + 8}] 0.3
wire 2 [x $g] [y $g] [x $d] [y $g] 0.29
wire 2 $xg [expr {$y_mos + 8}] [x $d] [expr {$y_mos + 8}] 0.5
wire 2 [x $s] [expr {$y_mos - 0.4}] $x_out [expr {$y_mos - 0.4}] 0.3
wire 2 $x_out [expr {$y_mos - 0.4}] $x_out [expr {$y_mos - 6}] 0.3
set s [list $x_out [y $s]]
stack [x $s] [expr {$y_mos - 6}] 2 7
wire 7 [x $s] [expr {$y_mos - 6}] [x $s] -31 2.5
set p [at Rcb R1]
stack [x $p] [y $p] 2 7
# as wide as the via stack's pad, which otherwise leaves a notch under the -31 run
wire 7 [x $p] [y $p] [x $p] -31 2.7
wire 7 [x $p] -31 [x $s] -31 2.5

# helper: drain vdd33, gate x, source vb down to the vb bus on TopMetal1
set first [x [at Mhlp D0]]
set step [expr {[x [at Mhlp S1]] - $first}]
port_label vdd33 2 $first [expr {$y_drain - 0.15}] [expr {$first + $nf_hlp * $step}] [expr {$y_drain + 0.15}]
set x_vb_drop [expr {$first + $nf_hlp * $step + 1.5}]
wire 2 [expr {$first + $step}] $y_source $x_vb_drop $y_source 0.3
stack $x_vb_drop $y_source 2 6
wire 6 $x_vb_drop $y_source $x_vb_drop $y_vb_bus 2.0
stack $x_vb_drop $y_vb_bus 6 7

# the isolated well's guard to the source, and its n-well ring to the drain strap
set p [at Mhlp B]
set y_out [expr {[y $p] - 1.2}]
wire 3 [x $p] $y_out $x_vb_drop $y_out 0.5
wire 3 $x_vb_drop $y_out $x_vb_drop $y_source 0.5
wire 2 $xt1 $y_drain $first $y_drain 0.3
rect via1 [expr {$xt1 - 0.1}] [expr {$y_drain - 0.1}] [expr {$xt1 + 0.1}] [expr {$y_drain + 0.1}]
set g [at Mhlp G]
set x_node [expr {$x_mos + 9}]
wire 2 [x [at Mcas D0]] $y_drain $x_node $y_drain 0.3
wire 2 $x_node $y_drain $x_node [expr {$y_mos + 6}] 0.5
wire 2 $x_node [expr {$y_mos + 6}] [x $g] [expr {$y_mos + 6}] 0.5
wire 2 [x $g] [expr {$y_mos + 6}] [x $g] [y $g] 0.5
stack $x_node [expr {$y_mos + 6}] 2 7

# Cx: four plates in a column beside the stage rows, one to a row; tops joined on
# TopMetal2, bottoms on a Metal5 strip down to the ground bus
set x_cx [expr {$x_rows_end + 4 + [half $cell_cx]}]
foreach k {1 2 3 4} {
    set yc [expr {$y_row + $row_pitch * ($k - 1)}]
    put Cx$k $cell_cx $x_cx $yc
    set p [at Cx$k C1]
    square via6 [x $p] [y $p] 2.4
}
set y_cx_top [expr {$y_row + 3 * $row_pitch}]
wire 7 $x_cx -1 $x_cx $y_cx_top 2.5
wire 7 $x_node [expr {$y_mos + 6}] $x_node -1 2.5
wire 7 $x_node -1 $x_cx -1 2.5
port_label x 7 [expr {$x_cx - 1.25}] [expr {$y_cx_top - 1.25}] [expr {$x_cx + 1.25}] [expr {$y_cx_top + 1.25}]
set x_cx_edge [expr {$x_cx + [half $cell_cx]}]
rect metal5 [expr {$x_cx_edge - 1}] [expr {$y_ground - 1.5}] [expr {$x_cx_edge + 2}] $y_cx_top
stack [expr {$x_cx_edge + 0.5}] $y_ground 3 5

# --- DC blocks and the pad shunts, in a column beside Cx
set dc_half 0
foreach side $dc_block { set dc_half [expr {max($dc_half, $side / 2.0 + 0.6)}] }
set x_dc [expr {$x_cx_edge + 6 + $dc_half}]
set x_pad [expr {$x_dc + $dc_half + 6}]
set top_names {rfin p1 p2 p3 p4}
set bottom_names {q0 q1 q2 q3 rfout}
set y [expr {$y_row - 20}]
for {set k 0} {$k < 5} {incr k} {
    set cell [cmim [lindex $dc_block $k]]
    set y [expr {$y + [half $cell]}]
    set yk $y
    lappend y_dc $yk
    set y [expr {$y + [half $cell] + 12}]
    put XC$k $cell $x_dc $yk
    square via6 $x_dc $yk 2.4
    port_label [lindex $top_names $k] 7 [expr {$x_dc - 1.25}] [expr {$yk - 1.25}] [expr {$x_dc + 1.25}] [expr {$yk + 1.25}]
    set tab [at XC$k C2]
    port_label [lindex $bottom_names $k] 5 [x $tab] [expr {[y $tab] - 1}] [expr {[x $tab] + 3}] [expr {[y $tab] + 1}]
}
put Rin $cell_pad $x_pad [lindex $y_dc 0]
put Rout $cell_pad $x_pad [lindex $y_dc 4]
set p [at Rin R1]
stack [x $p] [y $p] 2 7
wire 7 [x $p] [y $p] $x_dc [y $p] 2.5
wire 7 $x_dc [y $p] $x_dc [lindex $y_dc 0] 2.5
set p [at Rin R2]
stack [x $p] [y $p] 2 3
wire 3 [x $p] [y $p] [x $p] $y_ground 0.6
set p [at Rout R1]
stack [x $p] [y $p] 2 5
set tab [at XC4 C2]
wire 5 [x $p] [y $p] [x $p] [y $tab] 1
wire 5 [x $tab] [y $tab] [x $p] [y $tab] 1
set p [at Rout R2]
stack [x $p] [y $p] 2 3
wire 3 [x $p] [y $p] [expr {[x $p] + 5}] [y $p] 0.6
wire 3 [expr {[x $p] + 5}] [y $p] [expr {[x $p] + 5}] $y_ground 0.6
rect metal3 [expr {$x_row - 10}] [expr {$y_ground - 1.5}] [expr {$x_pad + 10}] [expr {$y_ground + 1.5}]
rect metal3 30 [expr {$y_ground_rail - 1}] [expr {$x_pad + 10}] [expr {$y_ground_rail + 1}]
rect metal3 [expr {$x_pad + 8}] $y_ground_rail [expr {$x_pad + 10}] $y_ground

# VB and VCC buses on TopMetal2, as far as their last drop
wire 7 $x_vb_trunk $y_vb_bus [expr {$x_vb_drop + 1.5}] $y_vb_bus 3
wire 7 $x_vcc_trunk $y_vcc_bus [expr {$x_vcc_plates + 1.5}] $y_vcc_bus 3

# supply and ground labels
port_label vb 7 [expr {$x_vb_trunk + 10}] [expr {$y_vb_bus - 1.5}] [expr {$x_vb_trunk + 13}] [expr {$y_vb_bus + 1.5}]
port_label vcc 7 [expr {$x_vcc_trunk + 10}] [expr {$y_vcc_bus - 1.5}] [expr {$x_vcc_trunk + 13}] [expr {$y_vcc_bus + 1.5}]
port_label gnd 3 [expr {$x_row - 10}] [expr {$y_ground - 1.5}] [expr {$x_row - 8.5}] [expr {$y_ground + 1.5}]

save lna_core
gds write lna_core.gds
