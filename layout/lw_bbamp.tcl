# device sizes as type, W and L in um, and units a device
# The pair's W is the whole device, drawn as 8 fingers.
set size {
    pair    {pfet_01v8_lvt 80 1 8}
    tail    {pfet_01v8_lvt 2 4 20}
    tailc   {pfet_01v8_lvt 2 1 20}
    load    {pfet_01v8_lvt 2 4 2}
    loadc   {pfet_01v8_lvt 2 1 1}
    sink    {nfet_01v8 0.735 20 1}
    ncas    {nfet_01v8 5 0.5 1}
    logicp  {pfet_01v8 0.42 0.15 1}
    logicn  {nfet_01v8 0.42 0.15 1}
    slowsw  {nfet_01v8 2 0.15 1}
    settle  {pfet_01v8_lvt 0.84 0.35 1}
    dummy   {pfet_01v8_lvt 0.42 0.35 1}
    cunit   {5 5}
    cin     42
    cfast   {3.6 3.6}
    cslow   {20.4 20.4 5}
}

load lw_bbamp
drc off
snap internal

proc u {x} { return [format %.3fum [expr {round($x * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# one kit via, centred on a point
proc via {n x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $n]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${n}_draw
}

proc place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# routing channels: m3 tracks (pitch 0.8) under m2 stubs and m4 risers
# The high-impedance nets (gn gp rn rp fl fr) lie between quiet ones (VSSA, VDDA, VCM1, bias lines).
# FB takes the outer tracks, away from OUT, because a coupling between the two would bypass a loop
# probe placed between them.
set chan(N) {fl VSSA fr nl OUT g1 bot slow spd spdb setb set sb0 SPEED_F SETTLE_1}
set chan(P) {FB SETTLE_1 SPEED_F sb0 set setb spdb spd slow nl OUT a1 a2 t1 tail VBPC VDDA gn VSSA gp VCM1 rn VBP rp}
set chan(B) {FB VCM1 bot OUT VDDA INN gn VSSA gp INP}
set base(N) 13.0
set base(P) 25.0
set pitch 0.8
set ypmos [expr {$base(P) + [llength $chan(P)] * $pitch + 0.7}]
lassign [dict get $size pair] type wpair lpair fingers
set base(B) [expr {$ypmos + 2 * ($wpair / double($fingers) + 1.66) + 2.0}]
foreach c {N P B} {
    set i 0
    foreach net $chan($c) { set track($c,$net) [expr {$base($c) + $i * $pitch}]; incr i }
}

proc tracky {c net} { global track; return $track($c,$net) }
proc reach {c net x} { global extent; lappend extent($c,$net) $x }

# m2 stub from a terminal (via1 at x y) to its track
proc stub {c net x y} {
    set ty [tracky $c $net]
    via 1 $x $y
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via 2 $x $ty
    reach $c $net $x
}

# m4 drop from y to a track
proc drop {c net x y} {
    set ty [tracky $c $net]
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
    via 3 $x $ty
    reach $c $net $x
}

# a kit transistor: row P hangs above channel P, row N stands below channel N
proc mos {type w l nf x row} {
    global ypmos
    set p [expr {$l + 0.29}]
    set corex [expr {($nf - 1) * $p + $l + 0.58}]
    if {[string match p* $type]} { set gtpc 0.32 } else { set gtpc 0.275 }
    set fh [expr {$w + 2 * ($gtpc + 0.165)}]
    set hx [expr {($corex + 0.85) / 2.0}]
    set hy [expr {($fh + 0.69) / 2.0}]
    if {$row eq "P"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 viagt 100]
        set cy [expr {$ypmos + $hy}]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 viagb 100]
        set cy $hy
    }
    set cx [expr {$x + $hx + 0.265}]
    load lw_bbamp
    place $cell $cx $cy
    return [dict create cx $cx cy $cy w $w l $l nf $nf p $p gtpc $gtpc hx $hx hy $hy row $row \
        right [expr {$cx + $hx + 0.265}] top [expr {$cy + $hy + 0.265}]]
}

proc gv {g key} { return [dict get $g $key] }

# source or drain region k: single fingers take their via outside the gate's own
proc sd {g k net} {
    set cx [gv $g cx]; set cy [gv $g cy]; set w [gv $g w]; set l [gv $g l]; set nf [gv $g nf]
    if {$nf == 1} {
        set x [expr {$cx + ($k == 0 ? -1 : 1) * ($l / 2.0 + 0.145 + 0.25)}]
    } else {
        set x [expr {$cx + ($k - $nf / 2.0) * [gv $g p]}]
    }
    if {[gv $g row] eq "P"} {
        stub P $net $x [expr {$cy - $w / 2.0 + 0.15}]
    } else {
        stub N $net $x [expr {$cy + $w / 2.0 - 0.15}]
    }
}

# every finger's gate tied along its contact row, one stub from finger 0
proc gate {g net} {
    set cx [gv $g cx]; set cy [gv $g cy]; set w [gv $g w]; set l [gv $g l]; set nf [gv $g nf]; set p [gv $g p]
    if {[gv $g row] eq "P"} { set y [expr {$cy - $w / 2.0 - [gv $g gtpc]}] } else { set y [expr {$cy + $w / 2.0 + [gv $g gtpc]}] }
    set x0 [expr {$cx + (0.5 - $nf / 2.0) * $p}]
    if {$nf > 1} {
        set half [expr {max($l - 0.04, 0.29) / 2.0}]
        rect m1 [expr {$x0 - $half}] [expr {$y - 0.115}] [expr {$cx + ($nf / 2.0 - 0.5) * $p + $half}] [expr {$y + 0.115}]
    }
    stub [gv $g row] $net $x0 $y
    if {$nf == 1 && $l < 0.5} {
        if {[gv $g row] eq "P"} { set y [expr {$cy + $w / 2.0 + [gv $g gtpc]}] } else { set y [expr {$cy - $w / 2.0 - [gv $g gtpc]}] }
        rect m1 [expr {$cx - 0.19}] [expr {$y - 0.115}] [expr {$cx + 0.19}] [expr {$y + 0.115}]
    }
}

# n-well tie from the guard ring's top side up to channel B
proc body {g net} {
    stub B $net [gv $g cx] [expr {[gv $g cy] + [gv $g hy]}]
}

proc inv {g d gt s} { sd $g 0 $d; gate $g $gt; sd $g 1 $s }

# pseudo-resistor halves: gate, source and n-well joined inside the ring, so the middle node stays small
proc tie {g} {
    set cx [gv $g cx]; set cy [gv $g cy]; set w [gv $g w]; set l [gv $g l]; set hx [gv $g hx]; set hy [gv $g hy]
    rect locali [expr {$cx + $l / 2.0 + 0.06}] [expr {$cy - 0.085}] [expr {$cx + $hx + 0.085}] [expr {$cy + 0.085}]
    rect m1 [expr {$cx - 0.145}] [expr {$cy + $w / 2.0 + [gv $g gtpc] - 0.115}] [expr {$cx + 0.145}] [expr {$cy + $hy + 0.115}]
}

# pmos row, left of the riser zone: tail, pair and loads
set x 2.0

# tail source and cascode: 20 unit fingers each
lassign [dict get $size tail] type w l nf
set m [mos $type $w $l $nf $x P]
for {set k 0} {$k <= $nf} {incr k} { sd $m $k [expr {$k % 2 ? "t1" : "VDDA"}] }
gate $m VBP
body $m VDDA
set x [expr {[gv $m right] + 1.4}]

lassign [dict get $size tailc] type w l nf
set m [mos $type $w $l $nf $x P]
for {set k 0} {$k <= $nf} {incr k} { sd $m $k [expr {$k % 2 ? "tail" : "t1"}] }
gate $m VBPC
body $m VDDA
set x [expr {[gv $m right] + 1.4}]

set xnmos [expr {$x - 12.0}]

# input pair: two rows of ten fingers, ABBA over BAAB, one dummy at each end, n-well on the tail
lassign [dict get $size pair] type wpair lpair fingers
set w [expr {$wpair / double($fingers)}]
set l $lpair
set nf [expr {$fingers + 2}]
set p [expr {$l + 0.29}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 viagl 100 viagr 100]
load lw_bbamp
set hx [expr {(($nf - 1) * $p + $l + 0.58 + 0.85) / 2.0}]
set hy [expr {($w + 2 * (0.32 + 0.165) + 0.69) / 2.0}]
set rx [expr {$hx + 0.085}]
set xc [expr {$x + 4.3 + $rx + 0.4}]
set yc2 [expr {$ypmos + $hy}]
set yc1 [expr {$yc2 + 2 * $hy}]
place $cell $xc $yc1
place $cell $xc $yc2
set col(gp) [expr {$xc - $rx - 4.3}]
set col(tail) [expr {$xc - $rx - 2.8}]
set col(fl) [expr {$xc - $rx - 1.3}]
set col(fr) [expr {$xc + $rx + 1.3}]
set col(gn) [expr {$xc + $rx + 2.8}]
set yg [expr {$w / 2.0 + 0.32}]
proc xr {k} { global xc nf p; return [expr {$xc + ($k - $nf / 2.0) * $p}] }
proc xg {f} { global xc nf p; return [expr {$xc + ($f + 0.5 - $nf / 2.0) * $p}] }
foreach yc [list $yc1 $yc2] regions {
    {tail tail fr tail fl tail fl tail fr tail tail}
    {tail tail fl tail fr tail fr tail fl tail tail}
} {
    foreach net {tail fl fr} dy {0.3 0 -0.3} {
        set ys [expr {$yc + $dy * $w}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $regions $k] eq $net} { via 1 [xr $k] $ys; lappend xs [xr $k] }
        }
        lappend xs $col($net)
        rect m2 [tcl::mathfunc::min {*}$xs] [expr {$ys - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$ys + 0.2}]
        via 2 $col($net) $ys
        via 3 $col($net) $ys
        rect m3 [expr {$col($net) - 0.25}] [expr {$ys - 0.25}] [expr {$col($net) + 0.25}] [expr {$ys + 0.25}]
    }
    via 1 [expr {$xc - $hx}] [expr {$yc + 0.3 * $w}]
}

# ring sides joined across the shared middle bar
foreach side {-1 1} {
    set xs [expr {$xc + $side * $hx}]
    rect m1 [expr {$xs - 0.115}] [expr {$yc2 + $hy - 0.5}] [expr {$xs + 0.115}] [expr {$yc2 + $hy + 0.5}]
}

# gate rows: gn above and below, gp in the middle; dummies tied to the tail
set ytop [expr {$yc1 + $yg}]
set ymid1 [expr {$yc1 - $yg}]
set ymid2 [expr {$yc2 + $yg}]
set ybot [expr {$yc2 - $yg}]
foreach f {1 2 7 8} { via 1 [xg $f] $ytop; via 2 [xg $f] $ytop }
foreach f {3 4 5 6} { via 1 [xg $f] $ymid1; via 2 [xg $f] $ymid1 }
foreach f {1 2 7 8} { via 1 [xg $f] $ymid2; via 2 [xg $f] $ymid2 }
foreach f {3 4 5 6} { via 1 [xg $f] $ybot; via 2 [xg $f] $ybot }
rect m3 [xg 0] [expr {$ytop - 0.2}] $col(gn) [expr {$ytop + 0.2}]
rect m3 [xg 0] [expr {$ybot - 0.2}] $col(gn) [expr {$ybot + 0.2}]
rect m3 $col(gp) [expr {$ymid2 - 0.2}] [xg [expr {$nf - 1}]] [expr {$ymid1 + 0.2}]
via 3 $col(gn) $ytop
via 3 $col(gn) $ybot
via 3 $col(gp) $ymid1
foreach {f k out} [list 0 0 -0.115 [expr {$nf - 1}] $nf 0.115] {
    rect m1 [expr {[xr $k] + $out}] [expr {$yc1 + $w / 2.0 - 0.2}] [xg $f] [expr {$ytop + 0.115}]
    rect m1 [expr {[xr $k] + $out}] [expr {$ybot - 0.115}] [xg $f] [expr {$yc2 - $w / 2.0 + 0.2}]
}
drop P tail $col(tail) [expr {$yc1 + 0.3 * $w}]
drop P gp $col(gp) $ymid1
drop P gn $col(gn) $ytop
drop N fl $col(fl) $yc1
drop N fr $col(fr) [expr {$yc1 - 0.3 * $w}]
set ypair [expr {$yc1 + $hy + 0.3}]
set x [expr {$col(gn) + 1.6}]

# load sources: each side two units in series, drawn as one four-finger device on a shared VDDA source,
# cascodes mirrored beside it
lassign [dict get $size loadc] type w l nf
set m [mos $type $w $l $nf $x P]
inv $m nl VBPC a1
body $m VDDA
set x [expr {[gv $m right] + 1.4}]
lassign [dict get $size load] type w l nf
set m [mos $type $w $l [expr {2 * $nf}] $x P]
sd $m 0 a1; sd $m $nf VDDA; sd $m [expr {2 * $nf}] a2
gate $m VBP
body $m VDDA
set x [expr {[gv $m right] + 1.4}]
lassign [dict get $size loadc] type w l nf
set m [mos $type $w $l $nf $x P]
inv $m a2 VBPC OUT
body $m VDDA
set x [expr {[gv $m right] + 1.4}]

# riser zone: m4 risers join the channels of each net that uses more than one
set risers {}
foreach net {nl OUT slow spd spdb setb set sb0 SPEED_F SETTLE_1 bot VSSA gn VDDA gp VCM1 FB} {
    set n 0
    foreach c {N P B} { if {[info exists track($c,$net)]} { incr n } }
    if {$n > 1} { lappend risers $net }
}
set zone $x
set x [expr {$zone + [llength $risers] * 1.0 + 1.0}]
set zoneend $x

# one side of the input network: settle switch and its dummy
proc network {list} {
    global size x
    foreach {name kind d g s b} $list {
        lassign [dict get $size $kind] type w l nf
        set m [mos $type $w $l $nf $x P]
        inv $m $d $g $s
        body $m $b
        set x [expr {[gv $m right] + 1.4}]
    }
}

# input network, inverting side
network {
    MSN settle gn setb FB FB  MDN dummy gn set gn VCM1
}

# control inverters and the slow-load gate keep the two sides' networks apart
foreach {name d g s} {
    MI1P sb0 SETTLE_1 VDDA  MI2P set sb0 VDDA  MI3P setb set VDDA  MI4P spdb SPEED_F VDDA
    MI5P spd spdb VDDA  MG1P slow setb VDDA  MG2P slow spd VDDA
} {
    lassign [dict get $size logicp] type w l nf
    set m [mos $type $w $l $nf $x P]
    inv $m $d $g $s
    body $m VDDA
    set x [expr {[gv $m right] + 1.4}]
}

# input network, non-inverting side
network {
    MDP dummy gp set gp VCM1  MSP settle gp setb VCM1 VCM1
}

# nmos row: folding sinks under the pair, control logic past the riser zone
set x $xnmos
set xnstart $x

# folding sinks: one two-finger device on a shared VSSA source, self-biased cascodes beside it
lassign [dict get $size ncas] type w l nf
set m [mos $type $w $l $nf $x N]
inv $m nl nl fl
set x [expr {[gv $m right] + 1.4}]
lassign [dict get $size sink] type w l nf
set m [mos $type $w $l 2 $x N]
sd $m 0 fl; sd $m 1 VSSA; sd $m 2 fr
gate $m nl
set x [expr {[gv $m right] + 1.4}]
lassign [dict get $size ncas] type w l nf
set m [mos $type $w $l $nf $x N]
inv $m fr nl OUT

set x $zoneend
foreach {name d g s} {
    MI1N sb0 SETTLE_1 VSSA  MI2N set sb0 VSSA  MI3N setb set VSSA  MI4N spdb SPEED_F VSSA
    MI5N spd spdb VSSA  MG2N VSSA spd g1  MG1N g1 setb slow
} {
    lassign [dict get $size logicn] type w l nf
    set m [mos $type $w $l $nf $x N]
    inv $m $d $g $s
    set x [expr {[gv $m right] + 1.4}]
}
lassign [dict get $size slowsw] type w l nf
set m [mos $type $w $l $nf $x N]
inv $m VSSA slow bot
set xnend [expr {[gv $m right]}]

# substrate rail under the nmos ring bottoms, tied to its track
rect m1 [expr {$xnstart - 1.5}] -0.115 $xnend 0.115
stub N VSSA [expr {$xnstart - 1.0}] 0.0

# capacitors above channel B: unit columns of Cin1 interleaved N P P N, Cf1 at both ends, dummies around
# Cin1 and Cf1 keep their bottom plates on the driven side (INN, INP, FB, VCM1), off the OTA inputs.
lassign [dict get $size cunit] cw cl
set cin [dict get $size cin]
set rows [expr {$cin / 6}]
set half3 [expr {($cw + 1.86) / 2.0}]
set cpitch [expr {2 * $half3 + 1.14}]
set dy [expr {$cl + 1.6}]
set ycap [expr {max($ypair, [tracky B [lindex $chan(B) end]] + 1.0) + 1.5}]
set column [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl nx 1 ny $rows]
set single [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl nx 1 ny 1]
load lw_bbamp

# a capacitor column: top plates and bottom plates each dropped to their own track
proc capcol {cell x ybottom w l n top bottom} {
    set half3 [expr {($w + 1.86) / 2.0}]
    set dy [expr {$l + 1.6}]
    set yc [expr {$ybottom + ($n * $dy - 1.2) / 2.0}]
    place $cell $x $yc
    set y0 [expr {$yc - ($n - 1) / 2.0 * $dy}]
    set xt [expr {$x - $half3 + 0.2 + $w / 2.0}]
    set xb [expr {$x + $half3 - 0.26}]
    rect m4 [expr {$xt - 0.5}] [expr {$y0 - $l / 2.0 + 0.3}] [expr {$xt + 0.5}] [tracky B $top]
    via 3 $xt [tracky B $top]
    reach B $top $xt
    rect m4 [expr {$xb - 0.24}] [expr {$y0 - $l / 2.0}] [expr {$xb + 0.24}] [tracky B $bottom]
    via 3 $xb [tracky B $bottom]
    reach B $bottom $xb
    return [expr {$x + $half3}]
}

set x0cap [expr {$zone - 1.0 - $half3 - 15 * $cpitch}]
set mid [expr {($rows - 1) / 2}]
set xcap [expr {$x0cap + $cpitch}]
capcol $single $xcap [expr {$ycap + $mid * $dy}] $cw $cl 1 gp VCM1
set xcap [expr {$xcap + $cpitch}]
foreach side {N P P N N P P N N P P N} {
    if {$side eq "N"} { capcol $column $xcap $ycap $cw $cl $rows gn INN } else { capcol $column $xcap $ycap $cw $cl $rows gp INP }
    set xcap [expr {$xcap + $cpitch}]
}
capcol $single $xcap [expr {$ycap + $mid * $dy}] $cw $cl 1 gn FB

# dummy units on VSSA: a column at each end, a row along the top, and above each Cf1 unit
set edge [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl nx 1 ny [expr {$rows + 1}]]
set above [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl nx 1 ny [expr {$rows - 1 - $mid}]]
load lw_bbamp
capcol $edge $x0cap $ycap $cw $cl [expr {$rows + 1}] VSSA VSSA
capcol $edge [expr {$x0cap + 15 * $cpitch}] $ycap $cw $cl [expr {$rows + 1}] VSSA VSSA
set ytop [expr {$ycap + $rows * $dy + $cl / 2.0 + 0.2}]
for {set c 0} {$c <= 15} {incr c} {
    set xu [expr {$x0cap + $c * $cpitch}]
    set xt [expr {$xu - $half3 + 0.2 + $cw / 2.0}]
    set xb [expr {$xu + $half3 - 0.26}]
    if {$c > 0 && $c < 15} {
        place $single $xu $ytop
    }
    if {$c == 1 || $c == 14} {
        set ya [expr {$ycap + ($mid + 1) * $dy}]
        place $above $xu [expr {$ya + (($rows - 1 - $mid) * $dy - 1.2) / 2.0}]
        rect m4 [expr {$xt - 0.26}] $ya [expr {$xt + 0.26}] $ytop
        rect m4 [expr {$xb - 0.24}] $ya [expr {$xb + 0.24}] $ytop
    }
    rect m4 [expr {$xb - 0.8}] [expr {$ytop - 1.0}] [expr {$xb + 0.9}] [expr {$ytop + 1.0}]
    via 4 $xt $ytop
    via 4 [expr {$xb + 0.05}] $ytop
}
rect m5 [expr {$x0cap - 1.5}] [expr {$ytop - 0.8}] [expr {$x0cap + 15 * $cpitch + 4.2}] [expr {$ytop + 0.8}]

# load bank: the slow load in columns of up to three units, then the fast load
lassign [dict get $size cslow] sw sl scount
set xcap [expr {$zoneend + 1.0}]
set left $scount
while {$left > 0} {
    set n [expr {min($left, 3)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $sw l $sl nx 1 ny $n]
    load lw_bbamp
    set h [expr {($sw + 1.86) / 2.0}]
    set xend [capcol $cell [expr {$xcap + $h}] $ycap $sw $sl $n OUT bot]
    set xcap [expr {$xend + 2.0}]
    incr left -$n
}
lassign [dict get $size cfast] fw fl
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $fw l $fl nx 1 ny 1]
load lw_bbamp
capcol $cell [expr {$xcap + ($fw + 1.86) / 2.0}] $ycap $fw $fl 1 OUT VSSA

# risers
set i 0
foreach net $risers {
    set ys {}
    foreach c {N P B} { if {[info exists track($c,$net)]} { lappend ys [tracky $c $net] } }
    set xr [expr {$zone + 0.5 + $i * 1.0}]
    rect m4 [expr {$xr - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$xr + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach c {N P B} {
        if {[info exists track($c,$net)]} { via 3 $xr [tracky $c $net]; reach $c $net $xr }
    }
    incr i
}

# tracks, pins labelled on their own track, the unused bias inputs on pads of their own
foreach name [array names extent] {
    lassign [split $name ,] c net
    set y [tracky $c $net]
    set x1 [expr {[tcl::mathfunc::min {*}$extent($name)] - 0.3}]
    rect m3 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$extent($name)] + 0.3}] [expr {$y + 0.2}]
    set start($c,$net) [expr {$x1 + 0.2}]
}
foreach {c net} {P VDDA N VSSA B INN B INP P OUT P FB P VCM1 P VBP P VBPC P SETTLE_1 P SPEED_F} {
    box values [u $start($c,$net)] [u [tracky $c $net]] [u $start($c,$net)] [u [tracky $c $net]]
    label $net c metal3
}
foreach net {VBN VBNC} x {2.0 5.0} {
    rect m3 $x 2.0 [expr {$x + 2.0}] 3.0
    box values [u [expr {$x + 1.0}]] [u 2.5] [u [expr {$x + 1.0}]] [u 2.5]
    label $net c metal3
}

select top cell
gds write lw_bbamp.gds
quit -noprompt
