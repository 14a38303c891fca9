# qcell drawn in Magic from the kit's device generators: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/qcell.tcl
# Units are microns. Every wire is a rectangle; via cuts come from Magic's contact types.

set out build/layout/qcell.gds

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}

# square via of 0.2 um between two metals, with pads of both metals
proc via {cut x y {pad 0.15}} {
    global via_metals
    foreach metal [dict get $via_metals $cut] { rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}] }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# 2 x 2 cuts of 0.2 um at a 0.45 um pitch, with pads of both metals
proc via_quad {cut x y} {
    global via_metals
    foreach metal [dict get $via_metals $cut] { rect $metal [expr {$x - 0.375}] [expr {$y - 0.375}] [expr {$x + 0.375}] [expr {$y + 0.375}] }
    foreach dx {-0.225 0.225} {
        foreach dy {-0.225 0.225} {
            rect $cut [expr {$x + $dx - 0.1}] [expr {$y + $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + $dy + 0.1}]
        }
    }
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc device {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}

# devices, gates contacted on top only and source and drain left on metal1
set m1only {nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set src [device sg13_lv_nmos w 4 l 1 {*}$m1only]
set switch [device sg13_lv_nmos w 1 l 0.13 {*}$m1only]
set invn [device sg13_lv_nmos w 0.74 l 0.13 {*}$m1only]
set invp [device sg13_lv_pmos w 1.12 l 0.13 {*}$m1only]
set dcas [device sg13_lv_nmos w 0.5 l 6 {*}$m1only]
set cascode [device sg13_lv_nmos w 2 l 0.13 nf 10 conn_gates 1 viagate 0]
set ccas [device cap_cmim w 12 l 12]
set rcas [device rppd w 0.5 l 90 bar 0 guard 0]

# Magic writes rppd without EXTBlock, so the resistor's pSD area is given as a mask hint
load $rcas
property MASKHINTS_EXTBLOCK "-0.43 -45.61 0.43 45.61"

# The generated npn13G2 fails the kit's deck; the kit's own cell is kept as read.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load qcell
box values 0 0 0 0

# DAC array
# 11 x 7 units of 4.6 x 14 um; the outer ring is dummies. Core map, top row first, x from -4 to 4:
# P pedestal, 0-4 bit, R reference, S spare tied as a dummy. The six pedestal units sit off the centre,
# which moves only the current at code 0 that the calibration absorbs.
set map {
    {R 4 3 2 P 4 P 4 R}
    {S 4 3 4 1 4 3 4 S}
    {P 4 3 2 0 2 3 4 P}
    {P 4 3 4 1 4 3 4 P}
    {R 4 S 4 S 2 3 4 R}
}
set pitch_x 4.6
set pitch_y 14.0

# centroid guard
# A swapped pair of units keeps LVS clean but moves a group's centroid, so the build stops on any bit or the
# reference more than 0.05 um off the centre unit.
proc centroid_offsets {map pitch_x pitch_y} {
    set rows [llength $map]
    set offsets {}
    foreach kind {0 1 2 3 4 R} {
        set count 0
        set sum_x 0.0
        set sum_y 0.0
        for {set row 0} {$row < $rows} {incr row} {
            set cells [lindex $map $row]
            for {set column 0} {$column < [llength $cells]} {incr column} {
                if {[lindex $cells $column] ne $kind} continue
                incr count
                set sum_x [expr {$sum_x + ($column - ([llength $cells] - 1) / 2.0) * $pitch_x}]
                set sum_y [expr {$sum_y + (($rows - 1) / 2.0 - $row) * $pitch_y}]
            }
        }
        if {$count == 0} { error "centroid guard: no unit of kind $kind in the map" }
        lappend offsets $kind [expr {$sum_x / $count}] [expr {$sum_y / $count}]
    }
    return $offsets
}

foreach {kind dx dy} [centroid_offsets $map $pitch_x $pitch_y] {
    if {abs($dx) > 0.05 || abs($dy) > 0.05} {
        puts stderr [format "centroid guard: group %s is off centre by %.2f um in x and %.2f um in y" $kind $dx $dy]
        exit 1
    }
}

set columns 11
set rows 7
set width [expr {$columns * $pitch_x}]
set axis [expr {$width / 2}]

# tracks: metal2 under each row (A) and over it (B), metal3 trunks on the left
set track_a {vss 0.4 vdd_lv 0.9 dac 1.4 mid 1.9 ib 2.4}
set track_b {}
foreach {index net} {0 ib 1 vdd_lv 2 vss 3 code0 4 code1 5 code2 6 code3 7 code4 8 code0b 9 code1b 10 code2b 11 code3b 12 code4b 13 gcas} {
    lappend track_b $net [expr {7.3 + 0.5 * $index}]
}

# trunk centres and half widths
# The tail reaches 0.7 mA (fast process, code 31, 125 C, reference 3 sigma high), about 19 uA a unit, and vss
# takes it with the four reference units, about 0.78 mA. The kit rates Metal3 at 2 mA/um above 0.3 um width
# and each Via1 to Via4 cut at 0.4 mA (SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# 11 years at 105 C). We halve both for 125 C, so the vss, vdd_lv and dac trunks are 1 um wide and no cut
# on the tail path carries more than 0.2 mA. Every row's taps on those three trunks, each collector's Via1
# and Via2 and the emitters' Via2 have 2 x 2 cuts. The cascode's five drain and six source fingers share the
# tail over single Via2 cuts, and each unit's own Via1 carries one unit.
set trunk_nets {gcas vss vdd_lv ib code0 code1 code2 code3 code4 code0b code1b code2b code3b code4b dac}
array set trunk {gcas -12.0 vss -10.9 vdd_lv -9.6 ib -8.6 dac -1.6}
foreach net {code0 code1 code2 code3 code4 code0b code1b code2b code3b code4b} index {0 1 2 3 4 5 6 7 8 9} {
    set trunk($net) [expr {-8.0 + 0.6 * $index}]
}
foreach net $trunk_nets {
    set trunk_half($net) [expr {$net in {vss vdd_lv dac} ? 0.5 : 0.15}]
}

# one unit: gate nets of source, on and off switch; drain nets of on and off switch
proc unit {x y src_gate on_gate off_gate on_drain off_drain mid_net} {
    global src switch track_a track_b
    place $src [expr {$x + 1.0}] [expr {$y + 4.595}]
    place $switch [expr {$x + 2.75}] [expr {$y + 3.095}]
    place $switch [expr {$x + 3.85}] [expr {$y + 3.095}]

    # substrate tap under the source's vss strip
    rect psubdiff [expr {$x + 1.2}] [expr {$y - 0.12}] [expr {$x + 2.2}] [expr {$y + 0.33}]
    rect psubdiffcont [expr {$x + 1.61}] [expr {$y + 0.025}] [expr {$x + 1.77}] [expr {$y + 0.185}]

    # source and drain strips down to channel A
    foreach {left net top} [list 0.18 $mid_net 2.6 1.56 vss 2.6 2.365 $mid_net 2.6 2.875 $on_drain 2.6 \
                                3.465 $mid_net 2.6 3.975 $off_drain 2.6] {
        set level [expr {$y + [dict get $track_a $net]}]
        set bottom [expr {$net eq "vss" && $left == 1.56 ? $y - 0.07 : $level - 0.15}]
        rect metal1 [expr {$x + $left}] $bottom [expr {$x + $left + 0.26}] [expr {$y + $top}]
        via via1 [expr {$x + $left + 0.13}] $level 0.13
    }
    if {$mid_net eq "mid"} {
        set level [expr {$y + 1.9}]
        rect metal2 [expr {$x + 0.1}] [expr {$level - 0.13}] [expr {$x + 3.8}] [expr {$level + 0.13}]
    }

    # gates up to channel B
    foreach {centre net pad} [list 1.0 $src_gate 6.64 2.75 $on_gate 3.64 3.85 $off_gate 3.64] {
        set level [expr {$y + [dict get $track_b $net]}]
        rect metal1 [expr {$x + $centre - 0.13}] [expr {$y + $pad}] [expr {$x + $centre + 0.13}] [expr {$level + 0.15}]
        via via1 [expr {$x + $centre}] $level 0.13
    }
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set kind S
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set kind [lindex $map [expr {$rows - 2 - $row}] [expr {$column - 1}]]
        }
        switch $kind {
            S { unit $x $y vss vss vss vss vss vss }
            P { unit $x $y ib vdd_lv vss dac vdd_lv mid }
            R { unit $x $y ib gcas vss ib vdd_lv mid }
            default { unit $x $y ib code$kind code${kind}b dac vdd_lv mid }
        }
    }

    # row tracks, each from its trunk across the row
    # A row carries at most nine units (0.17 mA, 43 uA a cut) to its vss, vdd_lv and dac trunks. Their 2 x 2
    # taps stand 0.245 um off the track, so that the pad's edge lines up with the track's edge on the side of
    # the nearest other track.
    foreach {track shifts} [list $track_a {vss 0.245 vdd_lv 0.245 dac 0.245} $track_b {vss 0.245 vdd_lv -0.245}] {
        foreach {net level} $track {
            if {$net eq "mid"} continue
            set level [expr {$y + $level}]
            set right [expr {$width - 0.1}]
            if {$row == 0 && $net eq "vdd_lv" && $level < 1} { set right 53.2 }
            rect metal2 [expr {$trunk($net) - 0.15}] [expr {$level - 0.13}] $right [expr {$level + 0.13}]
            if {[dict exists $shifts $net]} {
                via_quad via2 $trunk($net) [expr {$level + [dict get $shifts $net]}]
            } else {
                via via2 $trunk($net) $level
            }
        }
    }
}

# trunks; vss, gcas and dac go on to the core above the array
set bottom -35.0
set trunk_tops {vss 103.88 gcas 103.37 dac 99.2}
foreach net $trunk_nets {
    set top [expr {[dict exists $trunk_tops $net] ? [dict get $trunk_tops $net] : 98.0}]
    set low [expr {$net in {dac gcas} ? 0.0 : $bottom}]
    rect metal3 [expr {$trunk($net) - $trunk_half($net)}] $low [expr {$trunk($net) + $trunk_half($net)}] $top
}

# complements of the code, one inverter per bit below the array
for {set bit 0} {$bit < 5} {incr bit} {
    set y [expr {-6.0 - 5.0 * $bit}]
    set xn -18.0
    set xp -15.0
    place $invn $xn [expr {$y + 2.465}]
    place $invp $xp [expr {$y + 2.655}]
    rect nwell [expr {$xp - 0.715}] [expr {$y + 0.06}] [expr {$xp + 1.1}] [expr {$y + 3.43}]

    # taps
    rect psubdiff [expr {$xn - 1.0}] [expr {$y - 0.15}] [expr {$xn - 0.105}] [expr {$y + 0.3}]
    rect psubdiffcont [expr {$xn - 0.335}] [expr {$y + 0.07}] [expr {$xn - 0.175}] [expr {$y + 0.23}]
    rect nsubdiff [expr {$xp + 0.105}] [expr {$y + 0.3}] [expr {$xp + 0.86}] [expr {$y + 0.75}]
    rect nsubdiffcont [expr {$xp + 0.175}] [expr {$y + 0.47}] [expr {$xp + 0.335}] [expr {$y + 0.63}]

    # strips down to the lines, gates up to the input bar
    foreach {left bottom level} [list [expr {$xn - 0.385}] [expr {$y - 0.02}] 0.4 [expr {$xn + 0.125}] [expr {$y + 1.25}] 1.4 \
                                     [expr {$xp - 0.385}] [expr {$y + 1.25}] 1.4 [expr {$xp + 0.125}] [expr {$y + 0.35}] 0.9] {
        rect metal1 $left $bottom [expr {$left + 0.26}] [expr {$y + 2.2}]
        via via1 [expr {$left + 0.13}] [expr {$y + $level}] 0.13
    }
    rect metal1 [expr {$xn - 0.13}] [expr {$y + 2.88}] [expr {$xn + 0.13}] [expr {$y + 3.96}]
    rect metal1 [expr {$xp - 0.13}] [expr {$y + 3.26}] [expr {$xp + 0.13}] [expr {$y + 3.96}]
    rect metal1 [expr {$xn - 0.13}] [expr {$y + 3.7}] [expr {$xp + 0.13}] [expr {$y + 3.96}]
    via via1 [expr {$xn + 0.4}] [expr {$y + 3.83}] 0.13

    foreach {net start level} [list vss [expr {$xn - 0.385}] 0.4 vdd_lv [expr {$xp + 0.125}] 0.9 \
                                   code${bit}b [expr {$xn + 0.125}] 1.4 code$bit [expr {$xn + 0.27}] 3.83] {
        set level [expr {$y + $level}]
        rect metal2 [expr {$start - 0.05}] [expr {$level - 0.13}] [expr {$trunk($net) + 0.15}] [expr {$level + 0.13}]
        via via2 $trunk($net) $level
    }
}

# Pair and cascode
# Mirror images about the array's axis; a and b take the same lengths of the same layers to both devices.
set yc 102.0
set yp 107.8
set ytop 112.5
set half 3.55

place $cascode $axis $yc
rect metal3 [expr {$axis - 2.7}] [expr {$yc - 1.15}] [expr {$axis + 2.7}] [expr {$yc - 0.35}]
rect metal3 [expr {$axis - 2.2}] [expr {$yc + 0.35}] [expr {$axis + 2.2}] [expr {$yc + 1.05}]
for {set finger 0} {$finger <= 10} {incr finger} {
    set x [expr {$axis - 2.55 + 0.51 * $finger}]
    if {$finger % 2} { set level [expr {$yc + 0.5}] } else { set level [expr {$yc - 0.5}] }
    rect via2 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
}

# dac from its trunk to the cascode's sources, 1 um wide for the tail current
rect metal3 [expr {$trunk(dac) - 0.5}] 98.2 [expr {$axis + 0.5}] 99.2
rect metal3 [expr {$axis - 0.5}] 98.2 [expr {$axis + 0.5}] [expr {$yc - 0.35}]

place npn13G2 [expr {$axis - $half}] $yp
place npn13G2 [expr {$axis + $half}] $yp h

# tail: both emitters, then down to the cascode's drains, 0.175 mA a cut
rect metal2 [expr {$axis - 2.7}] [expr {$yp - 0.4}] [expr {$axis + 2.7}] [expr {$yp + 0.4}]
via_quad via2 $axis $yp
rect metal3 [expr {$axis - 0.5}] [expr {$yc + 0.35}] [expr {$axis + 0.5}] [expr {$yp + 0.4}]

# cross-coupling: each net drops from its collector and rises to the other base
foreach {net side level} {a -1 0.4 b 1 -0.4} {
    set outer [expr {$axis + $side * ($half + 0.45)}]
    set inner [expr {$axis - $side * ($half - 0.45)}]
    set h [expr {$yp + $level}]
    rect metal3 [expr {$outer - 0.15}] [expr {$h - 0.15}] [expr {$outer + 0.15}] $ytop
    rect metal3 [expr {$inner - 0.15}] [expr {$yp - 1.29}] [expr {$inner + 0.15}] [expr {$h + 0.15}]
    rect metal4 [expr {min($outer, $inner) - 0.15}] [expr {$h - 0.15}] [expr {max($outer, $inner) + 0.15}] [expr {$h + 0.15}]
    via via3 $outer $h
    via via3 $inner $h

    # collector strip
    # A collector can take the whole tail as the pair limits, 0.175 mA a cut. The cuts stand 0.27 um above
    # the strip's centre to keep their Metal2 pad 0.255 um clear of the emitter's Metal2 below it.
    via_quad via1 $outer [expr {$yp + 1.4}]
    via_quad via2 $outer [expr {$yp + 1.4}]

    # base strip
    set y [expr {$yp - 1.14}]
    rect metal1 [expr {$inner - 0.15}] [expr {$y - 0.11}] [expr {$inner + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$inner - 0.35}] [expr {$y - 0.11}] [expr {$inner + 0.35}] [expr {$y + 0.11}]
    rect via1 [expr {$inner - 0.1}] [expr {$y - 0.1}] [expr {$inner + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$inner - 0.1}] [expr {$y - 0.1}] [expr {$inner + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$inner - 0.15}] [expr {$y - 0.15}] [expr {$inner + 0.15}] [expr {$y + 0.15}]
    pin $net metal3 [expr {$outer - 0.15}] [expr {$ytop - 0.3}] [expr {$outer + 0.15}] $ytop
}

# substrate taps between cascode and pair, fed from the vss trunk
set tap [expr {$yc + 1.73}]
rect psubdiff [expr {$axis - 7.0}] [expr {$tap - 0.18}] [expr {$axis + 7.0}] [expr {$tap + 0.18}]
rect psubdiffcont [expr {$axis - 6.9}] [expr {$tap - 0.08}] [expr {$axis + 6.9}] [expr {$tap + 0.08}]
rect metal1 [expr {$axis - 6.95}] [expr {$tap - 0.15}] [expr {$axis + 6.95}] [expr {$tap + 0.15}]
rect metal2 [expr {$trunk(vss) - 0.15}] [expr {$tap - 0.15}] 48.0 [expr {$tap + 0.15}]
via via2 $trunk(vss) $tap
foreach x [list [expr {$axis - 6.5}] [expr {$axis - 1.5}] [expr {$axis + 1.5}] [expr {$axis + 6.5}]] {
    via via1 $x $tap
}

# Cascode gate bias
# gcas runs on metal1 from the cascode's gate bar to the resistor, the diode and the MIM capacitor, and
# left to its trunk, which takes it down to the reference units.
set gcas [expr {$yc + 1.22}]
rect metal1 [expr {$axis + 2.5}] [expr {$gcas - 0.08}] 53.15 [expr {$gcas + 0.08}]
rect metal1 [expr {$trunk(gcas) - 0.15}] [expr {$gcas - 0.08}] [expr {$axis - 2.5}] [expr {$gcas + 0.08}]
via via1 $trunk(gcas) $gcas 0.2
via via2 $trunk(gcas) $gcas 0.2

# diode, drain strip shorted to its gate; source through a metal2 riser to vss
set half_l 3.0
set xd [expr {47.8 - $half_l}]
set yd 101.5
place $dcas $xd $yd
set xs_d [expr {$xd + $half_l}]
rect metal1 [expr {$xd - $half_l - 0.32}] [expr {$yd - 0.0}] [expr {$xd - $half_l + 0.2}] [expr {$yd + 0.455}]
rect metal1 [expr {$xd - 0.15}] [expr {$yd + 0.3}] [expr {$xd + 0.15}] [expr {$gcas + 0.08}]
rect psubdiff [expr {$xs_d - 0.6}] [expr {$yd - 1.3}] [expr {$xs_d + 0.6}] [expr {$yd - 0.85}]
rect psubdiffcont [expr {$xs_d + 0.11}] [expr {$yd - 1.155}] [expr {$xs_d + 0.27}] [expr {$yd - 0.995}]
rect metal1 [expr {$xs_d + 0.06}] [expr {$yd - 1.25}] [expr {$xs_d + 0.32}] [expr {$yd + 0.085}]
via via1 [expr {$xs_d + 0.19}] [expr {$yd - 0.1}] 0.13
rect metal2 [expr {$xs_d + 0.04}] [expr {$yd - 0.25}] [expr {$xs_d + 0.34}] [expr {$tap + 0.15}]

# resistor from vdd_lv (row 0 track) up to gcas
set xres 53.0
set yres 56.15
place $rcas $xres $yres
rect metal2 [expr {$xres - 0.2}] 0.77 [expr {$xres + 0.2}] [expr {$yres - 45.2}]
rect metal1 [expr {$xres - 0.23}] [expr {$yres + 45.2}] [expr {$xres + 0.23}] [expr {$gcas + 0.08}]
rect metal2 [expr {$xres - 0.2}] [expr {$yres + 45.0}] [expr {$xres + 0.2}] [expr {$yres + 45.45}]

# MIM decoupling: top plate to gcas through a via stack, bottom plate to vss
set xm 39.8
set ym 112.0
place $ccas $xm $ym
rect metal6 [expr {$xm - 5.8}] [expr {$ym - 5.8}] [expr {$xm + 5.8}] [expr {$ym + 5.8}]
set xs 35.0
set ys [expr {$yc + 0.7}]
rect metal1 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$gcas + 0.08}]
via via1 $xs $ys 0.2
via via2 $xs $ys 0.2
via via3 $xs $ys 0.2
via via4 $xs $ys 0.31
rect via5 [expr {$xs - 0.31}] [expr {$ys - 0.31}] [expr {$xs + 0.31}] [expr {$ys + 0.31}]
rect metal6 [expr {$xs - 0.82}] [expr {$ys - 0.82}] [expr {$xs + 0.82}] [expr {$ym - 5.0}]
rect metal5 [expr {$xm + 6.0}] [expr {$tap - 0.3}] [expr {$xm + 8.2}] [expr {$ym - 5.8}]
via via2 46.9 $tap 0.2
via via3 46.9 $tap 0.2
via via4 46.9 $tap 0.2

# ports at the ends of the trunks
foreach {net name} {vss vss vdd_lv vdd_lv ib ib code0 code0 code1 code1 code2 code2 code3 code3 code4 code4} {
    pin $name metal3 [expr {$trunk($net) - 0.15}] $bottom [expr {$trunk($net) + 0.15}] [expr {$bottom + 0.3}]
}

file mkdir [file dirname $out]
gds write $out
quit -noprompt
