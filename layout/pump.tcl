# ------------------------------------------------------------------------------
# pump.tcl               pump leaf cell drawn in Magic
# ------------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/pump.tcl        (from build/layout, see the Makefile's layout target)

# ---- device sizes: type, W (total), L, fingers --------------------------------
set pfet    sky130_fd_pr__pfet_01v8
set pfetlvt sky130_fd_pr__pfet_01v8_lvt
set nfet    sky130_fd_pr__nfet_01v8

set size(MPS)   [list $pfetlvt  80    2     8]
set size(MPC)   [list $pfetlvt  40    0.5   4]
set size(MPP)   [list $pfetlvt  20    0.35  2]
set size(MPQ)   [list $pfetlvt  20    0.35  2]
set size(MNS)   [list $nfet     16    2     2]
set size(MNC)   [list $nfet     16    0.5   2]
set size(MNP)   [list $nfet     8     0.15  1]
set size(MNQ)   [list $nfet     8     0.15  1]
set size(MPI)   [list $pfet     0.84  0.15  1]
set size(MNI)   [list $nfet     0.42  0.15  1]

set size(MPRS)  [list $pfetlvt  80    2     8]
set size(MPRC)  [list $pfetlvt  40    0.5   4]
set size(MPRT)  [list $pfetlvt  20    0.35  2]
set size(MPRW)  [list $pfet     6     0.15  1]
set size(MNRW)  [list $nfet     2     0.15  1]
set size(MNRT)  [list $nfet     8     0.15  1]
set size(MNRC)  [list $nfet     16    0.5   2]
set size(MNRS)  [list $nfet     16    2     2]

# the switches are m=16 in the schematic, drawn here as 16 fingers
set size(MUP)   [list $pfet     96    0.15  16]
set size(MUPD)  [list $pfet     96    0.15  16]
set size(MDP)   [list $nfet     32    0.15  16]
set size(MDPD)  [list $nfet     32    0.15  16]
set size(MUQ)   [list $pfet     96    0.15  16]
set size(MUQD)  [list $pfet     96    0.15  16]
set size(MDQ)   [list $nfet     32    0.15  16]
set size(MDQD)  [list $nfet     32    0.15  16]

# ---- floorplan (um) -----------------------------------------------------------
set columns     19
set column_w    21.0
set edge        2.0
set width       [expr {2 * $edge + $columns * $column_w}]
set centre      [expr {($columns - 1) / 2}]
set axis        [expr {$edge + ($centre + 0.5) * $column_w}]

# row centres, bottom to top
set y(railn)     1.5
set y(MNI)       4.6
set y(Dlow)     11.0
set y(ptaplow)  16.4
set y(D)        21.8
set y(ptaphigh) 27.2
set y(Dhigh)    32.6
set y(C)        42.6
set y(SN)       50.1
set y(pring)    53.1
set y(cp)       54.5
set y(vrep)     56.2
set y(nring)    57.6
set y(SP)       62.6
set y(B)        73.6
set y(ntap)     80.2
set y(Alow)     87.2
set y(ntaplow)  93.6
set y(A)        100.0
set y(ntaphigh) 106.4
set y(Ahigh)    112.8
set y(MPI)      120.1
set y(railp)    123.3
set rail_w      3.0
set ring_w      1.0
set height      [expr {$y(railp) + $rail_w / 2}]

# device x inside a column
set x(MPS)  10.5
set x(MPP)  3.5
set x(MPC)  7.5
set x(MPQ)  11.5
set x(MPI)  3.0
set x(MNQ)  4.0
set x(MNP)  12.0
set x(MNS)  5.0
set x(MNC)  11.0
set x(MNI)  3.0

# vertical metal3 wires inside a column
set x(sel)  1.0
set x(us)   15.0
set x(selb) 17.0

# metal2 tracks, offsets from their row centre
set track(A,vdd1)    3.5
set track(A,us)      0.0
set track(A,vdd2)   -3.5
set track(B,us)      4.0
set track(B,uc)      2.6
set track(B,repmid)  0.7
set track(B,repup)  -0.7
set track(B,upp)    -2.6
set track(B,upq)    -4.0
set track(C,dnq)     3.3
set track(C,dnp)     2.1
set track(C,repmid)  0.5
set track(C,repdn)  -0.5
set track(C,dc)     -2.5
set track(D,ds)      2.5
set track(D,dc)      1.0
set track(D,vss)    -2.5
set track(SP,drain)  0.7
set track(SP,source) -0.7
set track(SN,drain)  0.5
set track(SN,source) -0.5

# switch row, offsets from the axis (pump Q mirrors pump P)
set x(inner)   6.0
set x(outer)   16.0
set x(cp)      4.0
set x(vrep)    17.5
set x(jumper)  13.0

# replica vss and vdd pairs between the switches, offsets from the axis
set x(repvss)  0.75
set x(repvdd)  1.5

# gate contacts (top, bottom) of the source rows and their dummies
set contacts(MPS)  {1 0}
set contacts(MNS)  {0 1}
set contacts(MNC)  {1 0}

set tracks {A,vdd1 A,us A,vdd2 B,us B,uc B,repmid B,repup B,upp B,upq
            C,dnq C,dnp C,repmid C,repdn C,dc D,ds D,dc D,vss}

set track_w   0.4
set m3_w      0.4
set out_w     1.0

# thermometer cell of each array column: cell i sits opposite cell 15-i and
# the low codes alternate about the replica
proc column_of {cell} {
    global centre
    set low [expr {$cell < 8 ? $cell : 15 - $cell}]
    set side [expr {$low % 2 == 0 ? -1 : 1}]
    if {$cell >= 8} {set side [expr {-$side}]}
    return [expr {$centre + $side * ($low + 1)}]
}

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc u {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hwire {layer x1 x2 yc w} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$yc - $w / 2}] $x2 [expr {$yc + $w / 2}]
}

proc vwire {layer xc y1 y2 w} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$xc - $w / 2}] $y1 [expr {$xc + $w / 2}] $y2
}

# via1 with its metal1 long along a strip (v) or a bar (h)
proc via1 {xc yc {dir v}} {
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    if {$dir eq "v"} {
        rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.18}] [expr {$xc + 0.13}] [expr {$yc + 0.18}]
    } else {
        rect m1 [expr {$xc - 0.18}] [expr {$yc - 0.13}] [expr {$xc + 0.18}] [expr {$yc + 0.13}]
    }
    rect m2 [expr {$xc - 0.18}] [expr {$yc - 0.13}] [expr {$xc + 0.18}] [expr {$yc + 0.13}]
}

proc via2 {xc yc} {
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
    rect m2 [expr {$xc - 0.19}] [expr {$yc - 0.14}] [expr {$xc + 0.19}] [expr {$yc + 0.14}]
    rect m3 [expr {$xc - 0.2}] [expr {$yc - 0.215}] [expr {$xc + 0.2}] [expr {$yc + 0.215}]
}

proc via3 {xc yc} {
    rect via3 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    rect m3 [expr {$xc - 0.21}] [expr {$yc - 0.21}] [expr {$xc + 0.21}] [expr {$yc + 0.21}]
    rect m4 [expr {$xc - 0.225}] [expr {$yc - 0.225}] [expr {$xc + 0.225}] [expr {$yc + 0.225}]
}

# metal1 bar up to a metal3 wire
proc stack13 {xc yc} {
    via1 $xc $yc h
    via2 $xc $yc
}

proc label_at {name layer xc yc} {
    box values [u [expr {$xc - 0.1}]] [u [expr {$yc - 0.1}]] [u [expr {$xc + 0.1}]] [u [expr {$yc + 0.1}]]
    label $name center $layer
}

# ==============================================================================
# Kit devices
# ==============================================================================
# Each size becomes one generated cell. Its strips (drain first, then
# alternating), diffusion span and gate contacts are read back from the
# saved cell, so that the wiring follows the generator.

proc read_geometry {cell} {
    set file [open $cell.mag]
    set layer ""
    set strips {}
    set pads {}
    set y0 1e9
    set y1 -1e9
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {continue}
        set a [expr {$a / 200.0}]; set b [expr {$b / 200.0}]
        set c [expr {$c / 200.0}]; set d [expr {$d / 200.0}]
        switch -- $layer {
            pdiffc - ndiffc {lappend strips [expr {($a + $c) / 2}]}
            pmos - pmoslvt - nmos {
                set y0 [expr {min($y0, $b)}]
                set y1 [expr {max($y1, $d)}]
            }
            polycont {lappend pads [list $a $b $c $d]}
        }
    }
    close $file
    set strips [lsort -real -unique $strips]
    return [dict create strips $strips y0 $y0 y1 $y1 pads $pads]
}

proc device_cell {name topc botc} {
    global size geometry
    lassign $size($name) type w l nf
    set key "$type/$w/$l/$nf/$topc/$botc"
    if {![info exists geometry($key)]} {
        set cell [magic::gencell_makecell sky130::$type \
            w [expr {$w / double($nf)}] l $l nf $nf m 1 guard 0 topc $topc botc $botc]
        load $cell
        save $cell
        load pump
        set geometry($key) [dict merge [read_geometry $cell] [dict create cell $cell]]
    }
    return $geometry($key)
}

# Place a device with its diffusion centred at (xc, yc); returns its strips,
# diffusion span and gate-contact bars in cell coordinates.
proc device {name instance xc yc {topc 1} {botc 0}} {
    set g [device_cell $name $topc $botc]
    set dy [expr {$yc - ([dict get $g y0] + [dict get $g y1]) / 2}]
    box values [u $xc] [u $dy] [u $xc] [u $dy]
    getcell [dict get $g cell] child 0 0
    identify $instance
    set strips {}
    foreach s [dict get $g strips] {lappend strips [expr {$s + $xc}]}
    set top {}
    set bottom {}
    foreach p [dict get $g pads] {
        lassign $p a b c d
        set pad [list [expr {$a + $xc - 0.06}] [expr {$b + $dy - 0.03}] \
                      [expr {$c + $xc + 0.06}] [expr {$d + $dy + 0.03}]]
        if {$b + $dy > $yc} {lappend top $pad} else {lappend bottom $pad}
    }
    return [dict create strips $strips top [bar $top] bottom [bar $bottom] \
        y0 [expr {[dict get $g y0] + $dy}] y1 [expr {[dict get $g y1] + $dy}]]
}

# one metal1 bar over a row of gate contacts: {x1 y1 x2 y2}
proc bar {pads} {
    if {$pads eq {}} {return {}}
    set x1 1e9; set x2 -1e9
    foreach p $pads {
        lassign $p a b c d
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $c)}]
    }
    return [list $x1 $b $x2 $d]
}

# paint a gate bar, stretched in x to reach from and to
proc gate_bar {bar {from {}} {to {}}} {
    lassign $bar x1 y1 x2 y2
    if {$from ne {}} {set x1 [expr {min($x1, $from - 0.18)}]}
    if {$to ne {}} {set x2 [expr {max($x2, $to + 0.18)}]}
    rect m1 $x1 $y1 $x2 $y2
    return [expr {($y1 + $y2) / 2}]
}

# strips of a device taken every other one, starting from the first (drains)
# or the second (sources)
proc drains {dev} {
    set list {}
    foreach {d s} [dict get $dev strips] {lappend list $d}
    return $list
}
proc sources {dev} {
    set list {}
    foreach {d s} [dict get $dev strips] {if {$s ne ""} {lappend list $s}}
    return $list
}

proc tap {xs yc} {
    foreach xc $xs {via1 $xc $yc v}
}

# ==============================================================================
# Rings, wells and rails
# ==============================================================================

proc ring {diff contact x1 y1 x2 y2 bottom_w top_w side_w} {
    set edges [list \
        [list $x1 $y1 $x2 [expr {$y1 + $bottom_w}]] \
        [list $x1 [expr {$y2 - $top_w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $side_w}] $y2] \
        [list [expr {$x2 - $side_w}] $y1 $x2 $y2]]
    foreach e $edges {
        lassign $e a b c d
        rect $diff $a $b $c $d
        rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect li [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect mcon [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# full-width tap strip inside a well ring
proc tap_strip {diff contact yc} {
    global width
    rect $diff    0.5 [expr {$yc - 0.3}] [expr {$width - 0.5}] [expr {$yc + 0.3}]
    rect $contact 0.7 [expr {$yc - 0.1}] [expr {$width - 0.7}] [expr {$yc + 0.1}]
    rect li       0.2 [expr {$yc - 0.2}] [expr {$width - 0.2}] [expr {$yc + 0.2}]
    rect mcon     0.7 [expr {$yc - 0.1}] [expr {$width - 0.7}] [expr {$yc + 0.1}]
    rect m1       0.2 [expr {$yc - 0.2}] [expr {$width - 0.2}] [expr {$yc + 0.2}]
}

proc rail {y1 y2} {
    global width
    rect via1 0.4 [expr {$y1 + 0.4}] [expr {$width - 0.4}] [expr {$y2 - 0.4}]
    rect m2 0.2 [expr {$y1 + 0.2}] [expr {$width - 0.2}] [expr {$y2 - 0.2}]
}

# ==============================================================================
# Top cell
# ==============================================================================

# Delete the pump.mag of an earlier run first, because load would bring back
# its instances and Magic refuses to place a copy over one.
file delete pump.mag
drc off
snap internal
load pump -silent
box values 0 0 0 0

# n-well, n-tap ring and vdd rail around the PMOS rows and switches
set nring_y1 [expr {$y(nring) - $ring_w / 2}]
set nring_y2 [expr {$y(railp) + $rail_w / 2}]
rect nwell -0.4 [expr {$nring_y1 - 0.4}] [expr {$width + 0.4}] [expr {$nring_y2 + 0.4}]
ring nsd nsc 0 $nring_y1 $width $nring_y2 $ring_w $rail_w $ring_w
rail [expr {$nring_y2 - $rail_w}] $nring_y2

# Rows more than 15 um from a ring break LU.2 and LU.3, so tap strips run
# between them. Each source row has one at the same distance above and below.
foreach row {ntap ntaplow ntaphigh} {tap_strip nsd nsc $y($row)}
foreach row {ptaplow ptaphigh} {tap_strip psd psc $y($row)}

# p-tap ring and vss rail around the NMOS rows and switches
set pring_y1 [expr {$y(railn) - $rail_w / 2}]
set pring_y2 [expr {$y(pring) + $ring_w / 2}]
ring psd psc 0 $pring_y1 $width $pring_y2 $rail_w $ring_w $ring_w
rail $pring_y1 [expr {$pring_y1 + $rail_w}]

# ==============================================================================
# Unit array
# ==============================================================================

for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$edge + $column * $column_w}]
    set role unit
    if {$column == 0 || $column == $columns - 1} {set role dummy}
    if {$column == $centre} {set role replica}
    if {$role eq "unit"} {
        for {set cell 0} {$cell < 16} {incr cell} {
            if {[column_of $cell] == $column} {set i $cell}
        }
        set tag $i
    } elseif {$role eq "replica"} {
        set tag R
    } else {
        set tag D$column
    }
    foreach name {sel us selb} {set X($name) [expr {$x0 + $x($name)}]}
    foreach key $tracks {
        lassign [split $key ,] row name
        set ${row}($name) [expr {$y($row) + $track($key)}]
    }

    # ---- row A: current source ----
    set mps [device MPS MPS$tag [expr {$x0 + $x(MPS)}] $y(A) 1 0]
    tap [sources $mps] $A(vdd1)
    tap [sources $mps] $A(vdd2)
    tap [drains $mps] $A(us)
    hwire m2 [lindex [dict get $mps strips] 0] [lindex [dict get $mps strips] end] $A(us) $track_w

    # ---- row B: cascode and steering pair ----
    if {$role eq "replica"} {
        set mpc [device MPRC MPRC [expr {$x0 + $x(MPC)}] $y(B) 0 1]
        set mpp [device MPRT MPRT [expr {$x0 + $x(MPP)}] $y(B) 1 0]
        set mpq [device MPRW MPRW [expr {$x0 + $x(MPQ)}] $y(B) 1 0]
    } else {
        set mpc [device MPC MPC$tag [expr {$x0 + $x(MPC)}] $y(B) 0 1]
        set mpp [device MPP MPP$tag [expr {$x0 + $x(MPP)}] $y(B) 1 0]
        set mpq [device MPQ MPQ$tag [expr {$x0 + $x(MPQ)}] $y(B) 1 0]
    }
    tap [sources $mpc] $B(us)
    hwire m2 [lindex [sources $mpc] 0] $X(us) $B(us) $track_w
    tap [drains $mpc] $B(uc)
    tap [sources $mpp] $B(uc)
    hwire m2 [lindex [dict get $mpp strips] 0] [lindex [dict get $mpq strips] end] $B(uc) $track_w

    # ---- rows C and D: NMOS steering pair, cascode and source ----
    if {$role eq "replica"} {
        set mnq [device MNRW MNRW [expr {$x0 + $x(MNQ)}] $y(C) 1 0]
        set mnp [device MNRT MNRT [expr {$x0 + $x(MNP)}] $y(C) 1 0]
        set mnc [device MNRC MNRC [expr {$x0 + $x(MNC)}] $y(D) 1 0]
        set mns [device MNRS MNRS [expr {$x0 + $x(MNS)}] $y(D) 0 1]
    } else {
        set mnq [device MNQ MNQ$tag [expr {$x0 + $x(MNQ)}] $y(C) 1 0]
        set mnp [device MNP MNP$tag [expr {$x0 + $x(MNP)}] $y(C) 1 0]
        set mnc [device MNC MNC$tag [expr {$x0 + $x(MNC)}] $y(D) 1 0]
        set mns [device MNS MNS$tag [expr {$x0 + $x(MNS)}] $y(D) 0 1]
    }
    tap [sources $mns] $D(vss)
    tap [drains $mns] $D(ds)
    tap [sources $mnc] $D(ds)
    hwire m2 [lindex [dict get $mns strips] 0] [lindex [sources $mnc] end] $D(ds) $track_w
    tap [drains $mnc] $D(dc)
    hwire m2 [lindex [dict get $mnc strips] 0] $X(us) $D(dc) $track_w
    tap [sources $mnp] $C(dc)
    hwire m2 [lindex [dict get $mnq strips] 0] $X(us) $C(dc) $track_w

    if {$role ne "dummy"} {
        # cascode source nets on one metal3 wire each
        vwire m3 $X(us) $A(us) $B(us) $m3_w
        via2 $X(us) $A(us)
        via2 $X(us) $B(us)
        vwire m3 $X(us) $D(dc) $C(dc) $m3_w
        via2 $X(us) $D(dc)
        via2 $X(us) $C(dc)
        if {$column == 1} {
            set first(A) [dict get $mps top]
            set first(B) [dict get $mpc bottom]
            set first(Ds) [dict get $mns bottom]
            set first(Dc) [dict get $mnc top]
        }
        set last(A) [dict get $mps top]
        set last(B) [dict get $mpc bottom]
        set last(Ds) [dict get $mns bottom]
        set last(Dc) [dict get $mnc top]
    }

    if {$role eq "unit"} {
        tap [drains $mpp] $B(upp)
        tap [drains $mpq] $B(upq)
        tap [sources $mpq] $B(uc)
        tap [drains $mnp] $C(dnp)
        tap [drains $mnq] $C(dnq)
        tap [sources $mnq] $C(dc)

        # select inverter at each end of the column
        set mpi [device MPI MPI$tag [expr {$x0 + $x(MPI)}] $y(MPI) 0 1]
        set mni [device MNI MNI$tag [expr {$x0 + $x(MNI)}] $y(MNI) 1 0]
        lassign [dict get $mpi strips] drain source
        via1 $drain $y(MPI) v
        hwire m2 $drain $X(selb) $y(MPI) $track_w
        via2 $X(selb) $y(MPI)
        vwire m1 $source $y(MPI) [expr {$y(railp) - $rail_w / 2 + 0.2}] 0.23
        set yg [gate_bar [dict get $mpi bottom] $X(sel)]
        stack13 $X(sel) $yg
        lassign [dict get $mni strips] drain source
        via1 $drain $y(MNI) v
        hwire m2 $drain $X(selb) $y(MNI) $track_w
        via2 $X(selb) $y(MNI)
        vwire m1 $source $y(MNI) [expr {$y(railn) + $rail_w / 2 - 0.2}] 0.23
        set yg [gate_bar [dict get $mni top] $X(sel)]
        stack13 $X(sel) $yg

        # steering gates: sel to MPP and MNQ, selb to MPQ and MNP
        set yg [gate_bar [dict get $mpp top] $X(sel)]
        stack13 $X(sel) $yg
        set yg [gate_bar [dict get $mnq top] $X(sel)]
        stack13 $X(sel) $yg
        set yg [gate_bar [dict get $mpq top] {} $X(selb)]
        stack13 $X(selb) $yg
        set yg [gate_bar [dict get $mnp top] {} $X(selb)]
        stack13 $X(selb) $yg

        vwire m3 $X(sel) $y(MNI) $height $m3_w
        vwire m3 $X(selb) $y(MNI) $y(MPI) $m3_w
        label_at sel$i m3 $X(sel) [expr {$height - 0.3}]
    }

    if {$role eq "replica"} {
        # replica switches held on: MPRT and MPRW gates at vss, MNRT and MNRW at vdd
        tap [drains $mpp] $B(repup)
        tap [sources $mpq] $B(repup)
        hwire m2 [lindex [dict get $mpp strips] 0] [lindex [dict get $mpq strips] end] $B(repup) $track_w
        tap [drains $mpq] $B(repmid)
        hwire m2 [lindex [dict get $mpq strips] 0] $axis $B(repmid) $track_w
        tap [drains $mnp] $C(repdn)
        tap [sources $mnq] $C(repdn)
        hwire m2 [lindex [dict get $mnq strips] 0] [lindex [dict get $mnp strips] end] $C(repdn) $track_w
        tap [drains $mnq] $C(repmid)
        hwire m2 [lindex [dict get $mnq strips] 0] $axis $C(repmid) $track_w

        # Repmid, vss and vdd of the replica cross the switch rows between
        # MUP and MUQ, mirrored about the axis, to load pumps P and Q alike.
        vwire m3 $axis $B(repmid) $C(repmid) $m3_w
        via2 $axis $B(repmid)
        via2 $axis $C(repmid)
        label_at repmid m3 $axis [expr {($y(SP) + $y(B)) / 2}]

        lassign [dict get $mpp top] a b c d
        lassign [dict get $mpq top] e f g h
        rect m1 [expr {($e + $g) / 2 - 0.115}] $f [expr {($e + $g) / 2 + 0.115}] $d
        set yg [gate_bar [list $a $b $g $d] {} [expr {$axis + $x(repvss)}]]
        foreach side {-1 1} {
            set xv [expr {$axis + $side * $x(repvss)}]
            stack13 $xv $yg
            vwire m3 $xv $yg $y(Dhigh) $m3_w
            via2 $xv $y(Dhigh)
        }

        lassign [dict get $mnp top] a b c d
        lassign [dict get $mnq top] e f g h
        rect m1 [expr {($e + $g) / 2 - 0.115}] $f [expr {($e + $g) / 2 + 0.115}] $d
        set yg [gate_bar [list $e $b $c $d] {} [expr {$axis + $x(repvdd)}]]
        foreach side {-1 1} {
            set xv [expr {$axis + $side * $x(repvdd)}]
            stack13 $xv $yg
            vwire m3 $xv $yg $y(Alow) $m3_w
            via2 $xv $y(Alow)
        }
    }

    if {$role eq "dummy"} {
        # every terminal of a dummy on its rail
        tap [drains $mpc] $B(us)
        hwire m2 [lindex [dict get $mpc strips] 0] $X(us) $B(us) $track_w
        tap [drains $mpp] $B(uc)
        tap [dict get $mpq strips] $B(uc)
        set yt [gate_bar [dict get $mpp top] {} $X(us)]
        set ya [gate_bar [dict get $mps top] {} $X(us)]
        set yb [gate_bar [dict get $mpc bottom] {} $X(us)]
        foreach yy [list $yt $ya $yb] {stack13 $X(us) $yy}
        vwire m3 $X(us) $yb $ya $m3_w
        foreach yy [list $A(vdd1) $A(us) $A(vdd2) $B(us) $B(uc)] {via2 $X(us) $yy}

        hwire m2 [lindex [sources $mnc] end] $X(us) $D(ds) $track_w
        tap [drains $mnp] $C(dc)
        tap [dict get $mnq strips] $C(dc)
        set yt [gate_bar [dict get $mnq top] {} $X(us)]
        set yc [gate_bar [dict get $mnc top] {} $X(us)]
        set ys [gate_bar [dict get $mns bottom] {} $X(us)]
        foreach yy [list $yt $yc $ys] {stack13 $X(us) $yy}
        vwire m3 $X(us) $ys $yt $m3_w
        foreach yy [list $C(dc) $D(ds) $D(dc) $D(vss)] {via2 $X(us) $yy}
    }
}

# ---- shared tracks across the array ----
set left  [expr {$edge + $column_w}]
set right [expr {$width - $edge - $column_w}]
foreach key $tracks {
    set T($key) [expr {$y([lindex [split $key ,] 0]) + $track($key)}]
}
foreach key {A,vdd1 A,vdd2 D,vss} {
    hwire m2 0.3 [expr {$width - 0.3}] $T($key) $track_w
    via1 0.5 $T($key) h
    via1 [expr {$width - 0.5}] $T($key) h
}
foreach key {B,upp B,upq C,dnp C,dnq} {
    hwire m2 $left $right $T($key) $track_w
}

# ---- bias gate bars ----
foreach {key net} {A ibp B vcasp Ds ibn Dc vcasn} {
    lassign $first($key) a b c d
    lassign $last($key) e f g h
    rect m1 $a $b $g $d
    label_at $net m1 [expr {$a + 0.2}] [expr {($b + $d) / 2}]
}

# ==============================================================================
# Dummy rows
# ==============================================================================
# Dummies of the same geometry lie above and below each source row, so that
# together with the dummy columns every MPS and MNS has identical neighbours
# on all four sides. Their strips go to the rail through a centre track and
# their gates through bars that reach the sides of the ring.

foreach {row names} {Alow MPS Ahigh MPS Dlow {MNS MNC} Dhigh {MNS MNC}} {
    set gates {}
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$edge + $column * $column_w}]
        foreach name $names {
            set dev [device $name ${name}_$row$column [expr {$x0 + $x($name)}] $y($row) {*}$contacts($name)]
            tap [dict get $dev strips] $y($row)
            foreach side {top bottom} {
                if {[dict get $dev $side] ne {}} {dict set gates $name,$side [dict get $dev $side]}
            }
        }
    }

    hwire m2 0.3 [expr {$width - 0.3}] $y($row) $track_w
    via1 0.5 $y($row) h
    via1 [expr {$width - 0.5}] $y($row) h
    dict for {key bar} $gates {
        lassign $bar a b c d
        rect m1 0.3 $b [expr {$width - 0.3}] $d
    }
}

# ==============================================================================
# Switch rows
# ==============================================================================
# Pump P's switches lie left of the axis and pump Q's are their mirror image.

foreach {pump side} {p -1 q 1} {
    set up   [string toupper $pump]
    set inner [expr {$axis + $side * $x(inner)}]
    set outer [expr {$axis + $side * $x(outer)}]

    set sw(out) [device MU$up MU$up $inner $y(SP) 1 1]
    set sw(dump) [device MU${up}D MU${up}D $outer $y(SP) 1 1]
    set sn(out) [device MD$up MD$up $inner $y(SN) 1 1]
    set sn(dump) [device MD${up}D MD${up}D $outer $y(SN) 1 1]

    foreach {key name} [list SP,out gupb$pump SP,dump gup$pump SN,out gdn$pump SN,dump gdnb$pump] {
        set gate_net($key) $name
    }

    foreach row {SP SN} {
        set ydrain [expr {$y($row) + $track($row,drain)}]
        set ysource [expr {$y($row) + $track($row,source)}]
        set span {}
        foreach kind {out dump} {
            if {$row eq "SP"} {set dev $sw($kind)} else {set dev $sn($kind)}
            set strips [dict get $dev strips]
            lappend span {*}$strips
            tap [drains $dev] $ydrain
            tap [sources $dev] $ysource
            hwire m2 [lindex $strips 0] [lindex $strips end] $ydrain $track_w

            # top and bottom gate contacts alternate, so tie them beyond the
            # end strip that faces away from the other switch
            set toward [expr {$kind eq "out" ? -$side : $side}]
            if {$toward > 0} {
                set end [expr {[lindex $strips end] + 0.45}]
            } else {
                set end [expr {[lindex $strips 0] - 0.45}]
            }
            lassign [dict get $dev top] a b c d
            lassign [dict get $dev bottom] e f g h
            gate_bar [dict get $dev top] $end $end
            gate_bar [dict get $dev bottom] $end $end
            vwire m1 $end $f $d 0.3
            label_at $gate_net($row,$kind) m1 [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
        }
        set span [lsort -real $span]
        hwire m2 [lindex $span 0] [lindex $span end] $ysource $track_w
    }

    # sums down to the switch sources
    set xj [expr {$axis + $side * $x(jumper)}]
    set ysp [expr {$y(SP) + $track(SP,source)}]
    set ysn [expr {$y(SN) + $track(SN,source)}]
    set yup [expr {$y(B) + $track(B,up$pump)}]
    set ydn [expr {$y(C) + $track(C,dn$pump)}]
    vwire m3 $xj $ysp $yup $m3_w
    via2 $xj $ysp
    via2 $xj $yup
    vwire m3 $xj $ysn $ydn $m3_w
    via2 $xj $ysn
    via2 $xj $ydn

    # cp and vrep: equal wide wires from both pumps' drains
    foreach {kind net} {cp cp vrep vrep} {
        set xo [expr {$axis + $side * $x($kind)}]
        set ytop [expr {$y(SP) + $track(SP,drain)}]
        set ybot [expr {$y(SN) + $track(SN,drain)}]
        vwire m3 $xo $ybot $ytop $out_w
        via2 $xo $ytop
        via2 $xo $ybot
        via3 $xo $y($net)
        hwire m4 $axis $xo $y($net) $out_w
    }
}
label_at cp m4 $axis $y(cp)
label_at vrep m4 $axis $y(vrep)

# ---- supply labels ----
label_at vdd m1 1.0 [expr {$y(railp)}]
label_at vss m1 1.0 [expr {$y(railn)}]

# ==============================================================================
# Output
# ==============================================================================

select top cell
puts "pump: [expr {$width}] x [expr {$height}] um"
save pump
gds write pump.gds
quit -noprompt
