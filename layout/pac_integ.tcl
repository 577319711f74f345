#------------------------------------------------------------------------------
# pac_integ.tcl   integrator and comparator layout
#------------------------------------------------------------------------------
# The devices are the kit's generated cells in one row. Each terminal rises on
# a column of its own (metal3, or metal4 for MIM plates) to a metal2 track of
# its net in the channel above the row.

set out build/gds/pac_integ.gds
file mkdir [file dirname $out]

drc off
load pac_integ
set stubs {}
set cursor 0.0
set top_y 0.0

#------------------------------------------------------------------------------
# drawing helpers, in um
#------------------------------------------------------------------------------
proc um {value} { return [format %.3fum [expr {round($value*200)/200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {def x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.24}]  [expr {$y-0.24}]  [expr {$x+0.24}]  [expr {$y+0.24}]
    rect via2   [expr {$x-0.14}]  [expr {$y-0.14}]  [expr {$x+0.14}]  [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    rect metal4 [expr {$x-0.24}] [expr {$y-0.24}] [expr {$x+0.24}] [expr {$y+0.24}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# column from (x, y) to the net's track, drawn once the channel is known
proc stub {x y net {layer 3}} {
    lappend ::stubs [list $x $y $net $layer]
}

proc grow_top {y} {
    if {$y > $::top_y} { set ::top_y $y }
}

#------------------------------------------------------------------------------
# devices
#------------------------------------------------------------------------------
# one-finger MOS: source column left, drain column right, gate in the middle,
# body from the guard ring's top edge
proc mos {type w l d g s b} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
        w $w l $l nf 1 guard 1 viagt 100]
    set half [expr {[lindex [cellname property $def FIXED_BBOX] 2]/200.0}]
    set x [expr {$::cursor + $half + 2.4}]
    place $def $x 0

    # the generator's contact strips, gate pad and ring edge, from the gate
    set strip [expr {$l/2.0 + 0.145}]
    set pad [expr {$type eq "n" ? 0.275 : 0.32}]
    set ring [expr {$type eq "n" ? 0.965 : 1.01}]

    # source and drain
    set xs [expr {$x - $half - 0.6}]
    set xd [expr {$x + $half + 0.6}]
    via1 [expr {$x-$strip}] 0
    rect metal2 [expr {$xs-0.16}] -0.16 [expr {$x-$strip}] 0.16
    via2 $xs 0
    stub $xs 0 $s
    via1 [expr {$x+$strip}] 0
    rect metal2 [expr {$x+$strip}] -0.16 [expr {$xd+0.16}] 0.16
    via2 $xd 0
    stub $xd 0 $d

    # gate
    set yg [expr {$w/2.0 + $pad}]
    via1 $x $yg
    via2 $x $yg
    stub $x $yg $g

    # body
    set yb [expr {$w/2.0 + $ring}]
    set xb [expr {$x - $half - 1.5}]
    rect metal1 [expr {$xb-0.13}] [expr {$yb-0.115}] [expr {$x-$half+0.3}] [expr {$yb+0.115}]
    via1 $xb $yb
    via2 $xb $yb
    stub $xb $yb $b

    grow_top [expr {$w/2.0 + 2.0}]
    set ::cursor [expr {$x + $half + 1.4}]
}

# matched MOS with several fingers: a net for each diffusion from left to
# right, a gate net for each finger, "-" for a dummy tied to its outer
# diffusion; one gate net bridges its pads in metal1, two use metal2 bars
# along the top and bottom pads
proc mosn {type w l diffusions gates b} {
    set nf [llength $gates]
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
        w $w l $l nf $nf guard 1 viagt 100]
    set half [expr {[lindex [cellname property $def FIXED_BBOX] 2]/200.0}]
    set x [expr {$::cursor + $half + 2.4}]
    place $def $x 0
    set pitch [expr {$l + 0.29}]
    set pad [expr {$type eq "n" ? 0.275 : 0.32}]
    set ring [expr {$type eq "n" ? 0.965 : 1.01}]
    set yg [expr {$w/2.0 + $pad}]
    set reach [expr {$l/2.0 - 0.02}]

    # diffusions
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + ($k - $nf/2.0)*$pitch}]
        via1 $xk 0
        via2 $xk 0
        stub $xk 0 [lindex $diffusions $k]
    }

    # dummies and gate nets
    set nets {}
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set xg [expr {$x + ($k - $nf/2.0 + 0.5)*$pitch}]
        if {$net eq "-"} {
            set xo [expr {$x + (($k == 0 ? 0 : $nf) - $nf/2.0)*$pitch}]
            set xi [expr {$k == 0 ? $xg - $reach + 0.2 : $xg + $reach - 0.2}]
            rect metal1 [expr {$xo-0.115}] 0 [expr {$xo+0.115}] [expr {$yg+0.115}]
            rect metal1 [expr {min($xo,$xi)-0.115}] [expr {$yg-0.115}] [expr {max($xo,$xi)+0.115}] [expr {$yg+0.115}]
            continue
        }
        if {[lsearch $nets $net] < 0} { lappend nets $net }
        lappend fingers($net) $xg
    }
    set first [lindex $nets 0]
    set xa [lindex $fingers($first) 0]
    set xz [lindex $fingers($first) end]
    if {[llength $nets] == 1} {
        rect metal1 [expr {$xa-$reach}] [expr {$yg-0.115}] [expr {$xz+$reach}] [expr {$yg+0.115}]
        via1 $xa $yg
    } else {
        foreach xg $fingers($first) { via1 $xg $yg }
        rect metal2 [expr {$xa-0.16}] [expr {$yg-0.16}] [expr {$xz+0.16}] [expr {$yg+0.16}]
        set second [lindex $nets 1]
        set xr [expr {$x + $half + 1.0}]
        foreach xg $fingers($second) { via1 $xg [expr {-$yg}] }
        rect metal2 [expr {[lindex $fingers($second) 0]-0.16}] [expr {-$yg-0.16}] [expr {$xr+0.16}] [expr {-$yg+0.16}]
        via2 $xr [expr {-$yg}]
        stub $xr [expr {-$yg}] $second
    }
    via2 $xa $yg
    stub $xa $yg $first

    # body
    set yb [expr {$w/2.0 + $ring}]
    set xb [expr {$x - $half - 1.0}]
    rect metal1 [expr {$xb-0.13}] [expr {$yb-0.115}] [expr {$x-$half+0.3}] [expr {$yb+0.115}]
    via1 $xb $yb
    via2 $xb $yb
    stub $xb $yb $b

    grow_top [expr {$w/2.0 + 2.0}]
    set ::cursor [expr {$x + $half + 1.8}]
}

# MIM, top plate first; both plates rise on metal4
proc mim {size top bottom} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set x [expr {$::cursor + $size/2.0 + 0.93 + 2.0}]
    set half [expr {$size/2.0}]

    # top edge level with the MOS row, so the columns stay short
    set y [expr {4.0 - $half}]
    place $def $x $y
    stub [expr {$x - 0.73}] [expr {$y + $half - 0.6}] $top 4
    stub [expr {$x + $half + 0.67}] [expr {$y + $half - 0.2}] $bottom 4
    grow_top [expr {$y + $half + 0.5}]
    set ::cursor [expr {$x + $half + 0.93 + 2.0}]
}

proc inverter {out in} {
    mos p 2 0.5 $out $in vin vin
    mos n 1 0.5 $out $in gnd gnd
}

#------------------------------------------------------------------------------
# K1 mirror, 8 + 8 units in ABBA pairs with a dummy at each end
#------------------------------------------------------------------------------
set k1 {vin vin}
foreach unit {iref1 mirror mirror iref1 iref1 mirror mirror iref1} {
    lappend k1 $unit vin
}
lappend k1 vin
mosn p 2 16 $k1 [concat - [lrepeat 16 iref1] -] vin

#------------------------------------------------------------------------------
# steering, reset and C_E
#------------------------------------------------------------------------------
inverter runb run
mos n 1 0.5 mirror run ramp gnd
mos n 1 0.5 mirror runb gnd gnd
mos n 2 0.5 ramp runb gnd gnd
mos n 1 0.5 ramp connect sense gnd
mos n 1 0.5 sense sgnd gnd gnd
mim 37.3 ramp gnd

#------------------------------------------------------------------------------
# comparator input pair, ABBA with a dummy at each end
#------------------------------------------------------------------------------
set pair {tail tail}
foreach side {pa pb pb pa pa pb pb pa} {
    lappend pair $side tail
}
lappend pair tail
set sides {}
foreach side {sense vref vref sense sense vref vref sense} {
    lappend sides $side $side
}
mosn p 12.5 2 $pair [concat - $sides -] vin

#------------------------------------------------------------------------------
# comparator tail, cascodes, load and second stage
#------------------------------------------------------------------------------
# grouped so that NA, OUT1 and OUT2 stay short
mos p 4 0.5 tailm cmpb vin vin
mos p 3 0.5 tail iref1 tailm vin
mos p 4 1 na gnd pa pa
mos n 1 0.5 na cmpb gnd gnd
mos n 8 2 na na gnd gnd
mos n 8 2 out1 na gnd gnd
mos p 4 1 out1 gnd pb pb
mos n 1 0.5 out1 holdb gnd gnd
mos n 1 0.5 out2 out1 gnd gnd
mos p 1 1 out2 iref1 out2m vin
mos p 1 0.5 out2m cmpb vin vin
mos p 1 0.5 out2 release vin vin
mos p 1 0.5 out2 resetb vin vin
mos n 0.42 2 out2 trip gnd gnd
inverter trip out2
mim 7 trip gnd

#------------------------------------------------------------------------------
# enable, ramp input switch timing
#------------------------------------------------------------------------------
inverter cmpb cmp_en
mos p 0.42 20 connd cmpb vin vin
mos n 1 0.5 connd cmpb gnd gnd
mim 6 connd gnd
inverter connb connd
inverter connect connb
mos p 2 0.5 gm connd vin vin
mos p 2 0.5 sgnd connect gm vin
mos n 1 0.5 sgnd connd gnd gnd
mos n 1 0.5 sgnd connect gnd gnd

#------------------------------------------------------------------------------
# start-up hold and TRIP release
#------------------------------------------------------------------------------
mos p 0.42 20 hold cmpb vin vin
mos n 1 0.5 hold cmpb gnd gnd
mim 12 hold gnd
inverter holdb hold
inverter resetb trip_reset
mos p 1 0.5 relay cmpb vin vin
mos n 0.42 20 relay cmpb gnd gnd
mim 12 relay gnd
inverter relayb relay
inverter release relayb

#------------------------------------------------------------------------------
# channel
#------------------------------------------------------------------------------
set ports {vin gnd iref1 vref run cmp_en trip trip_reset}

# the comparator's slow nodes take the lowest tracks
set nets [concat {out1 out2 na pa pb tail sense} $ports]
foreach column $stubs {
    set net [lindex $column 2]
    if {[lsearch $nets $net] < 0} { lappend nets $net }
}

# columns must clear each other by metal3 spacing
set previous {}
foreach column [lsort -real -index 0 $stubs] {
    set x [lindex $column 0]
    if {$previous ne "" && $x - $previous < 0.78} {
        error "columns at $previous and $x um are too close"
    }
    set previous $x
}

set track_y [expr {$top_y + 2.0}]
foreach net $nets {
    set y($net) $track_y
    set track_y [expr {$track_y + 1.0}]
}
foreach column $stubs {
    lassign $column x y0 net layer
    set yt $y($net)
    if {$layer == 4} {
        rect metal4 [expr {$x-0.24}] $y0 [expr {$x+0.24}] [expr {$yt+0.24}]
        via3 $x $yt
    } else {
        rect metal3 [expr {$x-0.24}] $y0 [expr {$x+0.24}] [expr {$yt+0.24}]
    }
    via2 $x $yt
    lappend span($net) $x
}
foreach net $nets {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    rect metal2 $x1 [expr {$y($net)-0.24}] $x2 [expr {$y($net)+0.24}]
}

#------------------------------------------------------------------------------
# ports
#------------------------------------------------------------------------------
set index 1
foreach net $ports {
    set x1 [expr {[lindex [lsort -real $span($net)] 0] - 0.3}]
    box [um $x1] [um [expr {$y($net)-0.24}]] [um [expr {$x1+0.48}]] [um [expr {$y($net)+0.24}]]
    label $net c metal2
    port make $index
    incr index
}

select top cell
puts "pac_integ: [llength $stubs] columns, [llength $nets] tracks, [box width] x [box height] internal units"
gds write $out
quit -noprompt
