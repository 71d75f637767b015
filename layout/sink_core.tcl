# sink_core layout: 1:20 mirror array, cascodes and drain-regulation OTA

# A gencell over an existing instance moves it again, so start from nothing.
foreach old [glob -nocomplain *.mag] { file delete $old }
load sink_core
box 0 0 0 0

# Helpers, all in um on the 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }
proc at {x0 y0 x1 y1} { box [um $x0] [um $y0] [um $x1] [um $y1] }
proc fill {layer x0 y0 x1 y1} { at $x0 $y0 $x1 $y1; paint $layer }
proc via {level x0 y0 x1 y1} {
    set upper [expr {$level + 1}]
    fill m$level [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    fill m$upper [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    fill via$level $x0 $y0 $x1 $y1
}
# Via1 on a gate contact, with the metal1 kept inside the contact's spacing
proc gate_via {x0 y0 x1 y1} {
    fill m2 $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
    fill m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.005}] [expr {$x1 + 0.05}] [expr {$y1 + 0.005}]
    fill via1 $x0 $y0 $x1 $y1
}
proc pin {name layer x y} {
    at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# One cell per device size, placed again with getcell
set cells [dict create]
proc device {name kind x y parameters} {
    global cells
    at $x $y $x $y
    if {[dict exists $cells $kind$parameters]} {
        getcell [dict get $cells $kind$parameters]
        identify $name
    } else {
        magic::gencell sg13g2::$kind $name {*}$parameters
        dict set cells $kind$parameters [instance list celldef $name]
    }
}

set common {guard 0 diff_gate_space 0.45 viadrn 0 viasrc 0 doports 0}
set unit [concat {w 10 l 4 nf 4 conn_gates 1 botc 1 topc 0 viagate 100} $common]
set cascode [concat {w 10 l 0.5 nf 8 conn_gates 1 botc 1 topc 0 viagate 100} $common]
set input [concat {w 10 l 0.5 nf 4 conn_gates 1 botc 1 topc 0 viagate 100} $common]
set pair [concat {w 10 l 6 nf 16 conn_gates 0 botc 1 topc 1 viagate 0} $common]
set load [concat {w 4 l 8 nf 2 conn_gates 1 botc 1 topc 0 viagate 0} $common]
set tail [concat {w 2 l 2 nf 10 conn_gates 1 botc 1 topc 0 viagate 0} $common]
set switch [concat {w 1 l 0.6 nf 1 botc 1 topc 0 viagate 0} $common]

# Rows share one pitch across the array and the cascode block, with a
# substrate tie between every two rows.  Each row carries a gate bar, a
# drain band and a source band on metal2.
set pitch_x 19.42
set pitch_y 13.0
set unit_w 17.82
set left -4.6
set right 175.78
proc row_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }
proc strap_vias {x_first step count y0 even_band odd_band} {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x_first + $step * $k}]
        set band [expr {$k % 2 ? $odd_band : $even_band}]
        via 1 [expr {$x - 0.1}] [expr {$y0 + [lindex $band 0]}] [expr {$x + 0.1}] [expr {$y0 + [lindex $band 1]}]
    }
}
set drain_vias {1.15 4.75}
set source_vias {5.75 9.85}

# Mirror array, 9 by 5 places
set dummy 0
set output 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 9} {incr col} {
        set x [expr {$col * $pitch_x}]
        set y [row_y $row]
        if {$row == 2 && $col == 4} {
            set name M20
        } elseif {$row == 0 || $row == 4 || $col == 0 || $col == 8} {
            set name MD[incr dummy]
        } else {
            set name M21_[incr output]
        }
        device $name sg13_hv_nmos $x $y $unit
        strap_vias [expr {$x + 0.15}] 4.38 5 $y $drain_vias $source_vias
    }
}

# Array bands: dummies to the side bars, DOUT around M20
proc span {first last inset} {
    global pitch_x unit_w left right
    set x0 [expr {$first == 0 ? $left : $first * $pitch_x + $inset}]
    set x1 [expr {$last == 8 ? $right : $last * $pitch_x + $unit_w - $inset}]
    return [list $x0 $x1]
}
for {set row 0} {$row < 5} {incr row} {
    set y [row_y $row]
    if {$row == 0 || $row == 4} {
        set drains {{0 8}}
        set gates {{0 8}}
    } elseif {$row == 2} {
        set drains {{0 0} {1 3} {4 4} {5 7} {8 8}}
        set gates {{0 0} {1 7} {8 8}}
    } else {
        set drains {{0 0} {1 7} {8 8}}
        set gates {{0 0} {1 7} {8 8}}
    }
    foreach segment $drains {
        lassign [span {*}$segment 0.0] x0 x1
        fill m2 $x0 [expr {$y + 1.0}] $x1 [expr {$y + 4.9}]
    }
    fill m2 $left [expr {$y + 5.6}] $right [expr {$y + 10.0}]
    foreach segment $gates {
        lassign [span {*}$segment 0.15] x0 x1
        fill m2 $x0 [expr {$y + 0.05}] $x1 [expr {$y + 0.25}]
    }
}

# Substrate ties, side bars and the VSS strap above the array
fill m2 $left -14.6 [expr {$left + 4.0}] 64.4
fill m2 [expr {$right - 2.0}] -14.6 $right 64.4
fill m2 $left 63.4 $right 64.4
for {set row -1} {$row <= 5} {incr row} {
    set y [expr {[row_y $row] - 1.225}]
    at -5.0 [expr {$y - 0.15}] 214.8 [expr {$y + 0.15}]
    sg13g2::hvsubconn_draw
    via 1 [expr {$left + 0.15}] [expr {$y - 0.1}] [expr {$left + 3.85}] [expr {$y + 0.1}]
    via 1 [expr {$right - 1.85}] [expr {$y - 0.1}] [expr {$right - 0.15}] [expr {$y + 0.1}]
}
for {set x 10.0} {$x < 170} {set x [expr {$x + 20.0}]} {
    via 1 $x 63.675 [expr {$x + 1.0}] 63.875
}

# Mirror trunks on metal3: G in the gap left of M20, DIN over M20,
# DOUT over columns 2 and 6
fill m3 76.48 -7.8 77.28 39.35
foreach row {1 2 3} {
    set y [row_y $row]
    fill m2 76.48 [expr {$y - 0.15}] 77.28 [expr {$y + 0.35}]
    via 2 76.58 [expr {$y - 0.05}] 77.18 [expr {$y + 0.25}]
}
fill m3 84.18 -7.4 85.18 70.55
via 2 84.38 27.2 84.98 30.7
foreach col {2 6} {
    set x [expr {$col * $pitch_x}]
    fill m3 [expr {$x + 6.91}] 13.9 [expr {$x + 10.91}] 44.0
    foreach row {1 2 3} {
        set y [row_y $row]
        via 2 [expr {$x + 7.2}] [expr {$y + 1.2}] [expr {$x + 8.6}] [expr {$y + 4.7}]
        via 2 [expr {$x + 9.2}] [expr {$y + 1.2}] [expr {$x + 10.6}] [expr {$y + 4.7}]
    }
}
fill m3 124.93 44.0 125.93 81.4

# Output cascode M23, 4 by 5 beside the array
set index 0
for {set row 0} {$row < 5} {incr row} {
    set y [row_y $row]
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {178.0 + 9.0 * $col}]
        device M23_[incr index] sg13_hv_nmos $x $y $cascode
        strap_vias [expr {$x + 0.15}] 0.88 9 $y $drain_vias $source_vias
        if {$col < 3} {
            fill m2 [expr {$x + 7.09}] [expr {$y + 0.05}] [expr {$x + 9.25}] [expr {$y + 0.25}]
        }
    }
    fill m2 177.7 [expr {$y + 1.0}] 212.64 [expr {$y + 4.9}]
    fill m2 177.7 [expr {$y + 5.6}] 212.64 [expr {$y + 10.0}]
    foreach k {1 3 5} {
        set x [expr {178.15 + 0.88 * $k}]
        via 2 [expr {$x - 0.3}] [expr {$y + 1.2}] [expr {$x + 0.3}] [expr {$y + 4.7}]
    }
    foreach k {2 4 6} {
        set x [expr {205.15 + 0.88 * $k}]
        via 2 [expr {$x - 0.3}] [expr {$y + 5.8}] [expr {$x + 0.3}] [expr {$y + 9.8}]
    }
    fill m2 194.77 [expr {$y - 0.15}] 195.57 [expr {$y + 0.35}]
    via 2 194.87 [expr {$y - 0.05}] 195.47 [expr {$y + 0.25}]
}
fill m3 178.6 0.9 183.0 57.0
fill m3 206.4 5.5 210.95 62.1
fill m3 194.77 -7.8 195.57 52.35

# DOUT from the array to the cascodes on two metal4 buses, in row gaps
# where the metal3 trunks carry no via2
foreach y {23.8 36.8} {
    fill m4 45.5 $y 211.2 [expr {$y + 2.0}]
    foreach x {45.95 123.63 206.6} {
        via 3 $x [expr {$y + 0.2}] [expr {$x + 3.6}] [expr {$y + 1.8}]
    }
}

# Input cascode MC under M20, power-down switches under the G, CG and DOUT trunks
device MC sg13_hv_nmos 82.77 -13.0 $input
strap_vias 82.92 0.88 5 -13.0 $drain_vias $source_vias
fill m2 82.27 -12.0 87.09 -8.1
fill m2 82.27 -7.4 87.09 -3.0
via 2 84.38 -7.2 84.98 -3.2
fill m3 206.4 -7.8 207.2 5.5
foreach {name x trunk} {MPG 75.85 76.48 MPC 193.95 194.77 MPD 205.77 206.4} {
    device $name sg13_hv_nmos $x -10.0 $switch
    set drain [expr {$x + 0.15}]
    via 1 [expr {$drain - 0.1}] -9.40 [expr {$drain + 0.1}] -8.86
    fill m2 [expr {$drain - 0.2}] -9.5 [expr {$drain + 0.2}] -7.0
    fill m2 [expr {$drain - 0.2}] -7.8 [expr {$trunk + 0.8}] -7.0
    via 2 [expr {$trunk + 0.1}] -7.7 [expr {$trunk + 0.7}] -7.1
    set source [expr {$x + 1.13}]
    fill m1 [expr {$source - 0.13}] -8.8 [expr {$source + 0.13}] -1.1
    set gate [expr {$x + 0.64}]
    gate_via [expr {$gate - 0.1}] -9.95 [expr {$gate + 0.1}] -9.75
    fill m2 [expr {$gate - 0.16}] -16.0 [expr {$gate + 0.16}] -9.7
}
fill m2 76.33 -16.0 206.57 -15.4

# OTA load M3/M4 as one two-finger device: MIRROR left, VSS in the middle, CGO right
device load sg13_hv_nmos 0.0 66.0 $load
fill m1 0.02 66.1 0.28 66.5
via 1 0.05 67.0 0.25 69.8
fill m2 -0.3 66.9 0.6 76.2
via 1 8.43 67.0 8.63 69.8
fill m2 8.1 63.4 8.96 69.9
via 1 16.81 67.0 17.01 69.8
fill m2 16.5 66.9 17.4 73.2

# OTA pair, ABBA fingers: M1 (gate DIN, drain MIRROR) on fingers 0 and 3 of
# every four, M2 (gate DOUT, drain CGO) on 1 and 2, TAIL on every odd strip
device pair sg13_hv_pmos 28.0 70.0 $pair
fill m2 16.5 71.2 139.0 73.2
fill m2 -0.3 74.2 131.4 76.2
fill m2 28.4 77.2 131.4 79.2
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {28.77 + 6.38 * $k}]
    if {$k % 2} {
        via 1 [expr {$x - 0.1}] 77.35 [expr {$x + 0.1}] 79.05
    } elseif {($k / 2) % 2} {
        via 1 [expr {$x - 0.1}] 71.35 [expr {$x + 0.1}] 73.05
    } else {
        via 1 [expr {$x - 0.1}] 74.35 [expr {$x + 0.1}] 76.05
    }
}
for {set finger 0} {$finger < 16} {incr finger} {
    set x [expr {31.96 + 6.38 * $finger}]
    if {$finger % 4 == 0 || $finger % 4 == 3} {
        gate_via [expr {$x - 1.0}] 70.30 [expr {$x + 1.0}] 70.50
    } else {
        gate_via [expr {$x - 1.0}] 80.74 [expr {$x + 1.0}] 80.94
    }
}
fill m2 30.86 70.255 128.76 70.545
fill m2 30.86 80.695 128.76 80.985
fill m2 84.18 69.85 85.18 70.545
via 2 84.38 69.95 84.98 70.35
fill m2 124.93 80.695 125.93 81.4
via 2 125.13 80.9 125.73 81.3

# OTA tail MT1..MT10 as one row of ten fingers above the pair
device tail sg13_hv_pmos 67.14 83.24 $tail
fill m2 67.6 84.04 92.0 84.42
fill m2 67.6 84.94 93.0 85.32
strap_vias 67.91 2.38 11 0.0 {84.13 84.33} {85.03 85.23}
fill m3 78.12 77.3 79.12 84.6
via 2 78.32 77.5 78.92 78.9
via 2 78.32 84.13 78.92 84.33
gate_via 68.6 83.54 69.6 83.74
fill m2 65.5 83.495 69.6 83.785

# NWell and its VDD ring around the pair and the tail.  The kit's ring
# procedure leaves a thick-oxide side under 0.86 um (TGO.f), so the ring is
# drawn from 0.3 um taps.
proc ntap {x0 y0 x1 y1} {
    fill hvnsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    fill hvnsc $x0 $y0 $x1 $y1
}
fill nwell 25.0 67.3 134.6 89.0
ntap 25.85 68.15 26.15 88.15
ntap 133.45 68.15 133.75 88.15
ntap 25.85 68.15 133.75 68.45
ntap 25.85 87.85 133.75 88.15
fill m2 92.2 84.94 93.0 88.6
fill m1 92.0 87.7 93.2 88.5
via 1 92.3 87.9 92.9 88.3

# Compensation capacitor: bottom plate to the VSS strap, top plate to CGO
device CC cap_cmim 142.0 66.0 {w 22 l 22 doports 0}
fill m5 147.8 63.3 150.2 66.2
fill m4 144.9 63.4 150.1 64.8
fill m3 141.9 63.4 147.1 64.8
via 4 148.1 63.6 149.9 64.6
via 3 145.1 63.6 146.9 64.6
via 2 142.1 63.6 143.9 64.2
fill m6 135.3 76.6 143.8 79.9
fill m5 135.6 75.4 138.8 79.3
fill m4 137.4 73.6 138.8 76.8
fill m3 137.4 71.4 138.8 75.0
fill via5 135.8 77.6 137.3 79.1
via 4 137.6 75.6 138.6 76.6
via 3 137.6 73.8 138.6 74.8
via 2 137.6 71.6 138.6 72.8

# Ports
pin VDD metal2 92.6 86.5
pin VSS metal2 -1.6 30.0
pin VBO metal2 66.0 83.64
pin ENB metal2 130.0 -15.7
pin A metal2 84.68 -10.0
pin VCN metal2 84.68 -12.85
pin G metal2 76.0 -8.0
pin DIN metal2 86.0 -5.0
pin DOUT metal2 28.0 16.0
pin CGO metal2 25.0 72.2
pin CG metal2 182.0 0.15
pin OUT metal2 190.0 3.0

select top cell
writeall force
gds write sink_core
quit -noprompt
