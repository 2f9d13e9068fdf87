# Preamplifier core of Isoblank, drawn from the kit's Magic device generators

# Sizes as on cells/preamp_core.sch (W is the total width). The script stops if
# build/cells/preamp_core.spice disagrees, so a change there needs its one line here.
#                 model            W      L      nf   model (second half)  W     L      nf
set size(MPSRC)  {pfet_01v8        300    1.0    30}
set size(MPTAIL) {pfet_01v8        120    1.0    12}
set size(MPBIAS) {pfet_01v8        20     1.0    2}
set size(MPCMT)  {pfet_01v8        40     1.0    4}
set size(MPIN)   {pfet_01v8_lvt    90     1.5    12}
set size(MNLD)   {nfet_01v8        12     1.0    3}
set size(MN2)    {nfet_01v8_lvt    72     0.75   18}
set size(MNCL)   {nfet_01v8        0.42   0.15   1}
set size(MPCMS)  {pfet_01v8_lvt    8      1      2}
set size(MPCMR)  {pfet_01v8_lvt    8      1      2}
set size(MNCMD)  {nfet_01v8        8      1.0    2}
set size(MNCMR)  {nfet_01v8        8      1.0    2}
set size(MNRB)   {nfet_01v8        0.42   0.15   1}
set size(CH)     {nfet_01v8_lvt    16     0.15   4    pfet_01v8_lvt        32    0.35   8}
set size(DB)     {nfet_01v8        16     0.15   4    pfet_01v8            8     0.15   2}
set size(EQ)     {nfet_01v8_lvt    8      0.15   2    pfet_01v8_lvt        16    0.35   4}
# capacitors: side of a square MIM unit
set size(CUNIT)  15.65
set size(CC)     13.5
# resistors: W, L of one segment, segments
set size(RZ)     {1.41 5.0 1}
set size(RB)     {0.35 67.4 10}

set root [file dirname [file dirname [file normalize [info script]]]]
set schematic $root/build/cells/preamp_core.spice
set output $root/build/layout/preamp_core.gds

# size check against the schematic netlist
proc schematic_devices {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set entry [dict create]
        foreach key {W L nf} {
            if {[regexp "\\s$key=(\[0-9.\]+)" $line -> value]} {dict set entry $key $value}
        }
        regexp {sky130_fd_pr__(\S+)} $line -> model
        dict set entry model $model
        dict set found $name $entry
    }
    return $found
}

proc expect {devices name model w l {nf ""}} {
    if {![dict exists $devices $name]} {error "schematic has no $name"}
    set have [dict get $devices $name]
    set wrong [expr {[dict get $have model] ne $model}]
    foreach {key value} [list W $w L $l nf $nf] {
        if {$value eq "" || ![dict exists $have $key]} continue
        if {abs([dict get $have $key] - $value) > 1e-6} {set wrong 1}
    }
    if {$wrong} {error "$name is $have on the schematic, $model $w $l $nf in the layout"}
}

set sheet [schematic_devices $schematic]
foreach {group names} {
    MPSRC {MPSRCP MPSRCN} MPTAIL MPTAIL MPBIAS MPBIAS MPCMT {MPCMT1 MPCMT2} MPIN {MPINP MPINN}
    MNLD {MNLDP MNLDN} MN2 {MN2P MN2N} MNCL {MNCLP MNCLN} MPCMS {MPCMSP MPCMSN}
    MPCMR {MPCMRP MPCMRN} MNCMD MNCMD MNCMR MNCMR MNRB {MNRBP MNRBN}
} {
    foreach name $names {expect $sheet $name {*}$size($group)}
}
foreach {group names} {CH {CH1P CH1N CH2P CH2N} DB {DBP DBN} EQ EQ} {
    foreach name $names {
        expect $sheet MN$name {*}[lrange $size($group) 0 3]
        expect $sheet MP$name {*}[lrange $size($group) 4 7]
    }
}
foreach name {CINP1 CINP2 CINP3 CINP4 CINN1 CINN2 CINN3 CINN4 CFBP CFBN} {
    expect $sheet $name cap_mim_m3_1 $size(CUNIT) $size(CUNIT)
}
foreach name {CCP CCN} {expect $sheet $name cap_mim_m3_1 $size(CC) $size(CC)}
lassign $size(RZ) rz_w rz_l
foreach name {RZP RZN} {expect $sheet $name res_high_po_1p41 $rz_w $rz_l}
lassign $size(RB) rb_w rb_l rb_segments
for {set i 1} {$i <= $rb_segments} {incr i} {
    foreach side {P N} {expect $sheet RB$side$i res_high_po_0p35 $rb_w $rb_l}
}
if {[dict exists $sheet RBP[expr {$rb_segments + 1}]]} {error "schematic has more R_b segments"}

# drawing helpers, all in um
proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via1 {x y} {square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13}
proc via2 {x y} {square m2 $x $y 0.185; square m3 $x $y 0.2; square via2 $x $y 0.14}
proc via3 {x y} {square m3 $x $y 0.2; square m4 $x $y 0.2; square via3 $x $y 0.16}
proc via4 {x y} {square m4 $x $y 0.65; square m5 $x $y 0.8; square via4 $x $y 0.59}

proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device generated {*}$args
    select cell generated
    set def [instance list celldef generated]
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Stubs are m3 lines from a device to its net's bus in a channel, drops are m5 lines from the
# capacitors and resistors down to the upper channel, risers are m3 lines at the ends. The R_b
# switches (row_s) sit above the upper channel and send their stubs down into it. A local net gets
# no bus and is wired by hand from the via left at its strap.
set stubs(row_a) {}
set stubs(row_b) {}
set stubs(row_s) {}
set drops {}
set local_nets {rbp rbn}

proc stub {row net x y} {
    global stubs local_nets locals
    via2 $x $y
    if {$net in $local_nets} {
        lappend locals($net) [list $x $y]
    } else {
        lappend stubs($row) [list $net $x $y]
    }
}

proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

# MOS geometry from the generator, relative to the device's centre
proc mos_geometry {model wf l nf} {
    set pitch [expr {max($l + 0.29, 0.48)}]
    set n_type [string match n* $model]
    set pad [expr {$n_type ? 0.16 : 0.205}]
    set ring [expr {$n_type ? 0.67 : 0.715}]
    set half_w [expr {$nf / 2.0 * $pitch + ($n_type ? 0.78 : 0.835)}]
    set half_h [expr {$wf / 2.0 + ($n_type ? 0.995 : 1.095)}]
    return [dict create pitch $pitch pad $pad ring $ring half_w $half_w half_h $half_h \
        alternate [expr {$l < 0.3 && $nf > 1}]]
}

# Width a device needs in its row: its own, or the pitch of its stubs.
proc slot_width {half_w count} {return [expr {max(2 * $half_w, 0.8 * $count + 0.4)}]}

# Draws a MOS and its straps. bars: {net strips ...}, gates: {net top|bottom fingers ...},
# order: the nets of the stubs from left to right.
proc mos {row name model wf l nf x y bars gates body order} {
    set wf [expr {double($wf)}]
    set geometry [mos_geometry $model $wf $l $nf]
    dict with geometry {}
    set def [generate $model w $wf l $l nf $nf guard 1 viagt 100]
    place $def $name $x $y
    set count [llength $order]
    set width [slot_width $half_w $count]
    set step [expr {$count > 1 ? ($width - 1.2) / ($count - 1) : 0}]
    set index 0
    foreach net $order {
        set stub_x($net) [expr {$x - $width / 2 + 0.6 + $index * $step}]
        incr index
    }
    set narrow [expr {$wf < 1.2}]

    # body: ring top on m1, carried to the stub
    set ring_y [expr {$y + $wf / 2 + $ring}]
    set bx $stub_x($body)
    rect m1 [expr {min($x, $bx - 0.16)}] $ring_y [expr {max($x, $bx + 0.16)}] [expr {$ring_y + 0.23}]
    via1 $bx [expr {$ring_y + 0.16}]
    stub $row $body $bx [expr {$ring_y + 0.16}]

    # sources and drains
    set count [llength $bars]
    set index 0
    foreach {net strips} $bars {
        incr index
        set bar_y [expr {$narrow ? $y : $y + $wf / 2 - $index * $wf / ($count / 2 + 1)}]
        set x1 $stub_x($net)
        set x2 $stub_x($net)
        foreach strip $strips {
            set sx [expr {$x + ($strip - $nf / 2.0) * $pitch}]
            if {$narrow} {set sx [expr {$sx + ($strip == 0 ? -0.1 : 0.1)}]}
            via1 $sx $bar_y
            set x1 [expr {min($x1, $sx)}]
            set x2 [expr {max($x2, $sx)}]
        }
        rect m2 [expr {$x1 - 0.16}] [expr {$bar_y - 0.16}] [expr {$x2 + 0.16}] [expr {$bar_y + 0.16}]
        stub $row $net $stub_x($net) $bar_y
    }

    # gates: pads widened away from the channel for via1
    foreach {net side fingers} $gates {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set gate_y [expr {$y + $sign * ($wf / 2 + $pad + 0.16)}]
        set x1 $stub_x($net)
        set x2 $stub_x($net)
        foreach finger $fingers {
            set fx [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]
            via1 $fx $gate_y
            set x1 [expr {min($x1, $fx)}]
            set x2 [expr {max($x2, $fx)}]
        }
        rect m2 [expr {$x1 - 0.16}] [expr {$gate_y - 0.16}] [expr {$x2 + 0.16}] [expr {$gate_y + 0.16}]
        stub $row $net $stub_x($net) $gate_y
    }
}

proc unique {items} {
    set kept {}
    foreach item $items {if {$item ni $kept} {lappend kept $item}}
    return $kept
}

proc range {from to {by 1}} {
    set values {}
    for {set i $from} {$i <= $to} {incr i $by} {lappend values $i}
    return $values
}

# plain device: outer strips to the source, stubs body first or, flipped, body last
proc fet {row name group half source gate drain body x y {flip 0}} {
    global size
    lassign [lrange $size($group) [expr {4 * $half}] [expr {4 * $half + 3}]] model w l nf
    set wf [expr {double($w) / $nf}]
    set bars [list $source [range 0 $nf 2] $drain [range 1 $nf 2]]
    if {$source eq $drain} {set bars [list $source [range 0 $nf]]}
    if {[dict get [mos_geometry $model $wf $l $nf] alternate]} {
        set gates [list $gate bottom [range 0 [expr {$nf - 1}] 2] $gate top [range 1 [expr {$nf - 1}] 2]]
    } else {
        set gates [list $gate top [range 0 [expr {$nf - 1}]]]
        # short gates have pads under the m1 area rule, so both rows of pads are strapped
        if {$l < 0.4} {lappend gates $gate bottom [range 0 [expr {$nf - 1}]]}
    }
    set order [list $body $source $gate $drain]
    if {$flip} {set order [lreverse $order]}
    if {$wf < 1.2 && $nf != 1} {error "$name: narrow fingers need nf = 1"}
    mos $row $name $model $wf $l $nf $x $y $bars $gates $body [unique $order]
}

# device's width in its row and its half height
proc fet_extent {group {half 0}} {
    global size
    lassign [lrange $size($group) [expr {4 * $half}] [expr {4 * $half + 3}]] model w l nf
    set geometry [mos_geometry $model [expr {double($w) / $nf}] $l $nf]
    return [list [slot_width [dict get $geometry half_w] 5] [dict get $geometry half_h]]
}

# Devices of a row from left to right, centred on x = 0, bottoms on y
proc row {name y devices} {
    set gap 1.4
    set total [expr {-$gap}]
    foreach device $devices {set total [expr {$total + [lindex $device 1] + $gap}]}
    set x [expr {-$total / 2}]
    set top $y
    foreach device $devices {
        lassign $device command width half_h
        {*}[string map [list @X [expr {$x + $width / 2}] @Y [expr {$y + $half_h}]] $command]
        set x [expr {$x + $width + $gap}]
        set top [expr {max($top, $y + 2 * $half_h)}]
    }
    return [list [expr {-$total / 2}] [expr {$total / 2}] $top]
}

proc fet_entry {row name group half source gate drain body {flip 0}} {
    lassign [fet_extent $group $half] width half_h
    return [list [list fet $row $name $group $half $source $gate $drain $body @X @Y $flip] $width $half_h]
}

# input pair: one row of fingers, A B B A repeated, on a shared diffusion
proc pair_entry {} {
    global size
    lassign $size(MPIN) model w l nf
    set fingers [expr {2 * $nf}]
    set wf [expr {double($w) / $nf}]
    set geometry [mos_geometry $model $wf $l $fingers]
    set bars [list tail [range 1 $fingers 2] x1p [range 0 $fingers 4] x1n [range 2 $fingers 4]]
    set a {}
    set b {}
    foreach finger [range 0 [expr {$fingers - 1}]] {
        if {$finger % 4 == 0 || $finger % 4 == 3} {lappend a $finger} else {lappend b $finger}
    }
    set gates [list vgp top $a vgn bottom $b]
    set order {VDD vgp tail x1p x1n vgn}
    set command [list mos row_a MPIN $model $wf $l $fingers @X @Y $bars $gates VDD $order]
    return [list $command [slot_width [dict get $geometry half_w] 6] [dict get $geometry half_h]]
}

# The plate short sits in the middle of the row, halfway between the two halves of the chopper,
# and MPEQ is flipped so that the stubs of cinp and cinn mirror each other about the centre. Its
# outer strips go to cinn on the nMOS and to cinp on the pMOS, four strips for each plate.
set row_b [list \
    [fet_entry row_b MNCH1P CH 0 S1 en1 cinp VSS] \
    [fet_entry row_b MPCH1P CH 1 S1 en1_n cinp VDD] \
    [fet_entry row_b MNCH2P CH 0 S8 en2 cinp VSS] \
    [fet_entry row_b MPCH2P CH 1 S8 en2_n cinp VDD] \
    [fet_entry row_b MNDBP DB 0 outp pass_on OUTP_PRE VSS] \
    [fet_entry row_b MPDBP DB 1 outp pass_n OUTP_PRE VDD] \
    [fet_entry row_b MN2P MN2 0 VSS x1p outp VSS] \
    [fet_entry row_b MNLDP MNLD 0 VSS vcmfb x1p VSS] \
    [fet_entry row_b MNCLP MNCL 0 x1p vgp VDD VSS] \
    [fet_entry row_b MNCMD MNCMD 0 VSS vcmfb vcmfb VSS] \
    [fet_entry row_b MNEQ EQ 0 cinn eq cinp VSS] \
    [fet_entry row_b MPEQ EQ 1 cinp eq_n cinn VDD 1] \
    [fet_entry row_b MNCMR MNCMR 0 VSS cmref cmref VSS] \
    [fet_entry row_b MNCLN MNCL 0 x1n vgn VDD VSS] \
    [fet_entry row_b MNLDN MNLD 0 VSS vcmfb x1n VSS] \
    [fet_entry row_b MN2N MN2 0 VSS x1n outn VSS] \
    [fet_entry row_b MPDBN DB 1 outn pass_n OUTN_PRE VDD] \
    [fet_entry row_b MNDBN DB 0 outn pass_on OUTN_PRE VSS] \
    [fet_entry row_b MPCH2N CH 1 S1 en2_n cinn VDD] \
    [fet_entry row_b MNCH2N CH 0 S1 en2 cinn VSS] \
    [fet_entry row_b MPCH1N CH 1 S8 en1_n cinn VDD] \
    [fet_entry row_b MNCH1N CH 0 S8 en1 cinn VSS]]

set row_a [list \
    [fet_entry row_a MPSRCP MPSRC 0 VDD ibias outp VDD] \
    [fet_entry row_a MPCMSP MPCMS 0 cmt1 outp vcmfb VDD] \
    [fet_entry row_a MPCMRP MPCMR 0 cmt1 vcm_pre cmref VDD] \
    [fet_entry row_a MPCMT1 MPCMT 0 VDD ibias cmt1 VDD] \
    [fet_entry row_a MPBIAS MPBIAS 0 VDD ibias ibias VDD] \
    [pair_entry] \
    [fet_entry row_a MPTAIL MPTAIL 0 VDD ibias tail VDD] \
    [fet_entry row_a MPCMT2 MPCMT 0 VDD ibias cmt2 VDD] \
    [fet_entry row_a MPCMRN MPCMR 0 cmt2 vcm_pre cmref VDD] \
    [fet_entry row_a MPCMSN MPCMS 0 cmt2 outn vcmfb VDD] \
    [fet_entry row_a MPSRCN MPSRC 0 VDD ibias outn VDD]]

# Bus order from the row up. Supplies appear more than once, as shields between the virtual
# grounds and between nets that would otherwise couple across a gain stage; the extra ones are
# fed by the supply's riser.
set order_y {en1 en1_n en2 en2_n eq eq_n pass_on pass_n S1 S8 OUTP_PRE OUTN_PRE VDD cinp cinn
    VSS x1p x1n VDD vcmfb cmref VSS outp outn VSS vgp VDD vgn}
set order_x {ibias tail cmt1 cmt2 vcm_pre cmref vcmfb VDD x1p x1n VSS outp outn VSS rb_en VSS vgp VDD
    vgn VSS cinp cinn}
set pitch_y 0.9
set bus_y 0.5
set pitch_x 1.7
set bus_x 1.3
set risers_left {cinp VDD vgp VDD x1p outp vcmfb}
set risers_right {cinn VSS vgn VSS x1n outn cmref}
set riser_pitch 1.2

load preamp_core -force
units microns
snap internal
drc off

lassign [row row_b 0 $row_b] b_left b_right b_top
set channel_y [expr {$b_top + 1.0}]
set a_y [expr {$channel_y + [llength $order_y] * $pitch_y + 1.0}]
lassign [row row_a $a_y $row_a] a_left a_right a_top
set channel_x [expr {$a_top + 1.0}]
set channel_x_top [expr {$channel_x + [llength $order_x] * $pitch_x}]

# Capacitor array: a ring of dummies around two rows of five units. Bottom plates (m3) reach
# vertical m3 tracks in the column gaps, R1 units to the right and R2 units to the left, so
# no two tracks cross. Top plates take m5 lines with via4, one line per row over each column.
# A unit's capm lies 0.2 um inside its plate on the left but 1.66 um on the right, and Magic
# wants 1.34 um from capm to a track beside it, so the tracks sit off centre in the gaps.
set side $size(CUNIT)
set unit [generate cap_mim_m3_1 w $side l $side nx 1 ny 1]
set half_x [expr {$side / 2 + 0.93}]
set half_y [expr {$side / 2 + 0.2}]
set gap_x 5.3
set gap_y 2.0
set pitch_cx [expr {2 * $half_x + $gap_x}]
set pitch_cy [expr {2 * $half_y + $gap_y}]
set plate_x -0.73
set array_bottom [expr {$channel_x_top + 6.0}]
set convert_y [expr {$array_bottom - 1.5}]
proc column_x {c} {global pitch_cx; return [expr {($c - 3) * $pitch_cx}]}
proc row_y {r} {global array_bottom half_y pitch_cy; return [expr {$array_bottom + $half_y + (3 - $r) * $pitch_cy}]}

# units: row, column, top net, bottom net
set units {
    1 1 cinp vgp    1 2 cinn vgn    1 3 vgp outn    1 4 cinn vgn    1 5 cinp vgp
    2 1 cinn vgn    2 2 cinp vgp    2 3 vgn outp    2 4 cinp vgp    2 5 cinn vgn
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        place $unit C${r}_$c [column_x $c] [row_y $r]
        set dummy($r,$c) 1
    }
}
foreach {r c top bottom} $units {
    unset dummy($r,$c)
    set x [column_x $c]
    set y [row_y $r]
    set line_x [expr {$x + $plate_x + ($r == 1 ? -1.6 : 1.6)}]
    via4 $line_x $y
    drop $top $line_x $y
    if {$r == 1} {
        set track [expr {$x + $half_x + 0.65}]
        rect m3 [expr {$x + $half_x - 0.1}] [expr {$y - 1}] [expr {$track + 0.25}] [expr {$y + 1}]
    } else {
        set track [expr {$x - $half_x - 1.39}]
        rect m3 [expr {$track - 0.25}] [expr {$y - 1}] [expr {$x - $half_x + 0.1}] [expr {$y + 1}]
    }
    rect m3 [expr {$track - 0.25}] [expr {$convert_y - 0.2}] [expr {$track + 0.25}] [expr {$y + 1}]
    via3 $track $convert_y
    via4 $track $convert_y
    drop $bottom $track $convert_y
}

# dummies: top plate tied to the bottom plate's m4 strip, then chained to VSS
foreach key [array names dummy] {
    lassign [split $key ,] r c
    set x [column_x $c]
    set y [row_y $r]
    rect m4 [expr {$x + $side / 2 - 1.2}] [expr {$y - 1}] [expr {$x + $side / 2 + 0.91}] [expr {$y + 1}]
}
for {set c 0} {$c < 6} {incr c} {
    set x1 [expr {[column_x $c] + $half_x - 0.1}]
    set x2 [expr {[column_x [expr {$c + 1}]] - $half_x + 0.1}]
    set y [row_y 0]
    rect m3 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
    set x1 [expr {[column_x $c] + $side / 2 + 0.8}]
    set x2 [expr {[column_x [expr {$c + 1}]] - $side / 2}]
    set y [row_y 3]
    rect m4 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
}
foreach c {0 6} {
    set x [column_x $c]
    for {set r 0} {$r < 3} {incr r} {
        rect m3 [expr {$x - 1}] [expr {[row_y [expr {$r + 1}]] + $half_y - 0.1}] [expr {$x + 1}] \
            [expr {[row_y $r] - $half_y + 0.1}]
    }
    via4 [expr {$x + $plate_x}] [row_y 3]
    drop VSS [expr {$x + $plate_x}] [row_y 3]
}
set array_left [expr {[column_x 0] - $half_x}]
set array_right [expr {[column_x 6] + $half_x}]
set array_middle [expr {($array_bottom + [row_y 0] + $half_y) / 2}]

# via stack from a resistor's m1 head to an m5 drop
proc head_drop {net x y} {
    via1 $x $y
    via2 $x $y
    square m3 $x $y 0.25
    via3 $x $y
    via4 $x $y
    drop $net $x $y
}

# R_b: segments in one guard ring, chained at alternate ends, both ends at the bottom
lassign $size(RB) rb_w rb_l rb_segments
if {$rb_segments % 2} {error "R_b needs an even number of segments"}
set bank [generate res_high_po_0p35 w $rb_w l $rb_l nx $rb_segments guard 1]
set bank_half_x [expr {($rb_segments - 1) * 0.415 + 0.95}]
set head_y [expr {$rb_l / 2 + 1.0}]
foreach {name x near far} [list \
        RBP [expr {$array_left - 3.0 - $bank_half_x}] vgp rbp \
        RBN [expr {$array_right + 3.0 + $bank_half_x}] vgn rbn] {
    place $bank $name $x $array_middle
    for {set i 0} {$i < $rb_segments - 1} {incr i} {
        set x1 [expr {$x + ($i - ($rb_segments - 1) / 2.0) * 0.83 - 0.125}]
        set y [expr {$array_middle + ($i % 2 ? -$head_y : $head_y)}]
        rect m1 $x1 [expr {$y - 0.3}] [expr {$x1 + 1.08}] [expr {$y + 0.3}]
    }
    set end [expr {($rb_segments - 1) * 0.415}]
    set inner [expr {$name eq "RBP" ? $end : -$end}]
    head_drop $near [expr {$x + $inner}] [expr {$array_middle - $head_y}]
    set far_head($far) [list [expr {$x - $inner}] [expr {$array_middle - $head_y}]]
    via1 {*}$far_head($far)
    via2 {*}$far_head($far)
    set bank_x($name) $x
    select cell $name
    set bank_bottom($name) [lindex [select bbox] 1]
    select clear
}

# R_b switches just below the far end of each bank, with the source strap's stub right under the
# head, so that rbp and rbn are a few microns of m3 and the switch's own junction.
lassign [fet_extent MNRB] switch_width switch_half_h
foreach {name bank source drain} {MNRBP RBP rbp outn MNRBN RBN rbn outp} {
    lassign $far_head($source) end_x end_y
    set y [expr {$bank_bottom($bank) - 1.0 - $switch_half_h}]
    fet row_s $name MNRB 0 $source rb_en $drain VSS [expr {$end_x + 0.4}] $y
    foreach point $locals($source) {
        lassign $point x y
        if {abs($x - $end_x) > 0.001} {error "$name: source stub off the head of $bank"}
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$end_y + 0.2}]
    }
}

# Miller capacitor and nulling resistor beside each bank
set cc_half_x [expr {$size(CC) / 2 + 0.93}]
set cc_half_y [expr {$size(CC) / 2 + 0.2}]
set miller [generate cap_mim_m3_1 w $size(CC) l $size(CC) nx 1 ny 1]
lassign $size(RZ) rz_w rz_l
set nulling [generate res_high_po_1p41 w $rz_w l $rz_l guard 1]
set rz_half_x 1.48
set cc_y [expr {$array_bottom + $cc_half_y}]
set rz_head [expr {$rz_l / 2 + 1.0}]
foreach {cap res sign x1 out} [list \
        CCP RZP -1 [expr {$bank_x(RBP) - $bank_half_x - 2.0}] outp \
        CCN RZN 1 [expr {$bank_x(RBN) + $bank_half_x + 2.0}] outn] {
    set x [expr {$x1 + $sign * $cc_half_x}]
    place $miller $cap $x $cc_y
    via4 [expr {$x + $plate_x}] $cc_y
    drop [expr {$sign < 0 ? "x1p" : "x1n"}] [expr {$x + $plate_x}] $cc_y
    set rx [expr {$x + $sign * ($cc_half_x + 1.5 + $rz_half_x)}]
    place $nulling $res $rx $cc_y
    set zy [expr {$cc_y + $rz_head}]
    via1 $rx $zy
    via2 $rx $zy
    rect m3 $rx [expr {$zy - 0.25}] [expr {$x + $sign * ($cc_half_x - 0.5)}] [expr {$zy + 0.25}]
    head_drop $out $rx [expr {$cc_y - $rz_head}]
    set block_edge($cap) [expr {$rx + $sign * $rz_half_x}]
}

# risers outside both rows
set left [expr {min($a_left, $b_left) - 1.5}]
set right [expr {max($a_right, $b_right) + 1.5}]
set risers {}
set i 0
foreach net $risers_left {lappend risers [list $net [expr {$left - $riser_pitch * $i}]]; incr i}
set i 0
foreach net $risers_right {lappend risers [list $net [expr {$right + $riser_pitch * $i}]]; incr i}

# Two m5 drops, or two m3 lines from the same side, must not meet in a channel.
proc check_apart {what lines spacing} {
    set sorted [lsort -real -index 1 $lines]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] net1 x1
        lassign [lindex $sorted $i] net2 x2
        if {$x2 - $x1 < $spacing - 0.001 && $net1 ne $net2} {
            error "$what of $net1 and $net2 are [expr {$x2 - $x1}] um apart at x = $x1"
        }
    }
}
check_apart drops $drops 3.2
check_apart "stubs and risers" [concat $stubs(row_a) $stubs(row_s) $risers] 0.8
check_apart "stubs and risers" [concat $stubs(row_b) $risers] 0.8

proc bus_center {order bottom pitch net} {
    set index [lsearch -exact $order $net]
    if {$index < 0} {error "no bus for $net"}
    return [expr {$bottom + ($index + 0.5) * $pitch}]
}

proc bus_centers {order bottom pitch net} {
    set centers {}
    foreach index [lsearch -all -exact $order $net] {lappend centers [expr {$bottom + ($index + 0.5) * $pitch}]}
    return $centers
}

# the bus of a net that lies nearest to y, for stubs that come from above or below
proc nearest_bus {order bottom pitch net y} {
    set centers [bus_centers $order $bottom $pitch $net]
    if {![llength $centers]} {error "no bus for $net"}
    set best [lindex $centers 0]
    foreach center $centers {if {abs($center - $y) < abs($best - $y)} {set best $center}}
    return $best
}

# buses span their connections
proc channel {order bottom pitch width lines} {
    foreach net $order {set span($net) {}}
    foreach line $lines {
        lassign $line net x
        if {![info exists span($net)]} {error "no bus for $net"}
        lappend span($net) $x
    }
    foreach net [unique $order] {
        if {[llength $span($net)] == 0} continue
        set xs [lsort -real $span($net)]
        foreach y [bus_centers $order $bottom $pitch $net] {
            rect m4 [expr {[lindex $xs 0] - 0.8}] [expr {$y - $width / 2}] [expr {[lindex $xs end] + 0.8}] \
                [expr {$y + $width / 2}]
        }
        set ends($net) [list [expr {[lindex $xs 0] - 0.8}] [bus_center $order $bottom $pitch $net]]
    }
    return [array get ends]
}

foreach {row order bottom pitch} [list row_b $order_y $channel_y $pitch_y row_a $order_x $channel_x $pitch_x \
        row_s $order_x $channel_x $pitch_x] {
    foreach line $stubs($row) {
        lassign $line net x y
        set top [nearest_bus $order $bottom $pitch $net $y]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
        via3 $x $top
    }
}
foreach line $drops {
    lassign $line net x y
    set bottom [bus_center $order_x $channel_x $pitch_x $net]
    rect m5 [expr {$x - 0.8}] [expr {$bottom - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    via4 $x $bottom
}
foreach line $risers {
    lassign $line net x
    set centers [concat [bus_centers $order_y $channel_y $pitch_y $net] \
        [bus_centers $order_x $channel_x $pitch_x $net]]
    set centers [lsort -real $centers]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $centers 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $centers end] + 0.2}]
    foreach y $centers {via3 $x $y}
}
array set ends_y [channel $order_y $channel_y $pitch_y $bus_y [concat $stubs(row_b) $risers]]
array set ends_x [channel $order_x $channel_x $pitch_x $bus_x [concat $stubs(row_a) $stubs(row_s) $drops $risers]]

# Ports in the schematic's order, then the inner nets that benches probe, all on m4 buses.
set ports {VDD VSS S1 S8 en1 en1_n en2 en2_n eq eq_n rb_en pass_on pass_n ibias vcm_pre OUTP_PRE OUTN_PRE}
set probes {vgp vgn outp outn cinp cinn x1p x1n tail vcmfb}
set index 0
foreach net [concat $ports $probes] {
    incr index
    if {[info exists ends_x($net)]} {lassign $ends_x($net) x y} else {lassign $ends_y($net) x y}
    box values [grid [expr {$x + 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.6}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal4
    if {$index <= [llength $ports]} {port make $index}
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
