set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file mkdir $out
drc off

# save, GDS, then Magic's full DRC; the GDS comes first because Magic's full DRC leaves GDS
# output without the RPM layer
proc write_cell {cell} {
    select top cell
    set size "[expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
    cd $::out
    save $cell
    gds write $cell

    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    drc off
    puts "$cell: $size, $errors Magic DRC errors"
    set ::rows {}
}

# geometry in um
proc iu {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# device cells from the kit's generators
set ::cells [dict create]

proc gen {model args} {
    set key [list $model {*}$args]
    if {![dict exists $::cells $key]} {
        set name [magic::gencell_makecell sky130::$model {*}$args]
        box values 0 0 0 0
        getcell $name child 0 0
        identify probe
        set extent [box values]
        select cell probe
        delete
        dict set ::cells $key [list $name {*}[lmap v $extent {expr {$v / 200.0}}]]
    }
    return [dict get $::cells $key]
}

proc place {cell x y inst} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child 0 0
    identify $inst
}

# terminals and wiring
# The generators are asked for no metal on the terminals. Every pad gets an mcon, a via1 and an m2 stub
# to its net's m3 track in the channel above (gates) or below (diffusion and taps) its row.
proc pad {net x y side} {
    lappend ::pads [list $net $x $y $side $::rowindex]
}

proc via1 {x y dir} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vwire {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# mosfet of nf fingers in one generator cell, drain on the first strip
proc mos {inst model w l nf drain gate source} {
    set cell [gen $model w $w l $l nf $nf guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
    lassign $cell name x1 y1 x2 y2

    # a tap at least every 20 um keeps every diffusion within 15 um of one
    if {$::cursor + $x2 - $x1 - $::lasttap > 20.0} {
        tap $::body $::tapheight
    }
    set x [expr {$::cursor - $x1}]
    set y $::rowy
    place $name $x $y $inst
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 ? $source : $drain}]
        set sy [expr {$y - $w / 2.0 + 0.16}]
        if {$w < 0.6} {set sy $y}
        via1 $sx $sy v
        pad $net $sx $sy down
    }
    set gy [expr {$y + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    if {$nf > 1} {
        rect li [expr {$first - 0.085}] [expr {$gy - 0.085}] [expr {2 * $x - $first + 0.085}] [expr {$gy + 0.085}]
    }
    set gx [expr {$nf % 2 ? $x : $x + $pitch / 2.0}]
    via1 $gx $gy h
    pad $gate $gx $gy up
    set ::cursor [expr {$x + $x2 + $::gap}]
    extent $y1 $y2 $y
}

# poly resistor segments side by side, each a {top bottom} pair of nets
# two neighbouring heads on one net are joined in li, and string nodes N1 to N239 stay out of the routing
proc res {inst model w l nets} {
    set nx [llength $nets]
    lassign [gen $model w $w l $l nx $nx guard 0 vias 0] name x1 y1 x2 y2
    set x [expr {$::cursor - $x1}]
    set y $::rowy
    place $name $x $y $inst
    set pitch [expr {$w + 0.48}]
    set head [expr {($l - 0.16) / 2.0 + 1.08}]
    set heads [dict create]
    set i 0
    foreach pair $nets {
        dict lappend heads [list [lindex $pair 0] up] $i
        dict lappend heads [list [lindex $pair 1] down] $i
        incr i
    }
    dict for {key columns} $heads {
        lassign $key net side
        set hy [expr {$side eq "up" ? $y + $head : $y - $head}]
        set first [expr {$x + ([lindex $columns 0] - ($nx - 1) / 2.0) * $pitch}]
        if {[llength $columns] == 2 && [lindex $columns 1] - [lindex $columns 0] == 1} {
            rect li $first [expr {$hy - 0.25}] [expr {$first + $pitch}] [expr {$hy + 0.25}]
            if {[regexp {^N[0-9]+$} $net]} continue
            set columns [lrange $columns 0 0]
        }
        foreach column $columns {
            set sx [expr {$x + ($column - ($nx - 1) / 2.0) * $pitch}]
            via1 $sx $hy v
            pad $net $sx $hy $side
        }
    }
    set ::cursor [expr {$x + $x2 + $::gap}]
    extent $y1 $y2 $y
}

# mim capacitor, 20 um wide, with an m3 tab below for the bottom plate
# and an m4 tab above that drops through via3 and via2 for the top plate
proc cap {inst l top bottom} {
    lassign [gen sky130_fd_pr__cap_mim_m3_1 w 20 l $l] name
    set x [expr {$::cursor + 11.0}]
    set y $::rowy
    place $name $x $y $inst
    set edge [expr {$l / 2.0 + 0.2}]
    set tab [expr {$x - 5.0}]
    rect m3 [expr {$tab - 0.5}] [expr {$y - $edge - 1.3}] [expr {$tab + 0.5}] [expr {$y - $edge + 0.1}]
    via2 $tab [expr {$y - $edge - 0.8}]
    pad $bottom $tab [expr {$y - $edge - 0.8}] down
    set tab [expr {$x - 2.0}]
    set ty [expr {$y + $edge + 1.8}]
    rect m4 [expr {$tab - 0.5}] [expr {$y + $l / 2.0 - 1.0}] [expr {$tab + 0.5}] [expr {$ty + 0.5}]
    rect m3 [expr {$tab - 0.4}] [expr {$ty - 0.4}] [expr {$tab + 0.4}] [expr {$ty + 0.4}]
    rect via3 [expr {$tab - 0.16}] [expr {$ty - 0.16}] [expr {$tab + 0.16}] [expr {$ty + 0.16}]
    via2 $tab $ty
    pad $top $tab $ty up
    set ::cursor [expr {$x + 11.0 + $::gap}]
    extent [expr {-$edge - 1.3}] [expr {$edge + 2.3}] $y
}

# series string: segment k of count, from the bottom net to the top net
proc string_nets {name count bottom top} {
    set nets {}
    set below $bottom
    for {set k 1} {$k <= $count} {incr k} {
        set above [expr {$k == $count ? $top : "${name}_$k"}]
        lappend nets [expr {$k % 2 ? [list $above $below] : [list $below $above]}]
        set below $above
    }
    return $nets
}

# well or substrate tap, 0.6 um wide
proc tap {net height} {
    set x [expr {$::cursor + 0.3}]
    set y $::rowy
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    set type [expr {$::well eq "" ? "psd" : "nsd"}]
    set contact [expr {$::well eq "" ? "psc" : "nsc"}]
    rect $type [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.14}] [expr {$x + 0.15}] [expr {$y2 - 0.14}]
    set sy [expr {$y1 + 0.32}]
    via1 $x $sy v
    pad $net $x $sy down
    set ::lasttap $x
    set ::cursor [expr {$x + 0.3 + $::gap}]
    extent [expr {-$height / 2.0}] [expr {$height / 2.0}] $y
}

proc extent {y1 y2 y} {
    set ::rowlow [expr {min($::rowlow, $y + $y1)}]
    set ::rowhigh [expr {max($::rowhigh, $y + $y2)}]
    set ::rowright [expr {max($::rowright, $::cursor)}]
}

# rows of one body net, each laid out once at y 0 to find its extent and nets, then drawn
proc row {body well height script} {
    lappend ::rows [list $body $well $height $script]
}

set pitch 0.7
proc build {cell ports} {
    global pitch
    cellname create $cell
    load $cell
    set ::pads {}
    set ::gap 1.0

    # channels from the nets each row needs
    set bottom 0.0
    set index 0
    set rowsy {}
    foreach r $::rows {
        lassign $r body well height script
        set ::well $well
        set ::rowindex $index
        set ::rowy 0.0
        set ::cursor 0.0
        lassign [list 1e9 -1e9 0 $body $height 0.0] ::rowlow ::rowhigh ::rowright ::body ::tapheight ::lasttap
        set ::pads {}
        suspendall
        apply [list {} $script]
        resumeall
        select top cell
        select area
        delete
        set downs [lsort -unique [lmap p $::pads {if {[lindex $p 3] ne "down"} continue; lindex $p 0}]]
        set ups [lsort -unique [lmap p $::pads {if {[lindex $p 3] ne "up"} continue; lindex $p 0}]]
        set y [expr {$bottom + [llength $downs] * $pitch + 1.0 - $::rowlow}]
        set downy [dict create]
        set k 0
        foreach net $downs {
            dict set downy $net [expr {$y + $::rowlow - 0.8 - $k * $pitch}]
            incr k
        }
        set upy [dict create]
        set k 0
        foreach net $ups {
            dict set upy $net [expr {$y + $::rowhigh + 0.8 + $k * $pitch}]
            incr k
        }
        lappend rowsy [list $y $downy $upy]
        set bottom [expr {$y + $::rowhigh + [llength $ups] * $pitch + 2.0}]
        incr index
    }

    # rows, wells and stubs
    set ::pads {}
    set right 0.0
    set index 0
    foreach r $::rows y $rowsy {
        lassign $r body well height script
        lassign $y ::rowy downy upy
        set ::well $well
        set ::rowindex $index
        set ::cursor 0.0
        lassign [list 1e9 -1e9 0 $body $height 0.0] ::rowlow ::rowhigh ::rowright ::body ::tapheight ::lasttap
        apply [list {} $script]
        if {$well ne ""} {
            rect nwell -0.6 [expr {$::rowlow - 0.4}] [expr {$::rowright - $::gap + 0.6}] [expr {$::rowhigh + 0.4}]
        }
        set right [expr {max($right, $::rowright)}]
        incr index
    }
    set tracks [dict create]
    foreach p $::pads {
        lassign $p net x y side index
        lassign [lindex $rowsy $index] rowy downy upy
        set ty [dict get [expr {$side eq "up" ? $upy : $downy}] $net]
        vwire $x $y $ty
        via2 $x $ty
        dict lappend tracks [list $net $ty] $x
    }

    # spines on the left, inner nets nearest, for nets that leave one channel and for ports
    set channels [dict create]
    dict for {track xs} $tracks {
        dict lappend channels [lindex $track 0] [lindex $track 1]
    }
    set inner [lmap net [lsort [dict keys $channels]] {if {$net in $ports || $net in $::slow} continue; set net}]
    set inner [concat [lmap net $::slow {if {![dict exists $channels $net]} continue; set net}] $inner]
    set spine -2.0
    set spines [dict create]
    foreach net [concat $inner $ports] {
        if {[llength [dict get $channels $net]] > 1 || $net in $ports} {
            dict set spines $net $spine
            set spine [expr {$spine - 0.8}]
        }
    }
    dict for {track xs} $tracks {
        lassign $track net ty
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set x1 [expr {min($x1, $sx)}]
            via2 $sx $ty
        }
        rect m3 [expr {$x1 - 0.17}] [expr {$ty - 0.17}] [expr {$x2 + 0.17}] [expr {$ty + 0.17}]
    }
    dict for {net sx} $spines {
        set ys [dict get $channels $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        vwire $sx [expr {$y1 - 0.185}] [expr {$y2 + 2.185}]
    }

    # ports on the spines' top ends
    set index 1
    foreach net $ports {
        set sx [dict get $spines $net]
        set y2 [tcl::mathfunc::max {*}[dict get $channels $net]]
        box values [iu [expr {$sx - 0.14}]] [iu [expr {$y2 + 1.5}]] [iu [expr {$sx + 0.14}]] [iu [expr {$y2 + 2.1}]]
        label $net c metal2
        port make $index
        incr index
    }

    write_cell $cell
}

# window comparator
# O2 and O3 swing on a finger's current, so their spines sit nearest and the output chain on the left
set slow {O2 O3 OA DA}
# nfets on the substrate, then the bias pfets on VIN, then the input pair in its own well on TAIL,
# in a row A B B A A B B A between dummies
set rows {}
row GND "" 4 {
    tap GND 4
    mos XN3 sky130_fd_pr__nfet_01v8 0.5 1 1 O2 OA GND
    mos XNR sky130_fd_pr__nfet_01v8 0.5 1 1 PM DA GND
    mos XN5 sky130_fd_pr__nfet_01v8 1 4 1 O3 CX GND
    mos XN6 sky130_fd_pr__nfet_01v8 0.42 0.15 1 O4 O3 GND
    mos XN7 sky130_fd_pr__nfet_01v8 0.42 0.15 1 O5 O4 GND
    mos XN8 sky130_fd_pr__nfet_01v8 0.42 0.15 1 O6 O5 GND
    mos XN4 sky130_fd_pr__nfet_01v8 0.42 0.15 1 OUT O6 GND
    mos XFI sky130_fd_pr__nfet_01v8 0.42 0.15 1 FASTB FAST GND
    mos XDN1 sky130_fd_pr__nfet_01v8 1 4 1 GND GND GND
    foreach name {XNA1 XNB1 XNB2 XNA2 XNB3 XNA3 XNA4 XNB4 XNA5 XNB5} {
        mos $name sky130_fd_pr__nfet_01v8 1 4 1 [expr {[string match XNA* $name] ? "DA" : "OA"}] DA GND
    }
    mos XDN2 sky130_fd_pr__nfet_01v8 1 4 1 GND GND GND
    mos XNC sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 OA CG TAIL
    mos XND sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 DA CG TAIL
    mos XLS sky130_fd_pr__nfet_01v8_lvt 2 0.5 16 CG CG CX
    mos XNX sky130_fd_pr__nfet_01v8 0.5 1 1 CX CX GND
    tap GND 4
}
row VIN nwell 4 {
    tap VIN 4
    mos XPS sky130_fd_pr__pfet_01v8 2.2 1 1 O2 PM VIN
    mos XPM sky130_fd_pr__pfet_01v8 2 1 1 PM PM VIN
    mos XPR sky130_fd_pr__pfet_01v8 2 1 1 CG PM VIN
    mos XP5 sky130_fd_pr__pfet_01v8 2 0.15 1 O3 O2 VIN
    mos XP6 sky130_fd_pr__pfet_01v8 0.84 0.15 1 O4 O3 VIN
    mos XP7 sky130_fd_pr__pfet_01v8 0.84 0.15 1 O5 O4 VIN
    mos XP8 sky130_fd_pr__pfet_01v8 0.84 0.15 1 O6 O5 VIN
    mos XP4 sky130_fd_pr__pfet_01v8 0.84 0.15 1 OUT O6 VIN
    mos XFP sky130_fd_pr__pfet_01v8 0.84 0.15 1 FASTB FAST VIN
    mos XPB sky130_fd_pr__pfet_01v8 2 1 1 IB IB VIN
    mos XSTF sky130_fd_pr__pfet_01v8 4 0.15 1 TAILF FASTB VIN
    mos XPT sky130_fd_pr__pfet_01v8 2 1 10 TAIL IB VIN
    foreach part {1 2 3 4 5} {
        mos XPTF$part sky130_fd_pr__pfet_01v8 2 1 10 TAIL IB TAILF
    }
    tap VIN 4
}
row TAIL nwell 8 {
    tap TAIL 8
    mos XDP1 sky130_fd_pr__pfet_01v8_lvt 7.5 2 1 TAIL TAIL TAIL
    foreach side {1 2 2 1 1 2 2 1} finger {A A B B C C D D} {
        if {$side == 1} {
            mos XM1$finger sky130_fd_pr__pfet_01v8_lvt 7.5 2 1 DA INP TAIL
        } else {
            mos XM2$finger sky130_fd_pr__pfet_01v8_lvt 7.5 2 1 OA INN TAIL
        }
    }
    mos XDP2 sky130_fd_pr__pfet_01v8_lvt 7.5 2 1 TAIL TAIL TAIL
    tap TAIL 8
}
build window_comparator {VIN GND IB INP INN FAST OUT}

# strongarm
# every pair is drawn mirror-symmetric about x = 0, with the P and N nets on opposite halves, so both
# sides of the latch see the same wiring and the layout adds no systematic offset
set twins {INP INN AN AP DN DP OUTN OUTP SETB RSTB Q QB QX BX}
set twin [dict create]
foreach {left right} $twins {
    dict set twin $left $right
    dict set twin $right $left
}
set lefts [lmap {left right} $twins {set left}]

proc twin {net} {
    if {[dict exists $::twin $net]} {return [dict get $::twin $net]}
    return $net
}

proc halfwidth {model w l nf} {
    return [lindex [gen $model w $w l $l nf $nf guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0] 3]
}

# mosfet centred on x, drain on the first strip, gate pad over the centre for any nf
proc device {inst model w l nf drain gate source x} {
    lassign [gen $model w $w l $l nf $nf guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0] name x1 y1 x2 y2
    set y $::rowy
    place $name $x $y $inst
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set sy [expr {$w < 0.6 ? $y : $y - $w / 2.0 + 0.16}]
        via1 $sx $sy v
        pad [expr {$i % 2 ? $source : $drain}] $sx $sy $::diffusion
    }
    set gy [expr {$y + $w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    if {$nf > 1} {
        set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
        rect li [expr {$first - 0.085}] [expr {$gy - 0.085}] [expr {2 * $x - $first + 0.085}] [expr {$gy + 0.085}]
    }
    via1 $x $gy h
    pad $gate $x $gy up
    extent $y1 $y2 $y
}

# a device on the axis
proc middle {inst model w l nf drain gate source} {
    device $inst $model $w $l $nf $drain $gate $source 0.0
    set ::reach [halfwidth $model $w $l $nf]
}

# a device left of the axis and its twin mirrored on the right, drain outermost
proc pair {left right model w l nf drain gate source} {
    set half [halfwidth $model $w $l $nf]
    set x [expr {$::reach + $::gap + $half}]
    device $left $model $w $l $nf $drain $gate $source [expr {-$x}]
    device $right $model $w $l $nf [twin $source] [twin $gate] [twin $drain] $x
    set ::reach [expr {$x + $half}]
}

# body tap, 0.6 um wide
proc well_tap {x} {
    set y1 [expr {$::rowy - $::tapheight / 2.0}]
    set y2 [expr {$::rowy + $::tapheight / 2.0}]
    set type [expr {$::well eq "" ? "psd" : "nsd"}]
    set cut [expr {$::well eq "" ? "psc" : "nsc"}]
    rect $type [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $cut [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.14}] [expr {$x + 0.15}] [expr {$y2 - 0.14}]
    set sy [expr {$::diffusion eq "up" ? $y2 - 0.32 : $y1 + 0.32}]
    via1 $x $sy v
    pad $::body $x $sy $::diffusion
    extent [expr {-$::tapheight / 2.0}] [expr {$::tapheight / 2.0}] $::rowy
}

proc taps {} {
    set x [expr {$::reach + $::gap + 0.3}]
    well_tap [expr {-$x}]
    well_tap $x
    set ::reach [expr {$x + 0.3}]
}

# devices of unpaired nets, left to right and centred as a whole
proc line {items} {
    set widths [lmap item $items {
        if {[lindex $item 0] eq "tap"} {expr {0.6}} else {expr {2 * [halfwidth {*}[lrange $item 2 5]]}}
    }]
    set total [expr {[tcl::mathop::+ {*}$widths] + $::gap * ([llength $items] - 1)}]
    set x [expr {-$total / 2.0}]
    foreach item $items width $widths {
        set centre [expr {$x + $width / 2.0}]
        if {[lindex $item 0] eq "tap"} {
            well_tap $centre
        } else {
            device [lindex $item 1] {*}[lrange $item 2 end] $centre
        }
        set x [expr {$x + $width + $::gap}]
    }
    set ::reach [expr {$total / 2.0}]
}

# poly resistor segments centred on the axis, each a {top bottom} pair of nets
# neighbouring heads on one net are joined in li, and string nodes N1 to N24 get no pad
proc resistors {inst model w l nets} {
    set count [llength $nets]
    lassign [gen $model w $w l $l nx $count guard 0 vias 0] name x1 y1 x2 y2
    set y $::rowy
    place $name 0.0 $y $inst
    set pitch [expr {$w + 0.48}]
    set head [expr {($l - 0.16) / 2.0 + 1.08}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        foreach net [lindex $nets $i] side {up down} end {0 1} {
            set hy [expr {$side eq "up" ? $y + $head : $y - $head}]
            if {$i + 1 < $count && [lindex $nets [expr {$i + 1}] $end] eq $net} {
                rect li $x [expr {$hy - 0.25}] [expr {$x + $pitch}] [expr {$hy + 0.25}]
            }
            if {[regexp {^N[0-9]+$} $net]} continue
            via1 $x $hy v
            pad $net $x $hy $side
        }
    }
    set ::reach $x2
    extent $y1 $y2 $y
}

# rows of one body net, with diffusion pads down to the channel below or every pad up
proc mirror_row {body well height diffusion script} {
    lappend ::rows [list $body $well $height $diffusion $script]
}

proc start_row {r index y} {
    lassign $r body well height diffusion script
    lassign [list $well $index $y $body $height $diffusion 0.0 0.0] \
        ::well ::rowindex ::rowy ::body ::tapheight ::diffusion ::reach ::cursor
    lassign [list 1e9 -1e9 0] ::rowlow ::rowhigh ::rowright
    apply [list {} $script]
}

# tracks of a channel, nearest the row first, each unpaired net's as wide on both sides
# the nets of a pair share a track while each stays on its own half, and otherwise take two tracks
# that swap halves at the axis, one net through a jog in m3 and its twin over it in m4
proc channel_tracks {pads spines} {
    set xs [dict create]
    foreach p $pads {
        dict lappend xs [lindex $p 0] [lindex $p 1]
    }
    set centre {}
    set single {}
    set crossed {}
    foreach net [lsort [dict keys $xs]] {
        set own [dict get $xs $net]
        if {[dict exists $spines $net]} {lappend own {*}[dict get $spines $net]}
        if {[twin $net] eq $net} {
            set reach [tcl::mathfunc::max {*}[lmap x $own {expr {abs($x)}}]]
            set near [llength [lmap x [dict get $xs $net] {if {abs($x) > 1.2} continue; set x}]]
            lappend [expr {$near ? "centre" : "single"}] [list one $net [expr {-$reach}] $reach]
            continue
        }
        if {$net ni $::lefts} continue
        set mirrored [lsort -real [lmap x [dict get $xs [twin $net]] {expr {-$x}}]]
        foreach a [lsort -real [dict get $xs $net]] b $mirrored {
            if {$b eq "" || abs($a - $b) > 0.001} {error "$net and [twin $net] are not mirrored"}
        }
        set low [tcl::mathfunc::min {*}$own]
        set high [tcl::mathfunc::max {*}$own]
        if {$high < -0.6} {
            lappend single [list pair $net $low $high]
        } else {
            foreach x [dict get $xs $net] {
                if {abs($x) < 2.0} {error "$net has a pad too near the axis to cross"}
            }
            lappend crossed [list cross $net $low $high]
        }
    }
    set tracks [concat $centre $single $crossed]
    if {$::diffusion eq "up"} {
        set tracks [concat [lmap item $tracks {if {[dict exists $spines [lindex $item 1]]} continue; set item}] \
            [lmap item $tracks {if {![dict exists $spines [lindex $item 1]]} continue; set item}]]
    }
    return $tracks
}

proc mirror_build {cell ports} {
    global pitch
    cellname create $cell
    load $cell
    set ::gap 1.0
    set swap 0.9

    # rows at y 0 for their extent and pads
    set sizes {}
    set found {}
    set index 0
    foreach r $::rows {
        set ::pads {}
        suspendall
        start_row $r $index 0.0
        resumeall
        select top cell
        select area
        delete
        lappend sizes [list $::rowlow $::rowhigh $::reach]
        lappend found {*}$::pads
        incr index
    }

    # spines beyond the widest row, except a bottom row with all its pads up, sensitive pairs nearest
    set edge 0.0
    foreach r $::rows size $sizes {
        if {[lindex $r 3] ne "up"} {set edge [expr {max($edge, [lindex $size 2])}]}
    }
    set channels [dict create]
    foreach p $found {
        lassign $p net x y side index
        dict set channels $net [list $index $side] 1
    }
    set groups {}
    set inner [lmap net [concat $::slow [lsort [dict keys $channels]]] {
        if {$net in $ports || [twin $net] in $ports} continue
        set net
    }]
    foreach net [concat $inner $ports] {
        if {$net ni $::lefts} {set net [twin $net]}
        if {$net in $groups} continue
        if {[dict size [dict get $channels $net]] > 1 || $net in $ports || [twin $net] in $ports} {
            lappend groups $net
        }
    }
    set spines [dict create]
    set k 0
    foreach net $groups {
        set x [expr {$edge + 2.0 + $k * 0.8}]
        if {[twin $net] eq $net} {
            dict set spines $net [list [expr {-$x}] $x]
        } else {
            dict set spines $net [expr {-$x}]
            dict set spines [twin $net] $x
        }
        incr k
    }

    # tracks of every channel, then the rows between them
    set plan [dict create]
    set bottom 0.0
    set rowsy {}
    set index 0
    foreach r $::rows size $sizes {
        lassign $size low high
        foreach side {down up} {
            set pads [lmap p $found {
                if {[lindex $p 4] != $index || [lindex $p 3] ne $side} continue
                lrange $p 0 1
            }]
            set ::diffusion [lindex $r 3]
            dict set plan $index $side [channel_tracks $pads $spines]
        }
        set count [dict create]
        foreach side {down up} {
            dict set count $side 0
            foreach item [dict get $plan $index $side] {
                dict incr count $side [expr {[lindex $item 0] eq "cross" ? 2 : 1}]
            }
        }
        set y [expr {$bottom + [dict get $count down] * $pitch + 1.0 - $low}]
        lappend rowsy $y
        set bottom [expr {$y + $high + [dict get $count up] * $pitch + 2.0}]
        incr index
    }

    # rows and wells
    set ::pads {}
    set index 0
    foreach r $::rows y $rowsy {
        start_row $r $index $y
        if {$::well ne ""} {
            rect nwell [expr {-$::reach - 0.6}] [expr {$::rowlow - 0.4}] [expr {$::reach + 0.6}] [expr {$::rowhigh + 0.4}]
        }
        incr index
    }

    # tracks, with the y of each net's part on either half
    set levels [dict create]
    set crossings [dict create]
    foreach index [dict keys $plan] {
        lassign [lindex $sizes $index] low high
        set y [lindex $rowsy $index]
        foreach side {down up} {
            set k 0
            foreach item [dict get $plan $index $side] {
                lassign $item kind net x1 x2
                set ty [expr {$side eq "up" ? $y + $high + 0.8 + $k * $pitch : $y + $low - 0.8 - $k * $pitch}]
                set other [twin $net]
                switch $kind {
                    one {
                        rect m3 [expr {$x1 - 0.17}] [expr {$ty - 0.17}] [expr {$x2 + 0.17}] [expr {$ty + 0.17}]
                        dict set levels [list $index $side $net] [list $ty $ty]
                    }
                    pair {
                        rect m3 [expr {$x1 - 0.17}] [expr {$ty - 0.17}] [expr {$x2 + 0.17}] [expr {$ty + 0.17}]
                        rect m3 [expr {-$x2 - 0.17}] [expr {$ty - 0.17}] [expr {-$x1 + 0.17}] [expr {$ty + 0.17}]
                        dict set levels [list $index $side $net] [list $ty $ty]
                        dict set levels [list $index $side $other] [list $ty $ty]
                    }
                    cross {
                        set far [expr {$side eq "up" ? $ty + $pitch : $ty - $pitch}]
                        set middle [expr {($ty + $far) / 2.0}]
                        foreach {a b at} [list $x1 [expr {-$swap}] $ty $swap $x2 $far $swap [expr {-$x1}] $ty [expr {-$x2}] [expr {-$swap}] $far] {
                            rect m3 [expr {$a - 0.17}] [expr {$at - 0.17}] [expr {$b + 0.17}] [expr {$at + 0.17}]
                        }
                        # the two nets take turns at the m3 jog, so a pair that crosses twice is balanced
                        dict incr crossings $net
                        set near [expr {[dict get $crossings $net] % 2 ? $swap : -$swap}]
                        rect m3 [expr {min($near, 0) - 0.17}] [expr {$ty - 0.17}] [expr {max($near, 0) + 0.17}] [expr {$ty + 0.17}]
                        rect m3 -0.17 [expr {min($ty, $far) - 0.17}] 0.17 [expr {max($ty, $far) + 0.17}]
                        rect m3 [expr {min(-$near, 0) - 0.17}] [expr {$far - 0.17}] [expr {max(-$near, 0) + 0.17}] [expr {$far + 0.17}]
                        foreach point [list [list [expr {-$near}] $ty] [list $near $far]] {
                            lassign $point vx vy
                            rect m3 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
                            rect m4 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
                            rect via3 [expr {$vx - 0.16}] [expr {$vy - 0.16}] [expr {$vx + 0.16}] [expr {$vy + 0.16}]
                        }
                        rect m4 [expr {-$near - 0.15}] [expr {min($ty, $middle) - 0.15}] [expr {-$near + 0.15}] [expr {max($ty, $middle) + 0.15}]
                        rect m4 [expr {-$swap - 0.15}] [expr {$middle - 0.15}] [expr {$swap + 0.15}] [expr {$middle + 0.15}]
                        rect m4 [expr {$near - 0.15}] [expr {min($far, $middle) - 0.15}] [expr {$near + 0.15}] [expr {max($far, $middle) + 0.15}]
                        dict set levels [list $index $side $net] [list $ty $far]
                        dict set levels [list $index $side $other] [list $far $ty]
                        incr k
                    }
                }
                incr k
            }
        }
    }

    # stubs from every pad, and the spines' vias on each track
    set reached [dict create]
    set stubs {}
    foreach p $::pads {
        lassign $p net x y side index
        lassign [dict get $levels [list $index $side $net]] left right
        set ty [expr {$x < 0 ? $left : $right}]
        vwire $x $y $ty
        via2 $x $ty
        lappend stubs [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
    dict for {key level} $levels {
        lassign $key index side net
        if {![dict exists $spines $net]} continue
        foreach sx [dict get $spines $net] {
            set ty [lindex $level [expr {$sx > 0}]]
            via2 $sx $ty
            dict lappend reached $sx $ty
        }
    }
    dict for {sx ys} $reached {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.185}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 2.185}]
        vwire $sx $y1 $y2
        foreach stub $stubs {
            lassign $stub net x low high
            if {[dict exists $spines $net] && $sx in [dict get $spines $net]} continue
            if {abs($x - $sx) < 0.6 && $low < $y2 && $high > $y1} {
                error "a stub of $net at $x crosses the spine at $sx"
            }
        }
    }

    # ports on the top end of the left spine, or the right one for a net of the right half
    set index 1
    foreach net $ports {
        set sx [lindex [dict get $spines $net] 0]
        set y2 [tcl::mathfunc::max {*}[dict get $reached $sx]]
        box values [iu [expr {$sx - 0.14}]] [iu [expr {$y2 + 1.5}]] [iu [expr {$sx + 0.14}]] [iu [expr {$y2 + 2.1}]]
        label $net c metal2
        port make $index
        incr index
    }

    write_cell $cell
}

# bias stack and bias pfets below, then the load strings, the preamplifier pair crossed over two rows
# between dummies, the latch pfets, the latch and SR nfets, and the inverter and SR pfets
set slow {AN DN OUTN}
set rows {}
mirror_row GND "" 4 up {
    line {
        tap
        {mos XBS1 sky130_fd_pr__nfet_01v8 0.42 19 1 PBIAS VIN BS1} tap
        {mos XBS2 sky130_fd_pr__nfet_01v8 0.42 19 1 BS1 VIN BS2} tap
        {mos XBS3 sky130_fd_pr__nfet_01v8 0.42 19 1 BS2 VIN BS3} tap
        {mos XBS4 sky130_fd_pr__nfet_01v8 0.42 19 1 BS3 VIN BS4} tap
        {mos XBS5 sky130_fd_pr__nfet_01v8 0.42 19 1 BS4 VIN BS5} tap
        {mos XBS6 sky130_fd_pr__nfet_01v8 0.42 19 1 BS5 VIN GND} tap
    }
}
mirror_row VIN nwell 4 down {
    line {
        tap
        {mos XBD sky130_fd_pr__pfet_01v8 1 4 1 PBIAS PBIAS VIN}
        {mos XPT sky130_fd_pr__pfet_01v8 3 4 1 PTAIL PBIAS VIN}
        {mos XCI2 sky130_fd_pr__pfet_01v8 1.3 0.15 1 CLKB CLK VIN}
        tap
    }
}
# each string runs from its output at the outer end to ground at the axis, 13 segments of 71 um
mirror_row GND "" 4 down {
    set left {}
    for {set column 1} {$column <= 13} {incr column} {
        set heads [dict create]
        if {$column == 1} {dict set heads top AN}
        if {$column == 13} {dict set heads bottom GND}
        foreach joint [list [expr {$column - 1}] $column] {
            if {$joint < 1 || $joint > 12} continue
            dict set heads [expr {$joint % 2 ? "bottom" : "top"}] N$joint
        }
        lappend left [list [dict get $heads top] [dict get $heads bottom]]
    }
    set right [lreverse [lmap heads $left {
        lmap net $heads {
            if {[regexp {^N([0-9]+)$} $net -> k]} {set net N[expr {$k + 12}]} else {twin $net}
        }
    }]]
    resistors XRA sky130_fd_pr__res_high_po_0p35 0.35 71 [list {GND GND} {*}$left {*}$right {GND GND}]
    taps
}
mirror_row PTAIL nwell 16 down {
    set ::reach -0.5
    pair XAINN2 XAINP2 sky130_fd_pr__pfet_01v8_lvt 16 5 1 AP INN PTAIL
    pair XDA1 XDA2 sky130_fd_pr__pfet_01v8_lvt 16 5 1 PTAIL PTAIL PTAIL
    taps
}
mirror_row PTAIL nwell 16 down {
    set ::reach -0.5
    pair XAINP1 XAINN1 sky130_fd_pr__pfet_01v8_lvt 16 5 1 AN INP PTAIL
    pair XDA3 XDA4 sky130_fd_pr__pfet_01v8_lvt 16 5 1 PTAIL PTAIL PTAIL
    taps
}
mirror_row VIN nwell 4 down {
    middle XTAIL sky130_fd_pr__pfet_01v8 1 0.5 2 TAIL CLKB VIN
    pair XINN XINP sky130_fd_pr__pfet_01v8 4 0.5 1 DN AN TAIL
    pair XLPN XLPP sky130_fd_pr__pfet_01v8 3 0.2 1 OUTN OUTP DN
    pair XDL1 XDL2 sky130_fd_pr__pfet_01v8 4 0.5 1 VIN VIN VIN
    taps
}
mirror_row GND "" 4 down {
    middle XCI1 sky130_fd_pr__nfet_01v8 0.65 0.15 1 CLKB CLK GND
    pair XRDN XRDP sky130_fd_pr__nfet_01v8 0.42 0.15 1 DN CLKB GND
    pair XRON XROP sky130_fd_pr__nfet_01v8 0.42 0.15 1 OUTN CLKB GND
    pair XLNN XLNP sky130_fd_pr__nfet_01v8 1 0.15 1 OUTN OUTP GND
    pair XIPN XINN2 sky130_fd_pr__nfet_01v8 0.65 0.15 1 SETB OUTN GND
    pair XQN2 XBN2 sky130_fd_pr__nfet_01v8 0.65 0.15 1 QX QB GND
    pair XQN1 XBN1 sky130_fd_pr__nfet_01v8 0.65 0.15 1 Q SETB QX
    taps
}
mirror_row VIN nwell 4 down {
    set ::reach -0.5
    pair XIPP XINP2 sky130_fd_pr__pfet_01v8 0.42 0.15 1 SETB OUTN VIN
    pair XQP1 XBP1 sky130_fd_pr__pfet_01v8 1 0.15 1 Q SETB VIN
    pair XQP2 XBP2 sky130_fd_pr__pfet_01v8 1 0.15 1 Q QB VIN
    taps
}
mirror_build strongarm {VIN GND INP INN CLK Q QB}

# ladder
# 240 units in four rows of 60 between dummies, VREF at the top of the last row
set slow {}
set rows {}
set taps {113 T565 120 T600 127 T635 143 T715 150 T750 157 T785}
proc node {k} {
    if {$k == 0} {return GND}
    if {$k == 240} {return VREF}
    if {[dict exists $::taps $k]} {return [dict get $::taps $k]}
    return N$k
}
foreach part {0 1 2 3} {
    row GND "" 10 [string map [list @part $part] {
        set nets [list {GND GND}]
        for {set column 0} {$column < 60} {incr column} {
            set k [expr {@part * 60 + $column + 1}]
            if {$column % 2} {
                lappend nets [list [node [expr {$k - 1}]] [node $k]]
            } else {
                lappend nets [list [node $k] [node [expr {$k - 1}]]]
            }
        }
        lappend nets {GND GND}
        tap GND 10
        res XR@part sky130_fd_pr__res_high_po_1p41 1.41 4 $nets
        tap GND 10
    }]
}
row GND "" 4 {
    tap GND 4
    mos XRN sky130_fd_pr__nfet_01v8 0.42 0.15 1 RANGEB RANGE GND
    mos XDN sky130_fd_pr__nfet_01v8 0.42 0.15 1 PLATE RANGEB GND
    mos XNVTOPH sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T785 RANGE VTOP
    mos XNVTOPL sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T635 RANGEB VTOP
    mos XNVMIDH sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T750 RANGE VMID
    mos XNVMIDL sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T600 RANGEB VMID
    mos XNVBOTH sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T715 RANGE VBOT
    mos XNVBOTL sky130_fd_pr__nfet_01v8_lvt 2 0.35 1 T565 RANGEB VBOT
    tap GND 4
}
row VIN nwell 4 {
    tap VIN 4
    mos XRP sky130_fd_pr__pfet_01v8 0.84 0.15 1 RANGEB RANGE VIN
    mos XPVTOPH sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T785 RANGEB VTOP
    mos XPVTOPL sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T635 RANGE VTOP
    mos XPVMIDH sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T750 RANGEB VMID
    mos XPVMIDL sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T600 RANGE VMID
    mos XPVBOTH sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T715 RANGEB VBOT
    mos XPVBOTL sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 T565 RANGE VBOT
    tap VIN 4
}
row VREF nwell 4 {
    tap VREF 4
    mos XDP sky130_fd_pr__pfet_01v8 1 0.15 1 PLATE RANGEB VREF
    tap VREF 4
}
row GND "" 4 {
    cap XCVTOPR 31.364 VTOP VREF
    cap XCVMIDR 29.627 VMID VREF
    cap XCVBOTR 27.890 VBOT VREF
    cap XCVTOPP 7.294 VTOP PLATE
    cap XCVMIDP 7.294 VMID PLATE
}
row GND "" 4 {
    cap XCVBOTP 7.294 VBOT PLATE
    cap XCVTOPG 14.987 VTOP GND
    cap XCVMIDG 18.212 VMID GND
    cap XCVBOTG 20.197 VBOT GND
}
build ladder {VIN GND VREF RANGE VTOP VMID VBOT}

quit -noprompt
