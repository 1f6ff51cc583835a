file mkdir build/layout
cd build/layout

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut below above x y} {
    foreach {layer half} [list $below 0.15 $above 0.15 $cut 0.1] {
        r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
proc v1 {x y} { via via1 m1 m2 $x $y }
proc v2 {x y} { via via2 m2 m3 $x $y }
proc v3 {x y} { via via3 m3 m4 $x $y }
proc v4 {x y} { via via4 m4 m5 $x $y }

proc label_port {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# kit device cells, one per size, placed by their origin
array set device_defs {}
proc device_def {kind w} {
    global device_defs
    set key $kind/$w
    if {![info exists device_defs($key)]} {
        if {$kind eq "nmos"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind scratch w $w l 0.13 nf 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 {*}$contacts
        select cell scratch
        set device_defs($key) [instance list celldef]
        delete
    }
    return $device_defs($key)
}

proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# block switch and bus switch cells share these rows and tracks
set n_top 2.4
set p_bottom 7.2
set y_busz 1.0
set y_v 3.3
set y_d 4.1
set y_dn 5.7
set y_ph1b 6.5
set y_bp 8.8
set y_line_l 9.6
set y_bush 10.4

proc nfet {name w x} {
    global n_top
    place [device_def nmos $w] $name $x [expr {$n_top - $w / 2.0 + 0.095}]
}

# the 0.15 um device is a dog-bone, and its contacts sit 0.285 um off the gate
proc pfet {name w x} {
    global p_bottom
    if {$w < 0.3} {
        place [device_def pmos $w] $name $x [expr {$p_bottom + 0.015}]
    } else {
        place [device_def pmos $w] $name $x [expr {$p_bottom + $w / 2.0 - 0.095}]
    }
}

proc n_via {x} {
    global n_top
    v1 $x [expr {$n_top - 0.2}]
}

proc p_via {x} {
    global p_bottom
    v1 $x [expr {$p_bottom + 0.2}]
}

proc m2_line {x y1 y2} {
    r m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc track {y x1 x2} {
    r m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# gate metal from the n contact up, the p contact down, or both, with a via pair onto a track
proc gate {x side y_track {offset 0.26} {to_track 1}} {
    global n_top p_bottom
    switch $side {
        n    { r m1 [expr {$x - 0.13}] [expr {$n_top + 0.14}] [expr {$x + 0.13}] [expr {$y_track + 0.15}] }
        p    { r m1 [expr {$x - 0.13}] [expr {$y_track - 0.15}] [expr {$x + 0.13}] [expr {$p_bottom - 0.14}] }
        both { r m1 [expr {$x - 0.13}] [expr {$n_top + 0.14}] [expr {$x + 0.13}] [expr {$p_bottom - 0.14}] }
    }
    set xv [expr {$x + $offset}]
    v1 $xv $y_track
    r m2 [expr {$xv - 0.15}] [expr {$y_track - 0.25}] [expr {$xv + 0.15}] [expr {$y_track + 0.25}]
    if {$to_track} { v2 $xv $y_track }
}

proc n_to_rail {x} {
    global n_top
    r m1 [expr {$x + 0.125}] 0 [expr {$x + 0.385}] [expr {$n_top - 0.07}]
}

proc p_to_rail {x {reach 0.255}} {
    global p_bottom
    r m1 [expr {$x + $reach - 0.13}] [expr {$p_bottom + 0.07}] [expr {$x + $reach + 0.13}] 11.6
}

proc n_link {x1 x2} {
    global n_top
    r m1 [expr {$x1 + 0.125}] [expr {$n_top - 0.45}] [expr {$x2 - 0.125}] [expr {$n_top - 0.15}]
}

proc p_link {x1 x2} {
    global p_bottom
    r m1 [expr {$x1 + 0.125}] [expr {$p_bottom + 0.2}] [expr {$x2 - 0.125}] [expr {$p_bottom + 0.5}]
}

proc rails {width} {
    r m1 0 0 $width 0.6
    r psd 0.3 0.15 [expr {$width - 0.3}] 0.45
    r psc 0.4 0.22 [expr {$width - 0.4}] 0.38
    r nwell 0 6.89 $width 11.9
    r m1 0 11.0 $width 11.6
    r nsd 0.3 11.15 [expr {$width - 0.3}] 11.45
    r nsc 0.4 11.22 [expr {$width - 0.4}] 11.38
}

# block switch
load bostra_array_switch
set width 13.0
set x1 0.9; set x2 2.3; set x3 3.7; set x6 7.9; set x7 9.3; set x8 10.7

rails $width
nfet md1n 0.3 $x1
pfet md1p 0.6 $x1
pfet mh1p 0.3 $x2
pfet mh2p 0.3 $x3
nfet mza 0.5 $x6
pfet mdp 1.0 $x6
nfet mzb 0.5 $x7
pfet mzc 0.15 $x7
pfet mlp 1.0 $x8

# supplies
n_to_rail $x1
p_to_rail $x1
p_to_rail $x7 0.285

# inverter output crosses the gate channel
set xd [expr {$x1 - 0.255}]
n_via $xd
p_via $xd
m2_line $xd [expr {$n_top - 0.35}] [expr {$p_bottom + 0.35}]
v2 $xd $y_dn

# inputs D and V from the lower edge
gate $x1 both 3.0 0.26 0
m2_line [expr {$x1 + 0.26}] 0 [expr {$y_d + 0.15}]
v2 [expr {$x1 + 0.26}] $y_d
gate $x2 p $y_v
m2_line [expr {$x2 + 0.26}] 0 $y_v

# gates
gate $x3 p $y_d
gate $x6 n $y_v
gate $x6 p $y_dn
gate $x7 both $y_v
gate $x8 p $y_ph1b

# middle node of the idle hold
r m1 [expr {$x2 + 0.125}] [expr {$p_bottom + 0.07}] [expr {$x3 - 0.125}] [expr {$p_bottom + 0.37}]

# vbe t switch: plate side, middle node with its pull-up, bus side
set xd [expr {$x6 - 0.255}]
n_via $xd
p_via $xd
m2_line $xd [expr {$n_top - 0.35}] [expr {$y_bp + 0.15}]
v2 $xd $y_bp
n_link $x6 $x7
set xd [expr {$x7 - 0.27}]
n_via $xd
p_via $xd
m2_line $xd [expr {$n_top - 0.35}] [expr {$p_bottom + 0.35}]
set xd [expr {$x7 + 0.255}]
n_via $xd
m2_line $xd [expr {$y_busz - 0.15}] [expr {$n_top - 0.05}]
v2 $xd $y_busz

# p switches to the plate, LINE_L and BUSH
foreach {x y} [list [expr {$x2 - 0.255}] $y_bp [expr {$x3 + 0.255}] $y_line_l \
                   [expr {$x6 + 0.255}] $y_bush \
                   [expr {$x8 - 0.255}] $y_bp [expr {$x8 + 0.255}] $y_line_l] {
    p_via $x
    m2_line $x [expr {$p_bottom + 0.05}] [expr {$y + 0.15}]
    v2 $x $y
}

# tracks
track $y_v [expr {$x2 + 0.11}] [expr {$x7 + 0.41}]
track $y_d [expr {$x1 + 0.11}] [expr {$x3 + 0.41}]
track $y_dn [expr {$x1 - 0.41}] [expr {$x6 + 0.41}]
track $y_bp [expr {$x2 - 0.41}] [expr {$x8 - 0.1}]
foreach y [list $y_busz $y_ph1b $y_line_l $y_bush] { track $y 0 $width }

# plate strap lands on the bp track
v3 $x7 $y_bp
r m4 [expr {$x7 - 0.15}] [expr {$y_bp - 0.15}] [expr {$x7 + 0.15}] 11.9
box values 0 0 ${width}um 11.9um
property FIXED_BBOX [box values]

# bus switches
load bostra_array_bus
set width 9.4
set x1 0.9; set x2 2.3; set x3 3.7; set x4 5.1; set x5 6.5; set x6 8.3
set y_ph2 3.3
set y_bzm 4.1
set y_ph2b 5.7

rails $width

# each w = 2 um switch is drawn as two 1 um devices in parallel, to fit the 1 um n row
nfet mbza1 1.0 $x1
nfet mbza2 1.0 $x2
nfet mbzb1 1.0 $x3
nfet mbzb2 1.0 $x4
pfet mbzc 0.15 $x4
nfet mbhn1 1.0 $x5
pfet mbhp1 1.0 $x5
nfet mbhn2 1.0 $x6
pfet mbhp2 1.0 $x6

foreach x [list $x1 $x2 $x3 $x5] { gate $x n $y_ph2 }
gate $x4 both $y_ph2
gate $x6 n $y_ph2 -0.26
gate $x5 p $y_ph2b
gate $x6 p $y_ph2b -0.26
p_to_rail $x4 0.285

# BUSZ and LINE_Z from the lower edge of the n row
foreach {x y} [list [expr {$x1 - 0.255}] $y_busz [expr {$x2 + 0.255}] $y_busz \
                   [expr {$x3 - 0.255}] $y_busz [expr {$x4 + 0.255}] $y_busz] {
    n_via $x
    m2_line $x [expr {$y - 0.15}] [expr {$n_top - 0.05}]
    v2 $x $y
}
track $y_busz 0 [expr {$x2 + 0.41}]
track $y_busz [expr {$x3 - 0.41}] [expr {$x4 + 0.41}]

# middle node of the t switch
n_link $x1 $x2
n_link $x3 $x4
set xd [expr {$x2 - 0.255}]
n_via $xd
m2_line $xd [expr {$n_top - 0.35}] [expr {$y_bzm + 0.15}]
v2 $xd $y_bzm
set xd [expr {$x4 - 0.27}]
n_via $xd
p_via $xd
m2_line $xd [expr {$n_top - 0.35}] [expr {$p_bottom + 0.35}]
v2 $xd $y_bzm
track $y_bzm [expr {$x2 - 0.41}] [expr {$x4 - 0.12}]

# transmission gate between BUSH and LINE_H
foreach x [list [expr {$x5 - 0.255}] [expr {$x6 + 0.255}]] {
    n_via $x
    p_via $x
    m2_line $x [expr {$n_top - 0.35}] [expr {$y_bush + 0.15}]
    v2 $x $y_bush
}
n_link $x5 $x6
p_link $x5 $x6
set xm [expr {($x5 + $x6) / 2.0}]
v1 $xm [expr {$n_top - 0.3}]
v1 $xm [expr {$p_bottom + 0.35}]
m2_line $xm [expr {$n_top - 0.45}] [expr {$p_bottom + 0.5}]

track $y_ph2 [expr {$x1 + 0.1}] [expr {$x6 - 0.1}]
track $y_ph2b [expr {$x5 + 0.1}] [expr {$x6 - 0.1}]
track $y_bush 0 [expr {$x6 + 0.41}]
box values 0 0 ${width}um 11.9um
property FIXED_BBOX [box values]

# array
load bostra_array
set cell_pitch 13.0
set row_left 2.0
set bus_x [expr {$row_left + 24 * $cell_pitch}]
set centre [expr {$row_left + 12 * $cell_pitch}]
set x_land 9.3
proc unit_x {i} { global centre; return [expr {$centre + 5.4 * ($i - 6.5)}] }
proc unit_y {j} { return [expr {28.2 + 5.6 * $j}] }

# switch row: A_c then B_c under column c, bus switches at the right end
for {set k 0} {$k < 24} {incr k} {
    set column [expr {$k / 2}]
    set name [expr {$k % 2 ? "xswb$column" : "xswa$column"}]
    place bostra_array_switch $name [expr {$row_left + $k * $cell_pitch}] 0
}
place bostra_array_bus xbus $bus_x 0

# units, with a ring of dummies shorted to VSSA
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim scratch w 3.6 l 3.6
select cell scratch
set unit [instance list celldef]
delete
for {set i 0} {$i < 14} {incr i} {
    for {set j 0} {$j < 12} {incr j} {
        place $unit "xc_${i}_$j" [unit_x $i] [unit_y $j]
    }
}

# dummy straps: plate tab and top-plate metal out to a metal5 ring, with a TopVia1 on the ring
set ring_left [expr {[unit_x 0] - 4.7}]
set ring_right [expr {[unit_x 13] + 4.7}]
set ring_bottom [expr {[unit_y 0] - 4.7}]
set ring_top [expr {[unit_y 11] + 4.7}]
r m5 $ring_left $ring_bottom [expr {$ring_left + 1.0}] $ring_top
r m5 [expr {$ring_right - 1.0}] $ring_bottom $ring_right $ring_top
r m5 $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.0}]
r m5 $ring_left [expr {$ring_top - 1.0}] $ring_right $ring_top
for {set i 0} {$i < 14} {incr i} {
    for {set j 0} {$j < 12} {incr j} {
        if {$i == 0} {
            set dx -1; set dy 0
        } elseif {$i == 13} {
            set dx 1; set dy 0
        } elseif {$j == 0} {
            set dx 0; set dy -1
        } elseif {$j == 11} {
            set dx 0; set dy 1
        } else {
            continue
        }
        set x [unit_x $i]
        set y [unit_y $j]
        foreach {layer half from to} {m5 0.75 2.3 3.8 m6 0.82 1.0 4.75} {
            set xa [expr {$x + $dx * $from - $dy * $half}]
            set ya [expr {$y + $dy * $from - $dx * $half}]
            set xb [expr {$x + $dx * $to + $dy * $half}]
            set yb [expr {$y + $dy * $to + $dx * $half}]
            r $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
        }
        set xv [expr {$x + $dx * 4.1}]
        set yv [expr {$y + $dy * 4.1}]
        r via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    }
}

# TOP: one TopMetal1 strip a row, joined by a TopMetal2 spine over the middle column gap
set spine [expr {([unit_x 6] + [unit_x 7]) / 2.0}]
for {set j 1} {$j <= 10} {incr j} {
    set y [unit_y $j]
    r m6 [expr {[unit_x 1] - 1.6}] [expr {$y - 0.82}] [expr {[unit_x 12] + 1.6}] [expr {$y + 0.82}]
    r m6 [expr {$spine - 1.7}] [expr {$y - 0.95}] [expr {$spine + 1.7}] [expr {$y + 0.95}]
    r via6 [expr {$spine - 0.95}] [expr {$y - 0.95}] [expr {$spine + 0.95}] [expr {$y + 0.95}]
}
r m7 [expr {$spine - 1.5}] [expr {[unit_y 1] - 1.5}] [expr {$spine + 1.5}] [expr {$ring_top + 1.5}]

# bottom plates: block A (rows 8 to 0) is tied by tabs in the row gaps and taken down from the
# gap above row 8, block B (row 9) from a tab below it. Via4 keeps 0.81 um from the MIM there.
for {set c 0} {$c < 12} {incr c} {
    set x [unit_x [expr {$c + 1}]]
    set xa [expr {$x - 1.2}]
    set xb [expr {$x + 1.2}]
    for {set j 2} {$j < 10} {incr j} {
        r m5 [expr {$xa - 0.5}] [expr {[unit_y $j] + 2.3}] [expr {$xa + 0.5}] [expr {[unit_y [expr {$j + 1}]] - 2.3}]
    }
    v4 $xa [expr {[unit_y 2] + 2.8}]
    r m5 [expr {$xb - 0.5}] [expr {[unit_y 1] - 2.9}] [expr {$xb + 0.5}] [expr {[unit_y 1] - 2.3}]
    v4 $xb [expr {[unit_y 1] - 2.77}]
    set strap_end([expr {2 * $c}]) [list $xa [expr {[unit_y 2] + 2.95}]]
    set strap_end([expr {2 * $c + 1}]) [list $xb [expr {[unit_y 1] - 2.62}]]
}

# fan-out to the switch row: metal4 down from the array, metal3 across, metal4 down to the cell.
# Straps further from the middle take higher tracks, so no two metal4 drops overlap.
for {set k 0} {$k < 24} {incr k} {
    lassign $strap_end($k) x_array y_array
    set x_switch [expr {$row_left + $k * $cell_pitch + $x_land}]
    if {$k < 12} {
        set y [expr {13.5 + (11 - $k) * 0.8}]
    } else {
        set y [expr {13.5 + ($k - 12) * 0.8}]
    }
    r m4 [expr {$x_array - 0.15}] [expr {$y - 0.15}] [expr {$x_array + 0.15}] $y_array
    r m4 [expr {$x_switch - 0.15}] 11.8 [expr {$x_switch + 0.15}] [expr {$y + 0.15}]
    track $y [expr {min($x_array, $x_switch) - 0.15}] [expr {max($x_array, $x_switch) + 0.15}]
    v3 $x_array $y
    v3 $x_switch $y
}

# VSSA from the left end of the rail up to the dummy ring
set x_riser [expr {$ring_left + 0.5}]
set y_riser [expr {$ring_bottom + 0.5}]
r m1 0.5 0 $row_left 0.6
v1 1.0 0.3
m2_line 1.0 0.15 12.45
r m2 0.85 12.15 [expr {$x_riser + 0.15}] 12.45
m2_line $x_riser 12.15 [expr {$y_riser + 0.15}]
v2 $x_riser $y_riser
v3 $x_riser $y_riser
v4 $x_riser $y_riser
r m3 [expr {$x_riser - 0.3}] [expr {$y_riser - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_riser + 0.3}]
r m4 [expr {$x_riser - 0.3}] [expr {$y_riser - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_riser + 0.3}]

# ports, in the order of the schematic
label_port VDDA m1 $row_left 11.0 [expr {$row_left + 1.0}] 11.6
label_port VSSA m1 0.5 0 $row_left 0.6
label_port TOP m7 [expr {$spine - 1.5}] $ring_top [expr {$spine + 1.5}] [expr {$ring_top + 1.5}]
label_port LINE_L m3 $row_left [expr {$y_line_l - 0.15}] [expr {$row_left + 1.0}] [expr {$y_line_l + 0.15}]
label_port LINE_H m2 [expr {$bus_x + 7.25}] 4.0 [expr {$bus_x + 7.55}] 4.5
label_port LINE_Z m3 [expr {$bus_x + 3.5}] [expr {$y_busz - 0.15}] [expr {$bus_x + 4.5}] [expr {$y_busz + 0.15}]
label_port PH1B m3 $row_left [expr {$y_ph1b - 0.15}] [expr {$row_left + 1.0}] [expr {$y_ph1b + 0.15}]
label_port PH2 m3 [expr {$bus_x + 3.0}] 3.15 [expr {$bus_x + 3.5}] 3.45
label_port PH2B m3 [expr {$bus_x + 7.0}] 5.55 [expr {$bus_x + 7.5}] 5.85
foreach kind {D V} offset {1.16 2.56} {
    for {set n 0} {$n < 24} {incr n} {
        set k [expr {$n < 12 ? 2 * $n : 2 * ($n - 12) + 1}]
        set x [expr {$row_left + $k * $cell_pitch + $offset}]
        label_port $kind$n m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
}

select top cell
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
gds write bostra_array
quit -noprompt
