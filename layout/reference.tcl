# skimpass duty-cycle reference layout

# Run from the repository root. LAYOUT_OUT names the output folder.
if {[info exists env(LAYOUT_OUT)]} {
    set outdir [file normalize $env(LAYOUT_OUT)]
} else {
    set outdir [file normalize build/layout/magic_reference]
}
set drawlib [file normalize layout/draw.tcl]
file mkdir $outdir
cd $outdir
set top reference
load $top
box 0 0 0 0

source $drawlib

# Sizes of the pwm driver and the inverter: finger width and finger count, as in the schematics
array set size {
    MN1 {1.5 1}  MP1 {3 1}  MN2 {3 2}  MP2 {3 4}
    MNI {2 4}    MPI {2 4}
}

# Floorplan

# Left: pwm driver and inverter. Middle: filter resistors. Right: buffer.
# Above them all: the capacitor array on a vss sheet of Metal5.
set cell_w 145.0
set nmos_a_y 5.0
set pmos_a_y 11.8
set seg_x0 17.0
set seg_pitch 1.4
set r1_segments 4
set r1_l 30.82
set r2_segments 16
set r2_l 38.47
set seg_bottom 6.575
set seg_count [expr {$r1_segments + $r2_segments + 2}]
set buf_x0 49.0
set nmos_b_y 8.0
set pair_y 22.5
set array_x 5.0
set array_y 51.0
set slot 28.0
set guard_gap 3.0
set unit_w 25.78
set unit_half [expr {$unit_w / 2.0 + 0.6}]
set cc_w 20

proc seg_x {index} { expr {$::seg_x0 + $index * $::seg_pitch} }
proc slot_x {column} { expr {$::array_x + ($column + 0.5) * $::slot} }
proc slot_y {row} { expr {$::array_y + ($row + 0.5) * $::slot + ($row > 0 ? $::guard_gap : 0.0)} }

# Common vss track below every nmos row

track vss 1.2

# Resistor end pads: grow the metal1 for its minimum area, away from the body
proc pad_grow {name label} {
    lassign $::pin($name,$label) x y
    set out [expr {$label eq "R1" ? 1 : -1}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.15 * $out}] [expr {$x + 0.23}] [expr {$y + 0.35 * $out}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15 * $out}] [expr {$x + 0.18}] [expr {$y + 0.35 * $out}]
}

# Tie a dummy with its gate contact below: strips and gate strap joined on metal1
proc tie_dummy_low {name} {
    set strips [concat $::pin($name,D) $::pin($name,S)]
    set x1 [expr {[tcl::mathfunc::min {*}$strips] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$strips] + 0.15}]
    set bottom [expr {$::pin($name,yc) - $::pin($name,w) / 2.0}]
    set gate [lindex $::pin($name,G) 1]
    rect metal1 $x1 [expr {$gate - 0.15}] $x2 [expr {$bottom + 0.4}]
}

# Horizontal well tap strip
proc ntap_row {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
}

# Join the pads of two resistors at the same end on metal1
proc jumper {left right label} {
    lassign $::pin($left,$label) x1 y
    lassign $::pin($right,$label) x2
    if {$label eq "R1"} {
        rect metal1 [expr {$x1 - 0.23}] [expr {$y - 0.15}] [expr {$x2 + 0.23}] [expr {$y + 0.35}]
    } else {
        rect metal1 [expr {$x1 - 0.23}] [expr {$y - 0.35}] [expr {$x2 + 0.23}] [expr {$y + 0.15}]
    }
}

# Name an inner net with a metal1 label that is no port
proc joint_label {name x y} {
    set x1 [snap [expr {$x - 0.05}]]
    set y1 [snap [expr {$y - 0.05}]]
    box ${x1}um ${y1}um [snap [expr {$x1 + 0.1}]]um [snap [expr {$y1 + 0.1}]]um
    label $name FreeSans 0.2 0 0 0 c metal1
}

# Pwm driver and inverter: nmos row below, pmos row above, each in its own well
proc draw_driver {} {
    # source rails of the inverter, wide, below and above the rows
    track vrefl -1.5
    track vrefh 17.0
    track square 1.7
    track drv_mid 2.2
    track drive 2.7
    track pwm 7.7
    track drv_mid_g 8.2
    track drive_g 8.7
    track vdd 14.2
    track drv_mid_t 14.7
    track drive_t 15.2
    track square_t 15.7

    # pwm driver: two inverters
    # each pmos stands on the first drain strip of its nmos, so their gate drops meet
    set ::anchor 1
    set x 2.5
    foreach {lower upper} {MN1 MP1 MN2 MP2} {
        lassign $::size($lower) w nf
        set right [mos $lower sg13_lv_nmos $x $::nmos_a_y $w 0.13 $nf]
        lassign $::size($upper) w nf
        set right [expr {max($right, [mos $upper sg13_lv_pmos $x $::pmos_a_y $w 0.13 $nf bottom])}]
        set x [expr {$right + 1.1}]
    }

    # the two wells are 3.3 um apart, as the buried-layer rules ask
    set well_1 [expr {$right + 0.45}]
    set well_2 [expr {$well_1 + 3.3}]
    set drive_x [expr {$well_1 + 1.65}]
    sd MN1 D drv_mid
    sd MN1 S vss
    gd MN1 pwm
    sd MP1 D drv_mid_t
    sd MP1 S vdd
    gd MP1 pwm
    sd MN2 D drive
    sd MN2 S vss
    gd MN2 drv_mid_g
    sd MP2 D drive_t
    sd MP2 S vdd
    gd MP2 drv_mid_g
    spine [expr {([lindex $::pin(MP1,S) end] + [lindex $::pin(MP2,D) 0]) / 2.0}] drv_mid drv_mid_g drv_mid_t
    spine $drive_x drive drive_g drive_t

    # inverter between the bench rails
    set x [expr {$well_2 + 0.85}]
    lassign $::size(MNI) w nf
    set right [mos MNI sg13_lv_nmos $x $::nmos_a_y $w 0.13 $nf]
    lassign $::size(MPI) w nf
    set right [expr {max($right, [mos MPI sg13_lv_pmos $x $::pmos_a_y $w 0.13 $nf bottom])}]
    sd MNI D square
    sd MNI S vrefl
    gd MNI drive_g
    sd MPI D square_t
    sd MPI S vrefh
    gd MPI drive_g
    unset ::anchor

    # wells: vdd for the driver, vrefh for the inverter, each with a tap column
    set tap_vdd 1.3
    set tap_ref [expr {$right + 0.7}]
    foreach {tap name} [list $tap_vdd vdd $tap_ref vrefh] {
        ntap $tap [expr {$::pmos_a_y - 1.3}] [expr {$::pmos_a_y + 1.3}]
        via 1 $tap $::pmos_a_y
        vwire metal2 $tap $::pmos_a_y $::track($name) 0.2
        via 2 $tap $::track($name)
        reach $name $tap
    }
    set well_y1 [expr {$::pmos_a_y - 2.3}]
    set well_y2 [expr {$::pmos_a_y + 2.1}]
    rect nwell [expr {$tap_vdd - 0.55}] $well_y1 $well_1 $well_y2
    rect nwell $well_2 $well_y1 [expr {$tap_ref + 0.65}] $well_y2

    set ::square_x [expr {$tap_ref + 1.3}]
    spine $::square_x square square_t
    to_rail [expr {$drive_x + 0.4}] 0.3 vss

    # ports reach the left edge; the inverter rails are 1.2 um wide
    foreach name {pwm vdd vrefl vrefh} {reach $name 0.3}
    foreach name {vrefl vrefh} {
        hwire metal3 0.0 [expr {$right + 0.3}] $::track($name) 1.2
    }
}

# Filter resistors: one row of rhigh segments standing on one line, dummies at both ends.
# R1 (segments 1 to 4 from square) and R2 (the next 16) each have an even count, so
# square, mid and filtered all leave at the bottom.
proc draw_filter_resistors {} {
    track filtered_low 3.2
    set last [expr {$::seg_count - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set l [expr {$k <= $::r1_segments ? $::r1_l : $::r2_l}]
        set yc [expr {$::seg_bottom + $l / 2.0 + 0.28}]
        device SEG$k rhigh [expr {[seg_x $k] - 0.25}] $yc w 0.5 l $l guard 0 bar 0
        pad_grow SEG$k R1
        pad_grow SEG$k R2
    }

    # series joints: odd pairs on top, even pairs below, R1 and R2 meet below
    for {set k 1} {$k < $last - 1} {incr k 2} {jumper SEG$k SEG[expr {$k + 1}] R1}
    for {set k 2} {$k < $last - 1} {incr k 2} {jumper SEG$k SEG[expr {$k + 1}] R2}

    # Label each joint with its schematic net (r1a to r1c, r2a to r2o), so that the benches can
    # preset it. LVS merges the series segments, so an unlabelled joint gets only a made-up name.
    set letters abcdefghijklmno
    for {set k 1} {$k < $last - 1} {incr k} {
        if {$k == $::r1_segments} continue
        if {$k < $::r1_segments} {
            set net r1[string index $letters [expr {$k - 1}]]
        } else {
            set net r2[string index $letters [expr {$k - $::r1_segments - 1}]]
        }
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign $::pin(SEG$k,$end) x1 y
        lassign $::pin(SEG[expr {$k + 1}],$end) x2
        joint_label xfilt_$net [expr {($x1 + $x2) / 2.0}] $y
    }

    # dummies: both ends on vss, the top one over the body on metal2
    foreach k [list 0 $last] {
        lassign $::pin(SEG$k,R1) x ytop
        lassign $::pin(SEG$k,R2) x ybottom
        vwire metal2 $x $ybottom $ytop 0.2
        vwire metal1 $x 0.3 $ybottom 0.46
    }

    # square in, filtered out
    pd SEG1 R2 square
    pd SEG[expr {$last - 1}] R2 filtered_low

    # mid rises from the joint of R1 and R2 and runs round the left edge to the C1 plates
    set joint $::r1_segments
    lassign $::pin(SEG$joint,R2) x1 y
    lassign $::pin(SEG[expr {$joint + 1}],R2) x2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y - 0.1}]
    stack $x $y 1 4
    set top [expr {$::array_y - 2.0}]
    vwire metal4 $x $y $top 0.3
    stack $x $top 4 6
    set edge 2.0
    hwire metal6 [expr {$edge - 0.9}] [expr {$x + 0.85}] $top 1.7
    vwire metal6 $edge [expr {$top - 0.85}] [expr {[slot_y 1] + 1.0}] 1.8
    hwire metal6 [expr {$edge - 0.9}] [slot_x 0] [slot_y 1] 2.0
}

# Buffer: hv nmos row on the rail, hv pmos row above it in one vddh well
proc draw_buffer {} {
    set x0 $::buf_x0

    # channel below the nmos row
    track dn 1.7
    track g 2.2
    track vref 2.7

    # gate channel: filtered between two vss shields
    track dn_g 13.2
    track g_g 13.7
    track shield_low 14.2
    track filtered 14.7
    track shield_high 15.2
    track vref_g 15.7
    track vbpf 16.2

    # channel above the pmos row
    track vddh 29.5
    track tail 30.0
    track g_t 30.5
    track dn_t 31.0
    track vref_t 31.5

    # mirror, interdigitated and common-centroid between dummies, w 8 each
    set x $x0
    foreach name {MND1 MN1A MN2A MN2B MN1B MND2} {
        set x [expr {[mos $name sg13_hv_nmos $x $::nmos_b_y 8 4 1] + 0.6}]
    }
    foreach name {MND1 MND2} {
        tie_dummy $name
        sd $name D vss
        sd $name S vss
    }
    foreach {name drain} {MN1A g MN2A dn MN2B dn MN1B g} {
        sd $name D $drain
        sd $name S vss
        gd $name dn_g
    }

    # second stage, 32 fingers
    set m6_x [expr {$x + 0.4}]
    mos M6 sg13_hv_nmos $m6_x $::nmos_b_y 8 1 32
    sd M6 D vref
    sd M6 S vss
    gd M6 g_g

    # input pair ABBA between dummies, w 10 a finger
    set x $x0
    foreach name {MPD1 MP1A MP2A MP2B MP1B MPD2} {
        set x [expr {[mos $name sg13_hv_pmos $x $::pair_y 10 2 2 bottom] + 0.6}]
    }
    foreach name {MPD1 MPD2} {
        tie_dummy_low $name
        sd $name D vddh
        sd $name S vddh
    }
    foreach {name drain gate} {MP1A g_t filtered MP2A dn_t vref_g MP2B dn_t vref_g MP1B g_t filtered} {
        sd $name D $drain
        sd $name S tail
        gd $name $gate
    }

    # tail and output source, gates level with the pair's
    set x [expr {$x + 0.6}]
    set x [expr {[mos MT sg13_hv_pmos $x [expr {$::pair_y - 3.0}] 4 2 1 bottom] + 1.1}]
    set m7_right [mos M7 sg13_hv_pmos $x [expr {$::pair_y - 1.0}] 8 2 4 bottom]
    sd MT D tail
    sd MT S vddh
    gd MT vbpf
    sd M7 D vref_t
    sd M7 S vddh
    gd M7 vbpf

    # vddh well with a tap column at each end
    set tap1 [expr {$x0 - 0.7}]
    set tap2 [expr {$m7_right + 0.9}]
    set tap_y [expr {$::pair_y + 5.85}]
    ntap_row $tap1 $tap2 $tap_y
    foreach tap [list $tap1 $tap2] {
        ntap $tap [expr {$::pair_y - 4.5}] $tap_y
        via 1 $tap $::pair_y
        vwire metal2 $tap $::pair_y $::track(vddh) 0.2
        via 2 $tap $::track(vddh)
        reach vddh $tap
    }
    rect nwell [expr {$tap1 - 0.7}] [expr {$::pair_y - 6.2}] [expr {$tap2 + 0.7}] [expr {$tap_y + 0.7}]

    # risers between the channels
    lassign $::pin(MN2A,S) right_a
    lassign $::pin(MN2B,D) left_b
    spine [expr {($right_a + $left_b) / 2.0}] dn dn_g dn_t
    spine [expr {$m6_x - 0.5}] g g_g g_t
    set ::vref_x [expr {$::cell_w - 2.0}]
    spine $::vref_x vref vref_g vref_t

    # filtered from the last resistor segment, shielded on both sides up to the pair
    set join_x [expr {[seg_x [expr {$::seg_count - 1}]] + 1.1}]
    spine $join_x filtered_low filtered
    spine [expr {$join_x + 0.9}] vss shield_low shield_high
    set far [expr {[lindex $::pin(MP1B,S) 0] + 2.0}]
    reach shield_low $far
    reach shield_high $far

    # filtered up to the C2 plates, between the first dummy and MP1A
    set up_x [expr {([lindex $::pin(MPD1,D) end] + [lindex $::pin(MP1A,D) 0]) / 2.0}]
    via 3 $up_x $::track(filtered)
    reach filtered $up_x
    vwire metal4 $up_x [expr {$::track(filtered) - 0.15}] [expr {$::array_y - 1.4}] 0.3
    stack $up_x [expr {$::array_y - 1.4}] 4 6
    vwire metal6 $up_x [expr {$::array_y - 2.25}] [expr {$::array_y + 3.0}] 2.0

    to_rail [expr {$x0 + 1.0}] 0.3 vss
    to_rail [expr {$m6_x + 20.0}] 0.3 vss
}

# Zero resistor under the Miller capacitor, bias filter beside the output stage
proc draw_buffer_passives {} {
    set rz_x [expr {([lindex $::pin(MP2B,D) end] + [lindex $::pin(MP1B,D) 0]) / 2.0}]
    device RZ rppd [expr {$rz_x - 0.25}] 40.5 w 0.5 l 19.2 guard 0 bar 0
    pad_grow RZ R1
    pad_grow RZ R2
    pd RZ R2 g_t

    # z up to the Miller capacitor's top plate, reaching its centre line
    lassign $::pin(RZ,R1) x y
    stack $x $y 2 6
    set plate_y [expr {[slot_y 0] - 6.0}]
    vwire metal6 $x [expr {$y - 0.85}] $plate_y 1.7
    hwire metal6 [slot_x 2] [expr {$x + 0.85}] [expr {$plate_y - 0.85}] 1.7

    # the Miller capacitor's bottom plate on vref
    set x [expr {$rz_x - 5.0}]
    set y [expr {[slot_y 0] - 9.0}]
    spine $x vref_t
    vwire metal4 $x $::track(vref_t) $y 0.3
    via 4 $x $y
    hwire metal5 [expr {$x - 0.15}] [slot_x 2] $y 0.6

    # RB: two segments joined on top, vbp in and vbpf out
    track vbp 23.5
    set rb_x [expr {$::cell_w - 26.0}]
    device RBA rhigh [expr {$rb_x - 0.25}] 37.5 w 0.5 l 24.95 guard 0 bar 0
    device RBB rhigh [expr {$rb_x + 1.25}] 37.5 w 0.5 l 24.95 guard 0 bar 0
    foreach name {RBA RBB} {
        pad_grow $name R1
        pad_grow $name R2
    }
    jumper RBA RBB R1
    pd RBA R2 vbp
    pd RBB R2 vbpf
    reach vbp [expr {$::cell_w - 0.3}]

    # CB: two units to vddh, plates joined
    set cb_half 7.67
    set cb_x [expr {$rb_x + 2.73 + 0.6 + $cb_half}]
    foreach {name y} {CBA 24.7 CBB 40.6} {
        device $name cap_cmim [expr {$cb_x - $cb_half}] $y w 14.14 l 14.14
    }
    rect metal6 [expr {$cb_x - 2.0}] 24.7 [expr {$cb_x + 2.0}] 40.6
    rect metal5 [expr {$cb_x - 4.0}] 24.7 [expr {$cb_x + 4.0}] 40.6
    set riser [expr {$cb_x - $cb_half - 0.6}]
    spine $riser vbpf
    vwire metal4 $riser $::track(vbpf) 40.6 0.3
    stack $riser 40.6 4 6
    rect metal6 [expr {$riser - 0.85}] 39.6 [expr {$cb_x - 4.0}] 41.6
    set bottom_x [expr {$cb_x + 7.17}]
    spine $bottom_x vddh
    vwire metal4 $bottom_x 24.7 $::track(vddh) 0.3
    via 4 $bottom_x 24.7
    reach vddh [expr {$::cell_w - 0.3}]
}

# Capacitor array over a vss sheet of Metal5. C1 (mid) takes the upper two rows alone,
# behind a vss guard on TopMetal1, because its plates beside vref let the filter's input
# bypass the filter into the buffer output. C2, CC and CD share the lower row.
proc draw_capacitors {} {
    set plan {
        2 {C1 C1 C1 C1 C1}
        1 {C1 C1 C1 C1 C1}
        0 {C2 C2 CC CD CD}
    }
    array set count {C1 0 C2 0 CD 0}
    set letters {A B C D E F G H I J}
    set half [expr {$::slot / 2.0}]
    foreach {row kinds} $plan {
        for {set column 0} {$column < 5} {incr column} {
            set kind [lindex $kinds $column]
            set ::slot_kind($row,$column) $kind
            set x [slot_x $column]
            set y [slot_y $row]
            if {$kind eq "CC"} {
                device CC cap_cmim [expr {$x - $::cc_w / 2.0 - 0.6}] $y w $::cc_w l 20
                continue
            }
            set name $kind[lindex $letters $count($kind)]
            incr count($kind)
            device $name cap_cmim [expr {$x - $::unit_half}] $y w $::unit_w l $::unit_w
            rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # join the top plates of neighbours on the same net
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set kind $::slot_kind($row,$column)
            if {$kind eq "CC"} continue
            set x [slot_x $column]
            set y [slot_y $row]
            if {$column < 4 && $::slot_kind($row,[expr {$column + 1}]) eq $kind} {
                rect metal6 $x [expr {$y - 2.0}] [slot_x [expr {$column + 1}]] [expr {$y + 2.0}]
            }
            if {$row < 2 && $::slot_kind([expr {$row + 1}],$column) eq $kind} {
                rect metal6 [expr {$x - 2.0}] $y [expr {$x + 2.0}] [slot_y [expr {$row + 1}]]
            }
        }
    }

    # guard between the rows on the sheet
    set x1 $::array_x
    set x2 [expr {$::array_x + 5 * $::slot}]
    set y1 [expr {[slot_y 0] + $half}]
    set y2 [expr {[slot_y 1] - $half}]
    set guard_y [expr {($y1 + $y2) / 2.0}]
    rect metal5 $x1 $y1 $x2 $y2
    hwire metal6 $x1 $x2 $guard_y 1.8
    for {set column 0} {$column <= 5} {incr column} {
        via 5 [expr {$x1 + 1.0 + $column * ($::slot - 0.4)}] $guard_y
    }

    # vss sheet down to the rail at the left edge
    set tab_y [expr {$::array_y + 1.0}]
    rect metal5 0.0 [expr {$tab_y - 1.0}] [expr {$x1 + 1.0}] [expr {$tab_y + 1.0}]
    stack 0.3 $tab_y 1 5
    vwire metal1 0.3 0.0 [expr {$tab_y + 0.15}] 0.4

    # vref up the right edge to the CD plates
    set x $::vref_x
    set y [expr {$::array_y - 1.5}]
    vwire metal4 $x $::track(vref_t) $y 0.3
    stack $x $y 4 6
    vwire metal6 $x [expr {$y - 0.85}] [expr {$::array_y + 3.0}] 1.7
}

# Draw the reference

vss_rail 0.0 $cell_w 0.0
draw_driver
draw_filter_resistors
draw_buffer
draw_buffer_passives
draw_capacitors
draw_tracks

# Ports in the schematic's order
set index 1
foreach {name layer x y} [list \
    pwm metal3 0.5 $track(pwm) \
    vrefh metal3 0.5 $track(vrefh) \
    vrefl metal3 0.5 $track(vrefl) \
    vbp metal3 [expr {$cell_w - 0.5}] $track(vbp) \
    vref metal3 $vref_x $track(vref) \
    vdd metal3 0.5 $track(vdd) \
    vddh metal3 [expr {$cell_w - 0.5}] $track(vddh) \
    vss metal1 1.0 0.3] {
    pin_label $name $layer $x $y $index
    incr index
}

select top cell
puts "reference box: [box values]"
writeall force
gds write reference.gds
quit -noprompt
