set out build/layout ;# or LAYOUT_OUT
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out
load gm_splitter -force
snap internal

# DRAWING HELPERS
# Every coordinate is in um, on the 5 nm grid.

proc q {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Kit device cells, one generated cell for each size
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$type generated {*}$args
        set devices($key) [instance list celldef generated]
        select cell generated
        delete
    }
    return $devices($key)
}

proc place {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# TRACKS AND BUS
# Each row runs its nets on horizontal metal2 tracks to a metal3 bus line for
# each net on the right, so no wire crosses another on its own layer.

set tracks {}
set stubs {}

proc track {net y x} {
    global tracks
    lappend tracks [list $net $y $x]
}

# A metal4 stub reaches the bus line through via3.
proc stub {net y x} {
    global stubs
    lappend stubs [list $net $y $x]
}

# MOSFETS
# The kit cell is centred on its channel. Strip k (source for even k) sits at
# (k - nf/2) pitches, and every gate has its contact above the channel. With
# contacts at both ends the cell is centred on the diffusion, and a jumper on
# the right joins the two ends.

proc mos {type name x y w l nf source drain gate rowtracks gatetrack {both 0}} {
    set cell [device $type w $w l $l nf $nf guard 0 topc 1 botc $both full_metal 1]
    place $cell $name $x $y
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        via1 $stripx [dict get $rowtracks $net]
    }

    if {$both} {
        set padgap 0.16
    } elseif {[string match *pfet* $type]} {
        set padgap 0.025
    } else {
        set padgap 0.005
    }
    set toppad [expr {$y + $w / 2.0 + $padgap}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch - $l / 2.0 + 0.02}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch + $l / 2.0 - 0.02}]
    if {$both} {
        set jumper [expr {$x + $nf * $pitch / 2.0 + 0.29 + 0.3}]
        set bottompad [expr {$y - $w / 2.0 - $padgap}]
        rect metal1 $first $toppad [expr {$jumper + 0.15}] [expr {$toppad + 0.23}]
        rect metal1 $first [expr {$bottompad - 0.23}] [expr {$jumper + 0.15}] $bottompad
        rect metal1 [expr {$jumper - 0.15}] [expr {$bottompad - 0.23}] [expr {$jumper + 0.15}] [expr {$toppad + 0.23}]
    } else {
        rect metal1 $first $toppad $last [expr {$toppad + 0.23}]
    }
    set gatex [expr {$x + ($nf / 2 + 0.5 - $nf / 2.0) * $pitch}]
    rect metal1 [expr {$gatex - 0.15}] $toppad [expr {$gatex + 0.15}] $gatetrack
    via1 $gatex $gatetrack
}

# Drain, source and gate of a dummy joined on metal1 and run down to a tap rail.
proc dummy {name x y railtop} {
    set cell [device sky130_fd_pr__nfet_01v8_lvt w 8 l 1.5 nf 1 guard 0 topc 1 botc 0 full_metal 1]
    place $cell $name $x $y
    rect metal1 [expr {$x - 1.01}] $railtop [expr {$x + 1.01}] [expr {$y + 4.235}]
}

# Substrate and well taps, each rail on its own track to the bus
proc taprail {type x1 x2 y} {
    if {$type eq "psd"} {
        set contact psc
        set net VSS
    } else {
        set contact nsc
        set net VDD
    }
    rect $type $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.47}]
    rect locali [expr {$x1 + 0.1}] [expr {$y + 0.05}] [expr {$x2 - 0.1}] [expr {$y + 0.55}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y + 0.13}] [expr {$x2 - 0.3}] [expr {$y + 0.47}]
    rect metal1 [expr {$x1 + 0.1}] $y [expr {$x2 - 0.1}] [expr {$y + 0.6}]
    via1 [expr {$x2 - 0.4}] [expr {$y + 0.3}]
    track $net [expr {$y + 0.3}] [expr {$x2 - 0.4}]
}

# A row of devices left to right, with a tap column at each end and between
# every two devices. An item may give its own finger width.
proc mosrow {type y w l taptype tapbottom taptop rowtracks items} {
    global left
    set gap 2.0
    set pitch [expr {$l + 0.29}]
    set x [expr {$left + 1.5}]
    vtap $taptype $x $tapbottom $taptop
    foreach item $items {
        lassign $item name nf source drain gate gatetrack width both
        if {$width eq ""} { set width $w }
        if {$both eq ""} { set both 0 }
        set half [expr {$nf * $pitch / 2.0 + 0.29}]
        set x [expr {$x + $gap / 2.0 + $half}]
        mos $type $name $x $y $width $l $nf $source $drain $gate $rowtracks $gatetrack $both
        set x [expr {$x + $half + $gap / 2.0}]
        vtap $taptype $x $tapbottom $taptop
    }
    return $x
}

proc vtap {type x y1 y2} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.17}] [expr {$y1 + 0.2}] [expr {$x + 0.17}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x - 0.17}] [expr {$y1 + 0.3}] [expr {$x + 0.17}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# POLY RESISTORS
# The kit cell is centred on its body, which is l - 0.16 long, and each head's
# metal1 is centred 1.08 um past the body's end.

proc resistor {type name x y l} {
    set cell [device $type l $l guard 0]
    place $cell $name $x $y
    set reach [expr {($l - 0.16) / 2.0 + 1.08}]
    return [list [expr {$y + $reach}] [expr {$y - $reach}]]
}

# A head tied to a tap rail on metal1
proc tie {x width head rail} {
    rect metal1 [expr {$x - $width / 2.0 + 0.02}] [expr {min($head, $rail)}] \
        [expr {$x + $width / 2.0 - 0.02}] [expr {max($head, $rail)}]
}

set left 0.0
set right 44.0

# SPLITTER UNITS
# Two rows of seven, one pitch apart, with a dummy at each end of each row.
# Each group's centre falls on the array's centre in x, and the 4- and 2-unit
# groups also in y. The single units of the two sides share the centre column.

set unitpitch 2.6
set unitx0 [expr {$left + 2.0}]
set unitrows {
    0.0   {DUMMY D4P D4N D2P D1P D2N D4N D4P DUMMY}
    -12.0 {DUMMY D4N D4P D2N D1N D2P D4P D4N DUMMY}
}
set unitnets {VSP VSN D4P D4N D2P D2N D1P D1N}
foreach {rowy parts} $unitrows {
    set rowtracks {}
    set offset 3.3
    foreach net $unitnets {
        dict set rowtracks $net [expr {$rowy + $offset}]
        track $net [expr {$rowy + $offset}] [expr {$unitx0 - 1.5}]
        set offset [expr {$offset - 0.9}]
    }
    track GP [expr {$rowy + 4.8}] [expr {$unitx0 - 1.5}]
    track GN [expr {$rowy + 5.6}] [expr {$unitx0 - 1.5}]

    set column 0
    foreach part $parts {
        set x [expr {$unitx0 + $column * $unitpitch}]
        set name unit_[expr {int(-$rowy / 12)}]_$column
        if {$part eq "DUMMY"} {
            dummy $name $x $rowy [expr {$rowy - 5.0}]
        } else {
            set side [string index $part end]
            set gatetrack [expr {$side eq "P" ? $rowy + 4.8 : $rowy + 5.6}]
            mos sky130_fd_pr__nfet_01v8_lvt $name $x $rowy 8 1.5 1 VS$side $part G$side $rowtracks $gatetrack
        }
        incr column
    }
}
taprail psd $left $right 6.4
taprail psd $left $right -5.6
set unitrail -17.6
taprail psd $left $right $unitrail

# INPUT RESISTORS
# The two 500 ohm resistors side by side between dummies, heads level. Each
# row below is placed from the rail above it.

set rinlength 7.55
set rinx0 [expr {$left + 4.0}]
set rinpitch 7.3
set riny [expr {$unitrail - 2.025 - ($rinlength - 0.16) / 2.0 - 1.08}]
set rinrail [expr {$riny - ($rinlength - 0.16) / 2.0 - 1.08 - 2.325}]
set column 0
foreach part {DUMMY INP INN DUMMY} {
    set x [expr {$rinx0 + $column * $rinpitch}]
    lassign [resistor sky130_fd_pr__res_high_po_5p73 rin_$column $x $riny $rinlength] top bottom
    if {$part eq "DUMMY"} {
        tie $x 5.73 $top [expr {$unitrail + 0.6}]
        tie $x 5.73 $bottom [expr {$rinrail + 0.6}]
    } else {
        set side [string index $part end]
        set offset [expr {$side eq "P" ? 0.45 : -0.45}]
        via1 $x [expr {$top + $offset}]
        via1 $x [expr {$bottom + $offset}]
    }
    incr column
}
track INP [expr {$top + 0.45}] [expr {$rinx0 - 3.0}]
track INN [expr {$top - 0.45}] [expr {$rinx0 - 3.0}]
track VSP [expr {$bottom + 0.45}] [expr {$rinx0 - 3.0}]
track VSN [expr {$bottom - 0.45}] [expr {$rinx0 - 3.0}]
taprail psd $left $right $rinrail

# REGULATORS
# Each side's regulating transistor in two halves, placed A B B A, with taps
# between the halves because the 40 um fingers reach past the latch-up
# distance from the rails. The gates are contacted at both ends to keep their
# poly resistance out of the regulated loop, and the wide fingers keep the
# extracted device count, and so the cost of every whole-circuit run, low.

set regy [expr {$rinrail - 22.3}]
set regrail [expr {$regy - 21.6}]
set regtracks [dict create VSS [expr {$regy + 12.0}] GP [expr {$regy + 2.0}] GN [expr {$regy - 8.0}]]
set regp [list VSS GP VSP [expr {$regy + 20.8}] 40 1]
set regn [list VSS GN VSN [expr {$regy + 21.6}] 40 1]
mosrow sky130_fd_pr__nfet_01v8_lvt $regy 40 0.45 psd $regrail [expr {$rinrail - 0.4}] $regtracks \
    [list [list reg_0 3 {*}$regp] [list reg_1 3 {*}$regn] [list reg_2 3 {*}$regn] [list reg_3 3 {*}$regp]]
dict for {net y} $regtracks { track $net $y [expr {$left + 0.5}] }
track VSP [expr {$regy + 20.8}] [expr {$left + 0.5}]
track VSN [expr {$regy + 21.6}] [expr {$left + 0.5}]
taprail psd $left $right $regrail

# SINKS AND BIAS MIRROR
# The sinks in halves A B B A around the IBN diode and the mirror, which sit
# in the middle so that the 6:1 ratio sees the sinks' centre.

set sinky [expr {$regrail - 13.6}]
set sinkrail [expr {$sinky - 13.2}]
set sinktracks [dict create SINKP [expr {$sinky + 3.3}] SINKN [expr {$sinky + 2.4}] VSP [expr {$sinky + 1.5}] \
    VSN [expr {$sinky + 0.6}] DEGEN1 [expr {$sinky - 0.3}] IBN [expr {$sinky - 1.2}] \
    MIRROR [expr {$sinky - 2.1}] PBIAS [expr {$sinky - 3.0}]]
set sinkgate [expr {$sinky + 12.8}]
set items {}
foreach {name width nf source drain} {
    sink_0 24 1 SINKP VSP
    sink_1 24 1 SINKN VSN
    diode 8 1 DEGEN1 IBN
    mirror 8 1 MIRROR PBIAS
    sink_2 24 1 SINKN VSN
    sink_3 24 1 SINKP VSP
} {
    lappend items [list $name $nf $source $drain IBN $sinkgate $width]
}
mosrow sky130_fd_pr__nfet_01v8_lvt $sinky 24 1 psd $sinkrail [expr {$regrail + 0.6}] $sinktracks $items
dict for {net y} $sinktracks { track $net $y [expr {$left + 0.5}] }
track IBN $sinkgate [expr {$left + 0.5}]
taprail psd $left $right $sinkrail

# SINK AND DIODE RESISTORS
# Heads level at the top, the two sink resistors side by side. The diode's
# five segments run in series, joined head to head on metal1.

set restop [expr {$sinkrail - 1.7}]
set resx0 [expr {$left + 3.0}]
set respitch 3.85
set column 0
set heads {}
foreach {part l} {
    DUMMY 13.38 SINKP 13.38 SINKN 13.38 DEGEN1 16.3 DEGEN2 16.3 DEGEN3 16.3 DEGEN4 16.3 DEGEN5 16.3 DUMMY 13.38
} {
    set x [expr {$resx0 + $column * $respitch}]
    set y [expr {$restop - ($l - 0.16) / 2.0 - 1.08}]
    lassign [resistor sky130_fd_pr__res_high_po_2p85 rres_$column $x $y $l] top bottom
    lappend heads [list $x $top $bottom]
    incr column
}
set restrack(SINKP) [expr {$restop + 0.6}]
set restrack(DEGEN1) $restop
set restrack(SINKN) [expr {$restop - 0.6}]
set resbottom [expr {$restop - 20.0}]
set sinkrailtop [expr {$sinkrail + 0.6}]
foreach column {0 8} {
    lassign [lindex $heads $column] x top bottom
    tie $x 2.85 $top $sinkrailtop
    tie $x 2.85 $bottom $resbottom
}
foreach {column net} {1 SINKP 2 SINKN} {
    lassign [lindex $heads $column] x top bottom
    via1 $x $restrack($net)
    tie $x 2.85 $bottom $resbottom
}
lassign [lindex $heads 3] x top bottom
via1 $x $restrack(DEGEN1)
foreach {from end} {3 bottom 4 top 5 bottom 6 top} {
    lassign [lindex $heads $from] x1 top bottom
    set x2 [lindex $heads [expr {$from + 1}] 0]
    set y [expr {$end eq "top" ? $top : $bottom}]
    rect metal1 $x1 [expr {$y - 0.9}] $x2 [expr {$y + 0.9}]
}
lassign [lindex $heads 7] x top bottom
tie $x 2.85 $bottom $resbottom
foreach net {SINKP DEGEN1 SINKN} { track $net $restrack($net) [expr {$resx0 - 1.5}] }
taprail psd $left $right [expr {$resbottom - 0.6}]

# REGULATOR LOADS AND PBIAS DIODE
# The loads in halves A B B A around the 1:12 diode, in one well with taps
# between the halves.

set loady [expr {$resbottom - 34.0}]
set loadtracks [dict create VDD [expr {$loady + 6.0}] GP [expr {$loady + 1.0}] GN [expr {$loady - 4.0}] \
    PBIAS [expr {$loady - 8.0}]]
set loadgate [expr {$loady + 30.8}]
set items {}
foreach {name width nf drain} {load_0 60 2 GP load_1 60 2 GN pdiode 20 1 PBIAS load_2 60 2 GN load_3 60 2 GP} {
    lappend items [list $name $nf VDD $drain PBIAS $loadgate $width]
}
rect nwell $left [expr {$loady - 32.2}] $right [expr {$loady + 33.0}]
mosrow sky130_fd_pr__pfet_01v8_lvt $loady 60 1 nsd [expr {$loady - 31.6}] [expr {$loady + 32.4}] $loadtracks $items
dict for {net y} $loadtracks { track $net $y [expr {$left + 0.5}] }
track PBIAS $loadgate [expr {$left + 0.5}]
taprail nsd [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$loady + 31.8}]
taprail nsd [expr {$left + 0.5}] [expr {$right - 0.5}] [expr {$loady - 31.6}]
taprail psd $left $right [expr {$loady - 33.4}]

# MIRROR RESISTOR
# Laid flat along the bottom, 10 kohm in one 42 um segment.

set rmy [expr {$loady - 36.0}]
set rmx [expr {$left + 22.0}]
place [device sky130_fd_pr__res_high_po_1p41 l 42 guard 0] rmirror $rmx $rmy 90
via1 [expr {$rmx - 22.0}] [expr {$rmy + 0.3}]
via1 [expr {$rmx + 22.0}] [expr {$rmy - 0.3}]
track VSS [expr {$rmy + 0.3}] [expr {$rmx - 22.5}]
track MIRROR [expr {$rmy - 0.3}] [expr {$rmx + 21.5}]

# CAPACITORS
# Over the input resistors and the regulators, on metal3 and metal4 only. The
# kit cell is offset: its top plate spans x from -w/2 - 0.535 to w/2 - 0.925,
# and the bottom plate comes up to metal4 in a strip from w/2 + 0.43 to
# w/2 + 0.91.

proc mim {name x y size top bottom topy bottomy} {
    place [device sky130_fd_pr__cap_mim_m3_1 w $size l $size] $name $x $y
    set half [expr {$size / 2.0}]
    set topx [expr {$x + 0.5 - 0.2}]
    if {$topy > $y} {
        rect metal4 [expr {$topx - 0.2}] [expr {$y + $half - 0.5}] [expr {$topx + 0.2}] [expr {$topy + 0.2}]
    } else {
        rect metal4 [expr {$topx - 0.2}] [expr {$topy - 0.2}] [expr {$topx + 0.2}] [expr {$y - $half + 0.5}]
    }
    stub $top $topy $topx
    set stripx [expr {$x + $half + 0.67}]
    if {$bottomy > $y + $half} {
        rect metal4 [expr {$stripx - 0.2}] [expr {$y + $half}] [expr {$stripx + 0.2}] [expr {$bottomy + 0.2}]
    } elseif {$bottomy < $y - $half} {
        rect metal4 [expr {$stripx - 0.2}] [expr {$bottomy - 0.2}] [expr {$stripx + 0.2}] [expr {$y - $half}]
    }
    stub $bottom $bottomy $stripx
}

set capy [expr {$riny + 0.2}]
mim comp_p [expr {$left + 8.0}] $capy 8 GP VSP [expr {$unitrail + 1.6}] [expr {$rinrail + 1.5}]
mim comp_n [expr {$left + 21.0}] $capy 8 GN VSN [expr {$unitrail - 0.4}] $capy
mim cibn [expr {$left + 14.0}] [expr {$regy + 10.0}] 22 IBN VSS [expr {$rinrail + 0.3}] [expr {$regy + 10.0}]

# BUS
# One metal3 line for each net, ports labelled at the top of their line.

set busnets {VSS VDD IBN PBIAS MIRROR DEGEN1 SINKP SINKN VSP VSN GP GN INP INN D4P D4N D2P D2N D1P D1N}
set busx0 [expr {$right + 2.0}]
set index 0
foreach net $busnets {
    set busx($net) [expr {$busx0 + $index * 1.0}]
    set low($net) 1e9
    set high($net) -1e9
    incr index
}
foreach {items layer half via} [list $tracks metal2 0.15 via2 $stubs metal4 0.2 via3] {
    foreach item $items {
        lassign $item net y x
        rect $layer $x [expr {$y - $half}] [expr {$busx($net) + 0.21}] [expr {$y + $half}]
        $via $busx($net) $y
        set low($net) [expr {min($low($net), $y)}]
        set high($net) [expr {max($high($net), $y)}]
    }
}
foreach net $busnets {
    set high($net) [expr {max($high($net), $low($net) + 0.6)}]
    rect metal3 [expr {$busx($net) - 0.2}] [expr {$low($net) - 0.21}] [expr {$busx($net) + 0.2}] [expr {$high($net) + 0.21}]
}

# PORTS

foreach net {INP INN D4P D2P D1P D4N D2N D1N IBN VDD VSS} {
    set y [expr {$high($net)}]
    box [q [expr {$busx($net) - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$busx($net) + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $net c metal3
}

# WRITE
select top cell
puts "gm_splitter: bounding box [box values] (internal units of 5 nm)"
gds write $out/gm_splitter.gds
quit -noprompt
