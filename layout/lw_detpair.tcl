snap internal
cellname create lw_detpair
load lw_detpair

proc um {v} { return [expr {round($v * 200.0)}]i }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc box_at {x y w h} {
    box [um [expr {$x - $w/2.0}]] [um [expr {$y - $h/2.0}]] [um [expr {$x + $w/2.0}]] [um [expr {$y + $h/2.0}]]
}

proc device {name type params x y {orient 0}} {
    set g [magic::gencell_makecell sky130::$type {*}$params]
    if {$orient == 0} {
        getcell $g child 0 0 parent [um $x] [um $y]
    } else {
        getcell $g $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# contacts and vias from the kit's procedures
proc mcon {x y} { box_at $x $y 0.17 0.17; sky130::mcon_draw }
proc v1 {x y} { box_at $x $y 0.26 0.26; sky130::via1_draw }
proc v2 {x y} { box_at $x $y 0.28 0.28; sky130::via2_draw }
proc v3 {x y} { box_at $x $y 0.32 0.32; sky130::via3_draw }

proc wire_h {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc wire_v {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc pin {text layer x y} {
    box_at $x $y 0.1 0.1
    label $text c $layer
    port make
}

# detector half (s = -1) and its mirror image, the replica (s = 1)
proc half {s coupling_bottom} {
    # hold and coupling capacitors, bottom-plate contacts outward
    set orient [expr {$s < 0 ? "h" : 0}]
    device xch$s sky130_fd_pr__cap_mim_m3_1 {w 38 l 38} [expr {$s * 50.93}] 19.2 $orient
    device xcc$s sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} [expr {$s * 17.43}] 27.2 $orient

    # gate network in one VG well row
    set yp 13.25
    set unit {w 0.42 l 0.35 nf 1 botc 0}
    device xdu$s sky130_fd_pr__pfet_01v8_lvt $unit [expr {$s * 6.9}] $yp
    device xsm$s sky130_fd_pr__pfet_01v8_lvt $unit [expr {$s * 8.68}] $yp
    device xsw$s sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 2 botc 0} [expr {$s * 10.78}] $yp
    device xprb$s sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 botc 0} [expr {$s * 13.205}] $yp
    device xpra$s sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1 botc 0} [expr {$s * 15.635}] $yp

    # follower in its own p-well inside deep n-well
    device xm1$s sky130_fd_pr__nfet_01v8_lvt {w 8 l 0.35 nf 2 botc 0} [expr {$s * 26.4}] 7.0
    box [um [expr {min($s*23.775, $s*29.025)}]] [um 0.955] [um [expr {max($s*23.775, $s*29.025)}]] [um 13.045]
    sky130::deep_nwell_draw

    # self-cascode sink
    device xmc$s sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 8 botc 0} [expr {$s * 12.0}] 8.4
    device xms$s sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 1 botc 0} [expr {$s * 12.0}] 5.2

    # pmos sources and drains down to the VG, G1 and MD tracks
    foreach {u y} {6.58 11.3 7.22 11.3 8.36 11.9 9.0 10.7 10.14 11.9 10.78 11.3 11.42 11.9 12.56 11.9 13.85 10.7 16.28 11.3} {
        wire_v m1 [expr {$s * $u}] $y 13.0 0.23
        v1 [expr {$s * $u}] $y
    }
    # VG well ring
    mcon [expr {$s * 11.99}] 12.385
    wire_v m1 [expr {$s * 11.99}] 11.9 12.385 0.29
    v1 [expr {$s * 11.99}] 11.9
    wire_h m2 11.9 [expr {$s * 5.7}] [expr {$s * 12.7}]
    wire_h m2 11.3 [expr {$s * 6.45}] [expr {$s * 26.55}]
    wire_h m2 10.7 [expr {$s * 8.85}] [expr {$s * 14.0}]
    v1 [expr {$s * 5.7}] 11.9

    # pmos gates
    rect m1 [expr {$s * 8.525}] 13.485 [expr {$s * 11.255}] 13.715
    wire_v m1 [expr {$s * 8.68}] 13.6 14.5 0.29
    v1 [expr {$s * 8.68}] 14.5
    rect m1 [expr {$s * 12.725}] 13.485 [expr {$s * 16.115}] 13.715
    rect m1 [expr {$s * 13.735}] 13.2 [expr {$s * 13.965}] 13.6
    rect m1 [expr {$s * 14.875}] 13.2 [expr {$s * 15.105}] 13.6
    wire_v m1 [expr {$s * 6.9}] 13.6 15.3 0.29
    v1 [expr {$s * 6.9}] 15.3

    # follower gate, sources with body, drain
    rect m1 [expr {$s * 26.22}] 11.005 [expr {$s * 26.58}] 11.43
    v1 [expr {$s * 26.4}] 11.3
    foreach u {25.76 27.04} { v1 [expr {$s * $u}] 10.1 }
    foreach {u w} {25.19 25.76 27.61 27.04} {
        mcon [expr {$s * $u}] 10.1
        wire_h m1 10.1 [expr {$s * $u}] [expr {$s * $w}] 0.29
    }
    wire_v m1 [expr {$s * 26.4}] -0.5 3.0 0.23
    v1 [expr {$s * 26.4}] -0.5
    mcon [expr {$s * 24.5}] 0.925
    wire_v m1 [expr {$s * 24.5}] -0.5 0.925 0.29
    v1 [expr {$s * 24.5}] -0.5

    # sink wiring
    for {set i 0} {$i <= 8} {incr i} {
        set u [expr {12.0 + ($i - 4) * 1.29}]
        if {$i % 2 == 0} {
            v1 [expr {$s * $u}] 8.0
            wire_v m2 [expr {$s * $u}] 6.9 8.0
        } else {
            v1 [expr {$s * $u}] 8.5
            wire_v m2 [expr {$s * $u}] 8.5 10.1
        }
    }
    wire_h m2 10.1 [expr {$s * 8.0}] [expr {$s * 29.4}]
    wire_h m2 6.9 [expr {$s * 3.7}] [expr {$s * 17.3}]
    rect m1 [expr {$s * 6.15}] 8.905 [expr {$s * 16.995}] 9.135
    wire_v m1 [expr {$s * 6.3}] -2.7 9.135
    wire_v m1 [expr {$s * 12.645}] 5.415 9.0
    v1 [expr {$s * 3.855}] 5.045
    wire_v m2 [expr {$s * 3.855}] 5.045 6.9
    # The sink's gate strap runs its whole length, so VSSA comes down outside its outer end.
    wire_h m1 5.045 [expr {$s * 20.145}] [expr {$s * 21.4}] 0.29
    mcon [expr {$s * 20.715}] 5.045
    mcon [expr {$s * 17.73}] 8.4
    wire_h m1 8.4 [expr {$s * 17.73}] [expr {$s * 21.4}] 0.29
    wire_v m1 [expr {$s * 21.4}] -1.2 8.4
    v1 [expr {$s * 21.4}] -1.2

    # output and gate up to the capacitor top plates
    # The via stacks keep 1.2 um of metal3 clearance to the plates (capm.2b).
    foreach {u y} {29.4 10.1 20.0 14.5} {
        v2 [expr {$s * $u}] $y
        box_at [expr {$s * $u}] $y 0.6 0.6
        paint m3
        v3 [expr {$s * $u}] $y
    }
    wire_h m4 10.1 [expr {$s * 29.2}] [expr {$s * 31.7}] 0.4
    wire_v m2 [expr {$s * 20.0}] 11.3 14.5
    wire_v m4 [expr {$s * 20.0}] 14.5 16.8 0.4

    # capacitor bottom plates
    # The coupling plate's metal3 leg is drawn on both sides, so both outputs cross the same metal.
    # Only the replica's leg reaches VSSA.
    wire_v m3 [expr {$s * 45.0}] -1.2 0.3 0.4
    v2 [expr {$s * 45.0}] -1.2
    wire_v m3 [expr {$s * 28.4}] -1.2 16.3
    if {$coupling_bottom eq "VSSA"} { v2 [expr {$s * 28.4}] -1.2 }
}

half -1 RFIN
half 1 VSSA

# supply tracks
wire_h m2 -0.5 -26.6 26.6
wire_h m2 -1.2 -45.2 45.2

# settle inverters
# The inverters sit low on the axis and SB and S run up the axis, so both gate nodes see the same
# coupling from the settle lines and keep the same charge after release.
set yn 2.6
set yi 5.4
device xi1n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} -0.79 $yn
device xi2n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} 0.79 $yn
device xi1p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} -0.79 $yi v
device xi2p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} 0.79 $yi v
foreach x {-0.79 0.79} { wire_v m1 $x 2.815 4.955 0.29 }

# SB up the axis on metal2
v1 -1.01 2.445
v1 -1.01 5.6
wire_v m2 -1.01 2.445 5.6
v1 0.79 4.3
wire_h m2 4.3 -1.01 0.79
wire_v m2 0 4.3 14.5

# S up the axis on metal3
rect m1 1.01 2.3 2.05 2.59
rect m1 1.01 5.45 2.05 5.75
wire_v m1 1.9 2.3 5.75
v1 1.9 5.6
v2 1.9 5.6
wire_h m3 5.6 -0.15 1.9
wire_v m3 0 5.45 15.3
v2 0 15.3

# inverter rails
wire_v m1 -0.57 6.0 7.0 0.23
wire_v m1 0.57 6.0 7.0 0.23
wire_h m1 6.9 -2.75 0.57 0.2
mcon 0 6.475
wire_v m1 0 6.475 6.9 0.29
wire_v m1 -2.6 -0.5 6.9
v1 -2.6 -0.5
wire_v m1 -0.57 1.76 2.3 0.23
wire_v m1 0.57 1.76 2.3 0.23
wire_h m1 1.8 -0.57 0.57 0.2
mcon 0 1.76
wire_v m1 0 -1.2 1.76 0.29
v1 0 -1.2

# SB, S and VG across the axis
wire_h m2 14.5 -8.68 8.68
wire_h m2 15.3 -6.9 6.9
wire_h m1 11.9 -5.7 5.7

# reference diode in two rows along the bottom
# Five units run left to right on the upper row and four back on the lower one, flipped so that its
# gate strap lies below its contacts. The rows share their tap ring.
set yr -3.0
set yr2 -4.78
set pitch 17.43
for {set j 0} {$j < 5} {incr j} {
    device xrs$j sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 1 botc 0} [expr {($j - 2) * $pitch}] $yr
}
for {set j 5} {$j < 9} {incr j} {
    device xrs$j sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 1 botc 0} [expr {(7 - $j) * $pitch}] $yr2 v
}
device xrc sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1 botc 0} -45.47 $yr

# upper row gate strap and series joins
rect m1 -42.84 -2.785 42.84 -2.555
for {set j 0} {$j < 4} {incr j} {
    set xa [expr {($j - 2) * $pitch + 8.145}]
    rect m1 $xa -3.3 [expr {$xa + 1.14}] -3.0
}

# upper row end down to the lower row
wire_v m1 43.005 -4.625 -3.155 0.3

# lower row joins, gate strap to IBDET, last unit to VSSA
for {set j 5} {$j < 8} {incr j} {
    set xa [expr {(7 - $j) * $pitch - 9.285}]
    rect m1 $xa -4.775 [expr {$xa + 1.14}] -4.475
}
rect m1 -25.41 -5.225 42.84 -4.995
wire_v m1 0 -5.11 -2.67 0.29
v1 -25.575 -4.625
wire_v m2 -25.575 -4.625 -1.2

# taps to VSSA
for {set k 1} {$k < 6} {incr k} {
    set xk [expr {-43.575 + $pitch * $k}]
    mcon $xk -2.16
    wire_v m1 $xk -2.16 -1.2 0.29
    v1 $xk -1.2
}

# reference top to the first unit and to IBDET
rect m1 -44.825 -3.3 -43.005 -3.0
rect m1 -45.95 -2.495 -42.47 -2.265
rect m1 -43.02 -2.785 -42.47 -2.265
rect m1 -46.23 -2.7 -45.95 -2.265

# termination between the two coupling plates
device xrt sky130_fd_pr__res_high_po_5p73 {l 4.08} 0 33.5
v1 -1.5 36.6
v2 -1.5 36.6
wire_h m3 36.6 -5.7 -1.3 0.6
v1 1.5 30.4
v2 1.5 30.4
wire_h m3 30.4 1.3 5.7 0.6

# pins
pin VDDA metal2 -10.0 -0.5
pin VSSA metal2 -10.0 -1.2
pin RFIN metal3 -3.5 36.6
pin VG metal1 0 11.9
pin IBDET metal1 0 -2.67
pin SETTLE_DET metal1 -0.79 3.9
pin DET_OUT metal2 -22.0 10.1
pin REP_OUT metal2 22.0 10.1

save lw_detpair
gds write lw_detpair.gds
quit -noprompt
