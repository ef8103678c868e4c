# Layout of sar_comparator from the kit's Magic device generators (make layout)

set cell sar_comparator
load $cell
snap internal
drc off

# Drawing helpers, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# contacts, flat for gate pads and horizontal wires, tall for strips
proc mcon {x y {shape flat}} {
    if {$shape eq "flat"} {
        pad li $x $y 0.33 0.17
        pad m1 $x $y 0.32 0.26
    } else {
        pad li $x $y 0.17 0.33
        pad m1 $x $y 0.26 0.32
    }
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y {shape tall}} {
    if {$shape eq "flat"} {
        pad m1 $x $y 0.32 0.26
    } else {
        pad m1 $x $y 0.26 0.32
    }
    pad m2 $x $y 0.32 0.26
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.37 0.32
    pad m3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

proc gatecontact {x y} {
    mcon $x $y
    via1 $x $y flat
}

# A generated device lands with its lower left corner on the box, so it is
# moved to put its centre on (x, y). Internal units are 5 nm.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]i
    move n [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]i
    select clear
}

# Tap ring on its centre line, with metal1 on the sides listed (s e n w)
proc tapring {diffusion contact x1 y1 x2 y2 metal} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diffusion [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $contact [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
    foreach side $metal {
        switch $side {
            s {lassign [list $x1 $y1 $x2 $y1] a b c d}
            n {lassign [list $x1 $y2 $x2 $y2] a b c d}
            w {lassign [list $x1 $y1 $x1 $y2] a b c d}
            e {lassign [list $x2 $y1 $x2 $y2] a b c d}
        }
        if {$b == $d} {
            rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        } else {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        }
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# Preamplifier floorplan
# Load resistors on the left and transistor rows on the right, in one p-tap
# ring with a wall between them. The outputs and vdda leave over the top.
array set ring {left 0.3 wall 6.3 right 14.6 bottom 0.3 top 18.9}
array set load {x 3.3 y 9.6}
set rows 10.3
set youtn [expr {$ring(top) + 0.7}]
set youtp [expr {$ring(top) + 1.3}]
set yvdda [expr {$ring(top) + 1.9}]
set ytop [expr {$yvdda + 0.8}]

tapring psd psc $ring(left) $ring(bottom) $ring(wall) $ring(top) {s w e}
tapring psd psc $ring(wall) $ring(bottom) $ring(right) $ring(top) {s e}

# Load resistors
# Two 13 um segments a load, A (outn) and B (outp) in the order A B B A
# between dummies, on the generator's 0.83 um pitch. Each load's segments
# meet at their bottom ends.
device xload sky130_fd_pr__res_high_po_0p35 $load(x) $load(y) w 0.35 l 13 nx 6 guard 0
set top [expr {$load(y) + 7.5}]
set bottom [expr {$load(y) - 7.5}]
set segment {}
for {set i 0} {$i < 6} {incr i} {
    lappend segment [expr {$load(x) + ($i - 2.5) * 0.83}]
}
lassign $segment dummy1 a1 b1 b2 a2 dummy2

# dummies
foreach y [list $top $bottom] {
    horizontal m1 $ring(left) $dummy1 $y 0.25
    horizontal m1 $dummy2 $ring(wall) $y 0.25
}

# bottom ends
horizontal m1 $b1 $b2 $bottom 0.25
via1 $a1 [expr {$bottom + 0.6}]
via1 $a2 [expr {$bottom + 0.6}]
horizontal m2 $a1 $a2 [expr {$bottom + 0.6}] 0.26

# top ends
foreach x [list $a1 $b1 $b2 $a2] y [list $youtn $youtp $yvdda $yvdda] {
    vertical m1 $x $top $y 0.25
    via1 $x $y
}

# Input pair
# Two rows of ten 2 um fingers on a 0.64 um pitch, common centroid, with a
# dummy at each end. Gates A are xinp (inp), B are xinn (inn) and D the
# dummies; strips n, p and s are outn, outp and the tail. The second row
# mirrors the first, so its bars are in the opposite order.
# A dummy's gate is tied to its strips, which are the outer drain, so that
# LVS drops it as a shorted device. Gates are contacted here rather than by
# the generator, whose metal1 gate pads fail the minimum area where unused.
set pair {
    xpair1 16.4  1 {D A B B A A B B A D} {n n s p s n s p s n n}
    xpair2 13.0 -1 {D B A A B B A A B D} {p p s n s p s n s p p}
}
foreach {name y flip gates strips} $pair {
    device $name sky130_fd_pr__nfet_01v8_lvt $rows $y w 2 l 0.35 nf 10 guard 0 viagate 0
    set bar(A) [expr {$y + $flip * 1.275}]
    set bar(B) [expr {$y - $flip * 1.275}]
    set bar(n) [expr {$y + $flip * 0.6}]
    set bar(p) [expr {$y - $flip * 0.6}]
    set bar(s) $y
    foreach net {A B n p s} {
        lappend bars($net) $bar($net)
        horizontal m2 [expr {$rows - 3.33}] [expr {$rows + 3.33}] $bar($net) 0.26
    }
    for {set i 0} {$i <= 10} {incr i} {
        via1 [expr {$rows + ($i - 5) * 0.64}] $bar([lindex $strips $i])
    }
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$rows + ($i - 4.5) * 0.64}]
        set gate [lindex $gates $i]
        if {$gate ne "D"} {
            gatecontact $x $bar($gate)
        } else {
            set outer [expr {$x + ($i == 0 ? -0.32 : 0.32)}]
            mcon $x $bar(A)
            horizontal m1 $x $outer $bar(A) 0.26
            vertical m1 $outer [expr {$y + $flip}] $bar(A) 0.23
        }
    }
}

# Tail
# Three rows of five 2 um fingers on a 1.29 um pitch, the 15 fingers of the
# bias reference. Strips v go to vssa at the wall, t to the tail.
set xnbias [expr {$rows + 3.7}]
set tailrows {2.8 6.2 9.6}
foreach y $tailrows {
    device xtail[lsearch $tailrows $y] sky130_fd_pr__nfet_01v8 $rows $y w 2 l 1 nf 5 guard 0
    foreach side {1 -1} {
        horizontal m1 [expr {$rows - 3.06}] [expr {$xnbias + 0.15}] [expr {$y + $side * 1.275}] 0.23
    }
    horizontal m2 $ring(wall) [expr {$rows + 3.355}] [expr {$y - 0.5}] 0.26
    horizontal m2 [expr {$rows - 3.355}] [expr {$rows + 3.355}] [expr {$y + 0.5}] 0.26
    via1 $ring(wall) [expr {$y - 0.5}]
    foreach i {0 1 2 3 4 5} net {v t v t v t} {
        via1 [expr {$rows + ($i - 2.5) * 1.29}] [expr {$net eq "v" ? $y - 0.5 : $y + 0.5}]
    }
    lappend bars(s) [expr {$y + 0.5}]
}
vertical m1 $xnbias [expr {[lindex $tailrows 0] - 1.39}] [expr {[lindex $tailrows end] + 1.39}] 0.3
via1 $xnbias 1.6
vertical m2 $xnbias -0.3 1.6 0.26

# Straps on metal3
# inp and inn run up to their ports, outn and outp up to the bars above the
# ring, and the tail strap joins all five rows.
set xinp [expr {$rows - 2.88}]
set xinn [expr {$rows + 2.88}]
set xoutn [expr {$rows - 1.92}]
set xoutp [expr {$rows + 1.92}]
foreach {net end} [list A $ytop B $ytop n $youtn p $youtp] {
    lappend bars($net) $end
}
foreach {net x} [list A $xinp B $xinn n $xoutn p $xoutp s $rows] {
    set ys [lsort -real $bars($net)]
    vertical m3 $x [lindex $ys 0] [lindex $ys end] 0.34
    foreach y $ys {
        if {$y != $ytop} {via2 $x $y}
    }
}

# bars above the ring, on to the latch
set xpren 15.2
set xprep 15.9
set xvdda 16.6
horizontal m2 $a1 $xpren $youtn 0.26
horizontal m2 $b1 $xprep $youtp 0.26
horizontal m2 $b2 $xvdda $yvdda 0.26

# Latch floorplan
# One nmos row and one pmos row in columns 1.6 um apart, each transistor a
# single finger. The StrongARM is mirrored about column 6, its tail: the
# input pair, the cross-coupled pairs, the resets and the first inverters
# sit in matching columns either side. Strips are wired on metal1, gates on
# local interconnect, and both channels have metal2 tracks.
set pitch 1.6
set x0 17.0
set ntop 5.6
set pbot 8.6
array set track {A 6.4 B 6.9 C 7.4 D 7.9 setn 3.0 left 2.5 tail 2.0 prep 1.5 pren 1.0}

proc column {k} {
    global pitch x0
    return [expr {$x0 + ($k - 1) * $pitch}]
}

proc strip {k side} {
    return [expr {[column $k] + ($side eq "L" ? -0.22 : 0.22)}]
}

foreach {k nmos nw pmos pw} {
     1 xisoln2 0.42 xisolp2  0.84
     2 xisoln1 0.42 xisolp1  0.42
     3 xnlatl  1    xplatl   1
     4 xinp1   1    xresetl  0.42
     5 xinp2   1    xresetml 0.42
     6 xclock  2    {}       0
     7 xinn2   1    xresetmr 0.42
     8 xinn1   1    xresetr  0.42
     9 xnlatr  1    xplatr   1
    10 xisorn1 0.42 xisorp1  0.42
    11 xisorn2 0.42 xisorp2  0.84
    12 xresn2  0.84 xresp2   0.42
    13 xresn1  0.84 xresp1   0.42
    14 xsetn2  0.84 xsetp2   0.42
    15 xsetn1  0.84 xsetp1   0.42
    16 xbufn   1    xbufp    2
} {
    set nwidth($k) $nw
    set pwidth($k) $pw
    device $nmos sky130_fd_pr__nfet_01v8 [column $k] [expr {$ntop - $nw / 2.0}] \
        w $nw l 0.15 nf 1 guard 0 viagate 0
    if {$pmos ne ""} {
        device $pmos sky130_fd_pr__pfet_01v8 [column $k] [expr {$pbot + $pw / 2.0}] \
            w $pw l 0.15 nf 1 guard 0 viagate 0
    }
}

# Strip wires
# Each covers its whole strip. With a gap bridged only by the generator's
# strip, Magic reported a spacing error between two wires of this cell.
proc across {k side} {
    global ntop pbot nwidth pwidth
    vertical m1 [strip $k $side] [expr {$ntop - $nwidth($k)}] [expr {$pbot + $pwidth($k)}] 0.23
}

proc nmos_down {k side y} {
    global ntop
    vertical m1 [strip $k $side] $ntop $y 0.23
}

proc nmos_up {k side y} {
    global ntop nwidth
    vertical m1 [strip $k $side] [expr {$ntop - $nwidth($k)}] $y 0.23
}

proc pmos_down {k side y} {
    global pbot pwidth
    vertical m1 [strip $k $side] [expr {$pbot + $pwidth($k)}] $y 0.23
}

proc pmos_up {k side y} {
    global pbot
    vertical m1 [strip $k $side] $pbot $y 0.23
}

proc strip_to_track {k side name} {
    global track
    via1 [strip $k $side] $track($name)
}

# Gate wires from a pad (n nmos top, p pmos bottom, nb nmos bottom) to a
# track, contacted in the gap beside the column, clear of the strips
proc gate_to_track {k pad name side} {
    global ntop pbot nwidth track
    switch $pad {
        n  {set ypad [expr {$ntop + 0.275}]}
        p  {set ypad [expr {$pbot - 0.275}]}
        nb {set ypad [expr {$ntop - $nwidth($k) - 0.275}]}
    }
    set x [column $k]
    set y $track($name)
    set xgap [expr {$x + ($side eq "L" ? -0.8 : 0.8)}]
    set over [expr {$y < $ypad ? -0.085 : 0.085}]
    vertical li $x $ypad [expr {$y + $over}] 0.17
    horizontal li $x $xgap $y 0.17
    gatecontact $xgap $y
}

proc shared_gate {k} {
    global ntop pbot
    vertical li [column $k] [expr {$ntop + 0.275}] [expr {$pbot - 0.275}] 0.17
}

proc track {name x1 x2} {
    global track
    horizontal m2 [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}] $track($name) 0.26
}

foreach k {1 2 3 9 10 11 12 13 14 15 16} {
    shared_gate $k
}

# vssa and vdda
set ring(latchtop) 12.8
set ring(latchright) [expr {[column 16] + 1.4}]
set yrail 11.6
tapring psd psc $ring(right) $ring(bottom) $ring(latchright) $ring(latchtop) {s e n}
foreach {k side} {1 L 2 L 6 L 10 R 11 R 12 L 14 L 16 L} {
    nmos_down $k $side $ring(bottom)
}
foreach {k side} {1 L 2 L 3 L 4 L 5 L 7 R 8 R 9 R 10 R 11 R 12 L 13 R 14 L 15 R 16 L} {
    pmos_up $k $side $yrail
}
set xwell1 [expr {[column 1] - 1.0}]
set xwell2 [expr {[column 16] + 1.0}]
rect nwell $xwell1 [expr {$pbot - 0.5}] $xwell2 [expr {$yrail + 0.6}]
horizontal nsd [expr {$xwell1 + 0.2}] [expr {$xwell2 - 0.2}] $yrail 0.29
horizontal li [expr {$xwell1 + 0.2}] [expr {$xwell2 - 0.2}] $yrail 0.17
horizontal nsc [expr {$xwell1 + 0.4}] [expr {$xwell2 - 0.4}] $yrail 0.17
horizontal mcon [expr {$xwell1 + 0.4}] [expr {$xwell2 - 0.4}] $yrail 0.17
horizontal m1 [expr {$xwell1 + 0.2}] [expr {$xwell2 - 0.2}] $yrail 0.23
via2 $xvdda $yvdda
vertical m3 $xvdda $yvdda $yrail 0.34
via2 $xvdda $yrail
horizontal m2 $xvdda [column 1] $yrail 0.26
via1 [column 1] $yrail flat

# setn, below the nmos row and clear of the StrongARM outputs
across 1 R
nmos_down 1 R $track(setn)
strip_to_track 1 R setn
gate_to_track 15 nb setn L
track setn [strip 1 R] [expr {[column 14] + 0.8}]

# decl
across 2 R
strip_to_track 2 R A
gate_to_track 1 n A R
track A [expr {[column 1] + 0.8}] [strip 2 R]

# outl
across 3 R
strip_to_track 3 R B
pmos_down 4 R $track(B)
strip_to_track 4 R B
gate_to_track 2 n B L
gate_to_track 9 n B R
track B [expr {[column 1] + 0.8}] [expr {[column 9] + 0.8}]

# outr
across 9 L
strip_to_track 9 L D
pmos_down 8 L $track(D)
strip_to_track 8 L D
gate_to_track 3 n D L
gate_to_track 10 n D R
track D [expr {[column 2] + 0.8}] [expr {[column 10] + 0.8}]

# clk
# Its track lies between outl and outr, so that the clock edge couples
# equally into both.
foreach k {4 5 7 8} side {R L R L} {
    gate_to_track $k p C $side
}
gate_to_track 6 n C R
track C [expr {[column 4] + 0.8}] [expr {[column 7] + 0.8}]
set yclk [expr {$ring(latchtop) + 0.8}]
via2 [column 6] $track(C)
vertical m3 [column 6] $track(C) $yclk 0.34

# left and right
across 5 R
across 7 L
foreach {k side} {3 L 4 L 5 R 7 L 8 R 9 R} {
    nmos_down $k $side $track(left)
    strip_to_track $k $side left
}
track left [strip 3 L] [strip 5 R]
track left [strip 7 L] [strip 9 R]

# tail
foreach {k side} {4 R 5 L 6 R 7 R 8 L} {
    nmos_down $k $side $track(tail)
    strip_to_track $k $side tail
}
track tail [strip 4 R] [strip 8 L]

# prep and pren
foreach k {4 5} side {R L} {
    gate_to_track $k nb prep $side
}
foreach k {7 8} side {R L} {
    gate_to_track $k nb pren $side
}
foreach {x y name} [list $xprep $youtp prep $xpren $youtn pren] {
    via2 $x $y
    vertical m3 $x $y $track($name) 0.34
    via2 $x $track($name)
}
track prep $xprep [expr {[column 4] + 0.8}]
track pren $xpren [expr {[column 7] + 0.8}]

# decr
across 10 L
strip_to_track 10 L A
gate_to_track 11 n A L
track A [strip 10 L] [expr {[column 10] + 0.8}]

# resetn
across 11 L
strip_to_track 11 L B
gate_to_track 13 n B L
track B [strip 11 L] [expr {[column 12] + 0.8}]

# resmid, setmid and the NAND outputs across the gaps
foreach {k y} [list 12 [expr {$ntop - 0.42}] 14 [expr {$ntop - 0.42}] \
        12 [expr {$pbot + 0.21}] 14 [expr {$pbot + 0.21}]] {
    horizontal m1 [strip $k R] [strip [expr {$k + 1}] L] $y 0.26
}

# holdb
pmos_down 12 R $track(C)
strip_to_track 12 R C
nmos_up 13 R $track(C)
strip_to_track 13 R C
gate_to_track 14 n C L
gate_to_track 16 n C L
track C [strip 12 R] [expr {[column 15] + 0.8}]

# hold
pmos_down 14 R $track(A)
strip_to_track 14 R A
nmos_up 15 R $track(A)
strip_to_track 15 R A
gate_to_track 12 n A L
track A [expr {[column 11] + 0.8}] [strip 15 R]

# out
across 16 R
strip_to_track 16 R B
horizontal m2 [strip 16 R] [expr {$ring(latchright) + 0.8}] $track(B) 0.26

# Ports
proc pin {name layer x y} {
    pad $layer $x $y 0.2 0.2
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

pin inp m3 $xinp [expr {$ytop - 0.2}]
pin inn m3 $xinn [expr {$ytop - 0.2}]
pin clk m3 [column 6] [expr {$yclk - 0.2}]
pin out m2 [expr {$ring(latchright) + 0.6}] $track(B)
pin nbias m2 $xnbias -0.1
pin vdda m2 [expr {$b2 + 0.5}] $yvdda
pin vssa m1 [expr {$ring(left) + 1.0}] $ring(bottom)

writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
