# araqsel_core from the kit's device generators; make layout runs it in build/layout

set column_pitch 12.2
set row_pitch 9.35
set slot_pitch 3.05
set line_pitch 1.2
set gate_pitch 0.8
set edge 80.0

# coordinates are in um, u measured outward from the axis; side -1 is P (left), side 1 is N
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc side_rect {side layer u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc both_rect {layer u1 y1 u2 y2} {
    foreach side {-1 1} { side_rect $side $layer $u1 $y1 $u2 $y2 }
}

array set cut {via1 0.13 via2 0.14 via3 0.16}
array set pad {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}

proc via {side kind u y} {
    global cut pad
    set half $cut($kind)
    foreach layer $pad($kind) {
        set outer [expr {$half + 0.06}]
        side_rect $side $layer [expr {$u - $outer}] [expr {$y - $outer}] [expr {$u + $outer}] [expr {$y + $outer}]
    }
    side_rect $side $kind [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc place {cell side u y {orientation ""}} {
    set x [expr {$side * $u}]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
}

# device cells
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.75 l 7.75]
set nfet6 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt w 6 l 0.5 viagt 100]
set nfet3 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt w 3 l 0.5 viagt 100]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 6 l 0.35 nf 2 viagt 100]

# start from an empty cell, never from the last run's
file delete araqsel_core.mag
load araqsel_core
box values 0 0 0 0

# nets by side
set nets(-1) {itop I_TOP_P atop A_TOP_P btop B_TOP_P ain AIN abot A_BOT_P bbot B_BOT_P
    aout AOP bout BOP cross BON bin BIN bip BIP vcm VCM ip IIP in IIN qp QIP qn QIN}
set nets(1) {itop I_TOP_N atop A_TOP_N btop B_TOP_N ain AIP abot A_BOT_N bbot B_BOT_N
    aout AON bout BON cross BOP bin BIP bip BIN vcm VCM ip IIN in IIP qp QIN qn QIP}

proc net {side role} {
    global nets
    return [dict get $nets($side) $role]
}

# the driven plates leave the array downward and the ota-side plates upward, so the two never
# cross. each band runs in metal2 outward from the array, with grounded lines between groups.
set per_side {itop atop btop aout ain abot bbot}

proc draw_lines {names y step} {
    global edge per_side line_y
    set shields {}
    foreach name $names {
        if {$name eq "shield"} {
            lappend shields $y
            rect m2 -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        } elseif {$name in $per_side} {
            set line_y($name) $y
            both_rect m2 0.3 [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        } else {
            set line_y($name) $y
            rect m2 -$edge [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        }
        set y [expr {$y + $step}]
    }
    return [list $y $shields]
}

lassign [draw_lines {itop atop btop shield aout BOP BON shield IIP IIN QIP QIN} -6.0 -$line_pitch] y lower_shields
set rail_top [expr {$y - 0.4}]
lassign [draw_lines {ain shield abot shield bbot shield BIP BIN shield VCM} 34.4 $line_pitch] y upper_shields
set rail_bottom $y

proc line_of {side role} {
    global line_y
    if {[info exists line_y($role)]} { return $line_y($role) }
    return $line_y([net $side $role])
}

# capacitor array: bank b, bank a, i, i, bank a, bank b outward from the axis on each side,
# two rows of units with a ring of dummies around them. the met3 bottom plate takes the driven
# net and the capm top plate the ota side, in the schematic's terminal order.
set columns {btop atop itop itop atop btop}
array set plates {itop ain atop abot btop bbot}

# facing 1 turns a unit's met3 contact edge outward. alternate columns face each other with
# like edges, so every gap holds two driven edges or two ota-side edges, and each group has
# one column of each facing. the dummy column keeps the generator's orientation.
set facing {-1 1 -1 1 -1 1 -1}

for {set position 0} {$position <= 6} {incr position} {
    set u [expr {($position + 0.5) * $column_pitch}]
    set f [lindex $facing $position]
    for {set row 0} {$row <= 3} {incr row} {
        foreach side {-1 1} {
            place $unit $side $u [expr {$row * $row_pitch}] [expr {$side * $f < 0 ? "h" : ""}]
        }
    }
}

# active units: rows strapped, bottom plate along the driven edge in metal3, top plate over
# the unit in metal4
set y1 $row_pitch
set y2 [expr {2 * $row_pitch}]
set top_row [expr {3 * $row_pitch}]
set shield_top 33.4
foreach side {-1 1} {
    for {set position 0} {$position < 6} {incr position} {
        set u [expr {($position + 0.5) * $column_pitch}]
        set f [lindex $facing $position]
        set bottom [lindex $columns $position]
        set top $plates($bottom)

        side_rect $side m3 [expr {$u + $f * 3.4}] [expr {$y1 + 4.0}] [expr {$u + $f * 4.8}] [expr {$y2 - 4.0}]
        side_rect $side m4 [expr {$u - $f * 2.0}] [expr {$y1 + 3.6}] [expr {$u + $f * 1.0}] [expr {$y2 - 3.6}]

        # driven plate down past the lower dummy row
        set track [expr {$u + $f * ($column_pitch / 2 - 0.55)}]
        set landing [line_of $side $bottom]
        side_rect $side m3 [expr {$track + $f * 0.25}] [expr {$y1 - 4.075}] [expr {$u + $f * 4.8}] [expr {$y1 - 3.275}]
        side_rect $side m3 [expr {$track - 0.25}] [expr {$landing - 0.2}] [expr {$track + 0.25}] [expr {$y1 - 3.275}]
        via $side via2 $track $landing

        # ota-side plate up past the upper dummy row
        set track [expr {$u - $f * ($column_pitch / 2 - 1.03)}]
        set landing [line_of $side $top]
        side_rect $side m4 [expr {$u - $f * 4.4}] [expr {$y2 + 2.88}] [expr {$track - $f * 0.25}] [expr {$y2 + 3.68}]
        side_rect $side m4 [expr {$track - 0.25}] [expr {$y2 + 2.88}] [expr {$track + 0.25}] [expr {$landing - 0.4}]
        via $side via3 $track [expr {$landing - 0.6}]
        side_rect $side m3 [expr {$track - 0.22}] [expr {$landing - 0.8}] [expr {$track + 0.22}] [expr {$landing + 0.2}]
        via $side via2 $track $landing

        # grounded metal4 between the two ota-side edges of a gap, tied to a lower dummy
        if {$f < 0} {
            set gap [expr {$u + $column_pitch / 2}]
            side_rect $side m4 [expr {$gap - 0.35}] -1.0 [expr {$gap + 0.35}] $shield_top
            side_rect $side m4 [expr {$u + 4.0}] -1.0 $gap 1.0
        }
    }
}

# dummies: top plate shorted to the bottom plate, ring joined in metal3, bottom row through a metal2 rail
set dummy_u [expr {6.5 * $column_pitch}]
for {set position 0} {$position <= 6} {incr position} {
    set u [expr {($position + 0.5) * $column_pitch}]
    set f [lindex $facing $position]
    foreach row {0 3} {
        both_rect m4 [expr {$u + $f * 4.4}] [expr {$row * $row_pitch - 1.0}] [expr {$u + $f * 2.9}] [expr {$row * $row_pitch + 1.0}]
    }
    foreach side {-1 1} { via $side via2 [expr {$u + $f * 3.7}] 0 }
}
both_rect m3 0 [expr {$top_row - 4.075}] $dummy_u [expr {$top_row + 4.075}]
for {set row 1} {$row <= 2} {incr row} {
    both_rect m4 [expr {$dummy_u - 4.4}] [expr {$row * $row_pitch - 1.0}] [expr {$dummy_u - 2.9}] [expr {$row * $row_pitch + 1.0}]
}
both_rect m3 [expr {$dummy_u - 4.805}] 0 [expr {$dummy_u + 4.805}] $top_row
rect m2 [expr {-$dummy_u}] -0.5 $dummy_u 0.5

# switches under the array, four to a column pitch: transmission-gate pfets at the axis, then
# one slot left empty to keep the thick-oxide marker off the n-well, then the nfets.
# the ota-side switches sit above the array, upside down, with the auto-zero switch outermost.
# slot, cell, gate, capacitor side, other side
set lower_switches {
    0  pfet TRK_I_PI_B itop ip
    1  pfet TRK_I_NI_B itop in
    2  pfet TRK_I_PQ_B itop qp
    3  pfet TRK_I_NQ_B itop qn
    4  pfet TRK_A_P_B atop qp
    5  pfet TRK_A_N_B atop qn
    6  pfet TRK_B_P_B btop ip
    7  pfet TRK_B_N_B btop in
    9  nfet6 TRK_I_PI itop ip
    10 nfet6 TRK_I_NI itop in
    11 nfet6 TRK_I_PQ itop qp
    12 nfet6 TRK_I_NQ itop qn
    13 nfet6 TRK_A_P atop qp
    14 nfet6 TRK_A_N atop qn
    15 nfet6 TRK_B_P btop ip
    16 nfet6 TRK_B_N btop in
    17 nfet6 HLD_I itop aout
    18 nfet6 HLD_A atop bout
    19 nfet6 HLD_B btop cross
}
set upper_switches {
    21 nfet3 HLD_B bbot bip
    22 nfet3 BP_B bbot vcm
    23 nfet3 HLD_A abot bin
    24 nfet3 BP_A abot vcm
    25 nfet3 AZ_I ain aout
}

# outer verticals in metal3 beyond the dummy column: the i output up to the auto-zero switch,
# and both hold gates, which drive switches in both bands
array set vertical_u {aout 85.6 HLD_A 86.8 HLD_B 88.0}

# gate lines under the lower row: pfet gates across the pfet group only, nfet gates across the whole core
set y [expr {$rail_top - 9.0}]
foreach name {TRK_I_PI_B TRK_I_NI_B TRK_I_PQ_B TRK_I_NQ_B TRK_A_P_B TRK_A_N_B TRK_B_P_B TRK_B_N_B} {
    set line_y($name) $y
    rect m2 -25.5 [expr {$y - 0.2}] 25.5 [expr {$y + 0.2}]
    set y [expr {$y - $gate_pitch}]
}
set y [expr {$y - 0.2}]
foreach name {HLD_A HLD_B HLD_I TRK_I_PI TRK_I_NI TRK_I_PQ TRK_I_NQ TRK_A_P TRK_A_N TRK_B_P TRK_B_N} {
    set line_y($name) $y
    set reach [expr {[info exists vertical_u($name)] ? $vertical_u($name) + 0.3 : $edge}]
    rect m2 -$reach [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
    set y [expr {$y - $gate_pitch}]
}

# gate lines over the upper row
set upper_center [expr {$rail_bottom + 2.58}]
set y [expr {$upper_center + 3.2}]
foreach name {AZ_I BP_A BP_B HLD_A HLD_B} {
    set upper_y($name) $y
    set reach [expr {[info exists vertical_u($name)] ? $vertical_u($name) + 0.3 : $edge}]
    rect m2 -$reach [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
    set y [expr {$y + $gate_pitch}]
}

# per cell: top of the guard ring's metal1 and centre of the lower gate contact, from the device centre
array set ring_top {pfet 3.945 nfet6 4.08 nfet3 2.58}
array set gate_pad {pfet -3.32 nfet6 -3.275 nfet3 -1.775}

# a switch's source and drain strips in metal3 to their lines; flip 1 is upside down
proc strips {side list flip} {
    foreach {strip_u strip_y role} $list {
        set top [line_of $side $role]
        side_rect $side m3 [expr {$strip_u - 0.2}] $strip_y [expr {$strip_u + 0.2}] [expr {$flip ? $top - 0.2 : $top + 0.2}]
        via $side via2 $strip_u $top
    }
}

foreach {slot kind gate plate_role other_role} $lower_switches {
    set u [expr {($slot + 0.5) * $slot_pitch}]
    set yc [expr {$rail_top - $ring_top($kind)}]
    foreach side {-1 1} {
        place [set $kind] $side $u $yc

        # gate down to its line
        set pad_y [expr {$yc + $gate_pad($kind)}]
        if {$kind eq "pfet"} {
            foreach bridge_y [list $pad_y [expr {$yc - $gate_pad(pfet)}]] {
                side_rect $side m1 [expr {$u - 0.475}] [expr {$bridge_y - 0.115}] [expr {$u + 0.475}] [expr {$bridge_y + 0.115}]
            }
        }
        side_rect $side m1 [expr {$u - 0.15}] [expr {$line_y($gate) - 0.2}] [expr {$u + 0.15}] $pad_y
        via $side via1 $u $line_y($gate)

        # source and drain up to their lines; the capacitor-side strip is the one farther from
        # the array's exit tracks, which also come down to those lines
        if {$kind eq "pfet"} {
            via $side via1 $u [expr {$yc - 1.5}]
            via $side via2 $u [expr {$yc - 1.0}]
            side_rect $side m2 [expr {$u - 0.2}] [expr {$yc - 1.7}] [expr {$u + 0.2}] [expr {$yc - 0.8}]
            set list [list $u [expr {$yc - 1.0}] $plate_role [expr {$u + 1.1}] [expr {$yc + 1.5}] $other_role]
            foreach offset {-0.64 0.64} { via $side via1 [expr {$u + $offset}] [expr {$yc + 1.5}] }
            side_rect $side m2 [expr {$u - 0.84}] [expr {$yc + 1.3}] [expr {$u + 1.3}] [expr {$yc + 1.7}]
            via $side via2 [expr {$u + 1.1}] [expr {$yc + 1.5}]
        } else {
            set phase [expr {fmod($u, $column_pitch)}]
            set toward [expr {$phase < $column_pitch / 2 ? 0.395 : -0.395}]
            set list [list [expr {$u + $toward}] [expr {$yc - 0.5}] $plate_role \
                [expr {$u - $toward}] [expr {$yc - 0.5}] $other_role]
            foreach offset {-0.395 0.395} {
                via $side via1 [expr {$u + $offset}] [expr {$yc - 1.0}]
                via $side via2 [expr {$u + $offset}] [expr {$yc - 0.5}]
                side_rect $side m2 [expr {$u + $offset - 0.2}] [expr {$yc - 1.2}] [expr {$u + $offset + 0.2}] [expr {$yc - 0.3}]
            }
        }
        strips $side $list 0
    }
}

foreach {slot kind gate plate_role other_role} $upper_switches {
    set u [expr {($slot + 0.5) * $slot_pitch}]
    set yc $upper_center
    foreach side {-1 1} {
        place [set $kind] $side $u $yc v

        # gate up to its line
        set pad_y [expr {$yc - $gate_pad($kind)}]
        side_rect $side m1 [expr {$u - 0.15}] $pad_y [expr {$u + 0.15}] [expr {$upper_y($gate) + 0.2}]
        via $side via1 $u $upper_y($gate)

        # capacitor side on the inner strip, down to its line
        foreach offset {-0.395 0.395} {
            via $side via1 [expr {$u + $offset}] [expr {$yc + 1.0}]
            side_rect $side m2 [expr {$u + $offset - 0.2}] [expr {$yc + 0.3}] [expr {$u + $offset + 0.2}] [expr {$yc + 1.2}]
        }
        set list [list [expr {$u - 0.395}] [expr {$yc + 0.5}] $plate_role]
        via $side via2 [expr {$u - 0.395}] [expr {$yc + 0.5}]
        if {$other_role eq "aout"} {
            side_rect $side m2 [expr {$u + 0.195}] [expr {$yc + 0.8}] [expr {$vertical_u(aout) + 0.3}] [expr {$yc + 1.2}]
            via $side via2 $vertical_u(aout) [expr {$yc + 1.0}]
        } else {
            lappend list [expr {$u + 0.395}] [expr {$yc + 0.5}] $other_role
            via $side via2 [expr {$u + 0.395}] [expr {$yc + 0.5}]
        }
        strips $side $list 1
    }
}

# outer verticals and their line ends
set aout_y $line_y(aout)
both_rect m2 $edge [expr {$aout_y - 0.25}] [expr {$vertical_u(aout) + 0.3}] [expr {$aout_y + 0.25}]
foreach side {-1 1} {
    side_rect $side m3 [expr {$vertical_u(aout) - 0.3}] [expr {$aout_y - 0.3}] [expr {$vertical_u(aout) + 0.3}] [expr {$upper_center + 1.3}]
    via $side via2 $vertical_u(aout) $aout_y
    foreach name {HLD_A HLD_B} {
        set vu $vertical_u($name)
        side_rect $side m3 [expr {$vu - 0.3}] [expr {$line_y($name) - 0.3}] [expr {$vu + 0.3}] [expr {$upper_y($name) + 0.3}]
        via $side via2 $vu $line_y($name)
        via $side via2 $vu $upper_y($name)
    }
}

# supply rails on the top rings: vdda over the pfets, vss over the nfets and up to the dummy ring.
# the upper row's rings face down onto their own vss rail, tied to the upper dummy row.
rect nwell -24.5 [expr {$rail_top - 8.1}] 24.5 [expr {$rail_top + 0.2}]
rect m1 -24.0 [expr {$rail_top - 0.23}] 24.0 $rail_top
both_rect m1 27.5 [expr {$rail_top - 0.23}] [expr {$dummy_u + 0.3}] $rail_top
both_rect m1 63.0 $rail_bottom [expr {$dummy_u + 0.3}] [expr {$rail_bottom + 0.23}]
foreach side {-1 1} {
    via $side via1 $dummy_u [expr {$rail_top - 0.225}]
    via $side via2 $dummy_u [expr {$rail_top + 0.4}]
    side_rect $side m2 [expr {$dummy_u - 0.2}] [expr {$rail_top - 0.4}] [expr {$dummy_u + 0.2}] [expr {$rail_top + 0.6}]
    side_rect $side m3 [expr {$dummy_u - 0.3}] [expr {$rail_top + 0.4}] [expr {$dummy_u + 0.3}] -3.0
    foreach y $lower_shields { via $side via2 $dummy_u $y }

    via $side via1 $dummy_u [expr {$rail_bottom + 0.115}]
    via $side via2 $dummy_u [expr {$rail_bottom - 0.4}]
    side_rect $side m2 [expr {$dummy_u - 0.2}] [expr {$rail_bottom - 0.6}] [expr {$dummy_u + 0.2}] [expr {$rail_bottom + 0.3}]
    side_rect $side m3 [expr {$dummy_u - 0.3}] $top_row [expr {$dummy_u + 0.3}] [expr {$rail_bottom - 0.2}]
    foreach y $upper_shields { via $side via2 $dummy_u $y }
}

# labels at the lines' outer ends; ports in the schematic's order
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
foreach name [array names line_y] {
    if {$name in $per_side} {
        foreach side {-1 1} { pin [net $side $name] m2 [expr {$side * ($edge - 0.5)}] $line_y($name) }
    } elseif {[string match TRK*_B $name]} {
        pin $name m2 -25.0 $line_y($name)
    } else {
        pin $name m2 [expr {0.5 - $edge}] $line_y($name)
    }
}
foreach name {AZ_I BP_A BP_B} { pin $name m2 [expr {0.5 - $edge}] $upper_y($name) }
pin VDDA m1 0 [expr {$rail_top - 0.115}]
pin VSS m1 [expr {0.5 - $dummy_u}] [expr {$rail_top - 0.115}]

set ports {VDDA VSS IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
    AZ_I HLD_I TRK_I_PI TRK_I_PI_B TRK_I_NI TRK_I_NI_B TRK_I_PQ TRK_I_PQ_B TRK_I_NQ TRK_I_NQ_B
    BP_A HLD_A TRK_A_P TRK_A_P_B TRK_A_N TRK_A_N_B BP_B HLD_B TRK_B_P TRK_B_P_B TRK_B_N TRK_B_N_B}
set index 1
foreach name $ports {
    findlabel $name
    port make $index
    incr index
}

select top cell
writeall force araqsel_core $unit $nfet6 $nfet3 $pfet
gds write araqsel_core
quit -noprompt
