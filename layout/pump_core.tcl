# ---------------------------------------------------------------------------
# pump_core.tcl -- Tonwell pump core layout for Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# Transistors: kind, total W (um), fingers, oxide (thick g5v0d10v5 or thin
# LVT). Capacitors: side of the square MIM (um).

set fet_size {
    MT   {nfet  10  2  thick}
    MXL  {nfet  24  2  lvt}
    MXH  {nfet  16  2  lvt}
    MP   {pfet  20  4  thick}
    MWH  {pfet  36  4  thick}
    MWL  {pfet  48  4  lvt}
    MC   {pfet   2  1  lvt}
    MS   {pfet   1  1  lvt}
    MSW  {pfet   1  1  lvt}
    MG   {pfet   2  1  lvt}
}

set mim_size {
    C3   44.6
    C1   14.0
    C7   12.0
    CK    4.5
    CN    8.5
}

# ---------------------------------------------------------------------------
# Floorplan constants (um)
# ---------------------------------------------------------------------------

set device_gap     1.2     ;# guard ring to guard ring
set clamp_gap      1.0     ;# the same in the clamp n-well
set well_margin    0.6     ;# n-well beyond a guard ring
set strip_half     1.0     ;# half width of the strip between the p-wells
set pwell_space    1.2     ;# guard ring to the deep n-well ring
set ring_outside   0.5     ;# deep n-well ring beyond the deep n-well edge
set ring_inside    1.5     ;# deep n-well ring inside the deep n-well edge
set dnw_space      4.7     ;# deep n-well to the switched n-wells
set nwell_gap      2.0     ;# thick-oxide n-well to the LVT n-well
set tap_space      1.6     ;# switched n-well to the substrate tap
set tap_length     8.0
set plate_gap      2.5     ;# between the capacitors of the two halves
set mim_gap        1.5
set row_gap        2.0
set bus_pitch      0.9
set bus_count      10
set bus_clearance  0.7     ;# top bus level to the clamp n-well

# Generator geometry of the kit's g5v0d10v5 and LVT devices: gate length,
# finger pitch beyond the gate, guard ring beyond the fingers, gate pad
# beyond the diffusion, and the bottom-plate contact margin and offset of
# the MIM.
set gate_length    {thick 0.5   lvt 0.35}
set finger_extra   0.29
set ring_x_extra   {thick 0.67  lvt 0.57}
set ring_y_extra   {thick {nfet 0.965 pfet 1.01} lvt {nfet 0.785 pfet 0.83}}
set pad_offset     {nfet 0.16  pfet 0.205}
set tap_half       {thick 0.145 lvt 0.085}
set generator      {thick g5v0d10v5 lvt 01v8_lvt}
set plate_margin   0.2
set mim_margin     1.86
set mim_offset     0.73

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# A half is drawn in u, the distance from the centre line, and mapped to x
# through side (-1 for half A, +1 for half B).

set side 1

# Coordinates go to Magic in microns on the 5 nm grid, because its internal
# unit changes once the first generated cell is loaded.
proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer u1 y1 u2 y2} {
    global side
    set xa [expr {$side * $u1}]
    set xb [expr {$side * $u2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($xa, $xb)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc hwire {layer u1 u2 y half} {
    rect $layer [expr {min($u1, $u2) - $half}] [expr {$y - $half}] \
                [expr {max($u1, $u2) + $half}] [expr {$y + $half}]
}

proc vwire {layer u y1 y2 half} {
    rect $layer [expr {$u - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$u + $half}] [expr {max($y1, $y2) + $half}]
}

proc mark {u y} {
    global side
    set x [um [expr {$side * $u}]]
    box values $x [um $y] $x [um $y]
}

proc via1 {u y} {
    rect m1 [expr {$u - 0.16}] [expr {$y - 0.19}] [expr {$u + 0.16}] [expr {$y + 0.19}]
    square m2 $u $y 0.19
    square via1 $u $y 0.13
}

proc via2 {u y} {
    square m2 $u $y 0.2
    square m3 $u $y 0.22
    square via2 $u $y 0.14
}

proc via3 {u y} {
    square m3 $u $y 0.25
    square m4 $u $y 0.25
    square via3 $u $y 0.16
}

proc mcon {u y} {
    square m1 $u $y 0.175
    square mcon $u $y 0.085
}

# Magic drops a label that has no paint of its own layer under it in the
# same cell, so every port label sits on a small pad.
proc pin {text layer u y} {
    square $layer $u $y 0.25
    mark $u $y
    label $text c $layer
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc size_of {base} {
    global fet_size
    return [dict get $fet_size $base]
}

proc fet_width {base} {
    global gate_length finger_extra ring_x_extra tap_half
    lassign [size_of $base] kind total fingers oxide
    return [expr {$fingers * ([dict get $gate_length $oxide] + $finger_extra)
                  + 2 * ([dict get $ring_x_extra $oxide] + [dict get $tap_half $oxide])}]
}

proc fet_height {base} {
    global ring_y_extra tap_half
    lassign [size_of $base] kind total fingers oxide
    return [expr {$total / double($fingers)
                  + 2 * ([dict get $ring_y_extra $oxide $kind] + [dict get $tap_half $oxide])}]
}

proc finger_width {base} {
    lassign [size_of $base] kind total fingers
    return [expr {$total / double($fingers)}]
}

proc place_fet {name base u y} {
    global gate_length side device finger_extra ring_x_extra ring_y_extra pad_offset generator
    lassign [size_of $base] kind total fingers oxide
    set w [finger_width $base]
    set length [dict get $gate_length $oxide]
    set pitch [expr {$length + $finger_extra}]
    set xhalf [expr {$fingers * $pitch / 2.0 + [dict get $ring_x_extra $oxide]}]
    set yhalf [expr {$w / 2.0 + [dict get $ring_y_extra $oxide $kind]}]
    mark [expr {$u - $side * $xhalf}] [expr {$y - $yhalf}]
    magic::gencell sky130::sky130_fd_pr__${kind}_[dict get $generator $oxide] $name \
        w $w l $length nf $fingers
    dict set device $name [dict create w $w nf $fingers u $u y $y pitch $pitch \
        xhalf $xhalf yhalf $yhalf pad [dict get $pad_offset $kind]]
}

proc fet {name key} {
    global device
    return [dict get $device $name $key]
}

# Column 0 is the one nearest the centre line.
proc column {name index} {
    return [expr {[fet $name u] + ($index - [fet $name nf] / 2.0) * [fet $name pitch]}]
}

# Source or drain column to an m2 level. A via that would fall off a short
# column stops at its end, and the m2 bridges to the level.
proc drain {name index level} {
    set u [column $name $index]
    set reach [expr {[fet $name w] / 2.0 - 0.19}]
    set y [expr {max([fet $name y] - $reach, min([fet $name y] + $reach, $level))}]
    via1 $u $y
    vwire m2 $u $y $level 0.16
}

proc body {name end level} {
    set u [expr {[fet $name u] + ($end eq "out" ? 1 : -1) * [fet $name xhalf]}]
    mcon $u $level
    via1 $u $level
}

# Gate strap across the top or bottom poly pads, with a via up to m2.
proc gate {name where {with_via 1}} {
    set offset [expr {([fet $name nf] - 1) / 2.0 * [fet $name pitch]}]
    set near [expr {[fet $name w] / 2.0 + [fet $name pad]}]
    set sign [expr {$where eq "top" ? 1 : -1}]
    set y1 [expr {[fet $name y] + $sign * $near}]
    set y2 [expr {[fet $name y] + $sign * ($near + 0.4)}]
    rect m1 [expr {[fet $name u] - $offset - 0.23}] $y1 [expr {[fet $name u] + $offset + 0.23}] $y2
    set centre [expr {($y1 + $y2) / 2.0}]
    if {$with_via} { via1 [fet $name u] $centre }
    return $centre
}

proc gate_stub {name where level} {
    set y [gate $name $where]
    vwire m2 [fet $name u] $y $level 0.19
}

# MIM centred on y, its m3 starting at u_low. Facing "in" puts the
# bottom-plate contact on the side toward the centre line.
proc place_mim {name base u_low y facing} {
    global mim_size side mim_margin mim_offset plate_margin capacitor
    set w [dict get $mim_size $base]
    set half [expr {($w + $mim_margin) / 2.0}]
    set u0 [expr {$u_low + $half}]
    mark [expr {$u0 - $side * $half}] [expr {$y - $w / 2.0 - $plate_margin}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w \
        wmax [expr {$w + 1}] lmax [expr {$w + 1}]
    if {($side < 0) != ($facing eq "in")} {
        select cell $name
        sideways
    }
    set centre [expr {$u0 + ($facing eq "in" ? $mim_offset : -$mim_offset)}]
    dict set capacitor $name [dict create w $w centre $centre y $y \
        low [expr {$u0 - $half}] high [expr {$u0 + $half}] \
        bottom [expr {$y - $w / 2.0 - $plate_margin}] top [expr {$y + $w / 2.0 + $plate_margin}]]
}

proc cap {name key} {
    global capacitor
    return [dict get $capacitor $name $key]
}

proc level {k} {
    global bus_low bus_pitch
    return [expr {$bus_low + ($k - 1) * $bus_pitch}]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set mim_low [expr {$plate_gap / 2.0}]
set c3_top  [expr {[dict get $mim_size C3] + 2 * $plate_margin}]
set c3_y    [expr {$c3_top / 2.0}]

# Row 1: transfer p-well devices, then the switched n-well devices
set u_mxh [expr {$strip_half + $device_gap + [fet_width MXH] / 2.0}]
set u_mt  [expr {$u_mxh + ([fet_width MXH] + [fet_width MT]) / 2.0 + $device_gap}]
set u_mxl [expr {$u_mt + ([fet_width MT] + [fet_width MXL]) / 2.0 + $device_gap}]
set dnw_edge [expr {$u_mxl + [fet_width MXL] / 2.0 + $pwell_space + $ring_inside}]
set nwell_low [expr {$dnw_edge + $dnw_space}]
set u_mwh [expr {$nwell_low + $well_margin + [fet_width MWH] / 2.0}]
set u_mp  [expr {$u_mwh + ([fet_width MWH] + [fet_width MP]) / 2.0 + $device_gap}]
set nwell_split [expr {$u_mp + [fet_width MP] / 2.0 + $well_margin}]
set u_mwl [expr {$nwell_split + $nwell_gap + $well_margin + [fet_width MWL] / 2.0}]
set nwell_high [expr {$u_mwl + [fet_width MWL] / 2.0 + $well_margin}]
set u_vss [expr {$nwell_high + $tap_space}]

set dnw_half [expr {max([fet_height MT], [fet_height MXL], [fet_height MXH]) / 2.0 \
                    + $pwell_space + $ring_inside}]
set nwell_half [expr {max([fet_height MP], [fet_height MWH], [fet_height MWL]) / 2.0 + $well_margin}]
set row1_half [expr {max($dnw_half + $ring_outside, $nwell_half)}]
set y1 [expr {$c3_top + $row_gap + $row1_half}]

# m2 levels inside row 1, kept within the shortest column
set shortest [expr {min([finger_width MT], [finger_width MXL], [finger_width MP], [finger_width MWH])}]
set step [expr {min(1.6, $shortest / 2.0 - 0.4)}]
set level_pump [expr {$y1 - $step}]
set level_mid  $y1
set level_well [expr {$y1 + $step}]

# Bus of m3 levels above row 1, level 1 lowest
set bus_low [expr {$y1 + $row1_half + $bus_pitch}]

# Row 2: clamp pairs and start clamps in the n-well at vss
set row2_half [expr {max([fet_height MC], [fet_height MS], [fet_height MSW], [fet_height MG]) / 2.0 \
                     + $well_margin}]
set y2 [expr {[level $bus_count] + $bus_clearance + $row2_half}]
set u_mc [expr {$clamp_gap / 2.0 + [fet_width MC] / 2.0}]
set u_ms [expr {$u_mc + ([fet_width MC] + [fet_width MS]) / 2.0 + $clamp_gap}]
set u_msw [expr {$u_ms + ([fet_width MS] + [fet_width MSW]) / 2.0 + $clamp_gap}]
set u_mg [expr {$u_msw + ([fet_width MSW] + [fet_width MG]) / 2.0 + $clamp_gap}]
set vss_well_high [expr {$u_mg + [fet_width MG] / 2.0 + $well_margin}]
set stub_gate [expr {($u_mc + [fet_width MC] / 2.0 + $u_ms - [fet_width MS] / 2.0) / 2.0}]
set stub_wg   [expr {($u_msw + [fet_width MSW] / 2.0 + $u_mg - [fet_width MG] / 2.0) / 2.0}]
set level_signal [expr {$y2 - 0.5}]
set level_vss    [expr {$y2 + 0.5}]

# Row of gate capacitors on top
set top_low [expr {$y2 + $row2_half + $mim_gap}]

# ---------------------------------------------------------------------------
# One half
# ---------------------------------------------------------------------------
# Nets are named for half A. Half B is the same drawing with x mirrored.

proc half {h} {
    global mim_size
    global u_mxh u_mt u_mxl u_mwh u_mp u_mwl u_mc u_ms u_msw u_mg u_vss
    global dnw_edge dnw_half nwell_low nwell_split nwell_gap nwell_high nwell_half vss_well_high row2_half
    global ring_outside ring_inside strip_half pwell_space tap_length row_gap plate_margin
    global y1 y2 c3_y top_low mim_low mim_gap
    global level_pump level_mid level_well level_signal level_vss
    global stub_gate stub_wg
    set H [string toupper $h]
    lassign [expr {$h eq "a" ? {clk1 clk3 clk7} : {clk2 clk4 clk8}}] \
        clk_gate clk_pump clk_wg

    # Deep n-well and its ring
    set top [expr {$y1 + $dnw_half}]
    set bottom [expr {$y1 - $dnw_half}]
    set outer [expr {$dnw_edge + $ring_outside}]
    rect dnwell -0.5 $bottom $dnw_edge $top
    rect nwell -0.5 [expr {$top - $ring_inside}] $outer [expr {$top + $ring_outside}]
    rect nwell -0.5 [expr {$bottom - $ring_outside}] $outer [expr {$bottom + $ring_inside}]
    rect nwell [expr {$dnw_edge - $ring_inside}] [expr {$bottom - $ring_outside}] \
               $outer [expr {$top + $ring_outside}]
    set u_ring [expr {$dnw_edge - 0.5}]
    set y_top [expr {$top - 0.5}]
    set y_bottom [expr {$bottom + 0.5}]
    foreach {layer width} {mvnsubdiff 0.3 li 0.165 m1 0.25} {
        hwire $layer -0.5 $u_ring $y_top $width
        hwire $layer -0.5 $u_ring $y_bottom $width
        vwire $layer $u_ring $y_bottom $y_top $width
    }
    foreach layer {mvnsubdiffcont mcon} {
        hwire $layer 0.0 [expr {$u_ring - 0.3}] $y_top 0.085
        hwire $layer 0.0 [expr {$u_ring - 0.3}] $y_bottom 0.085
        vwire $layer $u_ring [expr {$y_bottom + 0.3}] [expr {$y_top - 0.3}] 0.085
    }

    # Strip between the transfer p-wells
    rect nwell [expr {-$strip_half}] $bottom $strip_half $top

    # Switched n-well and the clamp n-well at vss
    # The LVT hold device takes an n-well of its own, joined in metal, because
    # an n-well with a g5v0d10v5 PMOS is covered by the high-voltage implant.
    rect nwell $nwell_low [expr {$y1 - $nwell_half}] $nwell_split [expr {$y1 + $nwell_half}]
    rect nwell [expr {$nwell_split + $nwell_gap}] [expr {$y1 - $nwell_half}] \
               $nwell_high [expr {$y1 + $nwell_half}]
    rect nwell -0.5 [expr {$y2 - $row2_half}] $vss_well_high [expr {$y2 + $row2_half}]

    # Substrate tap
    set tap_low [expr {$y1 - $tap_length / 2.0}]
    set tap_high [expr {$y1 + $tap_length / 2.0}]
    rect mvpsubdiff [expr {$u_vss - 0.3}] $tap_low [expr {$u_vss + 0.3}] $tap_high
    foreach layer {mvpsubdiffcont mcon} {
        vwire $layer $u_vss [expr {$tap_low + 0.3}] [expr {$tap_high - 0.3}] 0.085
    }
    vwire li $u_vss [expr {$tap_low + 0.2}] [expr {$tap_high - 0.2}] 0.165
    vwire m1 $u_vss [expr {$tap_low + 0.2}] [expr {$tap_high - 0.2}] 0.2
    via1 $u_vss $tap_low
    via1 $u_vss $tap_high

    # ------------------------------------------------------------------
    # Row 1
    # ------------------------------------------------------------------

    place_fet MXH$H MXH $u_mxh $y1
    place_fet MT$H  MT  $u_mt  $y1
    place_fet MXL$H MXL $u_mxl $y1
    place_fet MWH$H MWH $u_mwh $y1
    place_fet MP$H  MP  $u_mp  $y1
    place_fet MWL$H MWL $u_mwl $y1

    # Sources and drains: outer columns, inner columns
    foreach {name outer inner} [list MXH$H well mid  MT$H mid pump  MXL$H well pump \
                                     MWH$H well pump MP$H mid pump  MWL$H well mid] {
        for {set i 0} {$i <= [fet $name nf]} {incr i} {
            drain $name $i [set level_[expr {$i % 2 == 0 ? $outer : $inner}]]
        }
        body $name in $level_well
        body $name out $level_well
    }

    # Row 1 tracks
    set u_pwell [expr {$dnw_edge - $ring_inside - $pwell_space / 2.0}]
    hwire m2 -0.5 [column MT$H 2] $level_mid 0.16
    hwire m2 [column MP$H 0] $u_vss $level_mid 0.16
    hwire m2 [column MT$H 1] [column MP$H 3] $level_pump 0.16
    hwire m2 [expr {$u_mxh - [fet MXH$H xhalf]}] $u_pwell $level_well 0.16
    hwire m2 [expr {$u_mwh - [fet MWH$H xhalf]}] [expr {$u_mwl + [fet MWL$H xhalf]}] $level_well 0.16
    vwire m2 $u_vss $tap_low $level_vss 0.16

    # Pump capacitor; its top plate meets pump_a between the wells
    place_mim C3$H C3 $mim_low $c3_y in
    set u_pump [expr {($dnw_edge + $ring_outside + $nwell_low) / 2.0}]
    rect m4 [expr {$u_pump - 0.5}] [expr {[cap C3$H top] - 1.2}] \
            [expr {$u_pump + 0.5}] [expr {$level_pump + 0.25}]
    via3 $u_pump $level_pump
    via2 $u_pump $level_pump
    vwire m3 $u_pump $level_pump [level 1] 0.25
    pin $clk_pump m3 [cap C3$H centre] $c3_y

    # Row 1 gates; the MXH and MT stubs rise to level 3 for the centre crossings
    gate_stub MXH$H top [level 3]
    gate_stub MT$H  top [level 3]
    gate_stub MXL$H top [level 4]
    gate_stub MWH$H top [level 5]
    gate_stub MP$H  top [level 6]
    gate_stub MWL$H top [level 1]
    via2 $u_mxh [level 1]
    via2 $u_mxl [level 4]
    via2 $u_mwh [level 5]
    via2 $u_mp  [level 6]
    via2 $u_mwl [level 1]

    # The LVT gate pads are too small for metal 1 on their own, so the
    # unused side is strapped as well.
    foreach name [list MXH$H MXL$H MWL$H] {
        gate $name bottom 0
    }

    # Kick capacitors beside row 1, bottom plates on pump_a
    set u_kick [expr {$u_vss + $row_gap}]
    set cn_side [dict get $mim_size CN]
    set ck_side [dict get $mim_size CK]
    place_mim CK$H CK [expr {$u_kick + $cn_side - $ck_side}] [expr {$level_well + 1.0}] out
    set cn_y [expr {[cap CK$H bottom] - $row_gap - $cn_side / 2.0 - $plate_margin}]
    place_mim CN$H CN $u_kick $cn_y out

    # The plates join through their m4 contact strips, because m3 between
    # them would come within 1.34 um of the other capacitor (capm.11)
    rect m4 [expr {[cap CN$H high] - 0.5}] $cn_y [expr {[cap CK$H high] - 0.02}] $level_well
    rect m3 [expr {[cap CK$H high] - 1.0}] [cap CK$H top] [cap CK$H high] [level 1]
    hwire m3 $u_mxh [expr {[cap CK$H high] - 0.22}] [level 1] 0.22

    set u_ck [expr {[cap CK$H centre] - [cap CK$H w] / 2.0 + 0.6}]
    hwire m4 $u_ck $u_pwell $level_well 0.25
    via3 $u_pwell $level_well
    via2 $u_pwell $level_well
    set u_cn [expr {[cap CN$H centre] - [cap CN$H w] / 2.0 + 0.6}]
    set u_ring_mwl [expr {$u_mwl + [fet MWL$H xhalf]}]
    hwire m4 $u_cn $u_ring_mwl $cn_y 0.25
    via3 $u_ring_mwl $cn_y
    via2 $u_ring_mwl $cn_y
    via1 $u_ring_mwl $cn_y
    mcon $u_ring_mwl $cn_y

    # ------------------------------------------------------------------
    # Row 2
    # ------------------------------------------------------------------

    place_fet MC$H MC $u_mc $y2
    place_fet MS$H MS $u_ms $y2
    place_fet MSW$H MSW $u_msw $y2
    place_fet MG$H MG $u_mg $y2

    # Sources and drains: inner column, outer column
    foreach {name inner outer} [list MC$H vss signal  MS$H signal vss \
                                     MSW$H signal vss  MG$H signal vss] {
        drain $name 0 [set level_$inner]
        drain $name 1 [set level_$outer]
        body $name in $level_vss
        body $name out $level_vss
    }
    hwire m2 -0.5 $u_vss $level_vss 0.16
    hwire m2 [column MC$H 1] [column MS$H 0] $level_signal 0.16
    hwire m2 [column MSW$H 0] [column MG$H 0] $level_signal 0.16

    # Start clamp gates tied to their own guard rings
    foreach {name u} [list MS$H $u_ms MSW$H $u_msw] {
        set y [gate $name bottom 0]
        set ring_y [expr {$y2 - [fet $name yhalf]}]
        mcon $u $ring_y
        vwire m1 $u $ring_y $y 0.175
    }

    # Clamp gates and boosted-node drains, down into the bus
    foreach name [list MC$H MS$H MSW$H MG$H] {
        gate $name top 0
    }
    gate_stub MC$H bottom [level 9]
    gate_stub MG$H bottom [level 7]
    vwire m2 $stub_gate $level_signal [level 6] 0.19
    vwire m2 $stub_wg $level_signal [level 5] 0.19
    via2 $stub_gate [level 6]
    via2 $stub_wg [level 5]

    # ------------------------------------------------------------------
    # Gate capacitors and the bus
    # ------------------------------------------------------------------

    set u_low $mim_low
    foreach {base clk k} [list C1 $clk_gate 6  C7 $clk_wg 5] {
        set y [expr {$top_low + [dict get $mim_size $base] / 2.0 + $plate_margin}]
        place_mim $base$H $base $u_low $y in
        set u_drop [cap $base$H centre]
        set drop($base) $u_drop
        rect m4 [expr {$u_drop - 0.25}] [expr {[cap $base$H bottom] + 1.2}] \
                [expr {$u_drop + 0.25}] [level $k]
        via3 $u_drop [level $k]
        pin $clk m3 $u_drop $y
        set u_low [expr {[cap $base$H high] + $mim_gap}]
    }
    hwire m3 $stub_gate [expr {max($u_mp, $drop(C1))}] [level 6] 0.22
    hwire m3 0.0 $u_mxl [level 4] 0.22
    hwire m3 $stub_wg [expr {max($u_mwh, $drop(C7))}] [level 5] 0.22

    pin pwell_$h m2 [expr {($u_mxh + $u_mt) / 2.0}] $level_well
    pin nwell_$h m2 [expr {($u_mwh + $u_mp) / 2.0}] $level_well
}

# ---------------------------------------------------------------------------
# Centre crossings
# ---------------------------------------------------------------------------
# A net that crosses the centre line can't be its own mirror image, so each
# cross-coupled pair crosses on two bus levels, half A's net on the lower.

proc cross {k from to} {
    hwire m3 $from $to [level $k] 0.22
    via2 $from [level $k]
    via2 $to [level $k]
}

proc centre {} {
    global side u_mxh u_mt u_mc u_mg stub_gate stub_wg
    set side 1
    cross 2  [expr {-$u_mxh}] $u_mt
    cross 3  $u_mxh [expr {-$u_mt}]
    cross 7  [expr {-$stub_wg}] $u_mg
    cross 8  $stub_wg [expr {-$u_mg}]
    cross 9  [expr {-$stub_gate}] $u_mc
    cross 10 $stub_gate [expr {-$u_mc}]
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

drc off
cellname create pump_core
load pump_core

set side -1
half a
set side 1
half b
centre

set side 1
pin vbb m2 0.0 $level_mid
vwire m2 0.0 $level_mid [level 4] 0.19
via2 0.0 [level 4]
pin vss m2 0.0 $level_vss
vwire m1 0.0 [expr {$y1 + $dnw_half - 0.5}] [expr {$y1 + $dnw_half + 0.3}] 0.25
pin vdd m1 0.0 [expr {$y1 + $dnw_half + 0.3}]

# ---------------------------------------------------------------------------
# Well sizes
# ---------------------------------------------------------------------------
# Every well is a rectangle, so its size follows from the floorplan.

proc report {name width height {pieces 1}} {
    puts [format "well %s area_um2 = %.1f perim_um = %.1f" $name \
        [expr {$width * $height}] [expr {2 * ($width + $pieces * $height)}]]
}

set pwell_width [expr {$dnw_edge - $ring_inside - $strip_half}]
set pwell_height [expr {2 * ($dnw_half - $ring_inside)}]
set nwell_width [expr {$nwell_high - $nwell_low - $nwell_gap}]
report pwell_a $pwell_width $pwell_height
report pwell_b $pwell_width $pwell_height
report nwell_a $nwell_width [expr {2 * $nwell_half}] 2
report nwell_b $nwell_width [expr {2 * $nwell_half}] 2
report dnwell [expr {2 * $dnw_edge}] [expr {2 * $dnw_half}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
units microns
lassign [box values] left bottom right top
puts [format "cell pump_core width_um = %.2f height_um = %.2f" \
    [expr {$right - $left}] [expr {$top - $bottom}]]
file mkdir build/gds
gds write build/gds/pump_core.gds
quit -noprompt
