# Draws the output core (cells/output_stage.spice) and writes output_stage.gds

# finger order of each row, left to right (D dummy, A p side, B n side)
set order(main) "D A B B A D"
set order(aux)  "D A B B A D"
set order(cas)  "D A B B A B A A B D"

# sizes per side in um, as in cells/output_stage.spice, the cascode split over two rows
set device(main) {class lv w 60 l 0.13 ng 30 rows 1}
set device(aux)  {class lv w 100 l 0.13 ng 50 rows 1}
set device(cas)  {class hv w 320 l 0.45 ng 32 rows 2}
set dummy_fingers 2

# placement in um
set unit_gap 0.8
set row_gap 6.0
set cas_center 26.0
set cas_shift 6.0
set ring_width 1.0
set ring_space 4.0

# wiring of the lv rows in um, for the upper half
# The core is mirrored about the main and auxiliary rows, and every lv stripe
# has a riser up and one down, so each riser carries exactly half its stripe's
# current. Each half has a cascode row of its own.
set lv_riser_width 0.2
set lv_source_landing 0.72
set gate_line {2.0 2.6}
set tap_strip {2.9 3.5}
set gate_stub_width 0.4
set bus(vss_low) {3.2 8.2}
set bus(sp) {8.7 13.2}
set bus(sn) {13.7 18.2}
set bus(vss_mid) {18.7 19.7}

# wiring of the cascode rows
set hv_riser_width 0.5
set hv_wide_riser 0.6
set hv_wide_from 0.31
set source_riser_width 0.6
set cas_gate_width 0.6
set bus(vss_out) {32.3 33.3}
set bus(inner) {33.8 37.8}
set bus(outer) {38.3 42.3}
# dp and dn change places in the lower half, so each has one bus beside the ring
set drains(upper) {inner dn outer dp}
set drains(lower) {inner dp outer dn}

# vertical straps and pins
set vss_pad_width 5.0
set drain_strap_width 2.2
set drain_strap_offset 3.6
set drain_via5 {1.5 3.2}
set vcas2_strap_width 1.64
set vcas2_drop_height 0.81
set pin_height 3.0
set gate_pin_length 1.0

# antenna diodes on the gate lines, at the pin ends
# Each is a dpantenna in a well on vcas2, which no gate comes within a diode
# drop of. Gates go below ground at power-up and with DS off, where the kit's
# dantenna model (0.7 us of transit time) stalls ngspice.
set antenna(w) 0.78
set antenna(l) 0.78
set antenna_offset 2.5
set well_inset 0.4
set well_half 1.21
set well_tap {0.6 -0.95}

# generator geometry for 2 um and 10 um fingers, from each unit's centre
set contact_pitch 0.38
set diffusion_edge 0.15
set via_span(lv) {-0.815 0.815}
set via_span(hv_source) {-4.8 0.05}
set via_span(hv_drain) {-0.05 4.8}
set lv_metal2_half 1.365
set lv_strap_m2_low 1.12
set lv_strap_m1_high 1.325
set hv_strap {5.14 5.30}
set hv_via1_cover 75

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a rect given in upper-half y, drawn in the half of sign (+1 upper, -1 lower)
proc mrect {layer sign x0 y0 x1 y1} {
    if {$sign > 0} {
        rect $layer $x0 $y0 $x1 $y1
    } else {
        rect $layer $x0 [expr {-$y1}] $x1 [expr {-$y0}]
    }
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$port} {port make}
}

# one generated device per unit
proc unit_cell {name class w l fingers {halves {}}} {
    load $name -force
    box values 0 0 0 0
    if {$class eq "lv"} {
        set params [dict merge [sg13g2::sg13_lv_nmos_defaults] \
            [list w $w l $l nf $fingers guard 0 conn_gates 1 doports 0]]
        sg13g2::sg13_lv_nmos_draw $params
    } else {
        # Gate vias off, because the generator's own ones break M2.b.
        # Via1 covers three quarters of each stripe, from the end where its
        # riser leaves, so the M1 stripe carries no more than a quarter of the
        # stripe current along it (its limit is 0.36 mA). Via2 and the risers
        # keep to halves, so drain and source risers never run side by side.
        # At full length their coupling set off a common-mode oscillation near
        # 10.5 GHz.
        lassign $halves source drain
        set params [dict merge [sg13g2::sg13_hv_nmos_defaults] \
            [list w $w l $l nf $fingers guard 0 conn_gates 1 viagate 0 \
                 viasrc $source viadrn $drain doports 0]]
        sg13g2::sg13_hv_nmos_draw $params
    }
    save $name
}

proc antenna_cell {name kind} {
    load $name -force
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] \
        [list w $::antenna(w) l $::antenna(l) vias 0]]
    sg13g2::${kind}_draw $params
    save $name
}

proc finger_pitch {l} {
    return [expr {$l + $::contact_pitch}]
}

proc unit_width {l fingers} {
    return [expr {$fingers * [finger_pitch $l] + 2 * $::diffusion_edge}]
}

# x of every source/drain stripe of a unit centred on xc
proc stripes {xc l fingers} {
    set pitch [finger_pitch $l]
    set xs {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend xs [expr {$xc + ($j - $fingers / 2.0) * $pitch}]
    }
    return $xs
}

proc fingers_per_unit {row} {
    set ng [dict get $::device($row) ng]
    set rows [dict get $::device($row) rows]
    return [expr {$ng / $rows / [llength [lsearch -all $::order($row) A]]}]
}

# units of a row from x0 rightwards, as {role xc fingers}
proc row_units {row x0} {
    set l [dict get $::device($row) l]
    set fingers [fingers_per_unit $row]
    set units {}
    set x $x0
    foreach role $::order($row) {
        set nf [expr {$role eq "D" ? $::dummy_fingers : $fingers}]
        set width [unit_width $l $nf]
        lappend units [list $role [expr {$x + $width / 2.0}] $nf]
        set x [expr {$x + $width + $::unit_gap}]
    }
    return $units
}

# x extent of the units from index first to last
proc extent {row units first last} {
    set l [dict get $::device($row) l]
    lassign [lindex $units $first] role x0 nf0
    lassign [lindex $units $last] role x1 nf1
    return [list [expr {$x0 - [unit_width $l $nf0] / 2.0}] [expr {$x1 + [unit_width $l $nf1] / 2.0}]]
}

proc place {cell xc yc} {
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell $cell child 0 0
}

# via cut area, centred on x, between y0 and y1
proc via_column {layer x width y0 y1} {
    set hw [expr {$width / 2.0}]
    rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
}

# via from a vertical wire of half width hw into a horizontal bus
proc landing {layer x hw bus} {
    lassign $bus y0 y1
    rect $layer [expr {$x - $hw}] [expr {$y0 + 0.05}] [expr {$x + $hw}] [expr {$y1 - 0.05}]
}

# M4 bus across x0 to x1 in both halves
proc bus_pair {name x0 x1} {
    lassign $::bus($name) y0 y1
    foreach sign {1 -1} {
        mrect m4 $sign $x0 $y0 $x1 $y1
    }
}

# M3 riser of an lv stripe from the lower bus to the upper one, landing on both.
# Source risers land on the near edge of vss_low, so that they run beside the
# drain risers no further than they must.
proc lv_riser {x net} {
    set hw [expr {$::lv_riser_width / 2.0}]
    lassign $::via_span(lv) s0 s1
    via_column via2 $x 0.2 $s0 $s1
    lassign $::bus($net) b0 b1
    if {$net eq "vss_low"} {
        set b1 [expr {$b0 + $::lv_source_landing}]
    }
    rect m3 [expr {$x - $hw}] -$b1 [expr {$x + $hw}] $b1
    foreach sign {1 -1} {
        if {$sign > 0} {landing via3 $x 0.1 [list $b0 $b1]} else {landing via3 $x 0.1 [list -$b1 -$b0]}
    }
}

# M2 stub from a unit's gate strap to its gate line, top (sign 1) or bottom (-1)
proc gate_stub {x sign} {
    set hw [expr {$::gate_stub_width / 2.0}]
    mrect m2 $sign [expr {$x - $hw}] $::lv_strap_m2_low [expr {$x + $hw}] [lindex $::gate_line 1]
}

# cells
foreach row {main aux} {
    set w [expr {double([dict get $device($row) w]) / [dict get $device($row) ng]}]
    set l [dict get $device($row) l]
    unit_cell output_stage_${row} lv $w $l [fingers_per_unit $row]
    unit_cell output_stage_${row}_dummy lv $w $l $dummy_fingers
}
set w [expr {double([dict get $device(cas) w]) / [dict get $device(cas) ng]}]
set l [dict get $device(cas) l]
unit_cell output_stage_cas_upper hv $w $l [fingers_per_unit cas] [list -$hv_via1_cover +$hv_via1_cover]
unit_cell output_stage_cas_lower hv $w $l [fingers_per_unit cas] [list +$hv_via1_cover -$hv_via1_cover]
unit_cell output_stage_cas_dummy hv $w $l $dummy_fingers [list -$hv_via1_cover +$hv_via1_cover]
antenna_cell output_stage_antenna dpantenna

load output_stage -force

# main and auxiliary rows side by side, the cascode rows above and below, moved
# right to keep them away from the drain straps
set units(main) [row_units main 0.0]
set x_aux [expr {[lindex [extent main $units(main) 0 end] 1] + $row_gap}]
set units(aux) [row_units aux $x_aux]
set core_width [lindex [extent aux $units(aux) 0 end] 1]
set center [expr {$core_width / 2.0}]
set cas_width [lindex [extent cas [row_units cas 0.0] 0 end] 1]
set units(cas) [row_units cas [expr {$center + $cas_shift - $cas_width / 2.0}]]
set ring_x0 [expr {-$ring_space - $ring_width}]
set ring_x1 [expr {$core_width + $ring_space + $ring_width}]
set ring_y1 [expr {[lindex $bus(outer) 1] + 0.5 + $ring_width}]
set diode_x(main) [expr {-$antenna_offset + $well_inset}]
set diode_x(aux) [expr {$core_width + $antenna_offset - $well_inset}]

# lv rows
foreach row {main aux} {
    set l [dict get $device($row) l]
    set index 0
    foreach unit $units($row) {
        lassign $unit role xc nf

        # dummies shorted on M1 and tied to vss both ways
        if {$role eq "D"} {
            place output_stage_${row}_dummy $xc 0
            set half [expr {$nf * [finger_pitch $l] / 2.0 + 0.13}]
            rect m1 [expr {$xc - $half}] -$lv_strap_m1_high [expr {$xc + $half}] $lv_strap_m1_high
            foreach x [stripes $xc $l $nf] {
                lv_riser $x vss_low
            }
            continue
        }
        place output_stage_${row} $xc 0
        set half_width [expr {$nf * [finger_pitch $l] / 2.0}]
        foreach sign {1 -1} {
            mrect m2 $sign [expr {$xc - $half_width}] $lv_strap_m2_low [expr {$xc + $half_width}] $lv_metal2_half
        }

        # Units alternate which stripe parity is drain, so that each A unit
        # shows its source to the dummy and its drain to the B beside it.
        set drain_parity [expr {$nf % 2 ? 1 - $index % 2 : 1}]
        set drain_net [expr {$role eq "A" ? "sp" : "sn"}]
        set j 0
        foreach x [stripes $xc $l $nf] {
            lv_riser $x [expr {$j % 2 == $drain_parity ? $drain_net : "vss_low"}]
            incr j
        }
        incr index

        # A joins its top gate strap to the p line, B its bottom one to the n line
        set span [expr {$nf * [finger_pitch $l]}]
        set stubs [expr {max(2, int($span / 3.0))}]
        for {set i 0} {$i < $stubs} {incr i} {
            set x [expr {$xc - $span / 2.0 + ($i + 0.5) * $span / $stubs}]
            gate_stub $x [expr {$role eq "A" ? 1 : -1}]
        }
    }

    # both lines span every active unit and run out to the pin at the core's edge
    lassign [extent $row $units($row) 1 end-1] x0 x1
    if {$row eq "main"} {
        set x0 [expr {-$antenna_offset - $gate_pin_length / 2.0}]
        set x1 [expr {$x1 + $unit_gap}]
        set pin_x0 $x0
    } else {
        set x0 [expr {$x0 - $unit_gap}]
        set x1 [expr {$core_width + $antenna_offset + $gate_pin_length / 2.0}]
        set pin_x0 [expr {$x1 - $gate_pin_length}]
    }
    lassign $gate_line y0 y1
    set line_center [expr {($y0 + $y1) / 2.0}]
    foreach sign {1 -1} name [expr {$row eq "main" ? {gmp gmn} : {gap gan}}] {
        mrect m2 $sign $x0 $y0 $x1 $y1

        # antenna diode under the pin end
        set yd [expr {$sign * $line_center}]
        set xd $diode_x($row)
        place output_stage_antenna $xd $yd
        rect m1 [expr {$xd - 0.42}] [expr {$yd - 0.37}] [expr {$xd + 0.42}] [expr {$yd + 0.37}]
        via_column via1 $xd 0.3 [expr {$yd - 0.15}] [expr {$yd + 0.15}]
        if {$sign > 0} {
            tag $name metal2 $pin_x0 $y0 [expr {$pin_x0 + $gate_pin_length}] $y1 1
        } else {
            tag $name metal2 $pin_x0 -$y1 [expr {$pin_x0 + $gate_pin_length}] -$y0 1
        }
    }
}

# cascode rows: the upper one takes its sources from below and gives its drains
# upwards, and the lower one is its mirror
set l [dict get $device(cas) l]
lassign $hv_strap strap_low strap_high
lassign [extent cas $units(cas) 1 end-1] cas_x0 cas_x1
foreach sign {1 -1} half {upper lower} {
    set yc [expr {$sign * $cas_center}]
    array set drain_bus $drains($half)
    foreach unit $units(cas) {
        lassign $unit role xc nf
        set half_width [expr {$nf * [finger_pitch $l] / 2.0 + $diffusion_edge}]

        # dummies shorted on M1 and tied along the row's centre line to the
        # ring, so that no vss wire runs beside the end units' risers
        if {$role eq "D"} {
            place output_stage_cas_dummy $xc $yc
            rect m1 [expr {$xc - $half_width}] [expr {$yc - $strap_high}] [expr {$xc + $half_width}] [expr {$yc + $strap_high}]
            if {$xc < $center} {
                rect m1 $ring_x0 [expr {$yc - 0.5}] $xc [expr {$yc + 0.5}]
            } else {
                rect m1 $xc [expr {$yc - 0.5}] $ring_x1 [expr {$yc + 0.5}]
            }
            continue
        }
        place output_stage_cas_$half $xc $yc

        # outer stripes are sources, so the drains carry the least diffusion
        set source_net [expr {$role eq "A" ? "sp" : "sn"}]
        set drain_net [expr {$role eq "A" ? "dp" : "dn"}]
        set j 0
        foreach x [stripes $xc $l $nf] {
            if {$j % 2 == 0} {
                # source stripe, via2 to via4 stacked on its half and an M5 riser to its bus
                lassign $via_span(hv_source) s0 s1
                foreach layer {via2 via3 via4} {
                    mrect $layer $sign [expr {$x - 0.1}] [expr {$cas_center + $s0}] [expr {$x + 0.1}] [expr {$cas_center + $s1}]
                }
                set hw [expr {$hv_riser_width / 2.0}]
                foreach layer {m3 m4} {
                    mrect $layer $sign [expr {$x - $hw}] [expr {$cas_center + $s0 - 0.05}] [expr {$x + $hw}] [expr {$cas_center + $s1 + 0.05}]
                }
                set hw [expr {$source_riser_width / 2.0}]
                lassign $bus($source_net) b0 b1
                mrect m5 $sign [expr {$x - $hw}] $b0 [expr {$x + $hw}] [expr {$cas_center + $s1 + 0.05}]
                mrect via4 $sign [expr {$x - $hw + 0.05}] [expr {$b0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$b1 - 0.05}]
            } else {
                # drain stripe, narrow over its own via2 and wide once clear of the sources
                lassign $via_span(hv_drain) s0 s1
                mrect via2 $sign [expr {$x - 0.1}] [expr {$cas_center + $s0}] [expr {$x + 0.1}] [expr {$cas_center + $s1}]
                set place [expr {$drain_bus(inner) eq $drain_net ? "inner" : "outer"}]
                lassign $bus($place) b0 b1
                set hw [expr {$hv_riser_width / 2.0}]
                mrect m3 $sign [expr {$x - $hw}] [expr {$cas_center + $s0 - 0.05}] [expr {$x + $hw}] [expr {$cas_center + $hv_wide_from}]
                set hw [expr {$hv_wide_riser / 2.0}]
                mrect m3 $sign [expr {$x - $hw}] [expr {$cas_center + $hv_wide_from}] [expr {$x + $hw}] $b1
                mrect via3 $sign [expr {$x - 0.1}] [expr {$b0 + 0.05}] [expr {$x + 0.1}] [expr {$b1 - 0.05}]
            }
            incr j
        }
    }

    # gate straps joined across the row and widened outwards
    set gate_x0 [expr {$cas_x0 + $diffusion_edge}]
    set gate_x1 [expr {$cas_x1 - $diffusion_edge}]
    set outer_edge [expr {$strap_low + $cas_gate_width}]
    mrect m1 $sign $gate_x0 [expr {$cas_center + $strap_low}] $gate_x1 [expr {$cas_center + $outer_edge}]
    mrect m1 $sign $gate_x0 [expr {$cas_center - $outer_edge}] $gate_x1 [expr {$cas_center - $strap_low}]

    # the drain buses of this half
    foreach name {inner outer} {
        mrect m4 $sign $cas_x0 [lindex $bus($name) 0] $cas_x1 [lindex $bus($name) 1]
    }
}

# shared buses, and the vss strips that give sn and the drain buses a vss neighbour
foreach name {sp sn} {
    bus_pair $name [expr {$ring_x0 + $ring_width + 0.5}] [expr {$ring_x1 - $ring_width - 0.5}]
}
foreach name {vss_low vss_mid vss_out} {
    bus_pair $name $ring_x0 $ring_x1
}

# substrate ring on vss, M1 to M4 stacked
proc ring_side {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
}
ring_side $ring_x0 -$ring_y1 $ring_x1 [expr {-$ring_y1 + $ring_width}]
ring_side $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1
ring_side $ring_x0 -$ring_y1 [expr {$ring_x0 + $ring_width}] $ring_y1
ring_side [expr {$ring_x1 - $ring_width}] -$ring_y1 $ring_x1 $ring_y1

# substrate taps beside both lv gate lines, within latch-up distance of every lv finger
# The strips stop short of the diodes' wells and reach vss through the first
# riser of each lv dummy.
lassign $tap_strip y0 y1
set tap_x0 [expr {$diode_x(main) + $well_half + 0.4}]
set tap_x1 [expr {$diode_x(aux) - $well_half - 0.4}]
foreach sign {1 -1} {
    mrect psd $sign $tap_x0 $y0 $tap_x1 $y1
    mrect psc $sign [expr {$tap_x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$tap_x1 - 0.2}] [expr {$y1 - 0.2}]
    mrect m1 $sign $tap_x0 $y0 $tap_x1 $y1
    foreach row {main aux} {
        foreach index {0 end} {
            lassign [lindex $units($row) $index] role xc nf
            set x [lindex [stripes $xc [dict get $device($row) l] $nf] 0]
            mrect via1 $sign [expr {$x - 0.1}] [expr {$y0 + 0.2}] [expr {$x + 0.1}] [expr {$y1 - 0.2}]
            mrect m2 $sign [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
            mrect via2 $sign [expr {$x - 0.1}] [expr {$y0 + 0.2}] [expr {$x + 0.1}] [expr {$y1 - 0.2}]
        }
    }
}

# vss pads in the gap between the rows, one on each vss_low bus
set gap_center [expr {$x_aux - $row_gap / 2.0}]
set vss_x0 [expr {$gap_center - $vss_pad_width / 2.0}]
set vss_x1 [expr {$gap_center + $vss_pad_width / 2.0}]
lassign $bus(vss_low) b0 b1
foreach sign {1 -1} {
    mrect m5 $sign $vss_x0 $b0 $vss_x1 $b1
    mrect via4 $sign [expr {$vss_x0 + 0.05}] [expr {$b0 + 0.05}] [expr {$vss_x1 - 0.05}] [expr {$b1 - 0.05}]
}

# dp and dn on TopMetal1 from their upper bus to their lower one
proc drain_strap {net x} {
    set hw [expr {$::drain_strap_width / 2.0}]
    lassign $::drain_via5 via_width via_height
    set ends {}
    foreach sign {1 -1} half {upper lower} {
        array set drain_bus $::drains($half)
        set place [expr {$drain_bus(inner) eq $net ? "inner" : "outer"}]
        lassign $::bus($place) b0 b1
        set ym [expr {($b0 + $b1) / 2.0}]
        mrect m5 $sign [expr {$x - $hw}] $b0 [expr {$x + $hw}] $b1
        mrect via4 $sign [expr {$x - $hw + 0.05}] [expr {$b0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$b1 - 0.05}]
        mrect via5 $sign [expr {$x - $via_width / 2.0}] [expr {$ym - $via_height / 2.0}] \
            [expr {$x + $via_width / 2.0}] [expr {$ym + $via_height / 2.0}]
        lappend ends [expr {$sign * ($ym + $via_height / 2.0 + 0.4)}]
    }
    lassign $ends top bottom
    rect m6 [expr {$x - $hw}] $bottom [expr {$x + $hw}] $top
    tag $net metal6 [expr {$x - $hw}] [expr {-$::pin_height / 2.0}] [expr {$x + $hw}] [expr {$::pin_height / 2.0}] 1
}

# The drain and vcas2 straps run down over the border of main B3 and A4, which
# mirror each other with p and n exchanged, so that each strap sees its twin's
# surroundings. They keep clear of the cascode rows and their source risers.
set strap_axis [expr {([lindex [extent main $units(main) 3 3] 1] + [lindex [extent main $units(main) 4 4] 0]) / 2.0}]
set drain_x0 [expr {$strap_axis - $drain_strap_offset - $drain_strap_width / 2.0 - 0.5}]
foreach sign {1 -1} {
    foreach name {inner outer} {
        mrect m4 $sign $drain_x0 [lindex $bus($name) 0] $cas_x0 [lindex $bus($name) 1]
    }
}
drain_strap dp [expr {$strap_axis + $drain_strap_offset}]
drain_strap dn [expr {$strap_axis - $drain_strap_offset}]

# vcas2 leaves the outer gate line of each cascode row in the gaps beside its
# end units, runs on M4 to both edges of the core and comes down on M5 to the
# antenna diodes' wells. The TopMetal1 strap lands on the left run at the strap
# axis, and both drain straps cross that run once.
set hw [expr {$vcas2_strap_width / 2.0}]
set y0_drop [expr {$cas_center + $strap_low}]
set y1_drop [expr {$y0_drop + $vcas2_drop_height}]
set y_drop [expr {($y0_drop + $y1_drop) / 2.0}]
set y_line [expr {$cas_center + $strap_low + $cas_gate_width}]
lassign $well_tap dx dy
set y_tap [expr {[lindex $gate_line 0] / 2.0 + [lindex $gate_line 1] / 2.0 + $dy}]
foreach sign {1 -1} {
    foreach side {left right} {
        if {$side eq "left"} {
            set x_drop [expr {$cas_x0 - 0.3}]
            set x_well [expr {$diode_x(main) + $dx}]
            mrect m1 $sign [expr {$x_drop - 0.2}] $y0_drop [expr {$cas_x0 + $diffusion_edge}] $y_line
        } else {
            set x_drop [expr {$cas_x1 + 0.3}]
            set x_well [expr {$diode_x(aux) - $dx}]
            mrect m1 $sign [expr {$cas_x1 - $diffusion_edge}] $y0_drop [expr {$x_drop + 0.2}] $y_line
        }
        foreach layer {m1 m2 m3} {
            mrect $layer $sign [expr {$x_drop - 0.2}] $y0_drop [expr {$x_drop + 0.2}] $y1_drop
        }
        foreach layer {via1 via2 via3} {
            mrect $layer $sign [expr {$x_drop - 0.1}] [expr {$y0_drop + 0.1}] [expr {$x_drop + 0.1}] [expr {$y1_drop - 0.1}]
        }
        set ends [lsort -real [list [expr {$x_drop - 0.2}] [expr {$x_drop + 0.2}] [expr {$x_well - 0.3}] [expr {$x_well + 0.3}]]]
        mrect m4 $sign [lindex $ends 0] $y0_drop [lindex $ends end] $y1_drop
        mrect via4 $sign [expr {$x_well - 0.1}] [expr {$y0_drop + 0.1}] [expr {$x_well + 0.1}] [expr {$y1_drop - 0.1}]
        mrect m5 $sign [expr {$x_well - 0.3}] [expr {$y_tap - 0.2}] [expr {$x_well + 0.3}] $y1_drop
        foreach layer {m1 m2 m3 m4} {
            mrect $layer $sign [expr {$x_well - 0.2}] [expr {$y_tap - 0.2}] [expr {$x_well + 0.2}] [expr {$y_tap + 0.2}]
        }
        foreach layer {via1 via2 via3 via4} {
            mrect $layer $sign [expr {$x_well - 0.1}] [expr {$y_tap - 0.1}] [expr {$x_well + 0.1}] [expr {$y_tap + 0.1}]
        }
    }
    mrect via4 $sign [expr {$strap_axis - 0.1}] [expr {$y0_drop + 0.1}] [expr {$strap_axis + 0.1}] [expr {$y1_drop - 0.1}]
    mrect m5 $sign [expr {$strap_axis - 0.41}] [expr {$y_drop - 0.41}] [expr {$strap_axis + 0.41}] [expr {$y_drop + 0.41}]
    mrect via5 $sign [expr {$strap_axis - 0.31}] [expr {$y_drop - 0.31}] [expr {$strap_axis + 0.31}] [expr {$y_drop + 0.31}]
}
rect m6 [expr {$strap_axis - $hw}] [expr {-$y_drop - $hw}] [expr {$strap_axis + $hw}] [expr {$y_drop + $hw}]
tag vcas2 metal6 [expr {$strap_axis - $hw}] [expr {-$pin_height / 2.0}] [expr {$strap_axis + $hw}] [expr {$pin_height / 2.0}] 1

# vss lands on both pads, each taking its half's return
lassign $bus(vss_low) b0 b1
tag vss metal5 $vss_x0 $b0 $vss_x1 $b1 1
tag vss metal5 $vss_x0 -$b1 $vss_x1 -$b0 1

# inner nets that benches probe
foreach name {sp sn} {
    lassign $bus($name) b0 b1
    tag $name metal4 $cas_x0 $b0 [expr {$cas_x0 + 1}] $b1
}

save output_stage
gds write output_stage
quit -noprompt
