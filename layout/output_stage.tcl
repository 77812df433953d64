# Draws the output core (cells/output_stage.spice) and writes output_stage.gds

# finger order of each row, left to right (D dummy, A p side, B n side)
set order(main) "D A B B A D"
set order(aux)  "D A B B A D"
set order(cas)  "D A B B A D"

# sizes per side in um, as in cells/output_stage.spice
set device(main) {class lv w 60 l 0.13 ng 30}
set device(aux)  {class lv w 100 l 0.13 ng 50}
set device(cas)  {class hv w 320 l 0.45 ng 32}
set dummy_fingers 2

# placement in um, y from the centre of the main and auxiliary rows
set unit_gap 0.8
set row_gap 3.0
set cas_center 17.0
set ring_width 1.0
set ring_space 2.0

# wiring in um
set riser_width(lv) 0.26
set riser_width(hv) 0.4
set gate_stub_width 0.3
set gate_tie_width 0.2
set bus_strap_width 1.0
set bus_strap_order "A B B A A B B A"
set line(p_top)    {1.75 2.25}
set line(n_top)    {2.6 3.1}
set line(n_bottom) {-2.25 -1.75}
set line(p_bottom) {-3.1 -2.6}
# Each shared source net has two M4 buses, the lower pair for the main and
# auxiliary drains and the upper pair for the cascode sources, so risers from
# above and below never meet. M5 straps join the pairs.
set bus(sn_low)    {3.6 5.1}
set bus(sp_low)    {5.5 7.0}
set bus(sn_high)   {7.8 9.3}
set bus(sp_high)   {9.7 11.2}
set bus(dn)        {23.0 25.5}
set bus(dp)        {26.0 28.5}
set bus(vss)       {-7.0 -4.0}

# generator geometry for 2 um and 10 um fingers, from each unit's centre
set contact_pitch 0.38
set diffusion_edge 0.15
set via_span(lv) {-0.815 0.815}
set via_span(hv_source) {-4.8 0.05}
set via_span(hv_drain) {-0.05 4.8}
set lv_strap 1.115
set lv_metal2_half 1.365
set hv_strap {5.14 5.30}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$port} {port make}
}

# one generated device per unit
proc unit_cell {name class w l fingers} {
    load $name -force
    box values 0 0 0 0
    if {$class eq "lv"} {
        set params [dict merge [sg13g2::sg13_lv_nmos_defaults] \
            [list w $w l $l nf $fingers guard 0 conn_gates 1 doports 0]]
        sg13g2::sg13_lv_nmos_draw $params
    } else {
        # Gate vias off, because the generator's own ones break M2.b.
        # The generator's even stripes (our sources) get vias on their lower
        # half and the odd ones on their upper half, so the drain and source
        # wiring never run side by side. At full length their coupling across
        # the cascode set off a common-mode oscillation near 10.5 GHz.
        set params [dict merge [sg13g2::sg13_hv_nmos_defaults] \
            [list w $w l $l nf $fingers guard 0 conn_gates 1 viagate 0 \
                 viadrn +50 viasrc -50 doports 0]]
        sg13g2::sg13_hv_nmos_draw $params
    }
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

# M3 from a stripe's via2 span to y_end, with via3 where it lands on a bus
proc riser {x width yc span y_end {bus {}}} {
    set hw [expr {$width / 2.0}]
    set y0 [expr {$yc + [lindex $span 0]}]
    set y1 [expr {$yc + [lindex $span 1]}]
    rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    if {$y_end > $yc} {
        rect m3 [expr {$x - $hw}] [expr {$y0 - 0.05}] [expr {$x + $hw}] $y_end
    } else {
        rect m3 [expr {$x - $hw}] $y_end [expr {$x + $hw}] [expr {$y1 + 0.05}]
    }
    if {$bus ne {}} {
        lassign $bus b0 b1
        rect via3 [expr {$x - 0.1}] [expr {$b0 + 0.05}] [expr {$x + 0.1}] [expr {$b1 - 0.05}]
    }
}

# M1 stub from a gate strap to a gate line, with via1 on the line
proc gate_stub {x strap_y line} {
    set hw [expr {$::gate_stub_width / 2.0}]
    set ym [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
    if {$ym > $strap_y} {
        rect m1 [expr {$x - $hw}] $strap_y [expr {$x + $hw}] [expr {$ym + 0.15}]
    } else {
        rect m1 [expr {$x - $hw}] [expr {$ym - 0.15}] [expr {$x + $hw}] $strap_y
    }
    rect via1 [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
}

# M3 tie from a top gate line down to the bottom one of the same net
proc gate_tie {x top bottom} {
    set hw [expr {$::gate_tie_width / 2.0}]
    rect m3 [expr {$x - $hw}] [lindex $bottom 0] [expr {$x + $hw}] [lindex $top 1]
    foreach line [list $top $bottom] {
        lassign $line y0 y1
        rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
    }
}

# M5 strap between two M4 buses of one net
proc bus_strap {x width upper lower} {
    set hw [expr {$width / 2.0}]
    rect m5 [expr {$x - $hw}] [lindex $lower 0] [expr {$x + $hw}] [lindex $upper 1]
    foreach bus [list $upper $lower] {
        lassign $bus y0 y1
        rect via4 [expr {$x - $hw + 0.05}] [expr {$y0 + 0.05}] [expr {$x + $hw - 0.05}] [expr {$y1 - 0.05}]
    }
}

# units of a row from x0 rightwards, as {role xc fingers}
proc row_units {row x0} {
    set l [dict get $::device($row) l]
    set ng [dict get $::device($row) ng]
    set fingers [expr {$ng / [llength [lsearch -all $::order($row) A]]}]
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

# unit cells
foreach row {main aux cas} {
    set class [dict get $device($row) class]
    set w [expr {double([dict get $device($row) w]) / [dict get $device($row) ng]}]
    set l [dict get $device($row) l]
    set fingers [lindex [row_units $row 0] 1 2]
    unit_cell output_stage_${row} $class $w $l $fingers
    unit_cell output_stage_${row}_dummy $class $w $l $dummy_fingers
}

load output_stage -force

# main and auxiliary rows side by side, the cascode row centred above
set units(main) [row_units main 0.0]
set x_aux [expr {[lindex [extent main $units(main) 0 end] 1] + $row_gap}]
set units(aux) [row_units aux $x_aux]
set core_width [lindex [extent aux $units(aux) 0 end] 1]
set cas_width [lindex [extent cas [row_units cas 0.0] 0 end] 1]
set units(cas) [row_units cas [expr {($core_width - $cas_width) / 2.0}]]

foreach row {main aux} {
    set l [dict get $device($row) l]
    foreach unit $units($row) {
        lassign $unit role xc nf

        # dummies shorted on M2 and taken down to vss
        if {$role eq "D"} {
            place output_stage_${row}_dummy $xc 0
            set half [expr {$nf * [finger_pitch $l] / 2.0 + 0.1}]
            rect m2 [expr {$xc - $half}] -$lv_metal2_half [expr {$xc + $half}] $lv_metal2_half
            foreach x [stripes $xc $l $nf] {
                riser $x $riser_width(lv) 0 $via_span(lv) [lindex $bus(vss) 1]
            }
            continue
        }
        place output_stage_${row} $xc 0

        # drains up to the shared source buses, sources down to vss
        set drain_bus [expr {$role eq "A" ? $bus(sp_low) : $bus(sn_low)}]
        set j 0
        foreach x [stripes $xc $l $nf] {
            if {$j % 2 == 0} {
                riser $x $riser_width(lv) 0 $via_span(lv) [lindex $drain_bus 1] $drain_bus
            } else {
                riser $x $riser_width(lv) 0 $via_span(lv) [lindex $bus(vss) 1]
            }
            incr j
        }

        # gate straps to their lines at both ends
        set span [expr {$nf * [finger_pitch $l]}]
        set stubs [expr {max(2, int($span / 3.0))}]
        for {set i 0} {$i < $stubs} {incr i} {
            set x [expr {$xc - $span / 2.0 + ($i + 0.5) * $span / $stubs}]
            if {$role eq "A"} {
                gate_stub $x $lv_strap $line(p_top)
                gate_stub $x -$lv_strap $line(p_bottom)
            } else {
                gate_stub $x $lv_strap $line(n_top)
                gate_stub $x -$lv_strap $line(n_bottom)
            }
        }
    }

    # both sides' gate lines span every active unit and the gaps beside them
    lassign [extent $row $units($row) 1 end-1] x0 x1
    set x0 [expr {$x0 - $unit_gap}]
    set x1 [expr {$x1 + $unit_gap}]
    set line_span($row) [list $x0 $x1]
    foreach name {p_top n_top n_bottom p_bottom} {
        rect m2 $x0 [lindex $line($name) 0] $x1 [lindex $line($name) 1]
    }

    # top and bottom lines tied in the unit gaps, p beside the dummies, n beside the p units
    for {set k 0} {$k < [llength $units($row)] - 1} {incr k} {
        set pair [lsort [list [lindex $units($row) $k 0] [lindex $units($row) $k+1 0]]]
        set x [expr {[lindex [extent $row $units($row) $k $k] 1] + $unit_gap / 2.0}]
        switch -- $pair {
            {A D} {gate_tie $x $line(p_top) $line(p_bottom)}
            {A B} {gate_tie $x $line(n_top) $line(n_bottom)}
        }
    }
}

# cascode row
set l [dict get $device(cas) l]
lassign $hv_strap strap_low strap_high
foreach unit $units(cas) {
    lassign $unit role xc nf
    set half [expr {$nf * [finger_pitch $l] / 2.0 + $diffusion_edge}]
    if {$role eq "D"} {
        place output_stage_cas_dummy $xc $cas_center
        rect m1 [expr {$xc - $half}] [expr {$cas_center - $strap_high}] \
            [expr {$xc + $half}] [expr {$cas_center + $strap_high}]
        continue
    }
    place output_stage_cas $xc $cas_center

    # outer stripes are sources, so the drains carry the least diffusion
    set source_bus [expr {$role eq "A" ? $bus(sp_high) : $bus(sn_high)}]
    set drain_bus [expr {$role eq "A" ? $bus(dp) : $bus(dn)}]
    set j 0
    foreach x [stripes $xc $l $nf] {
        if {$j % 2 == 0} {
            riser $x $riser_width(hv) $cas_center $via_span(hv_source) [lindex $source_bus 0] $source_bus
        } else {
            riser $x $riser_width(hv) $cas_center $via_span(hv_drain) [lindex $drain_bus 1] $drain_bus
        }
        incr j
    }
}

# vcas2 joins the cascode gate straps at both ends
lassign [extent cas $units(cas) 1 end-1] cas_x0 cas_x1
set gate_x0 [expr {$cas_x0 + $diffusion_edge}]
set gate_x1 [expr {$cas_x1 - $diffusion_edge}]
rect m1 $gate_x0 [expr {$cas_center + $strap_low}] $gate_x1 [expr {$cas_center + $strap_high}]
rect m1 $gate_x0 [expr {$cas_center - $strap_high}] $gate_x1 [expr {$cas_center - $strap_low}]

# shared source buses, joined by M5 straps
foreach name {sn_low sp_low} {
    rect m4 0 [lindex $bus($name) 0] $core_width [lindex $bus($name) 1]
}
foreach name {sn_high sp_high dn dp} {
    rect m4 $cas_x0 [lindex $bus($name) 0] $cas_x1 [lindex $bus($name) 1]
}
set strap_pitch [expr {($cas_x1 - $cas_x0) / [llength $bus_strap_order]}]
set i 0
foreach role $bus_strap_order {
    set x [expr {$cas_x0 + ($i + 0.5) * $strap_pitch}]
    if {$role eq "A"} {
        bus_strap $x $bus_strap_width $bus(sp_high) $bus(sp_low)
    } else {
        bus_strap $x $bus_strap_width $bus(sn_high) $bus(sn_low)
    }
    incr i
}

# substrate ring on vss
proc ring_side {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m1 $x0 $y0 $x1 $y1
}
set ring_x0 [expr {-$ring_space - $ring_width}]
set ring_x1 [expr {$core_width + $ring_space + $ring_width}]
lassign $bus(vss) ring_y0 vss_top
set ring_y1 [expr {[lindex $bus(dp) 1] + $ring_space + $ring_width}]
ring_side $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_width}]
ring_side $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1
ring_side $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_width}] $ring_y1
ring_side [expr {$ring_x1 - $ring_width}] $ring_y0 $ring_x1 $ring_y1

# lower side widened into the vss bus up to M3
# Via1 and via2 are kept apart in y, so no stacked contact is drawn over the tap.
rect m1 $ring_x0 $ring_y0 $ring_x1 [expr {$vss_top - 1.0}]
rect via1 [expr {$ring_x0 + 0.3}] [expr {$ring_y0 + 1.2}] [expr {$ring_x1 - 0.3}] [expr {$ring_y0 + 1.8}]
rect m2 $ring_x0 [expr {$ring_y0 + 1.0}] $ring_x1 $vss_top
rect via2 [expr {$ring_x0 + 0.3}] [expr {$vss_top - 0.8}] [expr {$ring_x1 - 0.3}] [expr {$vss_top - 0.2}]
rect m3 $ring_x0 [expr {$vss_top - 1.0}] $ring_x1 $vss_top

# cascode dummies tie to the ring sides
lassign [extent cas $units(cas) 0 end] dummy_x0 dummy_x1
rect m1 $ring_x0 [expr {$cas_center - 0.5}] $dummy_x0 [expr {$cas_center + 0.5}]
rect m1 $dummy_x1 [expr {$cas_center - 0.5}] $ring_x1 [expr {$cas_center + 0.5}]

# ports, and the inner nets that benches probe
proc tag_line {name row level} {
    lassign $::line_span($row) x0 x1
    tag $name metal2 $x0 [lindex $::line($level) 0] [expr {$x0 + 1}] [lindex $::line($level) 1] 1
}
tag_line gmp main p_top
tag_line gmn main n_top
tag_line gap aux p_top
tag_line gan aux n_top
tag dp metal4 $cas_x0 [lindex $bus(dp) 0] [expr {$cas_x0 + 1}] [lindex $bus(dp) 1] 1
tag dn metal4 $cas_x0 [lindex $bus(dn) 0] [expr {$cas_x0 + 1}] [lindex $bus(dn) 1] 1
tag vcas2 metal1 $gate_x0 [expr {$cas_center + $strap_low}] [expr {$gate_x0 + 1}] [expr {$cas_center + $strap_high}] 1
tag vss metal1 $ring_x0 $ring_y0 [expr {$ring_x0 + 1}] [expr {$ring_y0 + 1}] 1
tag sp metal4 $cas_x0 [lindex $bus(sp_high) 0] [expr {$cas_x0 + 1}] [lindex $bus(sp_high) 1]
tag sn metal4 $cas_x0 [lindex $bus(sn_high) 0] [expr {$cas_x0 + 1}] [lindex $bus(sn_high) 1]

save output_stage
gds write output_stage
quit -noprompt
