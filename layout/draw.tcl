# skimpass layout primitives

# Run from the repository root, with ::top naming the cell being drawn.

# Drawing primitives

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias between metal n and n+1: cut, its box, and each metal's pad as width and height.
# Pads are flush with the 0.24 um tracks and 0.2 um drops, so that no notch is left.
set viaspec {
    1 {via1 0.2 metal1 {0.3 0.3} metal2 {0.2 0.3}}
    2 {via2 0.2 metal2 {0.2 0.3} metal3 {0.3 0.24}}
    3 {via3 0.2 metal3 {0.3 0.24} metal4 {0.2 0.3}}
    4 {via4 0.2 metal4 {0.2 0.3} metal5 {0.3 0.3}}
    5 {via5 0.62 metal5 {0.62 0.62} metal6 {1.7 1.7}}
    6 {via6 1.9 metal6 {1.9 1.9} metal7 {2.0 2.0}}
}

proc pad {layer x y size} {
    lassign $size width height
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via {lower x y} {
    lassign [dict get $::viaspec $lower] cut size bottom bottompad top toppad
    pad $bottom $x $y $bottompad
    pad $top $x $y $toppad
    square $cut $x $y $size
}

# Stacked vias; the inner metals get pads large enough for the minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        set inner [expr {$level + 1}]
        if {$level + 1 < $to && $inner <= 4} {
            if {$inner == 3} {
                pad metal3 $x $y {0.5 0.3}
            } else {
                pad metal$inner $x $y {0.3 0.5}
            }
        }
    }
}

# Devices from the kit's generators; pins are kept in ::pin

# Place a device with its left edge at xleft and its body centre at yc, return its right edge
proc device {name generator xleft yc args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] llx lly urx ury
    set labels {}
    set index [port first]
    while {$index >= 0} {
        set label [port $index name]
        box 0 0 0 0
        findlabel $label
        lassign [box values] lx ly
        lappend labels $label $lx $ly
        set index [port $index next]
    }
    load $::top
    set xc [expr {$xleft - $llx}]

    # With ::anchor set, xleft is the centre of the first drain strip instead
    if {[info exists ::anchor]} {
        foreach {label lx ly} $labels {
            if {$label eq "D" || $label eq "D0"} {set xc [expr {$xleft - $lx}]}
        }
    }
    select cell $name
    move to [snap [expr {$xc + $llx}]]um [snap [expr {$yc + $lly}]]um
    select clear
    set ::pin($name,xc) $xc
    set ::pin($name,yc) $yc
    foreach {label lx ly} $labels {
        set ::pin($name,$label) [list [expr {$xc + $lx}] [expr {$yc + $ly}]]
    }
    return [expr {$xc + $urx}]
}

# MOS: strips alternate drain and source from the left, the gate contact is on top or bottom
proc mos {name generator xleft yc w l nf {gate top}} {
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set right [device $name $generator $xleft $yc w $w l $l nf $nf guard 0 conn_gates 0 viagate 0 {*}$contacts]
    set ::pin($name,side) [expr {$gate eq "top" ? 1 : -1}]
    if {![info exists ::pin($name,G)]} {set ::pin($name,G) $::pin($name,G0)}
    if {$nf == 1} {
        set first [lindex $::pin($name,D) 0]
        set pitch [expr {[lindex $::pin($name,S) 0] - $first}]
    } else {
        set first [lindex $::pin($name,D0) 0]
        set pitch [expr {[lindex $::pin($name,S1) 0] - $first}]
    }
    set ::pin($name,D) {}
    set ::pin($name,S) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {lappend ::pin($name,D) $x} else {lappend ::pin($name,S) $x}
    }

    # Strap the gate contacts on metal1 away from the strips. The strap is as wide as the via
    # pad above it, so that the contact, strap and pad leave no metal1 notch.
    set yg [lindex $::pin($name,G) 1]
    set x1 [expr {$first + $pitch / 2.0}]
    set x2 [expr {$x1 + ($nf - 1) * $pitch}]
    rect metal1 [expr {$x1 - 0.15}] $yg [expr {$x2 + 0.15}] [expr {$yg + 0.5 * $::pin($name,side)}]
    set ::pin($name,G) [list $x1 $yg]
    set ::pin($name,w) $w
    return $right
}

# Tie a dummy's gate, drain and source together on metal1
proc tie_dummy {name} {
    set strips [concat $::pin($name,D) $::pin($name,S)]
    set x1 [expr {[tcl::mathfunc::min {*}$strips] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$strips] + 0.15}]
    set top [expr {$::pin($name,yc) + $::pin($name,w) / 2.0}]
    set gate [lindex $::pin($name,G) 1]
    rect metal1 $x1 [expr {$top - 0.4}] $x2 [expr {$gate + 0.15}]
}

# Routing channels: metal3 tracks, metal2 drops from pins, metal4 spines across channels

proc track {name y} {
    if {[info exists ::track($name)]} {
        if {$::track($name) != $y} {error "track $name redefined at $y"}
        return
    }
    set ::track($name) $y
    set ::span($name) {}
}

proc reach {name x} {
    lappend ::span($name) $x
}

# Drop every strip of a terminal to a track
proc sd {device terminal name} {
    set y $::track($name)
    foreach x $::pin($device,$terminal) {
        vwire metal2 $x $::pin($device,yc) $y 0.2
        via 2 $x $y
        reach $name $x
    }
}

# Drop the gate strap to a track. The gate carries no via of its own, because a metal2
# pad on the contact sits too close to the strips; via1 is set 0.35 um out on the strap.
proc gd {device name} {
    lassign $::pin($device,G) x yg
    set yv [expr {$yg + 0.35 * $::pin($device,side)}]
    via 1 $x $yv
    set y $::track($name)
    set far [expr {$y + 0.75 * $::pin($device,side)}]
    if {abs($y - $yv) > 0.75} {set far $y}
    vwire metal2 $x $yv $far 0.2
    via 2 $x $y
    reach $name $x
}

# Drop a resistor or other labelled pad to a track
proc pd {device label name} {
    lassign $::pin($device,$label) x yp
    set y $::track($name)
    vwire metal2 $x $yp $y 0.2
    via 2 $x $y
    reach $name $x
}

proc spine {x args} {
    set ys {}
    foreach name $args {
        set y $::track($name)
        via 3 $x $y
        reach $name $x
        lappend ys $y
    }
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.2
}

proc draw_tracks {} {
    foreach name [array names ::span] {
        if {[llength $::span($name)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$::span($name)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$::span($name)] + 0.15}]
        hwire metal3 $x1 $x2 $::track($name) 0.24
    }
}

# Substrate tap and vss rail on metal1
proc vss_rail {x1 x2 y} {
    rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
    box [snap [expr {$x1 + 0.3}]]um [snap [expr {$y + 0.22}]]um [snap [expr {$x2 - 0.3}]]um [snap [expr {$y + 0.38}]]um
    sg13g2::subconn_draw
}

# Well tap column for pmos bodies, inside an nwell that the caller draws
proc ntap {x y1 y2} {
    rect nsc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect nsd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
}

# Connect a metal3 track to the metal1 rail below with a metal2 strap
proc to_rail {x yrail name} {
    via 1 $x $yrail
    vwire metal2 $x $yrail $::track($name) 0.2
    via 2 $x $::track($name)
    reach $name $x
}

proc pin_label {name layer x y index} {
    set x1 [snap [expr {$x - 0.05}]]
    set y1 [snap [expr {$y - 0.05}]]
    box ${x1}um ${y1}um [snap [expr {$x1 + 0.1}]]um [snap [expr {$y1 + 0.1}]]um
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make $index
    select clear
}
