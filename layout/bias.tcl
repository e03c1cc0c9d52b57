# skimpass bias layout

# Run from the repository root. LAYOUT_OUT names the output folder.
if {[info exists env(LAYOUT_OUT)]} {
    set outdir [file normalize $env(LAYOUT_OUT)]
} else {
    set outdir [file normalize build/layout/magic_bias]
}
set drawlib [file normalize layout/draw.tcl]
file mkdir $outdir
cd $outdir
set top bias
load $top
box 0 0 0 0

source $drawlib

# Set the floorplan
set rail_y 0.0
set row_y 6.0
set cap_y 27.1
set top_rail_y 39.5
set diode_y 38.1
set right 120.4

# Keep the resistor tops 1 um below the diodes
set resistor_top [expr {$diode_y - 0.425 - 1.0}]

# Lay source and supply tracks under the device rows
track vss 1.3
track vdd 1.8
track vddh 2.3

# Lay gate and drain tracks between the device rows and the capacitors. The vcm tracks are
# 0.75 um apart to cut their coupling, and vcm3 stays low enough that its TopMetal1 pad keeps
# 1.64 um (TM1.b) from the capacitor plates.
track ibias 9.4
track vbn 9.9
track casc 10.4
track vbp 10.9
track vbp_h 11.4
track vcm 11.9
track vcm2 12.65
track vcm3 13.4

# Place an rhigh with its top end at resistor_top, metal1 extended at both ends for the minimum area
proc resistor {name x l} {
    set yc [expr {$::resistor_top - $l / 2.0 - 0.43}]
    device $name rhigh [expr {$x - 0.25}] $yc w 0.5 l $l guard 0 bar 0
    lassign $::pin($name,R1) px py
    rect metal1 [expr {$px - 0.23}] [expr {$py - 0.15}] [expr {$px + 0.23}] [expr {$py + 0.35}]
    lassign $::pin($name,R2) px py
    rect metal1 [expr {$px - 0.23}] [expr {$py - 0.35}] [expr {$px + 0.23}] [expr {$py + 0.15}]
}

# Place a capacitor, its top plate down to a track on TopMetal2, its bottom plate up to the top rail
proc capacitor {name xleft size plate} {
    device $name cap_cmim $xleft $::cap_y w $size l $size
    set cx [expr {$xleft + $size / 2.0 + 0.6}]
    via 6 $cx $::cap_y
    vwire metal7 $cx $::track($plate) $::cap_y 2.0
    stack $cx $::track($plate) 3 7
    reach $plate $cx
    set yb [expr {$::cap_y + $size / 2.0 + 0.3}]
    stack $cx $yb 1 5
    vwire metal1 $cx $yb [expr {$::top_rail_y + 0.3}] 0.3
}

# Place a diode-connected NMOS under the top rail, its drain on the resistor's top end
proc diode {name x l resistor} {
    mos $name sg13_lv_nmos [expr {$x - 0.15}] $::diode_y 0.3 $l 1
    set xd [lindex $::pin($name,D) 0]
    lassign $::pin($resistor,R1) px py
    lassign $::pin($name,G) xg yg
    set yv [expr {$yg + 0.35}]
    via 1 $xg $yv
    hwire metal2 $xd $xg $yv 0.3
    vwire metal2 $xd $py [expr {$yv + 0.15}] 0.2
    vwire metal1 $xd $py $::diode_y 0.26

    # Source down to the rail on metal2. Its metal1 strip grows downwards for the minimum area,
    # because the gate contact bar runs close beside it above.
    set xs [lindex $::pin($name,S) 0]
    vwire metal1 $xs [expr {$::diode_y - 0.6}] [expr {$::diode_y}] 0.26
    vwire metal2 $xs [expr {$::diode_y - 0.4}] [expr {$::top_rail_y + 0.3}] 0.2
    via 1 $xs [expr {$::top_rail_y + 0.3}]
}

# Draw the mirror NMOS row with a dummy at each end
set x 5.0
foreach {name w l drain gate} {
    MDN1 4 1 {} {}
    MNH 4 1 casc vbn
    MN0 4 1 ibias ibias
    MNP 2 4 vbp vbn
    MDN2 4 1 {} {}
} {
    set x [expr {[mos $name sg13_lv_nmos $x $row_y $w $l 1] + 0.42}]
    if {$drain eq ""} {
        tie_dummy $name
        sd $name D vss
    } else {
        sd $name D $drain
        gd $name $gate
    }
    sd $name S vss
}
to_rail 4.5 [expr {$rail_y + 0.3}] vss

# Draw the hv cascode as two fingers (ng=2 in the schematic), gate below on vdd
mos MNC sg13_hv_nmos 19.6 $row_y 5 0.45 2 bottom
sd MNC D vbp_h
sd MNC S casc
gd MNC vdd

# Draw the hv PMOS diode in its own nwell, tapped to vddh
set mph_right [mos MPH sg13_hv_pmos 23.5 $row_y 4 2 1]
sd MPH D vbp_h
gd MPH vbp_h
sd MPH S vddh
set tap [expr {$mph_right + 0.9}]
ntap $tap [expr {$row_y - 1.5}] [expr {$row_y + 1.5}]
via 1 $tap $row_y
vwire metal2 $tap $row_y $track(vddh) 0.2
via 2 $tap $track(vddh)
reach vddh $tap
rect nwell [expr {$mph_right - 1.0}] [expr {$row_y - 2.715}] [expr {$tap + 0.6}] [expr {$row_y + 2.525}]

# Draw the mirror PMOS row with a dummy at each end and nwell taps to vdd
set tap1 32.5
set x [expr {$tap1 + 0.8}]
foreach {name drain} {MDP1 {} MP1 vcm MPP vbp MP2 vcm2 MP3 vcm3 MDP2 {}} {
    set x [expr {[mos $name sg13_lv_pmos $x $row_y 4 1 1] + 0.42}]
    if {$drain eq ""} {
        tie_dummy $name
        sd $name D vdd
    } else {
        sd $name D $drain
        gd $name vbp
    }
    sd $name S vdd
}
set tap2 [expr {$x + 0.38}]
foreach tap [list $tap1 $tap2] {
    ntap $tap [expr {$row_y - 1.5}] [expr {$row_y + 1.5}]
    via 1 $tap $row_y
    vwire metal2 $tap $row_y $track(vdd) 0.2
    via 2 $tap $track(vdd)
    reach vdd $tap
}
rect nwell [expr {$tap1 - 0.6}] [expr {$row_y - 2.8}] [expr {$tap2 + 0.6}] [expr {$row_y + 2.8}]

# Draw the vbn filter, RF up the left edge and CF beside it
resistor RF 1.75 18
lassign $pin(RF,R1) px py
hwire metal2 $px [expr {$px + 1.1}] $py 0.3
vwire metal2 [expr {$px + 1.0}] $track(ibias) $py 0.2
via 2 [expr {$px + 1.0}] $track(ibias)
reach ibias [expr {$px + 1.0}]
pd RF R2 vbn
capacitor CF 4.0 20 vbn

# Draw each reset voltage with its resistor and diode beside its capacitor
foreach {index column l diode_l cap_x} {1 27.15 6 4 33.0  2 58.15 6 4 64.0  3 89.15 15 5 96.0} {
    set plate [expr {$index == 1 ? "vcm" : "vcm$index"}]
    resistor R$index $column $l
    pd R$index R2 $plate
    diode MD$index $column $diode_l R$index
    capacitor C$index $cap_x 22 $plate
}

# Draw both vss rails with substrate taps and join them at the ends
vss_rail 0.0 $right $rail_y
vss_rail 0.0 $right $top_rail_y
rect metal1 0.0 $rail_y 0.6 [expr {$top_rail_y + 0.6}]
rect metal1 [expr {$right - 0.6}] $rail_y $right [expr {$top_rail_y + 0.6}]

draw_tracks

# Label the ports in the schematic's order
set index 1
foreach {name layer} {ibias metal3 vbn metal3 vbp_h metal3 vcm metal3 vcm2 metal3 vcm3 metal3 vdd metal3 vddh metal3} {
    pin_label $name $layer [lindex [lsort -real $span($name)] 0] $track($name) $index
    incr index
}
pin_label vss metal1 1.0 [expr {$rail_y + 0.3}] $index

select top cell
puts "bias box: [box values]"
writeall force
gds write bias.gds
quit -noprompt
