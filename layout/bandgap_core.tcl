# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bandgap_core.tcl
# writes build/gds/bandgap_core.magic.gds, which layout/extblock.py completes

drc off
set out build/gds/bandgap_core.magic.gds

proc paint_box {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_box {text layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

# the kit's own npn13G2 cell; readonly keeps its layers in the GDS that is written
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap_core -silent

# device cells
box values 0 0 0 0
magic::gencell sg13g2::rppd unit_r w 2 l 13 nx 1 guard 0 bar 0 m 1
set rppd_cell [instance list celldef unit_r]
magic::gencell sg13g2::sg13_hv_pmos unit_mirror w 10 l 14 nf 1 guard 1 m 1
set mirror_cell [instance list celldef unit_mirror]
magic::gencell sg13g2::sg13_hv_pmos unit_cascode w 10 l 2 nf 1 guard 1 m 1
set cascode_cell [instance list celldef unit_cascode]
foreach inst {unit_r unit_mirror unit_cascode} {
    select cell $inst
    delete
}
select clear

# floorplan
set npn_pitch_x 6.3
set npn_pitch_y 6.71
set res_pitch 2.9
set res_x0 -11.2
set res_y0 145.2
set row_pitch 24.45
set mos_pitch 17.0
set mos_x0 17.35
set cascode_y 342.0
set mirror_y 359.0

set vss_left {-16.0 -14.6}
set vss_right {133.3 134.7}
set ring {-32.0 -14.0 138.0 372.0}
set spine [dict create nq2 -27.5 vref -25.0 nb -22.5 na -20.0]

proc npn_x {i} { return [expr {$i * $::npn_pitch_x}] }
proc npn_y {j} { return [expr {$j * $::npn_pitch_y}] }
proc spine_x {net} { return [dict get $::spine $net] }

# drops a track on layer from x1 to the spine line of net, with a via stack up to Metal5
proc to_spine {net layer x y1 y2} {
    set sx [spine_x $net]
    paint_box $layer $x $y1 $sx $y2
    if {$layer eq "metal3"} {
        paint_box via3 $sx $y1 [expr {$sx + 1.0}] $y2
    }
    paint_box via4 $sx $y1 [expr {$sx + 1.0}] $y2
}

# npn array: 3x3 clusters of 6x6 units, Q1 in the centre, one ring of dummies

proc npn_role {i j} {
    if {$i == 0 || $j == 0 || $i == 19 || $j == 19} { return dummy }
    set ci [expr {($i - 1) / 6}]
    set cj [expr {($j - 1) / 6}]
    if {$ci == 1 && $cj == 1} { return q1 }
    return q2
}

for {set j 0} {$j < 20} {incr j} {
    for {set i 0} {$i < 20} {incr i} {
        set x [npn_x $i]
        set y [npn_y $j]
        getcell npn13G2 child 0 0 parent $x $y
        if {[npn_role $i $j] eq "dummy"} {
            # base, collector and emitter shorted on Metal1
            paint_box metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
        } else {
            # base to collector, collector up to its cluster's Metal2 comb
            # the strip and the emitter are both wide lines, so they stay 0.22 um apart (M1.e)
            paint_box metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.57}] [expr {$y + 1.25}]
            paint_box via1 [expr {$x + 0.3}] [expr {$y + 1.03}] [expr {$x + 0.7}] [expr {$y + 1.23}]
            paint_box metal2 [expr {$x + 0.3}] [expr {$y + 1.03}] [expr {$x + 0.7}] [expr {$y + 3.6}]
        }
        paint_box via2 [expr {$x - 0.7}] [expr {$y - 0.6}] [expr {$x + 0.7}] [expr {$y + 0.6}]
    }
}

# emitter rows on Metal3, ending on the Metal2 vss bars
for {set j 0} {$j < 20} {incr j} {
    set y [npn_y $j]
    paint_box metal3 [lindex $vss_left 0] [expr {$y - 0.65}] [lindex $vss_right 1] [expr {$y + 0.65}]
    paint_box via2 [lindex $vss_left 0] [expr {$y - 0.6}] [lindex $vss_left 1] [expr {$y + 0.6}]
    paint_box via2 [lindex $vss_right 0] [expr {$y - 0.6}] [lindex $vss_right 1] [expr {$y + 0.6}]
}

# the cells' substrate rings abut into one grid, contacted here as the ties of the array
set left [expr {[npn_x 0] - 3.15}]
set right [expr {[npn_x 19] + 3.15}]
set bottom [expr {[npn_y 0] - 3.13}]
set top [expr {[npn_y 19] + 3.58}]
paint_box psc [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$left + 0.4}] [expr {$top - 0.1}]
paint_box psc [expr {$right - 0.4}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
paint_box psc [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$bottom + 0.4}]
paint_box psc [expr {$left + 0.1}] [expr {$top - 0.4}] [expr {$right - 0.1}] [expr {$top - 0.1}]
for {set i 0} {$i < 19} {incr i} {
    set x [npn_x $i]
    paint_box psc [expr {$x + 2.9}] [expr {$bottom + 0.1}] [expr {$x + 3.4}] [expr {$top - 0.1}]
}
for {set j 0} {$j < 19} {incr j} {
    set y [npn_y $j]
    paint_box psc [expr {$left + 0.1}] [expr {$y + 3.33}] [expr {$right - 0.1}] [expr {$y + 3.83}]
}
foreach y [list [expr {$bottom + 0.1}] [expr {$top - 0.4}]] {
    paint_box metal1 [lindex $vss_left 0] $y [lindex $vss_right 1] [expr {$y + 0.3}]
    paint_box via1 [lindex $vss_left 0] $y [lindex $vss_left 1] [expr {$y + 0.3}]
    paint_box via1 [lindex $vss_right 0] $y [lindex $vss_right 1] [expr {$y + 0.3}]
}

# collector combs: a Metal2 bus above each unit row and a spine in gap g of the cluster
for {set cj 0} {$cj < 3} {incr cj} {
    for {set ci 0} {$ci < 3} {incr ci} {
        set i0 [expr {1 + 6 * $ci}]
        set j0 [expr {1 + 6 * $cj}]
        set gap 2
        if {$ci == 1 && $cj != 1} { set gap 3 }
        set spine_left [expr {[npn_x [expr {$i0 + $gap}]] + 2.95}]
        for {set row 0} {$row < 6} {incr row} {
            set y [npn_y [expr {$j0 + $row}]]
            paint_box metal2 [expr {[npn_x $i0] + 0.3}] [expr {$y + 3.2}] [expr {[npn_x [expr {$i0 + 5}]] + 0.7}] [expr {$y + 3.6}]
        }
        paint_box metal2 $spine_left [expr {[npn_y $j0] + 3.2}] [expr {$spine_left + 0.4}] [expr {[npn_y [expr {$j0 + 5}]] + 3.6}]
        set tap_y [expr {[npn_y [expr {$j0 + 2}]] + 3.2}]
        paint_box via2 $spine_left $tap_y [expr {$spine_left + 0.4}] [expr {$tap_y + 0.4}]
        paint_box metal3 [expr {$spine_left - 0.1}] [expr {$tap_y - 0.1}] [expr {$spine_left + 0.5}] [expr {$tap_y + 0.5}]
        paint_box via3 $spine_left $tap_y [expr {$spine_left + 0.4}] [expr {$tap_y + 0.4}]
        dict set taps $ci,$cj [list [expr {$spine_left + 0.2}] $tap_y]
    }
}

# cluster columns down to the Metal3 rails under the array
set nq2_rail {-8.0 -7.0}
set na_rail {-10.5 -9.5}
set nq2_right 0
foreach ci {0 1 2} {
    lassign [dict get $taps $ci,2] x tap_y
    paint_box metal4 [expr {$x - 0.3}] [lindex $nq2_rail 0] [expr {$x + 0.3}] [expr {$tap_y + 0.5}]
    paint_box via3 [expr {$x - 0.3}] [lindex $nq2_rail 0] [expr {$x + 0.3}] [lindex $nq2_rail 1]
    set nq2_right [expr {$x + 0.3}]
}
lassign [dict get $taps 1,1] x tap_y
paint_box metal4 [expr {$x - 0.3}] [lindex $na_rail 0] [expr {$x + 0.3}] [expr {$tap_y + 0.5}]
paint_box via3 [expr {$x - 0.3}] [lindex $na_rail 0] [expr {$x + 0.3}] [lindex $na_rail 1]
to_spine nq2 metal3 $nq2_right {*}$nq2_rail
to_spine na metal3 [expr {$x + 0.3}] {*}$na_rail

# resistor rows: R5, R6A, R6B and R4 interleaved, every chain with an odd count a row

set resistors {R5 R6A R6B R4}
set counts [dict create \
    R5  {1 3 1 3 3 1 3 1} \
    R6A {17 15 17 17 17 17 15 17} \
    R6B {17 15 17 17 17 17 15 17} \
    R4  {9 11 9 9 9 9 11 9}]
set entry_net [dict create R5 nb R6A na R6B nb R4 vref]
set exit_net [dict create R5 nq2 R6A vss R6B vss R4 vss]

proc res_x {k} { return [expr {$::res_x0 + $k * $::res_pitch}] }
proc res_y {r} { return [expr {$::res_y0 + $r * $::row_pitch}] }

# even spread: each unit sorted by the middle of its share of the row
proc interleave {row} {
    set marks {}
    set order 0
    foreach name $::resistors {
        set n [lindex [dict get $::counts $name] $row]
        for {set m 0} {$m < $n} {incr m} {
            lappend marks [list [expr {($m + 0.5) / $n}] $order $name]
        }
        incr order
    }
    set sequence {}
    foreach mark [lsort -real -index 0 [lsort -integer -index 1 $marks]] {
        lappend sequence [lindex $mark 2]
    }
    return $sequence
}

# tracks of channel c lie between row c-1 (its top links, group low) and row c (its bottom
# links, group high); group mid carries the links between rows and the ends of each chain
proc track_y {channel group name} {
    set base [expr {[res_y [expr {$channel - 1}]] + 6.925}]
    set offset [dict get {low 0.7 mid 3.9 high 7.1} $group]
    set y [expr {$base + $offset + 0.8 * [lsearch $::resistors $name]}]
    return [list $y [expr {$y + 0.4}]]
}

# a stub from a head up (top) or down (bottom) to a track, with its via
proc stub {row k side channel group name} {
    set x [res_x $k]
    set y [res_y $row]
    lassign [track_y $channel $group $name] y1 y2
    if {$side eq "top"} {
        set x1 [expr {$x - 0.6}]
        paint_box metal2 $x1 [expr {$y + 6.6}] [expr {$x1 + 0.4}] $y2
    } else {
        set x1 [expr {$x + 0.2}]
        paint_box metal2 $x1 [expr {$y - 6.6}] [expr {$x1 + 0.4}] $y1
    }
    paint_box via2 $x1 $y1 [expr {$x1 + 0.4}] $y2
    return [list $x1 [expr {$x1 + 0.4}]]
}

proc link {channel group name a b} {
    lassign [track_y $channel $group $name] y1 y2
    paint_box metal3 [expr {min([lindex $a 0], [lindex $b 0])}] $y1 [expr {max([lindex $a 1], [lindex $b 1])}] $y2
}

set last_exit [dict create]
for {set row 0} {$row < 8} {incr row} {
    set sequence [interleave $row]
    set start [expr {[llength $sequence] == 46 ? 2 : 3}]
    for {set k 0} {$k < 50} {incr k} {
        getcell $rppd_cell child 0 0 parent [res_x $k] [res_y $row]
    }

    # dummies: both heads bridged to the vss bars
    set y [res_y $row]
    set inner_left [res_x [expr {$start - 1}]]
    set inner_right [res_x [expr {$start + [llength $sequence]}]]
    foreach {y1 y2} [list [expr {$y + 6.555}] [expr {$y + 6.925}] [expr {$y - 6.925}] [expr {$y - 6.555}]] {
        paint_box metal2 [lindex $vss_left 0] $y1 [expr {$inner_left + 0.93}] $y2
        paint_box metal2 [expr {$inner_right - 0.93}] $y1 [lindex $vss_right 1] $y2
    }

    foreach name $resistors {
        set chain [lsearch -all -exact $sequence $name]
        set chain [lmap index $chain { expr {$index + $start} }]
        if {$row % 2} { set chain [lreverse $chain] }
        set n [llength $chain]

        # entry at the bottom of the first unit
        set first [lindex $chain 0]
        if {$row == 0} {
            set a [stub 0 $first bottom 0 mid $name]
            lassign [track_y 0 mid $name] y1 y2
            to_spine [dict get $entry_net $name] metal3 [lindex $a 1] $y1 $y2
        } else {
            set a [stub $row $first bottom $row mid $name]
            link $row mid $name $a [dict get $last_exit $name]
        }

        # series links, alternately over the top and under the bottom
        for {set m 0} {$m < $n - 1} {incr m} {
            set k1 [lindex $chain $m]
            set k2 [lindex $chain [expr {$m + 1}]]
            if {$m % 2 == 0} {
                set a [stub $row $k1 top [expr {$row + 1}] low $name]
                set b [stub $row $k2 top [expr {$row + 1}] low $name]
                link [expr {$row + 1}] low $name $a $b
            } else {
                set a [stub $row $k1 bottom $row high $name]
                set b [stub $row $k2 bottom $row high $name]
                link $row high $name $a $b
            }
        }

        # exit at the top of the last unit
        dict set last_exit $name [stub $row [lindex $chain end] top [expr {$row + 1}] mid $name]
    }
}

foreach name $resistors {
    lassign [dict get $last_exit $name] x1 x2
    lassign [track_y 8 mid $name] y1 y2
    set net [dict get $exit_net $name]
    if {$net eq "vss"} {
        paint_box metal3 [lindex $vss_left 0] $y1 $x2 $y2
        paint_box via2 [lindex $vss_left 0] $y1 [lindex $vss_left 1] $y2
    } else {
        to_spine $net metal3 $x2 $y1 $y2
    }
}

# mirror over cascodes, both rows ABCCBA: A feeds na, B nb, C vref

set devices {A B C C B A}
set drain_track [dict create A {8.6 9.2} B {7.4 8.0} C {6.2 6.8}]
set out_track [dict create A {-7.0 -6.4} B {-8.2 -7.6} C {-9.4 -8.8}]
set out_net [dict create A na B nb C vref]
set span [dict create]
set mirror_left [expr {$mos_x0 - 8.47}]
set mirror_right [expr {$mos_x0 + 5 * $mos_pitch + 8.47}]

for {set k 0} {$k < 6} {incr k} {
    set name [lindex $devices $k]
    set x [expr {$mos_x0 + $k * $mos_pitch}]
    set side [expr {$k < 3 ? 1 : -1}]
    set flip [expr {$k < 3 ? "" : "h"}]

    # mirror finger: source and well at vin, gate on the Metal3 bus
    getcell $mirror_cell {*}$flip child 0 0 parent $x $mirror_y
    set source [expr {$x + $side * 7.19}]
    set drain [expr {$x - $side * 7.19}]
    paint_box metal1 [expr {$x + $side * 7.04}] [expr {$mirror_y - 1.0}] [expr {$x + $side * 7.78}] [expr {$mirror_y + 1.0}]
    paint_box via1 [expr {$x + $side * 7.5}] [expr {$mirror_y - 0.8}] [expr {$x + $side * 7.72}] [expr {$mirror_y + 0.8}]
    paint_box metal2 [expr {$x + $side * 7.09}] [expr {$mirror_y - 0.8}] [expr {$x + $side * 8.9}] [expr {$mirror_y + 0.8}]
    paint_box metal2 [expr {$x + $side * 8.1}] [expr {$mirror_y - 0.8}] [expr {$x + $side * 8.9}] [expr {$mirror_y + 7.6}]
    paint_box via2 [expr {$x - 6.5}] [expr {$mirror_y + 5.1}] [expr {$x + 6.5}] [expr {$mirror_y + 5.34}]
    paint_box via2 [expr {$drain - 0.1}] [expr {$mirror_y - 4.5}] [expr {$drain + 0.1}] [expr {$mirror_y - 3.5}]
    lassign [dict get $drain_track $name] t1 t2
    paint_box metal3 [expr {$drain - 0.15}] [expr {$cascode_y + $t1}] [expr {$drain + 0.15}] [expr {$mirror_y - 3.5}]
    paint_box via3 [expr {$drain - 0.15}] [expr {$cascode_y + $t1}] [expr {$drain + 0.15}] [expr {$cascode_y + $t2}]
    dict lappend span $name [expr {$drain - 0.15}] [expr {$drain + 0.15}]

    # cascode finger: well tied to its source, gate on the Metal4 vcasp bus
    getcell $cascode_cell {*}$flip child 0 0 parent $x $cascode_y
    set source [expr {$x + $side * 1.19}]
    set drain [expr {$x - $side * 1.19}]
    paint_box metal1 [expr {$x + $side * 1.04}] [expr {$cascode_y - 1.0}] [expr {$x + $side * 1.78}] [expr {$cascode_y + 1.0}]
    paint_box via2 [expr {$source - 0.1}] [expr {$cascode_y + 3.5}] [expr {$source + 0.1}] [expr {$cascode_y + 4.5}]
    paint_box metal3 [expr {$source - 0.15}] [expr {$cascode_y + 3.5}] [expr {$source + 0.15}] [expr {$cascode_y + $t2}]
    paint_box via3 [expr {$source - 0.15}] [expr {$cascode_y + $t1}] [expr {$source + 0.15}] [expr {$cascode_y + $t2}]
    dict lappend span $name [expr {$source - 0.15}] [expr {$source + 0.15}]
    paint_box via2 [expr {$x - 0.7}] [expr {$cascode_y + 5.1}] [expr {$x + 0.7}] [expr {$cascode_y + 5.34}]
    paint_box metal3 [expr {$x - 0.7}] [expr {$cascode_y + 5.0}] [expr {$x + 0.7}] [expr {$cascode_y + 5.6}]
    paint_box via3 [expr {$x - 0.7}] [expr {$cascode_y + 5.1}] [expr {$x + 0.7}] [expr {$cascode_y + 5.34}]
    paint_box via2 [expr {$drain - 0.1}] [expr {$cascode_y - 4.5}] [expr {$drain + 0.1}] [expr {$cascode_y - 3.5}]
    lassign [dict get $out_track $name] t1 t2
    paint_box metal3 [expr {$drain - 0.15}] [expr {$cascode_y + $t1}] [expr {$drain + 0.15}] [expr {$cascode_y - 3.5}]
    paint_box via3 [expr {$drain - 0.15}] [expr {$cascode_y + $t1}] [expr {$drain + 0.15}] [expr {$cascode_y + $t2}]
    dict lappend span out$name [expr {$drain + 0.15}]
}

# one well for the mirror
paint_box nwell $mirror_left [expr {$mirror_y - 6.36}] $mirror_right [expr {$mirror_y + 6.36}]

# buses and tracks
paint_box metal2 [expr {$mirror_left - 0.6}] [expr {$mirror_y + 6.8}] [expr {$mirror_right + 0.6}] [expr {$mirror_y + 7.6}]
paint_box metal3 [expr {$mos_x0 - 7.0}] [expr {$mirror_y + 5.0}] [expr {$mos_x0 + 5 * $mos_pitch + 7.0}] [expr {$mirror_y + 5.6}]
paint_box metal4 [expr {$mos_x0 - 1.0}] [expr {$cascode_y + 5.0}] [expr {$mos_x0 + 5 * $mos_pitch + 1.0}] [expr {$cascode_y + 5.6}]
foreach name {A B C} {
    set xs [dict get $span $name]
    lassign [dict get $drain_track $name] t1 t2
    paint_box metal4 [tcl::mathfunc::min {*}$xs] [expr {$cascode_y + $t1}] [tcl::mathfunc::max {*}$xs] [expr {$cascode_y + $t2}]
    lassign [dict get $out_track $name] t1 t2
    to_spine [dict get $out_net $name] metal4 [tcl::mathfunc::max {*}[dict get $span out$name]] \
        [expr {$cascode_y + $t1}] [expr {$cascode_y + $t2}]
}

# vss: bars, substrate ring, spine

lassign $ring ring_left ring_bottom ring_right ring_top
foreach bar [list $vss_left $vss_right] {
    paint_box metal2 [lindex $bar 0] $ring_bottom [lindex $bar 1] $ring_top
    paint_box via1 [lindex $bar 0] $ring_bottom [lindex $bar 1] [expr {$ring_bottom + 1.0}]
    paint_box via1 [lindex $bar 0] [expr {$ring_top - 1.0}] [lindex $bar 1] $ring_top
}
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.0}] \
        $ring_left [expr {$ring_top - 1.0}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 1.0}] $ring_top \
        [expr {$ring_right - 1.0}] $ring_bottom $ring_right $ring_top] {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    paint_box metal1 $x1 $y1 $x2 $y2
}

set spine_bottom [lindex $na_rail 0]
set spine_top [expr {$cascode_y - 6.4}]
dict for {net x} $spine {
    paint_box metal5 $x $spine_bottom [expr {$x + 1.0}] $spine_top
}

# ports
foreach net {na nb vref} {
    set x [spine_x $net]
    label_box $net metal5 $x [expr {$spine_top - 2.0}] [expr {$x + 1.0}] $spine_top
}
label_box vss metal1 $ring_left [expr {$ring_top - 1.0}] [expr {$ring_left + 1.0}] $ring_top
label_box vin metal2 $mirror_left [expr {$mirror_y + 6.8}] [expr {$mirror_left + 0.8}] [expr {$mirror_y + 7.6}]
label_box gate metal3 [expr {$mos_x0 - 7.0}] [expr {$mirror_y + 5.0}] [expr {$mos_x0 - 6.2}] [expr {$mirror_y + 5.6}]
label_box vcasp metal4 [expr {$mos_x0 - 1.0}] [expr {$cascode_y + 5.0}] [expr {$mos_x0 - 0.2}] [expr {$cascode_y + 5.6}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
