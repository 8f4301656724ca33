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

# stacked vias from an m2 rail up to an m5 strap, three cuts wide below m4
proc tap {x y} {
    pad via2 $x $y 1.08 0.28
    pad m2 $x $y 1.18 0.3
    pad m3 $x $y 1.2 0.44
    pad via3 $x $y 1.12 0.32
    pad m4 $x $y 1.3 1.3
    pad via4 $x $y 1.18 1.18
    pad m5 $x $y 1.6 1.6
}

# a label on metal, and a port when an index is given
proc pin {name layer x y {index ""}} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$index ne ""} {
        port make $index
        port use [expr {$name in {vdd vring} ? "power" : ($name eq "vss" ? "ground" : "signal")}]
    }
}

# devices

# place a kit transistor with its guard ring centred on (cx, cy), or with its left or right edge
# on x for a cx of <x or >x and its bottom on y for a cy of ^y; type pfet, nfet, pfet_lvt or
# nfet_lvt; "m k" among the kit's options stacks k rows
proc fet {name type w l nf cx cy args} {
    global D
    set flavour [expr {[string match *_lvt $type] ? "_lvt" : ""}]
    set type [string range $type 0 3]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8$flavour $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half [expr {($x1 - $x0) / 400.0}]
    switch -glob -- $cx {
        <* { set cx [expr {[string range $cx 1 end] + $half}] }
        >* { set cx [expr {[string range $cx 1 end] - $half}] }
    }
    if {[string index $cy 0] eq "^"} { set cy [expr {[string range $cy 1 end] + ($y1 - $y0) / 400.0}] }
    move [expr {[u $cx] - ($x0 + $x1) / 2}] [expr {[u $cy] - ($y0 + $y1) / 2}]
    select clear
    set gy [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set D($name) [dict create type $type w $w l $l nf $nf cx $cx cy $cy \
        pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}] gy $gy \
        m [expr {[dict exists $args m] ? [dict get $args m] : 1}] dy [expr {2 * $gy + 0.54}] \
        left [expr {$cx - $half}] right [expr {$cx + $half}] \
        bottom [expr {$cy - ($y1 - $y0) / 400.0}] top [expr {$cy + ($y1 - $y0) / 400.0}] \
        hx [expr {$half - 0.265}] hy [expr {($y1 - $y0) / 400.0 - 0.265}]]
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
# rows of an array ("m" rows), bottom row 0
proc rowy {name j} {
    expr {[dv $name cy] + ($j - ([dv $name m] - 1) / 2.0) * [dv $name dy]}
}

proc padx {name k} {
    expr {[dv $name cx] + ($k + 0.5 - [dv $name nf] / 2.0) * [dv $name pitch]}
}

# m2 strap of the given width at height y from row j's centre over the strips ks, stretched to
# any further x; returns its height
proc strap {name j ks y width args} {
    set yc [rowy $name $j]
    set yy [expr {$yc + $y}]
    set hw [expr {[dv $name w] / 2.0}]
    set xs $args
    foreach k $ks {
        set x [strip $name $k]
        rect m1 [expr {$x - 0.115}] [expr {$yc - $hw}] [expr {$x + 0.115}] [expr {$yc + $hw}]
        v1 $x $yy
        lappend xs $x
    }
    wire m2 $width [tcl::mathfunc::min {*}$xs] $yy [tcl::mathfunc::max {*}$xs] $yy
    return $yy
}

proc evens {name} { set ks {}; for {set k 0} {$k <= [dv $name nf]} {incr k 2} { lappend ks $k }; return $ks }
proc odds {name} { set ks {}; for {set k 1} {$k <= [dv $name nf]} {incr k 2} { lappend ks $k }; return $ks }

# m1 lines through the gate contacts of every row, merged between rows, for gates long enough to
# have contacts on every finger; returns the lines' heights
proc gatelines {name} {
    set m [dv $name m]
    set gy [dv $name gy]
    set h [expr {([dv $name l] - 0.04) / 2.0}]
    set x0 [expr {[padx $name 0] - $h}]
    set x1 [expr {[padx $name [expr {[dv $name nf] - 1}]] + $h}]
    set ys {}
    for {set j 0} {$j <= $m} {incr j} {
        set ya [expr {$j == 0 ? [rowy $name 0] - $gy : [rowy $name [expr {$j - 1}]] + $gy}]
        set yb [expr {$j == $m ? [rowy $name [expr {$m - 1}]] + $gy : [rowy $name $j] - $gy}]
        rect m1 $x0 [expr {$ya - 0.115}] $x1 [expr {$yb + 0.115}]
        lappend ys [expr {($ya + $yb) / 2.0}]
    }
    return $ys
}

# m3 from an m2 point up or down to an m4 track
proc rise {x y0 y1} {
    v2 $x $y0
    wire m3 0.4 $x $y0 $x $y1
    v3 $x $y1
}

# m3 bus end dropped onto an m5 strap
proc drop {x y {size 1.3}} {
    pad m3 $x $y $size $size
    pad via3 $x $y [expr {$size - 0.2}] [expr {$size - 0.2}]
    pad m4 $x $y 1.3 1.3
    pad via4 $x $y 1.18 1.18
    pad m5 $x $y 1.6 1.6
}

# stage

# The stage is symmetric about its centre line c: the a half on the left, the b half on the right.
# Rows from the bottom: footer and reset nfets, core nfets, core pfets, header and set pfets,
# between the vss rail at the bottom and the vring rail at the top. The header and footer come
# in two halves either side of the presets. Straps run across in m2 and nets climb between rows
# in m3. The control stubs are m3 pieces under the two m4 bands that the ring lays over the
# stage, tied there by the top cell. The rails meet the ring's m5 straps at the taps.
set S 22.6
set c [expr {$S / 2.0}]
set Hs 30.4
set yr [expr {$Hs - 0.7}]
# inputs 1.6 um out from the outputs, for less in-to-out coupling
set pin [dict create in_a [expr {$c - 3.5}] out_a [expr {$c - 1.9}] out_b [expr {$c + 1.9}] in_b [expr {$c + 3.5}]]
set upper [dict create en_n [list [expr {$c - 7.6}] [expr {$c + 7.6}]] set_a [expr {$c - 1.105}] set_b [expr {$c + 1.105}]]
set lower [dict create en [list [expr {$c - 4.6}] [expr {$c + 4.6}]] clr_a [expr {$c - 1.105}] clr_b [expr {$c + 1.105}]]
set upper_span [list [expr {$Hs - 6.9}] [expr {$Hs - 3.1}]]
set lower_span {1.6 5.0}
set taps [list [expr {$c - 9.0}] [expr {$c - 5.0}] [expr {$c + 5.0}] [expr {$c + 9.0}]]

proc stage {} {
    global S c Hs yr pin upper lower upper_span lower_span taps
    cellname create ring_stage
    load ring_stage

    # header row, ring tops on the vring rail; 80 um of header in two halves of 8 x 5 um, the
    # 6 um pull-ups in 2 x 3 um between them
    set yt [expr {$Hs - 0.3}]
    set yh [expr {$yt - 3.595}]
    fet m1a pfet_lvt 5 0.35 8 [expr {$c - 6.095}] $yh viagt 100
    fet m15 pfet 3 0.15 2 [expr {$c - 1.345}] [expr {$Hs - 2.8}] viagt 100
    fet m17 pfet 3 0.15 2 [expr {$c + 1.345}] [expr {$Hs - 2.8}] viagt 100
    fet m1b pfet_lvt 5 0.35 8 [expr {$c + 6.095}] $yh viagt 100

    # core pfets, guard rings abutting, the latch pair at the centre; 34 um of core p in 8 x
    # 4.25 um, 14 um of latch p in 4 x 3.5 um
    set y2 17.825
    fet m5 pfet_lvt 4.25 0.35 8 [expr {$c - 7.625}] $y2
    fet m11 pfet_lvt 3.5 0.35 4 [expr {$c - 2.115}] $y2
    fet m13 pfet_lvt 3.5 0.35 4 [expr {$c + 2.115}] $y2
    fet m7 pfet_lvt 4.25 0.35 8 [expr {$c + 7.625}] $y2

    # core nfets under their pfets; 22 um of core n in 8 x 2.75 um, 7 um of latch n in 2 x 3.5 um
    set y3 9.3
    fet m6 nfet_lvt 2.75 0.15 8 [expr {$c - 7.625}] $y3
    fet m12 nfet_lvt 3.5 0.15 2 [expr {$c - 2.115}] $y3
    fet m14 nfet_lvt 3.5 0.15 2 [expr {$c + 2.115}] $y3
    fet m8 nfet_lvt 2.75 0.15 8 [expr {$c + 7.625}] $y3

    # footer row, ring bottoms on the vss rail; 30 um of footer in two halves of 4 x 3.75 um, the
    # 3 um pull-downs in 2 x 1.5 um between them
    set yb 0.25
    fet m2a nfet 3.75 0.15 4 [expr {$c - 4.505}] [expr {$yb + 2.66}] viagb 100
    fet m16 nfet 1.5 0.15 2 [expr {$c - 1.345}] [expr {$yb + 1.5}] viagb 100
    fet m18 nfet 1.5 0.15 2 [expr {$c + 1.345}] [expr {$yb + 1.5}] viagb 100
    fet m2b nfet 3.75 0.15 4 [expr {$c + 4.505}] [expr {$yb + 2.66}] viagb 100

    # one well on vring for all pfets, rails shared with the neighbouring stages
    rect nwell 0 14.6 $S $Hs
    foreach y0 [list 0 $yr] {
        rect m1 0 $y0 $S [expr {$y0 + 0.45}]
        rect m2 0 $y0 $S [expr {$y0 + 0.45}]
        for {set x 0.5} {$x < $S} {set x [expr {$x + 1.0}]} {
            set clear 1
            foreach t $taps { if {abs($x - $t) < 1.0} { set clear 0 } }
            if {$clear} { v1 $x [expr {$y0 + 0.225}] h }
        }
    }

    # header row: sources on vring by an m2 plate up to the rail, drains on sp
    set xa [dict get $pin out_a]
    set xb [dict get $pin out_b]
    foreach m {m1a m1b} side {w e} {
        set y [sd $m 0 1.6]
        rect m2 [expr {[strip $m 0] - 0.16}] [expr {$y - 0.15}] [expr {[strip $m [dv $m nf]] + 0.16}] [expr {$yr + 0.45}]
        sd $m 1 -1.0
        gate $m $side
    }
    # presets: drains on the middle strip, sources tied to the guard ring, gates joined on the
    # side facing the centre line
    foreach m {m15 m17} x [list $xa $xb] side {e w} {
        v2 $x [sd $m 1 0 $x]
        tie $m 0
        tie $m 2
        gate $m $side
    }

    # core rows
    sd m5 0 1.6 [strip m7 8]
    sd m7 0 1.6
    set yo2 [sd m5 1 0.7 $xa]
    sd m11 1 0.7
    sd m7 1 0.7 $xb
    sd m13 1 0.7
    set yl2 [sd m11 0 -0.7 [strip m13 4]]
    sd m13 0 -0.7
    sd m6 0 -1.2 [strip m8 8]
    set ysn3 [sd m8 0 -1.2]
    set yo3 [sd m6 1 0.7 $xa]
    sd m12 1 0.7
    sd m8 1 0.7 $xb
    sd m14 1 0.7
    set yl3 [sd m12 0 -0.3 [strip m14 2]]
    sd m14 0 -0.3
    foreach x [list $xa $xb] {
        v2 $x $yo2
        v2 $x $yo3
    }
    foreach {m side} {m5 e m6 e m7 w m8 w m11 e m13 w m12 e m14 w} { gate $m $side }

    # footer row: sources on vss by an m2 plate down to the rail, drains on sn
    foreach m {m2a m2b} side {w e} {
        set y [sd $m 0 -1.2]
        rect m2 [expr {[strip $m 0] - 0.16}] 0 [expr {[strip $m [dv $m nf]] + 0.16}] [expr {$y + 0.15}]
        gate $m $side
    }
    set ysn [sd m2a 1 1.0 [strip m2b 3]]
    sd m2b 1 1.0
    foreach m {m16 m18} x [list $xa $xb] side {e w} {
        v2 $x [sd $m 1 0 $x]
        tie $m 0
        tie $m 2
        gate $m $side
    }

    # sp and sn climb between rows, two risers a side; the latch sources reach the rails on the
    # centre line
    foreach s {-1 1} {
        foreach d {4.4 6.0} {
            set x [expr {$c + $s * $d}]
            set y0 [expr {$yh - 1.0}]
            set y1 [expr {$y2 + 1.6}]
            v2 $x $y0
            v2 $x $y1
            wire m3 0.4 $x $y0 $x $y1
        }
        foreach d {3.0 3.8} {
            set x [expr {$c + $s * $d}]
            v2 $x $ysn
            v2 $x $ysn3
            wire m3 0.4 $x $ysn $x $ysn3
        }
    }
    set ytop [expr {$yr + 0.225}]
    v2 $c $yl2
    v2 $c $ytop
    wire m3 0.4 $c $yl2 $c $ytop
    v2 $c $yl3
    v2 $c 0.225
    wire m3 0.4 $c 0.225 $c $yl3

    # inputs and latch gates, joined in m1 across the core rows
    set yg2 [expr {$y2 - [dv m5 gy]}]
    set yg3 [expr {$y3 + [dv m6 gy]}]
    set ygl2 [expr {$y2 - [dv m11 gy]}]
    set ygl3 [expr {$y3 + [dv m12 gy]}]
    foreach s {-1 1} {
        set x [expr {$c + $s * 7.0}]
        wire m1 0.26 $x $yg2 $x $yg3
        set x [expr {$c + $s * 1.6}]
        wire m1 0.26 $x $ygl2 $x $ygl3
    }
    set t1 12.7
    set t2 13.4
    set t3 14.1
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
        set x1 [expr {$c + $to * 1.6}]
        v2 $x0 $t
        wire m2 0.3 $x0 $t $x1 $t
        v1 $x1 $t
    }
    foreach x [list $xa $xb] { wire m3 0.4 $x 0 $x $Hs }

    # enables, joined across in m2, with a stub from each half
    foreach {m where span names} [list m1a bot $upper_span en_n m2a top $lower_span en] {
        set y [lindex [gpad $m $where] 1]
        set xs [dict get [expr {$names eq "en" ? $lower : $upper}] $names]
        wire m2 0.3 [lindex $xs 0] $y [lindex $xs 1] $y
        foreach x $xs {
            v12 $x $y h
            wire m3 0.4 $x [expr {min($y, [lindex $span 0])}] $x [expr {max($y, [lindex $span 1])}]
        }
    }

    # sets and clears, on the gate wires between the two fingers' contacts
    foreach m {m15 m17} name {set_a set_b} {
        set x [dict get $upper $name]
        set y [lindex [gpad $m bot] 1]
        v12 $x $y h
        wire m3 0.4 $x [lindex $upper_span 0] $x [lindex $upper_span 1]
    }
    foreach m {m16 m18} name {clr_a clr_b} {
        set x [dict get $lower $name]
        set y [lindex [gpad $m top] 1]
        v12 $x $y h
        wire m3 0.4 $x [lindex $lower_span 0] $x [lindex $lower_span 1]
    }

    # pins, in the schematic's order
    set i 0
    foreach name {in_a in_b out_a out_b} {
        pin $name m3 [dict get $pin $name] [expr {$Hs - 0.3}] [incr i]
    }
    set ym [expr {[lindex $upper_span 0] + 1.0}]
    pin en m3 [lindex [dict get $lower en] 0] 3.0 [incr i]
    pin en_n m3 [lindex [dict get $upper en_n] 0] $ym [incr i]
    pin set_a m3 [dict get $upper set_a] $ym [incr i]
    pin clr_a m3 [dict get $lower clr_a] 3.0 [incr i]
    pin set_b m3 [dict get $upper set_b] $ym [incr i]
    pin clr_b m3 [dict get $lower clr_b] 3.0 [incr i]
    pin vring m2 1.0 [expr {$yr + 0.225}] [incr i]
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

# Units of 2.5 x 2.5 um, drawn for the bank right of its stage's centre line; the bank left of
# it is its mirror image. The 8 and 4 units stand in the upper tier, the 2 over the 1 in the
# lower, under the 8's first column. The clock drops from the stage output straight down a
# trunk through the top plates of the 8, the 2 and the 1, whose plate carries the port; bus T
# joins the other upper columns across their tops. Bottom plates reach the switches in the
# middle row in m3.
set Wb 15.0
set bands {15.2 15.8 16.4 17.0}
set ybv 11.025
set xt [expr {[dict get $pin out_b] - $c}]
set yT 34.0

proc bank {} {
    global Wb bands ybv xt yT
    cellname create ring_bank
    load ring_bank

    # capacitors; a MIM top plate keeps 1.34 um from any m3 but its own bottom plate (capm.11),
    # hence the 4 at 5.52 um pitch and 2.76 um to the mirror line; the 8's columns share a plate
    set yu 25.3
    set x1 2.76
    set x2 [expr {$x1 + 4.36}]
    set x3 [expr {$x2 + 5.52}]
    cap c8a 2.5 2.5 4 $x1 $yu
    cap c8b 2.5 2.5 4 $x2 $yu
    cap c4 2.5 2.5 4 $x3 $yu
    cap c2 2.5 2.5 2 $x1 7.6
    cap c1 2.5 2.5 1 $x1 1.5

    # top plates: stubs up to bus T clear of the bottom-plate strips, trunk across the gaps
    foreach x [list $x2 $x3] { rect m4 [expr {$x - 1.0}] 33.3 [expr {$x - 0.48}] $yT }
    wire m4 0.4 $xt $yT [expr {$x3 - 0.74}] $yT
    wire m4 0.4 $xt $yT $xt 33.3
    wire m4 0.4 $xt 17.3 $xt 11.3
    wire m4 0.4 $xt 3.7 $xt 2.4

    # switches, sources on the vss line; W = 0.9, 1.8, 3.6 and 7.2 um in fingers of 1.8 um
    fet s1 nfet 1.8 0.15 1 1.5 12.735 viagb 100
    fet s0 nfet 0.9 0.15 1 4.0 12.285 viagb 100
    fet s3 nfet 1.8 0.15 4 7.4 12.735 viagb 100
    fet s2 nfet 1.8 0.15 2 12.0 12.735 viagb 100
    gate s3 e
    gate s2 e
    rect m1 0 [expr {$ybv - 0.225}] $Wb [expr {$ybv + 0.225}]
    rect m2 0 [expr {$ybv - 0.225}] $Wb [expr {$ybv + 0.225}]
    for {set x 0.5} {$x < $Wb} {set x [expr {$x + 1.0}]} { v1 $x $ybv h }

    # the 2 from below, the 1 by a riser right of the 2
    set y [sd s1 0 0 0.9]
    v2 0.9 $y
    wire m3 0.4 0.9 10.8 0.9 $y
    tie s1 1
    set xr 5.45
    set y [sd s0 1 0 $xr]
    v2 $xr $y
    wire m3 0.4 [expr {$x1 + 2.0}] 1.5 $xr 1.5 $xr $y
    tie s0 0

    # the 8 and the 4 from above
    set y [sd s3 1 0.5]
    v2 [dv s3 cx] $y
    wire m3 0.4 [dv s3 cx] $y [dv s3 cx] 17.9
    tie s3 0
    tie s3 4
    set y [sd s3 0 -0.5]
    wire m2 0.3 [strip s3 0] $y [strip s3 0] $ybv
    set y [sd s2 1 0.5 12.6]
    v2 12.6 $y
    wire m3 0.4 12.6 $y 12.6 17.9
    tie s2 0
    tie s2 2

    # gates up to the band lines
    foreach y $bands { rect m2 0 [expr {$y - 0.15}] $Wb [expr {$y + 0.15}] }
    foreach m {s0 s1 s2 s3} y $bands {
        lassign [gpad $m top] x y0
        wire m1 0.26 $x $y0 $x $y
        v1 $x $y
    }
}

# top

# The set stubs tie only to vdd and rst_n, the enable stubs only to run and vdd: those bands
# lie away from the stubs' gate vias.
set Ys 38.0
set order {x0 x1 x3 x2}
set upper_lines [dict create vdd [expr {$Hs - 6.5}] rst_n [expr {$Hs - 5.5}] vss [expr {$Hs - 4.5}] rst [expr {$Hs - 3.5}]]
set lower_lines {run 1.8 vdd 2.8 vss 3.8 rst 4.8}
set ties {
    x0 {en_n rst set_a rst_n set_b vdd en run clr_a vss clr_b rst}
    x1 {en_n vss set_a vdd set_b vdd en vdd clr_a vss clr_b vss}
    x2 {en_n vss set_a vdd set_b vdd en vdd clr_a vss clr_b vss}
    x3 {en_n rst set_a vdd set_b rst_n en run clr_a rst clr_b vss}
}

# The feed takes a 55 x 55 um region left of the stage row, its top level with the ring's. The
# vring strap ends at its right edge, the vdd strap runs along its bottom edge and its six
# inputs are pins on the ring's left edge beside it. The vertical lines between the feed and the
# stage row carry vdd, vss and the reset nets from the support devices to the bands. Ht is the
# hop region's height over the stage row.
set Ht 11.6
set feed 55.0
set xf -12.0
set yf [expr {$Ys + $Hs + $Ht - $feed}]
set lines {vdd -11.2 vss -10.5 rst_n -9.8 rst -9.1 run -8.4}
set ystrap [expr {$yf - 1.0}]
set ypsub [expr {$ystrap - 3.6}]
set yrst_n 18.0

# feed

# The feed fills the region left of the stage row, its arrays against the right edge: along the
# top the cascode band (the main feed's 202 cascode fingers in two rows, then the reference
# cascode and the bias pfets), under it the mirror, 888 fingers of W = 4 um in 8 rows of 111: the
# main feed's 101 units of 8 fingers, and the 2 reference and 8 slice units, each whole in one
# row, the slices one a row down the middle, the references either side in the middle rows.
# Left of the mirror stand the eight slice rows, then the inputs' channel, the bias block's
# columns, the bias block and its resistor. Nets cross between blocks on m4 tracks along the
# top; the two MIM capacitors lie over the mirror, whose wiring stays below m3.
set xr -26.0
set ytop [expr {$Ys + $Hs + $Ht}]
set ftracks {vring 7.0 vring_mean 5.4 sink_gate 4.7 pair_dump 4.0 pair_ref 3.3 ncas 2.6 dump 1.9 \
    pbias 1.2 pcas 0.5}
set slices {
    early_a early vdd 0 late_a late vdd 1 early_b early2 vdd 0 late_b late2 vdd 1
    early_a_gear early prop_gear 0 late_a_gear late prop_gear 1
    early_b_gear early2 prop_gear 0 late_b_gear late2 prop_gear 1
}

proc track {net} { global ytop ftracks; expr {$ytop - [dict get $ftracks $net]} }

# a point of a net on its m3 column, for columns drawn once all points are known
proc hook {net x y} {
    v2 $x $y
    dict lappend ::columns $net [list $x $y]
}

proc columns {} {
    dict for {net points} $::columns {
        set x [lindex $points 0 0]
        set ys [lmap p $points { lindex $p 1 }]
        wire m3 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }
}

# m1 between the facing guard rings of two devices side by side
proc bridge {a b y} {
    rect m1 [expr {[dv $a right] - 0.35}] [expr {$y - 0.2}] [expr {[dv $b left] + 0.35}] [expr {$y + 0.2}]
}

# m1 from a device's bottom guard ring down to the mirror's top one
proc bridge_down {name x} {
    set y [expr {[dv mir0 top] - 0.265}]
    pad mcon $x $y 0.17 0.17
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {[dv $name bottom] + 0.35}]
}

proc slice {k name in gear late y} {
    global xc
    upvar 1 bus bus
    fet fc$k pfet_lvt 4 0.35 2 ">$xc" $y viagr 100
    fet fs$k pfet_lvt 2 0.35 2 ">[expr {[dv fc$k left] - 1.4}]" $y viagl 100
    fet fq$k pfet_lvt 1 0.35 1 ">[dv fs$k left]" $y viagl 100 viagr 100
    fet fi$k pfet 3 0.15 1 ">[expr {[dv fq$k left] - 1.4}]" $y viagl 100
    fet fp$k pfet 4 0.15 2 ">[dv fi$k left]" $y viagl 100 viagr 100
    fet fn$k nfet 2 0.15 1 ">[expr {[dv fp$k left] - 0.6}]" $y viagl 100
    fet fa$k nfet 2 0.15 2 ">[dv fn$k left]" $y viagl 100 viagr 100
    bridge fa$k fn$k $y
    bridge fp$k fi$k $y
    bridge fq$k fs$k $y

    # the switch nearer vring takes the lower line, the one nearer dump and the compensating
    # device the upper
    set lo [expr {$y - 0.35}]
    set hi [expr {$y + 0.35}]
    set ynand [expr {$late ? $lo : $hi}]
    set yand [expr {$late ? $hi : $lo}]
    set where [expr {$late ? "bot" : "top"}]

    # nand: NAND n drain, NAND p drain, both inverter gates
    tie fa$k 2
    set x0 [strip fa$k 0]
    strap fa$k 0 {0} [expr {$ynand - $y}] 0.3
    strap fp$k 0 {1} [expr {$ynand - $y}] 0.3
    tie fp$k 0
    tie fp$k 2
    foreach m [list fn$k fi$k] {
        lassign [gpad $m $where] x yp
        v1 $x $yp h
        wire m2 0.3 $x $yp $x $ynand
    }
    # and: inverter drains
    tie fn$k 0
    tie fi$k 0
    set x1 [strip fn$k 1]
    strap fn$k 0 {1} [expr {$yand - $y}] 0.3
    strap fi$k 0 {1} [expr {$yand - $y}] 0.3

    # lines to the switch gates, the upper one through the compensating device's gate
    tie fq$k 0
    tie fq$k 1
    set xa [strip fq$k 0]
    set xq [dv fq$k cx]
    set ysw [expr {$y - [dv fs$k gy]}]
    set ysd [expr {$y + [dv fs$k gy]}]
    wire m2 0.3 [expr {$ynand == $lo ? $x0 : $x1}] $lo $xa $lo $xa $ysw [padx fs$k 0] $ysw
    wire m2 0.3 [expr {$ynand == $hi ? $x0 : $x1}] $hi $xq $hi $xq $ysd [padx fs$k 1] $ysd
    v1 $xq [expr {$y + [dv fq$k gy]}] h
    v1 [padx fs$k 0] $ysw h
    v1 [padx fs$k 1] $ysd h

    # steer from switch to cascode, dump up its bus, vring on the switch's source
    tie fs$k 0
    strap fs$k 0 {1} -0.3 0.3 [strip fc$k 1]
    strap fc$k 0 {1} -0.3 0.3
    set x [strip fs$k 2]
    strap fs$k 0 {2} 0.3 0.3
    v2 $x [expr {$y + 0.3}]
    dict lappend bus dump $x [expr {$y + 0.3}]

    # cascode gates on pcas, sources on the unit's outlet
    set yg [expr {$y + [dv fc$k gy]}]
    foreach yy [list $yg [expr {$y - [dv fc$k gy]}]] {
        rect m1 [expr {[padx fc$k 0] - 0.155}] [expr {$yy - 0.115}] [expr {[padx fc$k 1] + 0.155}] [expr {$yy + 0.115}]
    }
    pad m1 [padx fs$k 0] $ysd 0.4 0.23
    pad m1 [padx fs$k 1] $ysw 0.4 0.23
    v12 [padx fc$k 0] $yg h
    dict lappend bus pcas [padx fc$k 0] $yg
    set xj [lindex $::xjog [expr {$k % 2}]]
    set ym [strap fc$k 0 {0 2} 0.8 0.3 $xj]
    v2 $xj $ym
    set yo [lindex $::outlets $k]
    v2 $xj $yo
    wire m3 0.4 $xj $ym $xj $yo

    # wells and rails on their buses
    foreach {net m side dy} [list vss fa$k left 0 vdd fp$k left -1.8 vring fq$k left -1.0 vddc fc$k right -1.8] {
        set x [expr {$side eq "left" ? [dv $m left] + 0.265 : [dv $m right] - 0.265}]
        v12 $x [expr {$y + $dy}]
        dict lappend bus $net $x [expr {$y + $dy}]
    }

    # inputs and gear, from both NAND halves to the channel
    foreach m [list fa$k fp$k] {
        foreach where {bot top} net [list $in $gear] {
            lassign [gpad $m $where] x yp
            v1 $x $yp h
            lappend ::stubs [list $net $x $yp]
        }
    }
}

# the bias block's straps and gates, out to their columns; vss also to the guard rings
proc nstrap {name j ks y net} {
    set x [dict get $::ncol $net]
    set yy [strap $name $j $ks $y 0.3 $x]
    hook $net $x $yy
    if {$net eq "vss"} { v1 $::xs $yy }
}

proc ngate {x y net} {
    v1 $x $y h
    set xc [dict get $::ncol $net]
    wire m2 0.3 $x $y $xc $y
    hook $net $xc $y
}

# m3 from an m2 point up to a net's track
proc up {net x y} {
    rise $x $y [track $net]
    dict lappend ::on_track $net $x
}

proc feed {} {
    global xf xr ytop slices ystrap ypsub xc xjog outlets channel ncol columns yf Ys Hs xs D
    set columns [dict create]
    set bus [dict create]
    set ::stubs {}
    set ::on_track [dict create]

    # cascode band: main cascodes with sources on feed_mid and drains on vring, tapped to m5
    set dy [expr {2 * 2.32 + 0.54}]
    set hc [expr {2 * $dy + 1.01}]
    set yb [expr {$ytop - $hc / 2.0}]
    fet cm pfet_lvt 4 0.35 101 ">$xr" $yb m 2 viagb 100
    set xvd [expr {$xr + 1.6}]
    set xfm [expr {$xr + 3.5}]
    for {set j 0} {$j < 2} {incr j} {
        set y [strap cm $j [evens cm] -1.2 0.8 [expr {$xfm + 0.4}]]
        pad via2 $xfm $y 0.8 0.5
        set top_fm $y
        set y [strap cm $j [odds cm] 1.2 0.8]
        lappend yvr $y
        for {set x [expr {$xr - 4.0}]} {$x > [dv cm left] + 10.0} {set x [expr {$x - 6.0}]} { tap $x $y }
    }
    set ys [gatelines cm]
    set x [padx cm 0]
    foreach y $ys { v12 $x $y h }
    wire m3 0.4 $x [lindex $ys 0] $x [track pcas]
    v3 $x [track pcas]
    dict lappend ::on_track pcas $x

    # mirror, in four arrays side by side so that no finger is over 15 um from a well tap; the
    # slices take the first or the second of the middle arrays' facing ends, row by row
    set hm [expr {8 * $dy + 1.01}]
    set ym [expr {$ytop - $hc - $hm / 2.0}]
    set x $xr
    foreach p {3 2 1 0} nf {27 28 28 28} {
        fet mir$p pfet 4 0.5 $nf ">$x" $ym m 8 viagr 100
        set x [dv mir$p left]
    }
    set xl [dv mir0 left]
    set xref [expr {$xl - 0.5}]
    set xjog [list [expr {$xl - 1.2}] [expr {$xl - 1.9}]]
    set outlets {}
    set refs {}
    for {set j 0} {$j < 8} {incr j} {
        set units [list [expr {$j % 2 ? 2 : 1}] [expr {$j % 2 ? 0 : 20}] slice]
        if {$j == 3} { lappend units 0 20 ref }
        if {$j == 4} { lappend units 3 0 ref }
        set mains {}
        foreach p {0 1 2 3} {
            set main {}
            foreach k [odds mir$p] {
                set kind main
                foreach {q k0 what} $units {
                    if {$q == $p && $k > $k0 && $k < $k0 + 8} { set kind $what }
                }
                lappend $kind $k
                if {$kind ne "main"} { dict lappend special $kind $p $k }
            }
            set y [strap mir$p $j [evens mir$p] 1.2 1.3]
            v1 [expr {[dv mir$p right] - 0.265}] $y
            strap mir$p $j $main -1.2 0.8
        }
        wire m2 1.3 [strip mir0 0] $y [expr {$xvd + 0.25}] $y
        pad via2 $xvd $y 1.2 0.9
        set y [expr {$y - 2.4}]
        wire m2 0.8 [strip mir0 1] $y [expr {$xfm + 0.4}] $y
        pad via2 $xfm $y 0.8 0.5
        if {$j == 0} { set bottom_fm $y }
        foreach {kind xo y} [list slice [lindex $xjog [expr {$j % 2}]] 0.15 ref $xref -0.45] {
            if {![info exists special] || ![dict exists $special $kind]} continue
            set ks [dict get $special $kind]
            set p [lindex $ks 0]
            set yy [strap mir$p $j [lmap {q k} $ks { set k }] $y 0.3 $xo]
            if {$kind eq "slice"} { lappend outlets $yy } else { v2 $xref $yy; lappend refs $yy }
        }
        unset -nocomplain special
    }
    # gates: lines joined across the arrays in m2, and m3 at the two ends
    set lines {}
    foreach p {0 1 2 3} { lappend lines [gatelines mir$p] }
    foreach p {0 1 2} {
        set xa [padx mir$p [expr {[dv mir$p nf] - 1}]]
        set xb [padx mir[expr {$p + 1}] 0]
        foreach y [lindex $lines $p] {
            v1 $xa $y h
            v1 $xb $y h
            wire m2 0.3 $xa $y $xb $y
        }
    }
    set ys [lindex $lines 0]
    set xpb [padx mir0 0]
    foreach x [list $xpb [padx mir3 26]] {
        foreach y $ys { v12 $x $y h }
        wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
    }
    wire m3 0.4 $xpb [lindex $ys end] $xpb [track pbias]
    v3 $xpb [track pbias]
    dict lappend ::on_track pbias $xpb
    pin pbias m3 $xpb [lindex $ys 0]

    # vdd and feed_mid columns in the channel right of the arrays, vdd in m3 and m4 together
    set ytopvdd [expr {[rowy mir0 7] + 1.85}]
    foreach layer {m3 m4} {
        rect $layer [expr {$xvd - 0.9}] [expr {$ystrap - 0.65}] [expr {$xvd + 0.9}] $ytopvdd
    }
    rect via3 [expr {$xvd - 0.7}] [expr {$ystrap - 0.45}] [expr {$xvd + 0.7}] [expr {$ytopvdd - 0.2}]
    pad via4 $xvd $ystrap 1.18 1.18
    rect m3 [expr {$xfm - 0.7}] [expr {$bottom_fm - 0.5}] [expr {$xfm + 0.7}] [expr {$top_fm + 0.5}]
    pin feed_mid m3 $xfm $top_fm

    # reset load right of the columns: M41 from vring to reset_load on rst, M40 from reset_load
    # to vss with its gate on vring; rst and vss come in on the stage row's bands
    fet r40 nfet_lvt 6 0.5 4 ">[expr {$xf - 0.3}]" [expr {$ytop - 4.3}] viagl 100
    fet r41 nfet 4 0.15 4 ">[expr {[dv r40 left] - 0.3}]" [expr {$ytop - 3.3}] viagr 100
    bridge r41 r40 [expr {$ytop - 4.3}]
    set xg [expr {[dv r40 left] + 0.265}]
    set y [strap r40 0 {0 2 4} -1.2 0.3 $xg]
    v1 $xg $y
    set yv [expr {$Ys + [dict get $::upper_lines vss]}]
    rise [strip r40 0] $y $yv
    wire m4 0.4 [strip r40 0] $yv [expr {$xf + 0.6}] $yv
    strap r40 0 {1 3} 0.5 0.3 [strip r41 1]
    strap r41 0 {1 3} -0.5 0.3
    tap [dv r41 cx] [strap r41 0 {0 2 4} 1.2 0.3]
    set ys [gatelines r40]
    v1 [padx r40 2] [lindex $ys 1] h
    tap [padx r40 2] [lindex $ys 1]
    set x [gate r41 w]
    set yr [expr {$Ys + [dict get $::upper_lines rst]}]
    set y [expr {[dv r41 cy] + [dv r41 gy]}]
    v12 $x $y
    wire m3 0.4 $x $y $x $yr
    v3 $x $yr
    wire m4 0.4 $x $yr [expr {$xf + 0.6}] $yr

    # the band's wells joined to the mirror's
    for {set x [expr {[dv cm left] + 3.0}]} {$x < $xr - 2} {set x [expr {$x + 8.0}]} {
        if {abs($x - [dv mir2 left]) > 1.5 && abs($x - [dv mir3 left]) > 1.5} { bridge_down cm $x }
    }

    # reference cascode and bias pfets
    fet rc pfet_lvt 4 0.35 4 "<[expr {$xl + 1.96}]" $yb viagb 100
    fet f13 pfet 8 0.5 1 "<[expr {[dv rc right] + 0.5}]" $yb viagb 100
    fet f6 pfet 0.6 0.15 1 "<[dv f13 right]" $yb viagb 100
    fet f10 pfet 6 0.15 1 "<[dv f6 right]" $yb viagb 100
    fet f105 pfet_lvt 2 0.5 1 "<[expr {[dv f10 right] + 0.5}]" $yb viagb 100
    fet f106 pfet_lvt 2 0.5 1 "<[dv f105 right]" $yb viagb 100
    fet f107 pfet_lvt 2 0.5 1 "<[dv f106 right]" $yb viagb 100
    if {[dv f107 right] > [dv cm left] - 0.4} { error "bias pfets overrun the cascodes" }
    rect nwell [dv rc left] [expr {$ytop - $hc}] [dv cm left] $ytop
    foreach m {rc f13 f6 f10 f105 f106 f107} { bridge_down $m [dv $m cx] }

    set y [strap rc 0 [evens rc] 1.0 0.3 $xref]
    v2 $xref $y
    wire m3 0.4 $xref [lindex $refs 0] $xref $y
    set y [strap rc 0 [odds rc] -1.0 0.3 $xpb]
    v2 $xpb $y
    set ys [gatelines rc]
    set x [padx rc 3]
    v1 $x [lindex $ys 1] h
    up pcas $x [lindex $ys 1]

    tie f13 0
    set y [strap f13 0 {1} 2.0 0.3]
    up dump [strip f13 1] $y
    lassign [gpad f13 bot] x y
    v1 $x $y h
    wire m2 0.3 $xpb $y $x $y
    v2 $xpb $y
    tie f6 0
    set y [strap f6 0 {1} 0 0.3]
    up ncas [strip f6 1] $y
    lassign [gpad f6 top] x y
    v1 $x $y h
    wire m2 0.3 $x $y [expr {$x - 0.9}] $y
    up pcas [expr {$x - 0.9}] $y
    # diodes: gate pad down to the drain's strap, up to the track
    foreach m {f10 f105 f106} net {pcas pair_ref pair_dump} {
        tie $m 0
        lassign [gpad $m top] x y
        v1 $x $y h
        set ys [strap $m 0 {1} [expr {[dv $m w] / 4.0}] 0.3 $x]
        wire m2 0.3 $x $y $x $ys
        up $net $x $y
    }
    tie f107 0
    set y [strap f107 0 {1} 0.5 0.3]
    up sink_gate [strip f107 1] $y
    lassign [gpad f107 top] x y
    v1 $x $y h
    wire m2 0.3 $x $y [expr {$x - 0.9}] $y
    up pair_dump [expr {$x - 0.9}] $y

    # slice rows left of the mirror
    set xc [expr {$xl - 3.0}]
    set k 0
    foreach {name in gear late} $slices {
        slice $k $name $in $gear $late [expr {$yf + 3.4 + $k * 6.19}]
        incr k
    }
    rect nwell [dv fp0 left] [dv fp0 bottom] [dv fi0 right] [dv fp7 top]
    dict for {net points} $bus {
        set x [lindex $points 0]
        set ys [lmap {a b} $points { set b }]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        switch $net {
            vss { set lo $ypsub; drop $x $lo }
            vdd - vddc { set lo $ystrap; drop $x $lo }
            default {
                set hi [track $net]
                v3 $x $hi
                dict lappend ::on_track $net $x
            }
        }
        wire m3 0.4 $x $lo $x $hi
    }
    # vring in m5 only along the cascodes' drain straps, for less capacitance; the slices' vring
    # reaches it on its m4 track
    foreach y $yvr { wire m5 1.6 [expr {[dv cm left] + 1.0}] $y [expr {$xf - 0.8}] $y }
    rect m5 [expr {$xf - 1.6}] [expr {$Ys + $Hs - 2.8}] $xf [expr {[lindex $yvr end] + 0.8}]
    set x [expr {[dv cm left] + 1.0}]
    pad m4 $x [track vring] 1.3 1.3
    pad via4 $x [track vring] 1.18 1.18
    dict lappend ::on_track vring $x

    # the inputs' channel, then the bias block's columns
    set x [expr {[dv fa0 left] + 0.265 - 0.9}]
    foreach net {vdd prop_gear early late early2 late2} {
        dict set channel $net $x
        set x [expr {$x - 0.7}]
    }
    foreach stub $::stubs {
        lassign $stub net xp yp
        set xt [dict get $channel $net]
        wire m2 0.3 $xt $yp $xp $yp
        hook $net $xt $yp
    }
    drop [dict get $channel vdd] $ystrap 0.6
    dict lappend columns vdd [list [dict get $channel vdd] $ystrap]
    set x [expr {$x - 0.2}]
    set ncol [dict create]
    foreach net {vss ictl ictl_foot pbias_foot follower_tail ncas pbias pcas dump sink_gate pair_ref \
            pair_dump vring_mean} {
        dict set ncol $net $x
        set x [expr {$x - 0.7}]
    }
    set xn [expr {$x - 0.2}]
    set xs [expr {$xn - 0.265}]

    # bias block, right-aligned, its guard rings joined on the right
    set y [expr {$yf + 0.6}]
    fet f110 nfet 0.5 0.5 17 ">$xn" "^$y" viagr 100 topc 0
    # without top gate contacts the kit draws the device 0.155 um above its box's centre
    dict set D(f110) cy [expr {[dv f110 cy] + 0.155}]
    fet f108 nfet 0.5 0.5 1 ">$xn" "^[expr {[dv f110 top] + 0.3}]" viagr 100
    fet f7 nfet 0.42 4 1 ">$xn" "^[expr {[dv f108 top] + 0.3}]" viagr 100
    fet ffp nfet 2 0.5 2 ">$xn" "^[expr {[dv f7 top] + 0.3}]" viagr 100
    set prev ffp
    foreach {m nf} {f102 8 f109 2 f5 10 f3 20} {
        fet $m nfet 1 1 $nf ">$xn" "^[expr {[dv $prev top] + 0.3}]" viagr 100
        set prev $m
    }
    fet f4 nfet 1 0.5 20 ">$xn" "^[expr {[dv f3 top] + 0.3}]" viagr 100
    fet f1 nfet 1 1 21 ">$xn" "^[expr {[dv f4 top] + 0.3}]" viagr 100 m 5
    fet f2 nfet 1 0.5 21 ">$xn" "^[expr {[dv f1 top] + 0.3}]" viagr 100 m 5
    if {[dv f2 top] > $ytop} { error "bias block overruns the region" }
    rect m1 [expr {$xs - 0.115}] [expr {[dv f110 bottom] + 0.2}] [expr {$xs + 0.115}] [expr {[dv f2 top] - 0.2}]

    # M110: sources up to the top guard ring, which has no gate contacts under it
    set yt [expr {[dv f110 top] - 0.265}]
    foreach k [evens f110] {
        set x [strip f110 $k]
        rect m1 [expr {$x - 0.115}] [dv f110 cy] [expr {$x + 0.115}] [expr {$yt + 0.145}]
        pad mcon $x $yt 0.17 0.17
    }
    nstrap f110 0 [odds f110] 0 dump
    set yg [expr {[dv f110 cy] - [dv f110 gy]}]
    rect m1 [expr {[padx f110 0] - 0.13}] [expr {$yg - 0.115}] [expr {[padx f110 16] + 0.13}] [expr {$yg + 0.115}]
    ngate [padx f110 16] $yg sink_gate
    foreach {m net} {f108 sink_gate f7 ncas} {
        tie $m 0
        nstrap $m 0 {1} 0 $net
        ngate {*}[gpad $m top] $net
    }
    nstrap ffp 0 {0} 0.6 pair_ref
    nstrap ffp 0 {1} -0.6 follower_tail
    nstrap ffp 0 {2} 0 pair_dump
    ngate [padx ffp 0] [expr {[dv ffp cy] + [dv ffp gy]}] vring_mean
    ngate [padx ffp 1] [expr {[dv ffp cy] - [dv ffp gy]}] dump
    foreach {m s d g} {f102 vss follower_tail ictl f109 vss sink_gate ictl f5 vss pcas ictl f3 vss pbias_foot ictl
            f4 pbias_foot pbias ncas f1 vss ictl_foot ictl f2 ictl_foot ictl ncas} {
        for {set j 0} {$j < [dv $m m]} {incr j} {
            nstrap $m $j [evens $m] -0.25 $s
            nstrap $m $j [odds $m] 0.25 $d
        }
        set x [padx $m [expr {[dv $m nf] - 1}]]
        foreach y [gatelines $m] { ngate $x $y $g }
    }

    # the averaging resistor left of the block, vring at its top, vring_mean at its bottom
    set xr1 [expr {[tcl::mathfunc::min {*}[lmap m {f1 f2 f3 f4 f5 f110} { dv $m left }]] - 1.5}]
    set yr1 [expr {[track vring] - 11.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 fr1 w 0.35 l 20 guard 0
    select cell fr1
    lassign [box values] x0 y0 x1 y1
    move [expr {[u $xr1] - ($x0 + $x1) / 2}] [expr {[u $yr1] - ($y0 + $y1) / 2}]
    select clear
    set y [track vring]
    v1 $xr1 $y
    v2 $xr1 $y
    v3 $xr1 $y
    pad m3 $xr1 $y 0.6 0.6
    dict lappend ::on_track vring $xr1
    set y [expr {$yr1 - 11.0}]
    v1 $xr1 $y
    wire m2 0.3 $xr1 $y [expr {$xr1 - 1.0}] $y
    up vring_mean [expr {$xr1 - 1.0}] $y
    set ::xw [expr {$xr1 - 3.0}]

    # capacitors over the mirror: vring's average on the left, dump's on the right; bottom
    # plates down to the vss strap
    set cx1 [expr {$xl + 3.5 + 5.93}]
    set cy1 [expr {[dv mir0 bottom] + 1.0 + 5.2}]
    set cx2 [expr {$cx1 + 5.93 + 1.5 + 14.43}]
    set cy2 [expr {[dv mir0 bottom] + 1.0 + 13.7}]
    cap fcap1 10 10 1 $cx1 $cy1
    cap fcap2 27 27 1 $cx2 $cy2
    foreach {cx cy w} [list $cx1 $cy1 10 $cx2 $cy2 27] {
        set x [expr {$cx + $w / 2.0 + 0.67}]
        wire m4 0.4 $x $cy $x $ypsub
        pad m4 $x $ypsub 1.3 1.3
        pad via4 $x $ypsub 1.18 1.18
    }
    set x [dict get $ncol vring_mean]
    wire m4 0.4 $x $cy1 $cx1 $cy1
    v3 $x $cy1
    dict lappend columns vring_mean [list $x $cy1]
    set x [lindex [dict get $bus dump] 0]
    set y [expr {$cy2 + 8.0}]
    wire m4 0.4 $x $y $cx2 $y
    v3 $x $y

    # columns up to their tracks, the vss column down to its strap, the inputs from the pins
    foreach net {ncas pbias pcas dump sink_gate pair_ref pair_dump vring_mean} {
        set x [dict get $ncol $net]
        v3 $x [track $net]
        dict lappend columns $net [list $x [track $net]]
        dict lappend ::on_track $net $x
    }
    set x [dict get $ncol vss]
    drop $x $ypsub
    dict lappend columns vss [list $x $ypsub]
    foreach net {ictl early late early2 late2 prop_gear} k {0 1 2 3 4 5} {
        set y [expr {$yf + 20.0 + 3.0 * $k}]
        set x [expr {$net eq "ictl" ? [dict get $ncol ictl] : [dict get $channel $net]}]
        wire m4 0.4 $::xw $y $x $y
        v3 $x $y
        dict lappend columns $net [list $x $y]
    }
    columns
    dict for {net xs} $::on_track {
        wire m4 0.3 [tcl::mathfunc::min {*}$xs] [track $net] [tcl::mathfunc::max {*}$xs] [track $net]
    }
    pin pcas m4 [lindex [dict get $::on_track pcas] 0] [track pcas]
    pin dump m4 [lindex [dict get $::on_track dump] 0] [track dump]
}

proc place {cell name x y {orient ""}} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y] {*}$orient
    identify $name
}

proc xpos {stage} { global order S; return [expr {[lsearch $order $stage] * $S}] }

# reset inverter and run buffer on vdd, left of the lines; nfet sources on the banks' vss line
proc support {} {
    global ybv lines Ys upper_lines lower_lines
    fet t6 pfet 1.68 0.15 1 -18.5 2.17 viagb 100
    fet t7 nfet 0.84 0.15 1 -18.5 9.845 viagt 100
    fet t4 pfet 1.68 0.15 1 -16.0 2.17 viagb 100
    fet t5 nfet 0.84 0.15 1 -16.0 9.845 viagt 100
    rect nwell -20.0 0 -14.2 4.2
    set x [expr {[dict get $lines vdd] + 0.2}]
    rect m1 -20.0 0.275 $x 0.725
    rect m2 -20.0 0.275 $x 0.725
    for {set x -19.5} {$x < -14} {set x [expr {$x + 1.0}]} { v1 $x 0.5 h }
    rect m1 -20.0 [expr {$ybv - 0.225}] 0 [expr {$ybv + 0.225}]
    rect m2 -20.0 [expr {$ybv - 0.225}] 0 [expr {$ybv + 0.225}]
    for {set x -19.5} {$x < -14} {set x [expr {$x + 1.0}]} { v1 $x $ybv h }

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
            wire m2 0.3 $x 5.2 [dict get $lines rst_n] 5.2
            v2 $xd 6.4
        } else {
            v1 $x 6.4
            wire m2 0.3 $x 6.4 [dict get $lines rst] 6.4
            wire m2 0.3 $xd 4.4 [dict get $lines run] 4.4
            v2 $xd 4.4
        }
    }

    # lines up to the bands
    foreach {net y0} [list vdd 0.5 vss $ybv rst_n 5.2 rst 6.4 run 4.4] {
        set x [dict get $lines $net]
        set ys {}
        if {[dict exists $upper_lines $net]} { lappend ys [expr {$Ys + [dict get $upper_lines $net]}] }
        if {[dict exists $lower_lines $net]} { lappend ys [expr {$Ys + [dict get $lower_lines $net]}] }
        v2 $x $y0
        wire m3 0.3 $x $y0 $x [tcl::mathfunc::max {*}$ys]
        foreach y $ys { v3 $x $y }
    }
}

proc top {} {
    global S c Hs yr Ys Wb yT bands ybv pin upper lower upper_lines lower_lines ties order
    global taps Ht feed xf yf lines ystrap ypsub
    cellname create ring
    load ring
    feed

    # four stages in one row, all in the same orientation
    foreach name $order { place ring_stage $name [xpos $name] $Ys }
    set right [expr {4 * $S}]

    # a bank under each clock output, in mirrored pairs about the centre lines of x0 and x2
    foreach {bank stage} {b0 x0 b2 x2} {
        set xc [expr {[xpos $stage] + $c}]
        place ring_bank ${bank}a $xc 0 h
        place ring_bank ${bank}b $xc 0
    }
    set xg0 [expr {$c + $Wb}]
    set xg1 [expr {[xpos x2] + $c - $Wb}]
    rect m1 $xg0 [expr {$ybv - 0.225}] $xg1 [expr {$ybv + 0.225}]
    rect m2 $xg0 [expr {$ybv - 0.225}] $xg1 [expr {$ybv + 0.225}]
    foreach y $bands { rect m2 $xg0 [expr {$y - 0.15}] $xg1 [expr {$y + 0.15}] }
    support

    # control bands over the stage rows, and the ties of each stage
    set xl [expr {[dict get $lines vdd] - 0.3}]
    dict for {net y} $upper_lines { rect m4 $xl [expr {$Ys + $y - 0.2}] $right [expr {$Ys + $y + 0.2}] }
    foreach {net y} $lower_lines { rect m4 $xl [expr {$Ys + $y - 0.2}] $right [expr {$Ys + $y + 0.2}] }
    foreach {stage tie} $ties {
        set x0 [xpos $stage]
        dict for {stub net} $tie {
            if {[dict exists $upper $stub]} {
                foreach x [dict get $upper $stub] { v3 [expr {$x0 + $x}] [expr {$Ys + [dict get $upper_lines $net]}] }
            } else {
                foreach x [dict get $lower $stub] { v3 [expr {$x0 + $x}] [expr {$Ys + [dict get $lower_lines $net]}] }
            }
        }
    }

    # vss rail over to its line at the left end
    set x [dict get $lines vss]
    rect m1 [expr {$x - 0.3}] $Ys 0 [expr {$Ys + 0.45}]
    rect m2 [expr {$x - 0.3}] $Ys 0 [expr {$Ys + 0.45}]
    v2 $x [expr {$Ys + 0.225}]

    # vring and vss straps in m5 along the stage row's rails, tapped in every stage; vring ends
    # at the feed's right edge, 3.2 um wide for its 2 mA
    set y0 [expr {$Ys + $Hs}]
    rect m5 $xf [expr {$y0 - 2.8}] $right [expr {$y0 + 0.4}]
    rect m5 $xf [expr {$Ys - 0.8}] $right [expr {$Ys + 2.4}]
    foreach name $order {
        foreach t $taps {
            tap [expr {[xpos $name] + $t}] [expr {$Ys + 0.225}]
            tap [expr {[xpos $name] + $t}] [expr {$Ys + $yr + 0.225}]
        }
    }

    # vss down past the feed to the port strap, vdd along the feed's bottom edge
    set xw $::xw
    rect m5 [expr {$xf + 0.3}] [expr {$ypsub - 1.0}] [expr {$xf + 2.3}] [expr {$Ys + 2.4}]
    rect m5 $xw [expr {$ypsub - 1.0}] [expr {$xf + 2.3}] [expr {$ypsub + 1.0}]
    rect m5 $xw [expr {$yf - 2.0}] [expr {$xf - 1.3}] $yf
    set x [expr {$xf - 2.1}]
    pad via4 $x $ystrap 1.18 1.18
    pad m4 $x $ystrap 1.3 1.3
    wire m4 0.6 $x $ystrap [dict get $lines vdd] $ystrap
    v3 [dict get $lines vdd] $ystrap

    # clock outputs: below the stage's rail onto m4, straight down into the bank's trunk
    set yj [expr {$Ys - 1.0}]
    foreach {stage side} {x0 out_a x0 out_b x2 out_a x2 out_b} {
        set x [expr {[xpos $stage] + [dict get $pin $side]}]
        wire m3 0.4 $x $Ys $x $yj
        v3 $x $yj
        wire m4 0.4 $x $yj $x $yT
        dict set ::route ck:$stage.$side [pathlen $x $Ys $x $yj $x $yT]
    }

    hops
    ports $xw

    set ::extent [list $xw 0 [expr {max($right, [xpos x2] + $c + $Wb)}] [expr {$y0 + $Ht}]]
    set ::feed_region [list [expr {$xw + 1.0}] $yf $xf [expr {$yf + $feed}]]
}

# Every hop climbs from its output on m3, runs on its own m4 track and drops to the next input.
# The longest hop sets the length; the others get m3 bumps over the track, placed clear of the risers.
# Hops are minimum width, for less coupling between neighbouring tracks.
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
        wire m3 0.3 $xa $y0 $xa $yt
        v3 $xa $yt
        wire m3 0.3 $xb $y0 $xb $yt
        v3 $xb $yt
        set x $lo
        set len [expr {2 * ($yt - $y0)}]
        foreach {xp rise} $bumps {
            wire m4 0.3 $x $yt $xp $yt
            v3 $xp $yt
            v3 [expr {$xp + 1.0}] $yt
            wire m3 0.3 $xp $yt $xp [expr {$yt + $rise}] [expr {$xp + 1.0}] [expr {$yt + $rise}] [expr {$xp + 1.0}] $yt
            set x [expr {$xp + 1.0}]
            set len [expr {$len + 2 * $rise}]
        }
        wire m4 0.3 $x $yt $hi $yt
        dict set ::route $name [expr {$len + $hi - $lo}]
    }
}

# ports in the schematic's order, on metal at the block edges: the clocks at the bottom, the
# rest on the left; the feed's inputs beside its region
proc ports {xw} {
    global S c Ys Wb pin bands Hs lines xf yf ystrap ypsub yrst_n
    set i 0
    foreach {stage side} {x0 out_a x2 out_a x0 out_b x2 out_b} name {ck0 ck90 ck180 ck270} {
        set xb [expr {[xpos $stage] + [dict get $pin $side]}]
        rect m4 [expr {$xb - 0.3}] 0.2 [expr {$xb + 0.3}] 0.8
        pin $name m4 $xb 0.5 [incr i]
    }
    foreach name {ictl early late early2 late2 prop_gear} k {0 1 2 3 4 5} {
        set y [expr {$yf + 20.0 + 3.0 * $k}]
        rect m4 $xw [expr {$y - 0.2}] [expr {$xw + 0.6}] [expr {$y + 0.2}]
        pin $name m4 [expr {$xw + 0.3}] $y [incr i]
    }
    set left [expr {$c - $Wb}]
    foreach name {band3 band2 band1 band0} y [lreverse $bands] {
        rect m2 $xw [expr {$y - 0.15}] $left [expr {$y + 0.15}]
        pin $name m2 [expr {$xw + 0.3}] $y [incr i]
    }
    set x [dict get $lines rst_n]
    wire m2 0.3 $xw $yrst_n $x $yrst_n
    v2 $x $yrst_n
    pin rst_n m2 [expr {$xw + 0.3}] $yrst_n [incr i]
    pin vdd m5 [expr {$xw + 0.8}] $ystrap [incr i]
    pin vss m5 [expr {$xw + 0.8}] $ypsub [incr i]

    # the feed's connection points on the straps
    pin vring m5 [expr {$xf + 0.8}] [expr {$Ys + $Hs - 1.2}]
    pin vss m5 [expr {$xf + 0.8}] [expr {$Ys + 0.8}]
    pin vdd m5 [expr {$xf - 3.5}] $ystrap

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
puts [format "extent %.2f %.2f %.2f %.2f um" {*}$::extent]
puts [format "feed %.2f %.2f %.2f %.2f um" {*}$::feed_region]
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} { load $cell; save $cell }
}
load ring
gds write ring
quit -noprompt
