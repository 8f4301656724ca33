# Ring oscillator layout, drawn from the kit's device generators; coordinates in um
units internal
snap internal
file mkdir build/layout
cd build/layout

# basic drawing

proc u {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# a Manhattan path of rectangles, square ends
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
    }
}

proc pathlen {args} {
    set len 0.0
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        set len [expr {$len + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $len
}

# vias with the metal overlaps that the rules ask for, stretched along the lower metal (dir v or h)
proc v1 {x y {dir v}} {
    pad via1 $x $y 0.26 0.26
    if {$dir eq "v"} { pad m1 $x $y 0.26 0.32 } else { pad m1 $x $y 0.32 0.26 }
    pad m2 $x $y 0.32 0.26
}
proc v2 {x y} {
    pad via2 $x $y 0.28 0.28
    pad m2 $x $y 0.38 0.3
    pad m3 $x $y 0.4 0.4
}
proc v3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.4 0.44
    pad m4 $x $y 0.4 0.4
}
proc v12 {x y {dir v}} { v1 $x $y $dir; v2 $x $y }

# a label on metal, and a port when an index is given
proc pin {name layer x y {index ""}} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$index ne ""} {
        port make $index
        port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
    }
}

# devices

# place a kit transistor with its guard ring centred on (cx, cy); type pfet, nfet, pfet_lvt or nfet_lvt
proc fet {name type w l nf cx cy args} {
    global D
    set flavour [expr {[string match *_lvt $type] ? "_lvt" : ""}]
    set type [string range $type 0 3]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8$flavour $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move [expr {[u $cx] - ($x0 + $x1) / 2}] [expr {[u $cy] - ($y0 + $y1) / 2}]
    select clear
    set D($name) [dict create type $type w $w l $l nf $nf cx $cx cy $cy \
        pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}] \
        gy [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}] \
        hx [expr {($x1 - $x0) / 400.0 - 0.265}] hy [expr {($y1 - $y0) / 400.0 - 0.265}]]
    # a lone contact pad is under the m1 minimum area
    if {$nf == 1} {
        foreach where {top bot} { pad m1 {*}[gpad $name $where] 0.4 0.23 }
    }
}

proc dv {name key} { global D; return [dict get $D($name) $key] }

proc strip {name k} {
    expr {[dv $name cx] + ($k - [dv $name nf] / 2.0) * [dv $name pitch]}
}

# li from an end strip to its own guard ring, for sources on the bulk net
proc tie {name k} {
    set x [strip $name $k]
    set xr [expr {[dv $name cx] + ($k == 0 ? -1 : 1) * ([dv $name hx] + 0.05)}]
    rect li $x [expr {[dv $name cy] - 0.1}] $xr [expr {[dv $name cy] + 0.1}]
}

# m2 strap at height y (from the centre) on the even or odd diffusion strips, optionally stretched to x
proc sd {name parity y args} {
    set yy [expr {[dv $name cy] + $y}]
    set xs {}
    for {set k $parity} {$k <= [dv $name nf]} {incr k 2} {
        set x [strip $name $k]
        set hw [expr {[dv $name w] / 2.0}]
        rect m1 [expr {$x - 0.13}] [expr {[dv $name cy] - $hw}] [expr {$x + 0.13}] [expr {[dv $name cy] + $hw}]
        v1 $x $yy
        lappend xs $x
    }
    foreach x $args { lappend xs $x }
    wire m2 0.3 [tcl::mathfunc::min {*}$xs] $yy [tcl::mathfunc::max {*}$xs] $yy
    return $yy
}

# gate pad position: top pads sit on odd fingers, bottom pads on even ones
proc gpad {name where} {
    set nf [dv $name nf]
    set j [expr {$nf > 1 && $where eq "top" ? 1 : 0}]
    set x [expr {[dv $name cx] + ($j + 0.5 - $nf / 2.0) * [dv $name pitch]}]
    set y [expr {[dv $name cy] + ($where eq "top" ? 1 : -1) * [dv $name gy]}]
    return [list $x $y]
}

# join the gate contacts of a multi-finger device with an m1 C on one side; short gates have
# their contacts alternating top and bottom, long ones (pitch over 0.6 um) have both on every finger
proc gate {name side} {
    set nf [dv $name nf]
    if {$nf < 2} return
    set p [dv $name pitch]
    set cx [dv $name cx]
    set edge [expr {$nf / 2.0 * $p + 0.375}]
    set xs [expr {$side eq "w" ? $cx - $edge : $cx + $edge}]
    foreach where {top bot} parity {1 0} {
        set j [expr {$side eq "e" ? $parity : $nf - 1 - ($nf - 1 - $parity) % 2}]
        if {$p > 0.6} { set j [expr {$side eq "e" ? 0 : $nf - 1}] }
        set x [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
        set y [lindex [gpad $name $where] 1]
        wire m1 0.26 $xs $y $x $y
        lappend ys $y
    }
    wire m1 0.17 $xs [lindex $ys 0] $xs [lindex $ys 1]
    return $xs
}

# stage

# The stage is symmetric about its centre line c: the a half on the left, the b half on the right.
# Rows from the bottom: footer and reset nfets, core nfets, core pfets, header and set pfets.
# Straps run across in m2 and nets climb between rows in m3. The bias and control stubs are m3
# pieces under the two m4 bands that the ring lays over the stage, tied there by the top cell.
# The centre line sits left of the middle: the header row's p tail reaches further right than
# the core rows do on either side.
set S 22.2
set c 10.25
set Hs 36.0
set yr [expr {$Hs - 0.7}]
set pin [dict create in_a [expr {$c - 2.7}] out_a [expr {$c - 1.9}] out_b [expr {$c + 1.9}] in_b [expr {$c + 2.7}]]
set upper [dict create en_n [expr {$c - 6.5}] set_a [expr {$c - 1.105}] set_b [expr {$c + 1.105}] pbias [expr {$c + 3.8}]]
set lower [dict create en [expr {$c - 4.9}] clr_a [expr {$c - 1.105}] clr_b [expr {$c + 1.105}] nbias [expr {$c + 4.5}]]
set upper_span {27.6 32.4}
set lower_span {1.0 5.8}

proc stage {} {
    global S c Hs yr pin upper lower upper_span lower_span
    cellname create ring_stage
    load ring_stage

    # header row, ring tops on the vdd rail; the low-threshold p tail takes 7 um fingers
    set yt [expr {$Hs - 0.5}]
    fet m1 pfet 6.25 0.15 8 [expr {$c - 5.015}] [expr {$yt - 4.02}] viagt 100
    fet m15 pfet 2 0.15 1 [expr {$c - 1.105}] [expr {$yt - 1.8}] viagt 100
    fet m17 pfet 2 0.15 1 [expr {$c + 1.105}] [expr {$yt - 1.8}] viagt 100
    fet m3 pfet_lvt 7 0.35 12 [expr {$c + 6.935}] [expr {$yt - 4.395}] viagt 100

    # core pfets, guard rings abutting; the latch columns sit at xl either side of the centre
    set y2 22.23
    set xl 4.23
    fet m5 pfet_lvt 5.5 0.35 4 [expr {$c - 7.82}] $y2
    fet m11 pfet_lvt 2.5 0.35 2 [expr {$c - $xl}] $y2
    fet m9 pfet_lvt 5.25 0.35 6 $c $y2
    fet m13 pfet_lvt 2.5 0.35 2 [expr {$c + $xl}] $y2
    fet m7 pfet_lvt 5.5 0.35 4 [expr {$c + 7.82}] $y2

    # core nfets
    set y3 12.235
    fet m6 nfet_lvt 3.5 0.15 4 [expr {$c - 7.6}] $y3
    fet m12 nfet_lvt 2.5 0.15 1 [expr {$c - $xl}] $y3
    fet m10 nfet 3 0.2 2 $c $y3
    fet m14 nfet_lvt 2.5 0.15 1 [expr {$c + $xl}] $y3
    fet m8 nfet_lvt 3.5 0.15 4 [expr {$c + 7.6}] $y3

    # footer row, ring bottoms on the vss rail
    set yb 0.25
    fet m2 nfet 5 0.15 4 [expr {$c - 4.055}] [expr {$yb + 3.285}] viagb 100
    fet m16 nfet 1 0.15 1 [expr {$c - 1.105}] [expr {$yb + 1.25}] viagb 100
    fet m18 nfet 1 0.15 1 [expr {$c + 1.105}] [expr {$yb + 1.25}] viagb 100
    fet m4 nfet 4 0.2 4 [expr {$c + 4.075}] [expr {$yb + 2.785}] viagb 100

    # one well for all pfets, rails shared with the neighbouring stages
    rect nwell 0 18.385 $S $Hs
    foreach y0 [list 0 $yr] {
        rect m1 0 $y0 $S [expr {$y0 + 0.45}]
        rect m2 0 $y0 $S [expr {$y0 + 0.45}]
        for {set x 0.5} {$x < $S} {set x [expr {$x + 1.0}]} { v1 $x [expr {$y0 + 0.225}] h }
    }

    # header row
    set xa [dict get $pin out_a]
    set xb [dict get $pin out_b]
    set y [sd m1 0 1.6]
    rect m2 [expr {[strip m1 0] - 0.16}] [expr {$y - 0.15}] [expr {[strip m1 [dv m1 nf]] + 0.16}] [expr {$yr + 0.45}]
    set ysp [sd m1 1 -0.2 [strip m3 0]]
    sd m3 0 [expr {$ysp - [dv m3 cy]}]
    set ytp [sd m3 1 -1.77]
    foreach m {m15 m17} drain {0 1} x [list $xa $xb] {
        v2 $x [sd $m $drain 0 $x]
        tie $m [expr {1 - $drain}]
    }
    gate m1 w
    gate m3 e

    # core rows
    sd m5 0 2.0 [strip m7 4]
    sd m7 0 2.0
    sd m6 0 1.4 [strip m8 4]
    sd m8 0 1.4
    set yo2 [sd m5 1 0.7 $xa]
    sd m11 1 0.7
    sd m7 1 0.7 $xb
    sd m13 1 0.7
    sd m11 0 -0.7 [strip m13 2]
    sd m13 0 -0.7
    sd m9 1 -0.7
    set ysp2 [sd m9 0 -2.0]
    set yo3 [sd m6 1 0.7 $xa]
    sd m12 0 0.7
    sd m8 1 0.7 $xb
    sd m14 1 0.7
    sd m12 1 -0.5 [strip m14 0]
    sd m14 0 -0.5
    sd m10 1 -0.5
    set ysn3 [sd m10 0 -1.2]
    foreach x [list $xa $xb] {
        v2 $x $yo2
        v2 $x $yo3
    }
    foreach {m side} {m5 e m6 e m7 w m8 w m11 e m13 w m9 w m10 w} { gate $m $side }

    # footer row
    set y [sd m2 0 -1.6]
    rect m2 [expr {[strip m2 0] - 0.16}] 0 [expr {[strip m2 4] + 0.16}] [expr {$y + 0.15}]
    set ysn [sd m2 1 0.6 [strip m4 4]]
    sd m4 0 [expr {$ysn - [dv m4 cy]}]
    set ytn [sd m4 1 -0.535 [expr {$c + 6.0}]]
    foreach m {m16 m18} drain {0 1} x [list $xa $xb] {
        v2 $x [sd $m $drain 0 $x]
        tie $m [expr {1 - $drain}]
    }
    gate m2 w
    gate m4 e

    # tails: the latch tails' sources go to the rails along the centre line, past the header and
    # footer, so a stage held in reset keeps its latch; tp and tn at the right
    set xc [expr {$c + 0.245}]
    set ytop [expr {$yr + 0.225}]
    v2 $xc $ysp2
    v2 $xc $ytop
    wire m3 0.4 $xc $ysp2 $xc $ytop
    v2 $xc $ysn3
    v2 $xc 0.225
    wire m3 0.4 $xc 0.225 $xc $ysn3
    set xt [expr {$c + 6.0}]
    set ytp2 [expr {$y2 + 2.0}]
    set ytn3 [expr {$y3 + 1.4}]
    foreach {y0 y1} [list $ytp $ytp2 $ytn $ytn3] {
        v2 $xt $y0
        v2 $xt $y1
        wire m3 0.4 $xt $y0 $xt $y1
    }

    # inputs and latch gates, joined in m1 across the core rows
    set yg2 [expr {$y2 - [dv m5 gy]}]
    set yg3 [expr {$y3 + [dv m6 gy]}]
    set yl2 [expr {$y2 - [dv m11 gy]}]
    set yl3 [expr {$y3 + [dv m12 gy]}]
    set hp [expr {[dv m11 pitch] / 2.0}]
    foreach s {-1 1} {
        set xj [expr {$c + $s * 7.0}]
        wire m1 0.26 $xj $yg2 $xj $yg3
        set x [expr {$c + $s * $xl}]
        wire m1 0.26 [expr {$x - $s * $hp}] $yl2 $x $yl2 $x $yl3
    }
    set t1 16.35
    set t2 17.05
    set t3 17.75
    foreach s {-1 1} in {in_a in_b} {
        set xj [expr {$c + $s * 7.0}]
        set xi [dict get $pin $in]
        v1 $xj $t1
        wire m2 0.3 $xj $t1 $xi $t1
        v2 $xi $t1
        wire m3 0.4 $xi $t1 $xi $Hs
    }
    foreach from {out_a out_b} to {1 -1} t [list $t2 $t3] {
        set x0 [dict get $pin $from]
        set x1 [expr {$c + $to * $xl}]
        v2 $x0 $t
        wire m2 0.3 $x0 $t $x1 $t
        v1 $x1 $t
    }
    foreach x [list $xa $xb] { wire m3 0.4 $x 0 $x $Hs }

    # bias gates: pbias joins the two p tails, nbias the two n tails
    set xp [dict get $upper pbias]
    set y9 [expr {$y2 + [dv m9 gy]}]
    set x9 [expr {$c + 0.735}]
    set y3g [expr {[dv m3 cy] - [dv m3 gy]}]
    v1 $x9 $y9 h
    v1 $xp $y3g h
    wire m2 0.3 $x9 $y9 $x9 26.675 $xp 26.675 $xp $y3g
    v2 $xp 26.675
    wire m3 0.4 $xp 26.675 $xp [lindex $upper_span 1]
    set xn [dict get $lower nbias]
    set x10 [lindex [gpad m10 bot] 0]
    set y10 [expr {$y3 - [dv m10 gy]}]
    set y4g [expr {[dv m4 cy] + [dv m4 gy]}]
    v1 $x10 $y10 h
    v1 $xn $y4g h
    wire m2 0.3 $x10 $y10 $x10 7.9 $xn 7.9 $xn $y4g
    v2 $xn 7.9
    wire m3 0.4 $xn 7.9 $xn [lindex $lower_span 0]

    # enables, sets and clears
    set y [expr {[dv m1 cy] - [dv m1 gy]}]
    set x [dict get $upper en_n]
    v12 $x $y h
    wire m3 0.4 $x $y $x [lindex $upper_span 1]
    set y [expr {[dv m2 cy] + [dv m2 gy]}]
    set x [dict get $lower en]
    v12 $x $y h
    wire m3 0.4 $x $y $x [lindex $lower_span 0]
    foreach m {m15 m17} name {set_a set_b} {
        lassign [gpad $m bot] x y
        v12 $x $y h
        wire m3 0.4 $x $y $x [lindex $upper_span 0]
    }
    foreach m {m16 m18} name {clr_a clr_b} {
        lassign [gpad $m top] x y
        v12 $x $y h
        wire m3 0.4 $x [lindex $lower_span 0] $x [lindex $lower_span 1]
    }

    # pins, in the schematic's order
    set i 0
    foreach name {in_a in_b out_a out_b} {
        pin $name m3 [dict get $pin $name] [expr {$Hs - 0.3}] [incr i]
    }
    pin nbias m3 [dict get $lower nbias] 3.0 [incr i]
    pin pbias m3 [dict get $upper pbias] 30.0 [incr i]
    pin en m3 [dict get $lower en] 3.0 [incr i]
    pin en_n m3 [dict get $upper en_n] 30.0 [incr i]
    pin set_a m3 [dict get $upper set_a] 30.0 [incr i]
    pin clr_a m3 [dict get $lower clr_a] 3.0 [incr i]
    pin set_b m3 [dict get $upper set_b] 30.0 [incr i]
    pin clr_b m3 [dict get $lower clr_b] 3.0 [incr i]
    pin vdd m2 1.0 [expr {$yr + 0.225}] [incr i]
    pin vss m2 1.0 0.225 [incr i]
}

# band-capacitor bank

proc cap {name w l ny cx cy} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l ny $ny
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move [expr {[u $cx] - ($x0 + $x1) / 2}] [expr {[u $cy] - ($y0 + $y1) / 2}]
    select clear
}

# Top plates face the clock: bus T on top, where the clock enters at the centre, and bus B at the
# bottom, which is the port; the spine on the right joins them. Bottom plates drop in m3 to the switches
# in the middle row. The 8 and 4 units stand in the upper tier, the 2 and 1 in the lower.
set Wb 17.2
set bands {14.0 14.6 15.2 15.8}
set ybv 9.575

proc bank {} {
    global Wb bands ybv
    cellname create ring_bank
    load ring_bank

    # capacitors
    cap c8a 2 2 4 1.93 23.8
    cap c8b 2 2 4 6.99 23.8
    cap c4 2 2 4 12.05 23.8
    cap c2 2 2 2 1.93 4.8
    cap c1 2 2 1 6.99 7.2
    rect m4 0.3 0.2 16.9 0.8
    rect m4 0.3 31.4 16.9 32.0
    rect m4 16.3 0.2 16.9 32.0
    foreach x {1.93 6.99 12.05} { rect m4 [expr {$x - 0.99}] 30.9 [expr {$x - 0.47}] 31.5 }
    rect m4 0.94 0.7 1.46 1.3
    rect m4 6.0 0.7 6.52 6.5

    # switches, sources on the vss line
    fet s1 nfet 1 0.15 1 1.3 10.885 viagb 100
    fet s3 nfet 2 0.15 2 4.6 11.385 viagb 100
    fet s0 nfet 0.5 0.15 1 7.9 10.635 viagb 100
    fet s2 nfet 2 0.15 1 11.3 11.385 viagb 100
    gate s3 e
    rect m1 0 9.35 $Wb 9.8
    rect m2 0 9.35 $Wb 9.8
    for {set x 0.5} {$x < $Wb} {set x [expr {$x + 1.0}]} { v1 $x $ybv h }
    foreach {m drain xs ystub} {s1 0 0.6 7.6 s0 1 8.6 8.2 s2 0 10.5 17.4} {
        set y [sd $m $drain 0 $xs]
        v2 $xs $y
        wire m3 0.4 $xs $ystub $xs $y
        tie $m [expr {1 - $drain}]
    }
    set y [sd s3 1 0.5 3.2 5.6]
    foreach x {3.2 5.6} {
        v2 $x $y
        wire m3 0.4 $x 17.4 $x $y
    }
    set y [sd s3 0 -0.5]
    wire m2 0.3 [strip s3 0] $y [strip s3 0] $ybv

    # gates up to the band lines
    foreach y $bands { rect m2 0 [expr {$y - 0.15}] $Wb [expr {$y + 0.15}] }
    foreach m {s0 s1 s2 s3} y $bands {
        lassign [gpad $m top] x y0
        wire m1 0.26 $x $y0 $x $y
        v1 $x $y
    }
}

# top

# ictl diode width (um): the n tails mirror it, so it sets where the bands sit for a given ictl
set ictl_w 2.3
set Ys 33.8
set order {x0 x1 x3 x2}
set upper_lines {vdd 28.0 vss 29.0 rst 30.0 rst_n 31.0 pbias 32.0}
set lower_lines {ictl 1.4 run 2.4 rst 3.4 vdd 4.4 vss 5.4}
set ties {
    x0 {en_n rst set_a rst_n set_b vdd pbias pbias en run clr_a vss clr_b rst nbias ictl}
    x1 {en_n vss set_a vdd set_b vdd pbias pbias en vdd clr_a vss clr_b vss nbias ictl}
    x2 {en_n vss set_a vdd set_b vdd pbias pbias en vdd clr_a vss clr_b vss nbias ictl}
    x3 {en_n rst set_a vdd set_b rst_n pbias pbias en run clr_a rst clr_b vss nbias ictl}
}

proc place {cell name x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

proc xpos {stage} { global order S; return [expr {[lsearch $order $stage] * $S}] }

# bias and reset devices between the two bank pairs, wired to m3 lines that climb between x1 and x3
proc support {} {
    global Ys ybv upper_lines lower_lines S ictl_w
    set dx [expr {2 * $S - 36.0}]
    set line {}
    foreach {net x} {pbias 33.7 rst_n 34.4 rst 35.1 ictl 35.8 run 36.5 vdd 37.2 vss 37.9} { dict set line $net [expr {$x + $dx}] }
    fet t1 nfet $ictl_w 0.2 1 [expr {29.0 + $dx}] [expr {9.815 - ($ictl_w + 2.1) / 2.0}] viagt 100
    fet t2 nfet 1.5 0.2 1 [expr {31.5 + $dx}] 8.065 viagt 100
    fet t5 nfet 0.84 0.15 1 [expr {39.5 + $dx}] 8.395 viagt 100
    fet t7 nfet 0.84 0.15 1 [expr {42.0 + $dx}] 8.395 viagt 100
    fet t3 pfet_lvt 1.7 0.35 4 [expr {30.0 + $dx}] 2.18 viagb 100
    fet t4 pfet 1.68 0.15 1 [expr {39.5 + $dx}] 2.17 viagb 100
    fet t6 pfet 1.68 0.15 1 [expr {42.0 + $dx}] 2.17 viagb 100
    rect nwell [expr {27.6 + $dx}] 0 [expr {44.2 + $dx}] 4.2
    rect m1 [expr {27.6 + $dx}] 0.275 [expr {44.2 + $dx}] 0.725
    rect m2 [expr {27.6 + $dx}] 0.275 [expr {44.2 + $dx}] 0.725
    for {set x [expr {28.0 + $dx}]} {$x < 44 + $dx} {set x [expr {$x + 1.0}]} { v1 $x 0.5 h }

    # vertical lines up to the bands, vdd and vss to the lower one
    foreach {net y0} [list pbias 2.18 rst_n 5.2 rst 6.4 ictl 5.94 run 4.4 vdd 0.5 vss $ybv] {
        set x [dict get $line $net]
        set y1 [expr {$Ys + ([dict exists $upper_lines $net] && $net ni {vdd vss} ? [dict get $upper_lines $net] : [dict get $lower_lines $net])}]
        v2 $x $y0
        wire m3 0.3 $x $y0 $x $y1
        v3 $x $y1
        if {$net eq "rst"} { v3 $x [expr {$Ys + [dict get $lower_lines rst]}] }
    }

    # ictl diode and pbias mirror
    lassign [gpad t1 bot] x y
    v1 $x $y h
    wire m2 0.3 $x $y $x 5.94
    set y 5.94
    wire m2 0.3 [strip t1 0] $y [dict get $line ictl] $y
    set yd [sd t1 0 0]
    wire m2 0.3 [strip t1 0] $yd [strip t1 0] $y
    lassign [gpad t2 bot] x y2
    v1 $x $y2 h
    wire m2 0.3 $x $y2 $x $y
    set ys [sd t1 1 0.5]
    wire m2 0.3 [strip t1 1] $ys [strip t1 1] $ybv
    set yd [sd t2 0 0 [dict get $line pbias]]
    v2 [dict get $line pbias] $yd
    set ys [sd t2 1 0.45]
    wire m2 0.3 [strip t2 1] $ys [strip t2 1] $ybv
    gate t3 w
    set yd [sd t3 1 0.2 [dict get $line pbias]]
    set ys [sd t3 0 -0.3]
    wire m2 0.3 [strip t3 0] $ys [strip t3 0] 0.5
    lassign [gpad t3 top] x y
    v1 $x $y h
    wire m2 0.3 $x $y $x $yd

    # reset inverter and run buffer
    foreach {p n in_net} {t4 t5 rst_n t6 t7 rst} {
        set x [dv $p cx]
        set yp [lindex [gpad $p top] 1]
        set yn [lindex [gpad $n bot] 1]
        wire m1 0.26 $x $yp $x $yn
        set xd [strip $p 1]
        set yd [sd $p 1 0]
        v2 $xd $yd
        set yd2 [sd $n 1 0]
        v2 $xd $yd2
        wire m3 0.4 $xd $yd $xd $yd2
        tie $p 0
        tie $n 0
        if {$in_net eq "rst_n"} {
            v1 $x 5.2
            wire m2 0.3 [dict get $line rst_n] 5.2 $x 5.2
        } else {
            v1 $x 6.4
            wire m2 0.3 [dict get $line rst] 6.4 $x 6.4
            v2 [strip t4 1] 6.4
            wire m2 0.3 [dict get $line run] 4.4 $xd 4.4
            v2 $xd 4.4
        }
    }
}

proc top {} {
    global S c Hs yr Ys Wb bands ybv pin upper lower upper_span lower_span upper_lines lower_lines ties order
    cellname create ring
    load ring

    # four stages in one row, all in the same orientation
    foreach name $order { place ring_stage $name [xpos $name] $Ys }
    set right [expr {4 * $S}]

    # a bank under each clock output, mirrored pairs about x0 and x2
    foreach {bank stage} {b0 x0 b2 x2} {
        set xc [expr {[xpos $stage] + $c}]
        place ring_bank ${bank}a [expr {$xc - $Wb}] 0
        place ring_bank ${bank}b $xc 0
    }
    set left [expr {$c - $Wb}]
    set xg0 [expr {$c + $Wb}]
    set xg1 [expr {[xpos x2] + $c - $Wb}]
    rect m1 $xg0 9.35 $xg1 9.8
    rect m2 $xg0 9.35 $xg1 9.8
    foreach y $bands { rect m2 $xg0 [expr {$y - 0.15}] $xg1 [expr {$y + 0.15}] }
    support

    # control bands over the stage rows, and the ties of each stage
    foreach {net y} $upper_lines { rect m4 $left [expr {$Ys + $y - 0.2}] $right [expr {$Ys + $y + 0.2}] }
    foreach {net y} $lower_lines { rect m4 $left [expr {$Ys + $y - 0.2}] $right [expr {$Ys + $y + 0.2}] }
    foreach {stage tie} $ties {
        set x0 [xpos $stage]
        dict for {stub net} $tie {
            if {[dict exists $upper $stub]} {
                v3 [expr {$x0 + [dict get $upper $stub]}] [expr {$Ys + [dict get $upper_lines $net]}]
            } else {
                v3 [expr {$x0 + [dict get $lower $stub]}] [expr {$Ys + [dict get $lower_lines $net]}]
            }
        }
    }

    # rails to bands at the left end
    foreach y [list 0 $yr] { rect m1 -2.2 [expr {$Ys + $y}] 0 [expr {$Ys + $y + 0.45}]; rect m2 -2.2 [expr {$Ys + $y}] 0 [expr {$Ys + $y + 0.45}] }
    foreach {net x rail} [list vdd -1.0 [expr {$yr + 0.225}] vss -1.7 0.225] {
        set y0 [expr {$Ys + [dict get $lower_lines $net]}]
        set y1 [expr {$Ys + [dict get $upper_lines $net]}]
        set yr [expr {$Ys + $rail}]
        v2 $x $yr
        v3 $x $y0
        v3 $x $y1
        wire m3 0.4 $x [expr {min($y0, $yr)}] $x [expr {max($y1, $yr)}]
    }

    # clock outputs: down to the jog, over to the bank centre, into bus T
    set yj 33.0
    foreach {stage side bank} {x0 out_a b0a x0 out_b b0b x2 out_a b2a x2 out_b b2b} {
        set x [expr {[xpos $stage] + [dict get $pin $side]}]
        set xb [expr {[xpos $stage] + $c + ($side eq "out_a" ? -1 : 1) * $Wb / 2}]
        wire m3 0.4 $x $Ys $x $yj
        v3 $x $yj
        wire m4 0.4 $x $yj $xb $yj $xb 31.8
        dict set ::route ck:$stage.$side [pathlen $x $Ys $x $yj $xb $yj $xb 31.8]
    }

    hops
    ports
}

# Every hop climbs from its output on m3, runs on its own m4 track and drops to the next input.
# The longest hop sets the length; the others get m3 bumps over the track, placed clear of the risers.
proc hops {} {
    global S c Hs Ys pin order
    set y0 [expr {$Ys + $Hs}]
    set wires {
        x0 out_a x1 in_a  x0 out_b x1 in_b
        x1 out_a x2 in_a  x1 out_b x2 in_b
        x2 out_a x3 in_a  x2 out_b x3 in_b
        x3 out_a x0 in_b  x3 out_b x0 in_a
    }
    set list {}
    foreach {from fp to tp} $wires {
        set xa [expr {[xpos $from] + [dict get $pin $fp]}]
        set xb [expr {[xpos $to] + [dict get $pin $tp]}]
        lappend list [list $from.$fp>$to.$tp $xa $xb [expr {abs($xb - $xa)}]]
    }
    set list [lsort -real -decreasing -index 3 $list]
    set risers {}
    foreach w $list { lappend risers [lindex $w 1] [lindex $w 2] }

    # tracks, long hops lowest
    set k 0
    set target 0
    foreach w $list {
        set yt [expr {$y0 + 1.0 + $k * 0.8}]
        lappend tracks $yt
        set target [expr {max($target, [lindex $w 3] + 2 * ($yt - $y0))}]
        incr k
    }
    set ytop [expr {$y0 + 1.0 + $k * 0.8 + 4.0}]

    # free slots for bumps, 1.7 um apart, at least 0.75 um from any riser
    set slots {}
    for {set x 0.5} {$x < 4 * $S} {set x [expr {$x + 1.7}]} {
        set ok 1
        foreach r $risers { if {$r > $x - 0.75 && $r < $x + 1.0 + 0.75} { set ok 0 } }
        if {$ok} { lappend slots $x }
    }

    foreach w $list yt $tracks {
        lassign $w name xa xb h
        set need [expr {$target - $h - 2 * ($yt - $y0)}]
        set lo [expr {min($xa, $xb)}]
        set hi [expr {max($xa, $xb)}]
        set bumps {}
        while {$need > 0.001} {
            set found ""
            foreach x $slots { if {$x > $lo + 0.5 && $x + 1.0 < $hi - 0.5} { set found $x; break } }
            if {$found eq ""} { error "no room to pad $name" }
            set slots [lsearch -all -inline -not -exact $slots $found]
            set rise [expr {min($need / 2.0, $ytop - $yt)}]
            lappend bumps $found $rise
            set need [expr {$need - 2 * $rise}]
        }
        set bumps [lsort -stride 2 -real -index 0 $bumps]

        # riser, track with its bumps, drop
        wire m3 0.4 $xa $y0 $xa $yt
        v3 $xa $yt
        wire m3 0.4 $xb $y0 $xb $yt
        v3 $xb $yt
        set x $lo
        set len [expr {2 * ($yt - $y0)}]
        foreach {xp rise} $bumps {
            wire m4 0.4 $x $yt $xp $yt
            v3 $xp $yt
            v3 [expr {$xp + 1.0}] $yt
            wire m3 0.4 $xp $yt $xp [expr {$yt + $rise}] [expr {$xp + 1.0}] [expr {$yt + $rise}] [expr {$xp + 1.0}] $yt
            set x [expr {$xp + 1.0}]
            set len [expr {$len + 2 * $rise}]
        }
        wire m4 0.4 $x $yt $hi $yt
        dict set ::route $name [expr {$len + $hi - $lo}]
    }
}

# ports in the schematic's order, on metal at the block edges
proc ports {} {
    global S c Ys Wb pin upper_lines lower_lines bands Hs
    set i 0
    foreach {stage side} {x0 out_a x2 out_a x0 out_b x2 out_b} name {ck0 ck90 ck180 ck270} {
        set xb [expr {[xpos $stage] + $c + ($side eq "out_a" ? -1 : 1) * $Wb / 2}]
        rect m4 [expr {$xb - 0.3}] 0.2 [expr {$xb + 0.3}] 0.8
        pin $name m4 $xb 0.5 [incr i]
    }
    set left [expr {$c - $Wb}]
    set y [expr {$Ys + [dict get $lower_lines ictl]}]
    rect m4 $left [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}]
    pin ictl m4 [expr {$left + 0.3}] $y [incr i]
    foreach name {band3 band2 band1 band0} y [lreverse $bands] {
        rect m2 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
        pin $name m2 [expr {$left + 0.3}] $y [incr i]
    }
    foreach name {rst_n vdd vss} {
        set y [expr {$Ys + [dict get $upper_lines $name]}]
        rect m4 $left [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}]
        pin $name m4 [expr {$left + 0.3}] $y [incr i]
    }

    # inner ring nets that the benches probe
    foreach {stage side name} {x1 out_a na1 x1 out_b nb1 x3 out_a na3 x3 out_b nb3} {
        pin $name m3 [expr {[xpos $stage] + [dict get $pin $side]}] [expr {$Ys + $Hs + 0.3}]
    }
}

if {[catch {stage; bank; top} err]} {
    puts stderr $::errorInfo
    exit 1
}
dict for {name len} $::route { puts [format "route %-12s %6.2f um" $name $len] }
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} { load $cell; save $cell }
}
load ring
gds write ring
quit -noprompt
