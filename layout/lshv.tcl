# skimpass level shifter layout

# Run from the repository root. LAYOUT_OUT names the output folder.
if {[info exists env(LAYOUT_OUT)]} {
    set outdir [file normalize $env(LAYOUT_OUT)]
} else {
    set outdir [file normalize build/layout/magic_lshv]
}
set drawlib [file normalize layout/draw.tcl]
file mkdir $outdir
cd $outdir
set top lshv
load $top
box 0 0 0 0

source $drawlib

# Set the floorplan

# Gate contacts of the nmos row face up, those of the pmos row face down, and the
# channel between them holds four tracks, each shared by nets that do not overlap.
# Tracks sit 0.55 um apart, so that a drop from one row to a track never meets a drop
# from the other row to the next track. The device positions keep every other drop of
# one row 0.41 um clear of the drops of the other row that pass it.
# The lv pmos well is on vdd and must stay 1.8 um from the vddh well (NW.b1).
set ngate_y 3.3
set pgate_y 7.3
set cell_right 26.0
set vddh_y 9.9
set vdd_y 12.05
set mpd_y 11.1
set lv_x 1.0
set hv_well_x 3.8

track lost 4.5
track inb 5.05
track out 5.05
track a 5.6
track senseb 5.6
track b 6.15
track mid 6.15
track sense 6.15

# Place a device on its row by its gate contact
proc nrow {name generator x w l nf} {
    mos $name $generator $x [expr {$::ngate_y - $w / 2.0 - 0.125}] $w $l $nf top
}

proc prow {name generator x w l nf} {
    mos $name $generator $x [expr {$::pgate_y + $w / 2.0 + 0.125}] $w $l $nf bottom
}

# Join strips to a rail on metal1
proc strap {device terminal y} {
    foreach x $::pin($device,$terminal) {
        vwire metal1 $x $::pin($device,yc) $y 0.3
    }
}

# Draw an hv well tap row
proc hv_ntap {x1 x2 y} {
    rect hvnsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

# Drop a gate beside its strips. At l = 0.4 um the pmos strips leave no room for a drop between them.
proc gd_at {device name x} {
    lassign $::pin($device,G) xg yg
    set side $::pin($device,side)
    rect metal1 [expr {min($x, $xg) - 0.15}] $yg [expr {max($x, $xg) + 0.15}] [expr {$yg + 0.5 * $side}]
    set ::pin($device,G) [list $x $yg]
    gd $device $name
}

# Lengthen a short strip away from its gate, for the minimum metal area
proc lengthen {device terminal layer {length 0.8}} {
    set y $::pin($device,yc)
    foreach x $::pin($device,$terminal) {
        vwire $layer $x $y [expr {$y - $length * $::pin($device,side)}] [expr {$layer eq "metal1" ? 0.3 : 0.2}]
    }
}

set ::anchor 1

# Place the input inverter
nrow MNI sg13_lv_nmos $lv_x 1 0.13 1
prow MPI sg13_lv_pmos $lv_x 2 0.13 1

# Place the nmos row
nrow MN1 sg13_hv_nmos 3.0 2 0.45 2
nrow MN2 sg13_hv_nmos 5.66 2 0.45 2
nrow MNF sg13_hv_nmos 8.32 2 0.45 1
nrow MNO1 sg13_hv_nmos 10.49 1.5 0.45 1
nrow MNO2 sg13_hv_nmos 12.32 0.5 0.45 1
nrow MNS2 sg13_hv_nmos 14.15 0.5 0.45 1
nrow MNS1 sg13_hv_nmos 16.17 1 0.45 1
nrow MND sg13_hv_nmos 23.6 0.3 1 1

# Place the pmos row
prow MP1 sg13_hv_pmos 4.66 0.5 0.6 1
prow MP2 sg13_hv_pmos 7.32 0.5 0.6 1
prow MPO2 sg13_hv_pmos 9.3 1.5 0.4 2
prow MPO1 sg13_hv_pmos 11.86 1.5 0.4 2
prow MPS2 sg13_hv_pmos 14.98 1 0.4 1
prow MPS1 sg13_hv_pmos 17.0 0.3 1 1

# Place the vdd detector pull-up above the vddh rail
mos MPD sg13_hv_pmos 4.6 $mpd_y 0.3 20 1 top
unset ::anchor

# Route the latch and output stage
sd MN1 D a
sd MP1 D a
gd MP1 b
sd MN2 D b
gd MN2 inb
sd MP2 D b
gd MP2 a
sd MNF D b
gd MNF lost
sd MNO1 D out
gd MNO1 a
sd MPO2 D mid
sd MPO2 S out
gd_at MPO2 a [expr {[lindex $pin(MPO2,D) 0] - 0.45}]
sd MNO2 D out
gd MNO2 lost
sd MPO1 S mid
gd_at MPO1 lost [lindex $pin(MPO1,D) 0]

# Route the vdd detector and its inverters
sd MNS2 D lost
gd MNS2 senseb
sd MPS2 D lost
gd_at MPS2 senseb [lindex $pin(MPS2,S) 0]
sd MNS1 D senseb
gd MNS1 sense
sd MPS1 D senseb
gd MPS1 sense
sd MND S sense
lassign $pin(MPD,S) x_sense
vwire metal2 $x_sense $track(sense) $pin(MPD,yc) 0.2

# Join the input inverter drains on metal2 and its gates on metal1
vwire metal2 $lv_x $pin(MNI,yc) $pin(MPI,yc) 0.2
via 2 $lv_x $track(inb)
reach inb $lv_x
lassign $pin(MNI,G) x_in
rect metal1 [expr {$x_in - 0.15}] $ngate_y [expr {$x_in + 0.15}] $pgate_y
rect metal1 0.0 $ngate_y [expr {[lindex $pin(MN1,G) 0] + 0.15}] [expr {$ngate_y + 0.5}]

# Lengthen short strips
lengthen MND S metal1
lengthen MPD S metal1 0.6
lengthen MPS1 D metal1
foreach {device terminal} {MNO2 S MNS2 S MND D MP1 S MP2 S MPS1 S MPD D} {
    lengthen $device $terminal metal2
}

# Draw the rails with their taps
rect metal1 0.0 0.0 $cell_right 0.6
box 0.3um 0.22um 1.9um 0.38um
sg13g2::subconn_draw
box 2.7um 0.22um [expr {$cell_right - 0.3}]um 0.38um
sg13g2::hvsubconn_draw
rect metal1 $hv_well_x [expr {$vddh_y - 0.3}] $cell_right [expr {$vddh_y + 0.3}]
hv_ntap 4.5 [expr {$cell_right - 1.0}] $vddh_y
rect metal1 0.0 [expr {$vdd_y - 0.3}] $cell_right [expr {$vdd_y + 0.3}]

# Tie sources to the rails
foreach device {MNI MN1 MN2 MNF MNO1 MNO2 MNS2 MNS1} {
    strap $device S 0.3
}
strap MND D 0.3
foreach device {MP1 MP2 MPS2 MPS1} {
    strap $device S $vddh_y
}
strap MPO1 D $vddh_y
strap MPD D $vddh_y

# Tie the lv pmos and its own well to vdd
strap MPI S $vdd_y
lassign $pin(MPI,S) x_vdd
ntap $x_vdd 10.1 10.5
rect nwell 0.54 7.0 1.97 10.81

# Draw the vddh well
rect nwell $hv_well_x [expr {$pgate_y + 0.22 - 0.62}] $cell_right [expr {$mpd_y + 0.06 + 0.62}]

# Run the MND gate up to the vdd rail
lassign $pin(MND,G) x_gate yg
via 1 $x_gate [expr {$yg + 0.35}]
vwire metal2 $x_gate [expr {$yg + 0.35}] $vdd_y 0.2
via 1 $x_gate $vdd_y

# Run out to the right edge and draw the tracks
reach out [expr {$cell_right - 0.3}]
draw_tracks

# Label the ports in the schematic's order
set index 1
foreach {name layer x y} [list \
    in metal1 0.3 [expr {$ngate_y + 0.35}] \
    out metal3 [expr {$cell_right - 0.4}] $track(out) \
    vdd metal1 0.3 $vdd_y \
    vddh metal1 [expr {$cell_right - 0.4}] $vddh_y \
    vss metal1 0.3 0.3] {
    pin_label $name $layer $x $y $index
    incr index
}

select top cell
puts "lshv box: [box values]"
writeall force
gds write lshv.gds
quit -noprompt
