# skimpass comparator core layout

# Run from the repository root. LAYOUT_OUT names the output folder.
if {[info exists env(LAYOUT_OUT)]} {
    set outdir [file normalize $env(LAYOUT_OUT)]
} else {
    set outdir [file normalize build/layout/magic]
}
set drawlib [file normalize layout/draw.tcl]
file mkdir $outdir
cd $outdir
set top core
load $top
box 0 0 0 0

source $drawlib

# Floorplan

# Every block but the sampler sits on the rail at y = 0
set rail_y 0.0
set vdd_y 28.1

# Sampling capacitor array: units on a 7.5 um pitch, four rows by six columns, a ring of dummies
set unit_w 4.95
set unit_pitch 7.5
set unit_half [expr {$unit_w / 2.0 + 0.6}]
set plate_half 2.275

# Sampler origin: its rail sits low so that the array centre meets the first preamplifier's inputs
set scin_y -16.15
set array_x 8.0
set array_y [expr {$scin_y + 13.3}]

proc unit_x {column} { expr {$::array_x + $::unit_half + $column * $::unit_pitch} }
proc unit_y {row} { expr {$::array_y + $::unit_half + $row * $::unit_pitch} }

# Preamplifier inputs
set pre_inp_y 11.2
set pre_inn_y 11.7
set top_n_y 9.2
set top_p_y 11.7

# Top-plate strap across the dummy row, as an offset from row 2
set strap_top 6.0

# Paint a TopMetal2 strap of the p top plate and its image for the n plate, turned
# 180 degrees about the array centre
proc plate_strap {x1 y1 x2 y2} {
    set cx [expr {([unit_x 0] + [unit_x 5])}]
    set cy [expr {([unit_y 0] + [unit_y 3])}]
    rect metal7 $x1 $y1 $x2 $y2
    rect metal7 [expr {$cx - $x1}] [expr {$cy - $y1}] [expr {$cx - $x2}] [expr {$cy - $y2}]
}

proc plate_via {x y} {
    set cx [expr {([unit_x 0] + [unit_x 5])}]
    set cy [expr {([unit_y 0] + [unit_y 3])}]
    via 6 $x $y
    via 6 [expr {$cx - $x}] [expr {$cy - $y}]
}

# Top-plate straps. The p units are A (2,1), B (1,2 and 1,3) and C (2,4). A joins B through the
# corner between them, and A joins C over the channel above the middle n units; the n straps
# are the same turned 180 degrees. Each strap runs over its own plates where it can, and
# crosses a gap at most 0.5 um from the other side's plates.
proc draw_plate_straps {} {
    set edge [expr {$::plate_half}]
    set x1 [unit_x 1]
    set x2 [unit_x 2]
    set x4 [unit_x 4]
    set y1 [unit_y 1]
    set y2 [unit_y 2]
    set yc [expr {($y1 + $y2) / 2.0}]
    set ytop [expr {$y2 + $::strap_top}]

    # A down through the corner into B, a step in the corner keeps 0.95 um from the n plates
    set xi [expr {($x1 + $x2) / 2.0}]
    set gap [expr {$xi - $x1 - $edge}]
    plate_via [expr {$x1 + $edge - 1.0}] $y2
    plate_strap [expr {$x1 + $edge - 2.0}] [expr {$yc + $gap - 2.0}] [expr {$x1 + $edge}] [expr {$ytop + 1.0}]
    plate_strap [expr {$x1 + $edge - 2.0}] [expr {$yc + $gap - 2.0}] [expr {$xi + 1.0}] [expr {$yc + $gap}]
    plate_strap [expr {$xi - 1.0}] [expr {$yc - $gap}] [expr {$x2 - $edge + 2.0}] [expr {$yc - $gap + 2.0}]
    plate_strap [expr {$x2 - $edge}] [expr {$y1 - 0.5}] [expr {$x2 - $edge + 2.0}] [expr {$yc - $gap + 2.0}]
    plate_via [expr {$x2 - $edge + 1.0}] [expr {$y1 + 0.5}]

    # A across the top to C
    plate_strap [expr {$x1 + $edge - 2.0}] [expr {$ytop - 1.0}] [expr {$x4 - $edge + 2.0}] [expr {$ytop + 1.0}]
    plate_strap [expr {$x4 - $edge}] $y2 [expr {$x4 - $edge + 2.0}] [expr {$ytop + 1.0}]
    plate_via [expr {$x4 - $edge + 1.0}] [expr {$y2 + 1.0}]
}

# Sampler: switches and the capacitor array
proc draw_scin {} {
    set y0 $::scin_y
    vss_rail 0.0 17.0 $y0

    # bottom-plate switch channel
    track vin [expr {$y0 + 1.2}]
    track vref [expr {$y0 + 1.7}]
    track botp [expr {$y0 + 2.2}]
    track botn [expr {$y0 + 2.7}]
    track ph1 [expr {$y0 + 6.2}]
    track ph2 [expr {$y0 + 6.7}]

    # bottom-plate switches, hv, 4 um in two fingers
    set row_y [expr {$y0 + 4.2}]
    set x 3.02
    foreach {name drain gate source} {
        SW1 vin ph1 botp  SW2 vref ph1 botn  SW3 vref ph2 botp  SW4 vin ph2 botn
    } {
        set right [mos $name sg13_hv_nmos $x $row_y 2 0.45 2]
        sd $name D $drain
        sd $name S $source
        gd $name $gate
        set x [expr {$right + 1.54}]
    }
    reach vin 0.3
    reach vref 0.3
    reach ph1 0.3
    reach ph2 0.3

    # capacitor units: ABBA over BAAB, A on the p side, ring of dummies
    set plan {
        3 {D D D D D D}
        2 {D P N N P D}
        1 {D N P P N D}
        0 {D D D D D D}
    }
    foreach {row sides} $plan {
        for {set column 0} {$column < 6} {incr column} {
            set side [lindex $sides $column]
            set name C${side}_${row}_$column
            set ::unit($row,$column) $side
            device $name cap_cmim [expr {[unit_x $column] - $::unit_half}] [unit_y $row] w $::unit_w l $::unit_w
        }
    }

    # join the middle units of each active row on TopMetal1
    foreach row {1 2} {
        rect metal6 [unit_x 2] [expr {[unit_y $row] - $::plate_half}] [unit_x 3] [expr {[unit_y $row] + $::plate_half}]
    }

    # top plates strapped on TopMetal2 over the array
    draw_plate_straps

    # bottom plates: two metal3 lines a row, each unit drops on its own side's line
    set bottom_p_x 7.0
    set bottom_n_x 6.5
    foreach row {1 2} {
        set yp [expr {[unit_y $row] + 1.2}]
        set yn [expr {[unit_y $row] - 1.2}]
        track botp_$row $yp
        track botn_$row $yn
        for {set column 1} {$column < 5} {incr column} {
            set x [expr {[unit_x $column] - $::unit_half + 0.3}]
            if {$::unit($row,$column) eq "P"} {
                stack $x $yp 3 5
                reach botp_$row $x
            } else {
                stack $x $yn 3 5
                reach botn_$row $x
            }
        }
    }
    spine $bottom_p_x botp botp_1 botp_2
    spine $bottom_n_x botn botn_1 botn_2

    # dummy ring: metal5 bridges, TopMetal1 bridges with a TopVia1 in each gap
    set ring {}
    for {set column 0} {$column < 6} {incr column} {lappend ring [list 3 $column]}
    for {set row 2} {$row >= 0} {incr row -1} {lappend ring [list $row 5]}
    for {set column 4} {$column >= 0} {incr column -1} {lappend ring [list 0 $column]}
    for {set row 1} {$row <= 3} {incr row} {lappend ring [list $row 0]}
    foreach here [lrange $ring 0 end-1] next [lrange $ring 1 end] {
        lassign $here r1 c1
        lassign $next r2 c2
        set x1 [unit_x $c1]
        set y1 [unit_y $r1]
        set x2 [unit_x $c2]
        set y2 [unit_y $r2]
        if {$r1 == $r2} {
            rect metal5 $x1 [expr {$y1 - $::unit_half}] $x2 [expr {$y1 + $::unit_half}]
            hwire metal6 $x1 $x2 $y1 1.7
        } else {
            rect metal5 [expr {$x1 - $::unit_half}] $y1 [expr {$x1 + $::unit_half}] $y2
            vwire metal6 $x1 $y1 $y2 1.7
        }
        via 5 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }

    # dummy ring down to the rail
    set x [unit_x 0]
    set y [expr {[unit_y 0] - $::unit_half + 0.3}]
    via 4 $x $y
    vwire metal4 $x [expr {$y0 + 0.3}] $y 0.3
    stack $x [expr {$y0 + 0.3}] 1 4
}

# Preamplifier: pair row with dummies, tail, four load segments
proc draw_preamp {prefix x0 order inp inn out_p out_n} {
    set y0 $::rail_y
    # the tail runs between the outputs below, vdd between them above, with 0.5 um gaps
    track ${prefix}vss [expr {$y0 + 1.2}]
    track $out_n [expr {$y0 + 1.95}]
    track ${prefix}tail [expr {$y0 + 2.7}]
    track $out_p [expr {$y0 + 3.45}]
    # vbn sits above the storage shield, clear of the next stage's inputs
    track vbn [expr {$y0 + 13.7}]
    track ${prefix}mid1 [expr {$y0 + 12.7}]
    track ${prefix}mid2 [expr {$y0 + 13.2}]
    track vdd $::vdd_y
    track ${out_n}_top [expr {$::vdd_y - 0.5}]
    track ${out_p}_top [expr {$::vdd_y + 0.5}]

    # input pair units, w 4 each, 0.42 um apart
    set pair_y [expr {$y0 + 5.3}]
    set x [expr {$x0 + 0.56}]
    set units [concat D $order D]
    set count(A) 0
    set count(B) 0
    foreach unit $units {
        if {$unit eq "D"} {
            set name ${prefix}MD[incr count(D)]
        } else {
            set name ${prefix}M$unit[incr count($unit)]
        }
        set x [expr {[mos $name sg13_lv_nmos $x $pair_y 4 0.2 1] + 0.42}]
        switch $unit {
            D {
                tie_dummy $name
                sd $name D ${prefix}vss
                sd $name S ${prefix}vss
            }
            A {
                sd $name D $out_n
                sd $name S ${prefix}tail
                gd $name $inp
            }
            B {
                sd $name D $out_p
                sd $name S ${prefix}tail
                gd $name $inn
            }
        }
    }

    # tail, 28 um in four fingers of 1 um length
    set tail_x [expr {$x + 0.58}]
    set right [mos ${prefix}MT sg13_lv_nmos $tail_x [expr {$y0 + 6.8}] 7 1 4]
    sd ${prefix}MT D ${prefix}tail
    sd ${prefix}MT S ${prefix}vss
    gd ${prefix}MT vbn
    to_rail [expr {$x0 + 0.2}] [expr {$y0 + 0.3}] ${prefix}vss

    # loads: R1 (outn) and R2 (outp) in two series segments each, interdigitated
    set res_y [expr {$y0 + 13.9 + 6.73}]
    set column 0
    foreach {name top bottom} [list \
        ${prefix}R1A vdd ${prefix}mid1  ${prefix}R2A vdd ${prefix}mid2 \
        ${prefix}R1B ${out_n}_top ${prefix}mid1  ${prefix}R2B ${out_p}_top ${prefix}mid2] {
        set rx [expr {$x0 + 2.75 + 2.0 * $column}]
        device $name rppd $rx $res_y w 0.5 l 12.9 guard 0 bar 0
        lassign $::pin($name,R1) px py
        rect metal1 [expr {$px - 0.23}] [expr {$py - 0.15}] [expr {$px + 0.23}] [expr {$py + 0.35}]
        pd $name R1 $top
        lassign $::pin($name,R2) px py
        rect metal1 [expr {$px - 0.23}] [expr {$py - 0.35}] [expr {$px + 0.23}] [expr {$py + 0.15}]
        pd $name R2 $bottom
        incr column
    }

    # outputs rise over the tail device's left edge, so that neither track passes under it
    set ::spine_n($prefix) [expr {$tail_x - 1.0}]
    set ::spine_p($prefix) [expr {$tail_x + 1.0}]
    spine $::spine_n($prefix) $out_n ${out_n}_top
    spine $::spine_p($prefix) $out_p ${out_p}_top
    return [expr {$right + 2.05}]
}

# Offset-storage stage: two capacitors side by side and the resets of the next input
proc draw_oos {prefix x0 in_p in_n out_p out_n rst vcmx} {
    set cap_y 20.0
    set cx1 [expr {$x0 + 6.35}]
    set cx2 [expr {$cx1 + 13.5}]
    device ${prefix}C1 cap_cmim [expr {$cx1 - 6.35}] $cap_y w 11.5 l 11.5
    device ${prefix}C2 cap_cmim [expr {$cx2 - 6.35}] $cap_y w 11.5 l 11.5

    # bottom plates from the preamplifier's output spines
    set spine_p $::spine_p($::source($prefix))
    set spine_n $::spine_n($::source($prefix))
    track ${prefix}bp $cap_y
    track ${prefix}bn [expr {$cap_y - 1.0}]
    spine $spine_p ${prefix}bp
    spine $spine_n ${prefix}bn
    set xb1 [expr {$cx1 - 6.05}]
    set xb2 [expr {$cx2 - 6.05}]
    stack $xb1 $cap_y 3 5
    stack $xb2 [expr {$cap_y - 1.0}] 3 5
    reach ${prefix}bp $xb1
    reach ${prefix}bn $xb2

    # top plates down to the next input tracks
    via 6 $cx1 $cap_y
    via 6 $cx2 $cap_y
    vwire metal7 $cx1 $::track($out_p) $cap_y 2.0
    vwire metal7 $cx2 $::track($out_n) $cap_y 2.0
    stack $cx1 $::track($out_p) 3 7
    stack $cx2 $::track($out_n) 3 7
    reach $out_p $cx1
    reach $out_n $cx2

    # shield riser between the capacitor's left edge and its top-plate stack
    set ::shield_x($prefix) [expr {$cx1 - 2.5}]

    # resets, hv, gate contact below
    track $vcmx 10.2
    track $rst 8.3
    set sw_y 9.5
    mos ${prefix}S1 sg13_hv_nmos [expr {$cx1 + 1.935}] $sw_y 0.5 0.45 1 bottom
    mos ${prefix}S2 sg13_hv_nmos [expr {$cx2 + 1.935}] $sw_y 0.5 0.45 1 bottom
    sd ${prefix}S1 D $out_p
    sd ${prefix}S2 D $out_n
    sd ${prefix}S1 S $vcmx
    sd ${prefix}S2 S $vcmx
    gd ${prefix}S1 $rst
    gd ${prefix}S2 $rst
    return [expr {$cx2 + 6.35}]
}

# Via stack from a strip's metal2 up to metal4, at the strip's centre
proc strip_stack {device terminal} {
    set x [lindex $::pin($device,$terminal) 0]
    set y $::pin($device,yc)
    via 2 $x $y
    # extend metal2 away from the gate for the minimum area of short strips
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y - 0.6 * $::pin($device,side)}]
    pad metal3 $x $y {0.3 0.5}
    via 3 $x $y
    return [list $x $y]
}

# Metal4 riser at x between two heights
proc riser {x y1 y2} {
    vwire metal4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] 0.2
}

# Tie a riser to a track with via3
proc hook {name x} {
    via 3 $x $::track($name)
    reach $name $x
}

# Join the gate of an nmos (contact on top) to the pmos above it (contact below), and to a track
proc gate_link {lower upper name} {
    lassign $::pin($lower,G) x ylow
    lassign $::pin($upper,G) xup yup
    if {abs($x - $xup) > 0.001} {error "gates of $lower and $upper not aligned"}
    set y1 [expr {$ylow + 0.35}]
    set y2 [expr {$yup - 0.35}]
    via 1 $x $y1
    via 1 $x $y2
    vwire metal2 $x $y1 $y2 0.2
    via 2 $x $::track($name)
    reach $name $x
}

# Join a strip of an nmos to the strip of the pmos above it on metal4, with hooks on tracks
proc strip_link {lower lterm upper uterm args} {
    lassign [strip_stack $lower $lterm] x y1
    lassign [strip_stack $upper $uterm] xup y2
    if {abs($x - $xup) > 0.001} {error "strips of $lower and $upper not aligned"}
    riser $x $y1 $y2
    foreach name $args {hook $name $x}
}

# Drop a pmos strip on metal4 to tracks below
proc strip_drop {device terminal args} {
    lassign [strip_stack $device $terminal] x y
    set ys {}
    foreach name $args {
        hook $name $x
        lappend ys $::track($name)
    }
    riser $x $y [tcl::mathfunc::min {*}$ys]
}

# StrongARM latch with SR output: nmos row below, pmos row above, each pmos over the nmos
# that shares its gate. Sources and drains drop to the channel below the nmos row and rise
# to the channel above the pmos row; gates meet in the channel between them. The
# regeneration nodes and the SR inputs stay inside the pmos and nmos rows on metal4 risers.
proc draw_strongarm {x0} {
    set ::anchor 1
    set nmos_top 10.8
    set pmos_bottom 15.6
    set pitch 1.21

    # channel below the nmos rows, vss kept 1 um from xb so that xa and xb see the same load
    track sa_xa 8.2
    track sa_qib1 8.2
    track sa_qi1 8.2
    track sa_tail 7.7
    track sa_xb 7.2
    track sa_vss 6.2

    # gate channel: la and lb each between the clock and an empty track, sa kept 1 um from lb
    track sa_sb 12.2
    track sa_q 12.2
    track sa_la 12.7
    track sa_qi 12.7
    track sa_clk 13.2
    track sa_lb 13.7
    track sa_qib 13.7
    track sa_sa 14.7

    # channel above the pmos row
    track sa_vddl 18.4
    track sa_pa 18.9
    track sa_pb 18.9

    # input pair units in common centroid between dummies, w 2 each, then the tail
    set x [expr {$x0 + 1.0}]
    set count(A) 0
    set count(B) 0
    set count(D) 0
    foreach unit {D A B B A D} {
        set name SA_M$unit[incr count($unit)]
        set unit_x($name) $x
        mos $name sg13_lv_nmos $x [expr {$nmos_top - 1.0}] 2 0.15 1
        set x [expr {[lindex $::pin($name,S) 0] + 0.7}]
        switch $unit {
            D {
                tie_dummy $name
                sd $name D sa_vss
                sd $name S sa_vss
            }
            A {
                sd $name D sa_xa
                sd $name S sa_tail
                gd $name a3p
            }
            B {
                sd $name D sa_xb
                sd $name S sa_tail
                gd $name a3n
            }
        }
    }
    # the tail takes the shared middle strip, as the schematic's drain area assumes
    mos SA_M0 sg13_lv_nmos $x [expr {$nmos_top - 1.0}] 2 0.13 2
    sd SA_M0 D sa_vss
    sd SA_M0 S sa_tail
    gd SA_M0 sa_clk
    set core [expr {[lindex $::pin(SA_M0,D) end] + 0.7}]

    # xa and xb precharge over the input pair
    foreach {name above} {M9 SA_MA1 M10 SA_MB2} {
        mos SA_$name sg13_lv_pmos $unit_x($above) [expr {$pmos_bottom + 0.5}] 1 0.13 1 bottom
        gd SA_$name sa_clk
    }
    sd SA_M9 D sa_vddl
    strip_drop SA_M9 S sa_xa
    strip_drop SA_M10 D sa_xb
    sd SA_M10 S sa_vddl

    # columns: nmos below and pmos above with the same gate, or a pmos alone
    # column: nmos w pmos w gate
    set columns {
        {}  0   M7  1 clk
        M12 0.5 M11 1 la
        M3  2   M5  2 lb
        M4  2   M6  2 la
        M14 0.5 M13 1 lb
        {}  0   M8  1 clk
        M21 0.5 M19 2 sa
        M22 0.5 M20 2 qi
        M18 0.5 M16 2 qib
        M17 0.5 M15 2 sb
        M24 1   M23 2 qib
        M26 1   M25 2 qi
    }
    set x $core
    foreach {lower lw upper uw gate} $columns {
        if {$lower ne ""} {
            mos SA_$lower sg13_lv_nmos $x [expr {$nmos_top - $lw / 2.0}] $lw 0.13 1
        }
        mos SA_$upper sg13_lv_pmos $x [expr {$pmos_bottom + $uw / 2.0}] $uw 0.13 1 bottom
        if {$lower ne ""} {
            gate_link SA_$lower SA_$upper sa_$gate
        } else {
            gd SA_$upper sa_$gate
        }
        set x [expr {$x + $pitch}]
    }
    set last [lindex $::pin(SA_M25,S) 0]

    # regeneration and SR input nodes, mirrored about the middle of the latch
    sd SA_M12 D sa_vss
    sd SA_M11 D sa_vddl
    strip_link SA_M12 S SA_M11 S sa_sa
    sd SA_M3 D sa_xa
    sd SA_M5 D sa_vddl
    strip_link SA_M3 S SA_M5 S sa_la
    strip_link SA_M4 D SA_M6 D sa_lb
    sd SA_M4 S sa_xb
    sd SA_M6 S sa_vddl
    strip_link SA_M14 D SA_M13 D sa_sb
    sd SA_M14 S sa_vss
    sd SA_M13 S sa_vddl
    sd SA_M7 D sa_vddl
    strip_drop SA_M7 S sa_la
    strip_drop SA_M8 D sa_lb
    sd SA_M8 S sa_vddl

    # SR stage
    sd SA_M21 D sa_vss
    sd SA_M21 S sa_qib1
    sd SA_M22 D sa_qib1
    sd SA_M22 S sa_vss
    sd SA_M19 D sa_vddl
    sd SA_M19 S sa_pb
    sd SA_M20 D sa_pb
    lassign [strip_stack SA_M20 S] x y
    riser $x $y $::track(sa_qib1)
    hook sa_qib $x
    hook sa_qib1 $x
    sd SA_M18 D sa_vss
    sd SA_M18 S sa_qi1
    sd SA_M17 D sa_qi1
    sd SA_M17 S sa_vss
    lassign [strip_stack SA_M16 D] x y
    riser $x $y $::track(sa_qi1)
    hook sa_qi $x
    hook sa_qi1 $x
    sd SA_M16 S sa_pa
    sd SA_M15 D sa_pa
    sd SA_M15 S sa_vddl
    sd SA_M24 D sa_vss
    sd SA_M23 D sa_vddl
    strip_link SA_M24 S SA_M23 S sa_q
    reach sa_q [expr {[lindex $::pin(SA_M24,S) 0] + 0.45}]
    strip_link SA_M26 D SA_M25 D
    sd SA_M26 S sa_vss
    sd SA_M25 S sa_vddl
    unset ::anchor

    # nwell over the pmos row with a tap column at each end
    set tap1 [expr {$unit_x(SA_MA1) - 0.75}]
    set tap2 [expr {$last + 0.75}]
    foreach tap [list $tap1 $tap2] {
        ntap $tap [expr {$pmos_bottom + 0.1}] [expr {$pmos_bottom + 1.9}]
        via 1 $tap [expr {$pmos_bottom + 1.0}]
        vwire metal2 $tap [expr {$pmos_bottom + 1.0}] $::track(sa_vddl) 0.2
        via 2 $tap $::track(sa_vddl)
        reach sa_vddl $tap
    }
    rect nwell [expr {$tap1 - 0.6}] [expr {$pmos_bottom - 0.45}] [expr {$tap2 + 0.6}] [expr {$pmos_bottom + 2.6}]

    # rails
    to_rail [expr {$x0 + 0.2}] [expr {$::rail_y + 0.3}] sa_vss
    set x [expr {$tap2 + 1.0}]
    spine $x sa_vddl vdd
    return [expr {$x + 0.5}]
}

# Storage pair: both tracks over one span, between grounded metal3 tracks that a metal2
# riser ties to the rail. No other line can then run beside either node.
proc shield_pair {positive negative riser} {
    set xs [concat $::span($positive) $::span($negative)]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    foreach name [list $positive $negative] {
        reach $name $left
        reach $name $right
    }
    set below ${positive}_shield_below
    set above ${negative}_shield_above
    track $below [expr {$::track($positive) - 0.5}]
    track $above [expr {$::track($negative) + 0.5}]

    # riser from the rail through both shields
    to_rail $riser [expr {$::rail_y + 0.3}] $below
    vwire metal2 $riser $::track($below) $::track($above) 0.2
    via 2 $riser $::track($above)
    foreach name [list $below $above] {
        reach $name $riser
        reach $name [expr {$right + 0.5}]
    }
}

# Draw the core

draw_scin

# top plates out along the dummy channels to stacks beside the array
set stack_x [expr {[unit_x 5] + $unit_half + 2.0}]
set exit_p_y [expr {[unit_y 2] + $strap_top}]
set exit_n_y [expr {[unit_y 1] - $strap_top}]
set column [expr {[unit_x 4] - $plate_half}]
rect metal7 $column [expr {$exit_p_y - 1.0}] [expr {$stack_x + 1.0}] [expr {$exit_p_y + 1.0}]
rect metal7 $column [expr {$exit_n_y - 1.0}] [expr {$stack_x + 1.0}] [expr {$exit_n_y + 1.0}]
stack $stack_x $exit_p_y 4 7
stack $stack_x $exit_n_y 4 7

# first preamplifier inputs, 2.5 um apart and crossed (inp on topn)
track topn $top_n_y
track topp $top_p_y
foreach {name y} [list topp $exit_p_y topn $exit_n_y] {
    via 3 $stack_x $track($name)
    vwire metal4 $stack_x $track($name) $y 0.2
    reach $name $stack_x
}

# top-plate resets to vcm on smp, between the stacks and the preamplifier
track vcm 4.0
track smp 5.0
set x [expr {$stack_x + 1.4}]
foreach {name plate} {RSTN topn RSTP topp} {
    set x [expr {[mos $name sg13_hv_nmos $x 7.0 1 0.45 1 bottom] + 0.6}]
    sd $name D $plate
    sd $name S vcm
    gd $name smp
}
set pre1_x [expr {$x + 0.4}]
set x [draw_preamp P1_ $pre1_x {A B B A} topn topp o1p o1n]

# first offset storage and second preamplifier: common-centroid pair
track a2p $pre_inp_y
track a2n $pre_inn_y
set source(O1_) P1_
set x [draw_oos O1_ [expr {$x + 1.5}] o1p o1n a2p a2n rst2 vcm2]
set x [draw_preamp P2_ [expr {$x + 1.5}] {A B B A} a2p a2n o2p o2n]

# second offset storage and the latch
track a3p $pre_inp_y
track a3n $pre_inn_y
set source(O2_) P2_
set x [draw_oos O2_ [expr {$x + 1.5}] o2p o2n a3p a3n rst3 vcm3]
set right [draw_strongarm [expr {$x + 4.0}]]

# shield both storage pairs, risers left of the offset-storage capacitors
shield_pair a2p a2n $shield_x(O1_)
shield_pair a3p a3n $shield_x(O2_)

# rails: the common one at y = 0, strapped to the sampler's
vss_rail 0.0 $right $rail_y
vwire metal1 0.3 $scin_y $rail_y 0.6

draw_tracks

# Ports in the schematic's order
set index 1
foreach {name layer x y} [list \
    vin metal3 0.5 $track(vin) \
    vref metal3 0.5 $track(vref) \
    ph1 metal3 0.5 $track(ph1) \
    ph2 metal3 0.5 $track(ph2) \
    smp metal3 [lindex $span(smp) 0] $track(smp) \
    rst2 metal3 [lindex $span(rst2) 0] $track(rst2) \
    rst3 metal3 [lindex $span(rst3) 0] $track(rst3) \
    latch metal3 [lindex $span(sa_clk) 0] $track(sa_clk) \
    dout metal3 [lindex $span(sa_q) 0] $track(sa_q) \
    vbn metal3 [lindex $span(vbn) 0] $track(vbn) \
    vcm metal3 [lindex $span(vcm) 0] $track(vcm) \
    vcm2 metal3 [lindex $span(vcm2) 0] $track(vcm2) \
    vcm3 metal3 [lindex $span(vcm3) 0] $track(vcm3) \
    vdd metal3 [lindex $span(vdd) 0] $track(vdd) \
    vss metal1 1.0 [expr {$rail_y + 0.3}]] {
    pin_label $name $layer $x $y $index
    incr index
}

select top cell
puts "core box: [box values]"
writeall force
gds write core.gds
quit -noprompt
