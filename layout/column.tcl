# One column of ascgaincellbuffer: sixteen gain cells, reference row and periphery.
# Run from the project root with Magic and the kit's magicrc; writes build/layout/column.gds.
set output build/layout
file mkdir $output
snap internal

# Columns abut at a 5 um pitch. Only the wells reach past it, by 0.2 um, and merge with
# the neighbour's; the TopMetal1 of neighbouring cells stays 2.05 um apart.
set width 5.0
set pitch 3.4
set rows 16

# bit-line lanes (metal2, the column's length); RBL and RBLD mirror about the centre
set lane {WBL 0.4 VSS_A 1.1 RBL 1.8 VSS_B 2.5 RBLD 3.2 VSS_C 3.9}
proc lane {name} { return [dict get $::lane $name] }

# the one free metal2 track of a row, where row lines and SN leave for metal3
set riser 4.65

# drawing helpers, all in um
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical and horizontal wires of width 0.2, ending 0.145 past their end points
proc vwire {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.145}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.145}]
}
proc hwire {layer y x1 x2 {half 0.1}} {
    set left [expr {min($x1, $x2) - 0.145}]
    set right [expr {max($x1, $x2) + 0.145}]
    set short [expr {max(0.0, 0.75 - ($right - $left)) / 2.0}]
    rect $layer [expr {$left - $short}] [expr {$y - $half}] [expr {$right + $short}] [expr {$y + $half}]
}

# a via1 also gets its metal1 landing, 0.01 around the cut and 0.05 at the ends
proc cut {layer x y {along vertical}} {
    square $layer $x $y 0.1
    if {$layer ne "via1"} return
    if {$along eq "vertical"} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

# metal1 up to metal5 at one point, with pads large enough for the minimum area
proc stack {x y from to {along vertical}} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y $along
        if {$level > $from} { square [lindex $layers [expr {$level - 1}]] $x $y 0.19 }
    }
}

proc mark {name layer x y} {
    square $layer $x $y 0.1
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
    port make
}

# device cells from the kit's generators; terminal positions from the cells' labels
proc device {model args} {
    set cell [magic::gencell_makecell sg13g2::$model {*}$args viasrc 0 viadrn 0 viagate 0]
    if {![info exists ::terminals($cell)]} {
        set current [cellname list self]
        load $cell
        set found {}
        foreach name {D S G D0 S1 G0} {
            if {![catch {findlabel $name}]} {
                lassign [box values] x y
                dict set found $name [list $x $y]
            }
        }
        set ::terminals($cell) $found
        load $current
    }
    return $cell
}

proc terminal {cell name} { return [dict get $::terminals($cell) $name] }

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
}

# place a cell so that one of its terminals lands on (x, y)
proc place_at {cell name x y} {
    lassign [terminal $cell $name] tx ty
    place $cell [expr {$x - $tx}] [expr {$y - $ty}]
}

# substrate and well ties; the ptap and ntap types would add SUBCUT and nBuLay
proc tap {kind x y} {
    set type [dict get {ptap psubdiff ntap nsubdiff} $kind]
    rect $type [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square ${type}cont $x $y 0.08
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# lanes, MIM bottom plate and row lines, the same in every row
proc row_wires {lower upper} {
    foreach {name x} $::lane {
        set half [expr {$name eq "WBL" ? 0.1 : 0.15}]
        rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $::pitch
    }
    rect metal5 $::plate_left 0 $::plate_right $::pitch
    foreach name {VSS_A VSS_B} {
        stack [lane $name] $::mim_y 2 5
    }
    foreach y [list $lower $upper] {
        rect metal3 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}]
        stack $::riser $y 1 3 horizontal
    }
}

# array cell
set mw [device sg13_hv_nmos w 0.3 l 0.6 topc 0 botc 1 conn_gates 1]
set ms [device sg13_lv_nmos w 0.3 l 0.4 topc 0 botc 1 conn_gates 1]
set mr [device sg13_lv_nmos w 0.5 l 0.3 topc 1 botc 0 conn_gates 1]

set wwl_y 0.3
set rwl_y 3.1
set read_y 2.15
set ms_y 1.45
set mw_x 2.51
set mw_y 0.67

# The MIM's contact sits at its right edge and SN's TopVia1 right of the bottom plate,
# so that the TopMetal1 between them is 2.95 um wide and ends on the column edge.
set mim_left 1.25
set mim_y 1.7
set sn_x 4.37
set plate_left [expr {$mim_left - 0.6}]
set plate_right [expr {$mim_left + 2.6}]

load column_bit -silent
set x_node [expr {[lane RBL] - 0.68}]
place_at $mr S [lane RBL] $read_y
place_at $ms S [expr {[lane RBL] - 0.68}] $ms_y
place_at $mw D $mw_x $mw_y
row_wires $wwl_y $rwl_y

# write device: gate to WWL, one side to WBL, the other to SN
lassign [terminal $mw D] dx dy
lassign [terminal $mw S] sx sy
set mw_sn_x [expr {$mw_x - $dx + $sx}]
rect metal1 $mw_x [expr {$wwl_y - 0.105}] [expr {$riser + 0.145}] [expr {$wwl_y + 0.105}]

# WBL is brought in under the WWL line and climbs to MW beside its gate strip, with a VSS
# shield between it and SN. Side by side on metal1 the two coupled 0.5 fF, which moved
# SN by 5% of every WBL swing.
set wbl_jog [expr {$mw_x - 0.26}]
rect metal1 [expr {[lane WBL] - 0.145}] [expr {$wwl_y - 0.08}] [expr {$wbl_jog + 0.08}] [expr {$wwl_y + 0.08}]
rect metal1 [expr {$wbl_jog - 0.08}] [expr {$wwl_y - 0.08}] [expr {$wbl_jog + 0.08}] [expr {$mw_y + 0.12}]
rect metal1 [expr {$wbl_jog - 0.08}] [expr {$mw_y - 0.08}] [expr {$mw_x + 0.13}] [expr {$mw_y + 0.12}]
cut via1 [lane WBL] $wwl_y horizontal

# storage node: the MS gate, a jog past X, then one run over MW to the riser
lassign [terminal $ms D] dx dy
lassign [terminal $ms G] gx gy
set sn_y [expr {$ms_y - $dy + $gy}]
set ms_drain_x [expr {$x_node - 0.78}]
set sn_jog [expr {$x_node + 0.41}]
set sn_run_y 1.5
rect metal1 [expr {$x_node - 0.39}] [expr {$sn_y - 0.1}] [expr {$sn_jog + 0.1}] [expr {$sn_y + 0.1}]
rect metal1 [expr {$sn_jog - 0.1}] [expr {$sn_y - 0.1}] [expr {$sn_jog + 0.1}] [expr {$sn_run_y + 0.1}]
rect metal1 [expr {$sn_jog - 0.1}] [expr {$sn_run_y - 0.1}] [expr {$riser + 0.105}] [expr {$sn_run_y + 0.1}]
rect metal1 [expr {$mw_sn_x - 0.13}] [expr {$mw_y - 0.08}] [expr {$mw_sn_x + 0.13}] $sn_run_y
stack $riser $sn_run_y 1 3
rect metal3 [expr {$sn_x - 0.19}] [expr {$sn_run_y - 0.19}] [expr {$riser + 0.19}] [expr {$mim_y + 0.19}]

# shield, under the MS gate and between the WBL stub and the SN run
set shield_low [expr {$wwl_y + 0.34}]
set shield_high [expr {$sn_y - 0.28}]
set shield_right_low [expr {$mw_y + 0.3}]
set shield_right_high [expr {$sn_run_y - 0.28}]
set shield_join [expr {$wbl_jog - 0.35}]
rect metal1 0.25 $shield_low [expr {$shield_join + 0.09}] $shield_high
rect metal1 [expr {$shield_join - 0.09}] $shield_low [expr {$shield_join + 0.09}] $shield_right_high
rect metal1 [expr {$shield_join - 0.09}] $shield_right_low [expr {$mw_sn_x - 0.31}] $shield_right_high
cut via1 [lane VSS_A] [expr {$shield_high - 0.105}] horizontal
cut via1 [lane VSS_B] [expr {($shield_right_low + $shield_right_high) / 2.0}] horizontal

stack $sn_x $mim_y 3 5
square metal5 $sn_x $mim_y 0.31
square via5 $sn_x $mim_y 0.31

# MIM, its contact at the right edge, and TopMetal1 from there to SN
set mim_right [expr {$mim_left + 2.0}]
rect mimcap $mim_left [expr {$mim_y - 1.0}] $mim_right [expr {$mim_y + 1.0}]
rect mimcc [expr {$mim_right - 1.14}] [expr {$mim_y - 0.57}] $mim_right [expr {$mim_y + 0.57}]
rect metal6 [expr {$mim_right - 1.2}] [expr {$mim_y - 0.82}] $width [expr {$mim_y + 0.82}]

# read path: MS drain and MR gate to RWL, X between them, MR source to RBL
set mr_gate_top [expr {$read_y + 0.55}]
rect metal1 [expr {$ms_drain_x - 0.13}] [expr {$ms_y - 0.08}] [expr {$ms_drain_x + 0.13}] [expr {$rwl_y + 0.1}]
rect metal1 [expr {$ms_drain_x - 0.13}] [expr {$rwl_y - 0.105}] [expr {$riser + 0.145}] [expr {$rwl_y + 0.105}]
rect metal1 [expr {$x_node + 0.24}] $mr_gate_top [expr {$x_node + 0.44}] $rwl_y
rect metal1 [expr {$x_node - 0.13}] [expr {$ms_y - 0.08}] [expr {$x_node + 0.13}] [expr {$read_y + 0.18}]
cut via1 [lane RBL] $read_y

# substrate tie under the centre lane
tap ptap [lane VSS_B] $read_y
cut via1 [lane VSS_B] $read_y

# idle read device on RBLD, the mirror image of MR, gate and far side at VSS
load column_idle -silent
place_at $mr D [lane RBLD] $read_y
cut via1 [lane RBLD] $read_y
set idle_far [expr {[lane RBLD] + 0.68}]
rect metal1 [expr {$idle_far - 0.13}] [expr {$read_y - 0.18}] [expr {$idle_far + 0.13}] $mr_gate_top
cut via1 [lane VSS_C] $read_y

# reference row: the dummy cell, MR and MS as in the array but mirrored like the idle
# device, MS gate on VDUM and its far side on RWLD
load column_reference -silent
row_wires $wwl_y $rwl_y
place_at $mr D [lane RBLD] $read_y
place_at $ms D $idle_far $ms_y
cut via1 [lane RBLD] $read_y
tap ptap [lane VSS_B] $read_y
cut via1 [lane VSS_B] $read_y

set dummy_drain [expr {$idle_far + 0.78}]
rect metal1 [expr {$idle_far - 0.13}] [expr {$ms_y - 0.08}] [expr {$idle_far + 0.13}] [expr {$read_y + 0.18}]
rect metal1 [expr {$dummy_drain - 0.13}] [expr {$ms_y - 0.08}] [expr {$dummy_drain + 0.13}] [expr {$rwl_y + 0.1}]
rect metal1 [expr {[lane RBLD] + 0.24}] $mr_gate_top [expr {[lane RBLD] + 0.44}] [expr {$rwl_y + 0.1}]
rect metal1 [expr {[lane RBLD] + 0.24}] [expr {$rwl_y - 0.105}] [expr {$riser + 0.145}] [expr {$rwl_y + 0.105}]
set vdum_x [expr {$idle_far + 0.39}]
rect metal1 [expr {$vdum_x - 0.1}] [expr {$wwl_y - 0.105}] [expr {$vdum_x + 0.1}] $sn_y
rect metal1 [expr {$vdum_x - 0.1}] [expr {$wwl_y - 0.105}] [expr {$riser + 0.145}] [expr {$wwl_y + 0.105}]

# top cell: array above the reference row, periphery below
load column -silent
place column_reference 0 0
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch * ($row + 1)}]
    place column_bit 0 $y
    if {$row < $rows - 1} { place column_idle 0 $y }
    mark RWL$row metal3 0.3 [expr {$y + $rwl_y}]
    mark WWL$row metal3 0.3 [expr {$y + $wwl_y}]
}
mark RWLD metal3 0.3 $rwl_y
mark VDUM metal3 0.3 $wwl_y

# lanes down to their trunks; the three VSS lanes end on a metal3 strap
set stack_y -0.45
set strap_y -1.0
foreach {name top} {WBL 5 RBL 4 RBLD 4} {
    vwire metal2 [lane $name] $stack_y 0 [expr {$name eq "WBL" ? 0.1 : 0.15}]
    stack [lane $name] $stack_y 2 $top
}
foreach name {VSS_A VSS_B VSS_C} {
    rect metal2 [expr {[lane $name] - 0.15}] [expr {$strap_y - 0.145}] [expr {[lane $name] + 0.15}] 0
    cut via2 [lane $name] $strap_y
}
rect metal3 0 [expr {$strap_y - 0.15}] $width [expr {$strap_y + 0.15}]
mark VSS metal3 0.3 $strap_y

# Periphery in bands of one device type. Gates are wired up to metal3 tracks in the
# channel above their band, sources and drains down to the channel below; nets that
# span channels ride metal4 trunks. Each device is {model w l fingers gates contacts},
# with w per finger and either one gate net or one per finger. A channel item of two
# nets puts both on one track, left and right of the centre. The dummy fingers at the
# ends of the amplifier's pairs have gate, source and drain on one net, so that LVS
# drops them.
set track_pitch 0.5
set globals {PRE SEN WB VDD VSS}
# nets between two fingers of one strip, left unwired
set local {S1 S2}

set plan {
    channel {PRE SEN}
    nmos {
        {sg13_lv_nmos 0.5 0.13 1 PRE {RBL VSS}}
        {ptap VSS}
        {sg13_lv_nmos 0.5 0.13 2 SEN {VSS ENB VSS}}
        {ptap VSS}
        {sg13_lv_nmos 0.5 0.13 1 PRE {VSS RBLD}}
    }
    channel {{RBL RBLD} VSS ENB SEN}
    pmos {
        {sg13_lv_pmos 1.5 0.13 1 ENB {TAIL VDD}}
        {sg13_lv_pmos 0.25 0.13 2 SEN {VDD ENB VDD}}
        {sg13_lv_pmos 1.5 0.13 1 ENB {VDD TAIL}}
    }
    channel {ENB VDD TAIL {RBL RBLD}}
    pmos {
        {sg13_lv_pmos 3 0.2 6 {TAIL RBL RBL RBLD RBLD TAIL} {TAIL TAIL XP TAIL XN TAIL TAIL}}
    }
    channel {TAIL {XP XN} {OUTP OUTN} VDD}
    pmos {
        {ntap VDD}
        {sg13_lv_pmos 1 0.2 2 {XP OUTP} {XP XP OUTN}}
        {sg13_lv_pmos 1 0.2 2 {OUTN XN} {OUTP XN XN}}
        {ntap VDD}
    }
    channel {VDD {XP XN} OUTN OUTP VSS}
    nmos {
        {sg13_lv_nmos 0.5 0.3 2 {VSS OUTP} {VSS VSS OUTN}}
        {ptap VSS}
        {sg13_lv_nmos 0.5 0.3 2 {OUTN VSS} {OUTP VSS VSS}}
    }
    channel {VSS OUTN ENB OUTP}
    nmos {
        {ptap VSS}
        {sg13_lv_nmos 0.3 0.13 1 ENB {XP XN}}
        {ptap VSS}
    }
    channel {VSS {XP XN} ENB {OUTP OUTN}}
    nmos {
        {sg13_lv_nmos 1 0.13 1 OUTP {QB VSS}}
        {ptap VSS}
        {sg13_lv_nmos 0.3 0.13 2 ENB {OUTN VSS OUTP}}
        {ptap VSS}
        {sg13_lv_nmos 1 0.13 1 OUTN {VSS QI}}
    }
    channel {VSS OUTP OUTN {QB QI}}
    pmos {
        {ntap VDD}
        {sg13_lv_pmos 1 0.13 6 {QB OUTN QB QB OUTP QI} {QI S2 VDD Q VDD S1 QB}}
        {ntap VDD}
    }
    channel {VDD QB Q QI WB WBB M MB}
    pmos {
        {sg13_lv_pmos 0.3 0.13 1 WB {VDD WBB}}
        {sg13_lv_pmos 0.6 0.13 1 M {VDD MB}}
        {sg13_lv_pmos 1.2 0.13 1 MB {VDD WBL}}
        {sg13_lv_pmos 0.3 0.13 2 {WBB WB} {Q M DL}}
    }
    channel {VDD WBB Q M DL MB WBL QI QB}
    nmos {
        {sg13_lv_nmos 0.5 0.13 1 QI {QB VSS}}
        {sg13_lv_nmos 1 0.13 1 QB {Q VSS}}
        {sg13_lv_nmos 0.5 0.13 1 QB {VSS QI}}
        {ptap VSS}
    }
    channel {VSS QB Q QI WB WBB M MB}
    nmos {
        {sg13_lv_nmos 0.15 0.13 1 WB {VSS WBB}}
        {sg13_lv_nmos 0.3 0.13 1 M {VSS MB}}
        {sg13_lv_nmos 0.6 0.13 1 MB {VSS WBL}}
        {sg13_lv_nmos 0.3 0.13 2 {WB WBB} {Q M DL}}
    }
    channel {VSS WBB Q M DL MB WBL}
}

# Metal4 trunks: net and x, or two x for a net that must load RBL and RBLD alike. Each
# runs between the outermost tracks of its net, and the pairs sit at mirrored places.
set trunk_x {
    VDD 0.25 VSS 4.75 RBL 1.8 RBLD 3.2 SEN {1.15 3.85} ENB 2.5 TAIL {1.15 3.85}
    XP 1.6 XN 3.4 OUTP 2.05 OUTN 2.95
    QB 0.66 DL 1.07 Q 1.48 WB 1.89 WBB 2.3 M 2.71 MB 3.12 QI 3.53 WBL 4.1
}
# The WBL trunk runs the height of the periphery on metal5, which only the array uses,
# to keep it off the metal4 trunks and away from the metal3 tracks it crosses.
set upper {WBL}
# trunks that leave the column at its bottom edge, and those that come from the array
set exits {Q DL}
set from_array {WBL VSS RBL RBLD}

# geometry of one device of a band, relative to its diffusion centre
proc shape {entry} {
    if {[llength $entry] == 2} {
        lassign $entry kind net
        return [dict create kind $kind width 0.5 contacts [list [list 0 $net]] gates {} via_y 0 half 0.2 top 0]
    }
    lassign $entry model w l fingers gates nets
    set joined [expr {[llength $gates] == 1}]
    set cell [device $model w $w l $l nf $fingers topc 1 botc 0 conn_gates $joined]
    set first [terminal $cell [expr {$fingers == 1 ? "D" : "D0"}]]
    set second [terminal $cell [expr {$fingers == 1 ? "S" : "S1"}]]
    lassign $first x0 y0
    set step [expr {[lindex $second 0] - $x0}]
    set middle [expr {$x0 + $fingers * $step / 2.0}]
    lassign [terminal $cell [expr {$joined ? "G" : "G0"}]] gx gy
    set gate_y [expr {$gy - $y0 + 0.07}]
    set pads {}
    if {$joined && $fingers == 1} {
        lappend pads [list [expr {$gx - $middle}] $gate_y $gates]
    } elseif {$joined} {
        lappend pads [list 0.0 $gate_y $gates]
    } else {
        for {set index 0} {$index < $fingers} {incr index} {
            lappend pads [list [expr {($index + 0.5 - $fingers / 2.0) * $step}] $gate_y [lindex $gates $index]]
        }
    }
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [list [expr {$index * $step - $fingers * $step / 2.0}] [lindex $nets $index]]
    }
    set via_y [expr {min(0.15 - max($w / 2.0 - 0.07, 0.105), $gate_y - 0.55)}]
    return [dict create kind mos cell $cell width [expr {$fingers * $step + 0.3}] \
        origin [list [expr {-$middle}] [expr {-$y0}]] contacts $contacts \
        gates $pads via_y $via_y half [expr {$w / 2.0}] top $gate_y]
}

# bands and channels, top to bottom
# a band leaves one Activ space to the next column's
set budget [expr {$width - 0.21}]
set y [expr {$strap_y - 0.6}]
set channel_index -1
set tracks {}
set stubs {}
set wells {}
set previous {}
foreach {kind body} $plan {
    if {$kind eq "channel"} {
        incr channel_index
        set track_y $y
        foreach item $body {
            foreach net $item { dict set tracks $channel_index $net $track_y }
            set y $track_y
            set track_y [expr {$track_y - $track_pitch}]
        }
        continue
    }
    set shapes [lmap entry $body {shape $entry}]
    set total 0.0
    foreach item $shapes { set total [expr {$total + [dict get $item width]}] }
    set gap 0.0
    if {[llength $shapes] > 1} {
        set gap [expr {floor(100 * min(0.4, ($budget - $total) / ([llength $shapes] - 1))) / 100.0}]
        if {$gap < 0.21} { error "band too wide ($total um): $body" }
    }
    set top 0.0
    set bottom 0.0
    foreach item $shapes {
        set top [expr {max($top, [dict get $item top])}]
        set bottom [expr {min($bottom, [dict get $item via_y])}]
    }
    set centre_y [expr {$y - 0.45 - $top}]
    set x [on_grid [expr {($width - $total - $gap * ([llength $shapes] - 1)) / 2.0}]]
    set half 0.0
    foreach item $shapes {
        set centre_x [expr {$x + [dict get $item width] / 2.0}]
        set half [expr {max($half, [dict get $item half])}]
        set via_y [expr {$centre_y + [dict get $item via_y]}]
        if {[dict get $item kind] eq "mos"} {
            lassign [dict get $item origin] ox oy
            place [dict get $item cell] [expr {$centre_x + $ox}] [expr {$centre_y + $oy}]
            foreach pad [dict get $item gates] {
                lassign $pad gate_x gate_y gate_net
                set gx [expr {$centre_x + $gate_x}]
                set gy [expr {$centre_y + $gate_y}]
                rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
                cut via1 $gx $gy
                lappend stubs [list $channel_index $gate_net $gx $gy]
            }
            foreach contact [dict get $item contacts] {
                lassign $contact dx net
                if {$net in $local} continue
                set cx [expr {$centre_x + $dx}]
                rect metal1 [expr {$cx - 0.14}] [expr {$via_y - 0.145}] [expr {$cx + 0.14}] $centre_y
                cut via1 $cx $via_y
                lappend stubs [list [expr {$channel_index + 1}] $net $cx $via_y]
            }
        } else {
            tap [dict get $item kind] $centre_x $centre_y
            cut via1 $centre_x $centre_y
            lappend stubs [list [expr {$channel_index + 1}] [lindex [dict get $item contacts] 0 1] $centre_x $centre_y]
        }
        set x [expr {$x + [dict get $item width] + $gap}]
    }
    if {$kind eq "pmos"} {
        set high [expr {$centre_y + $half + 0.45}]
        if {$previous eq "pmos"} { set high [lindex $wells end 1]; set wells [lrange $wells 0 end-1] }
        lappend wells [list [expr {$centre_y - $half - 0.4}] $high]
    }
    set previous $kind
    set y [expr {$centre_y + $bottom - 0.45}]
}
set bottom_y [expr {$y - 0.6}]

# One well over each run of PMOS bands. It reaches 0.2 past the column edges, as the
# generators' own wells do, so that the ties at the edges are enclosed by 0.24.
foreach run $wells {
    lassign $run low high
    rect nwell -0.2 $low [expr {$width + 0.2}] $high
}

# stubs, tracks and trunks
set reach {}
set drawn {}
foreach stub $stubs {
    lassign $stub channel net x from
    if {![dict exists $tracks $channel $net]} { error "no track for $net in channel $channel" }
    set to [dict get $tracks $channel $net]
    vwire metal2 $x $from $to
    set landed 0
    if {[dict exists $reach $channel,$net]} {
        foreach other [dict get $reach $channel,$net] {
            if {abs($other - $x) < 0.45} {
                rect metal2 [expr {min($other, $x) - 0.1}] [expr {$to - 0.145}] [expr {max($other, $x) + 0.1}] [expr {$to + 0.145}]
                set landed 1
            }
        }
    }
    if {!$landed} { cut via2 $x $to }
    dict lappend reach $channel,$net $x
    lappend drawn [list $net $x [expr {min($from, $to) - 0.145}] [expr {max($from, $to) + 0.145}]]
}

# Two nets' stubs or trunks closer than the metal space stop the script, so that an edit
# of the plan cannot short them without notice.
proc clash {segments what} {
    foreach first $segments {
        foreach second $segments {
            lassign $first net_a x_a low_a high_a half_a
            lassign $second net_b x_b low_b high_b half_b
            if {$net_a eq $net_b} continue
            if {$half_a eq ""} { set half_a 0.1 }
            if {$half_b eq ""} { set half_b 0.1 }
            if {abs($x_a - $x_b) < $half_a + $half_b + 0.205 && $low_a < $high_b + 0.205 && $low_b < $high_a + 0.205} {
                puts stderr "$what: $net_a at $x_a ($low_a..$high_a) against $net_b at $x_b ($low_b..$high_b)"
                incr ::clashes
            }
        }
    }
}
set clashes 0
clash $drawn "metal2 stub"

set spans {}
dict for {channel nets} $tracks {
    dict for {net track_y} $nets {
        if {[dict exists $trunk_x $net]} {
            dict lappend spans $net $track_y
        }
    }
}
set trunks {}
set high_trunks {}
dict for {net ys} $spans {
    set high [tcl::mathfunc::max {*}$ys]
    set low [tcl::mathfunc::min {*}$ys]
    if {$net in $from_array} { set high [expr {$net eq "VSS" ? $strap_y : $stack_y}] }
    if {$net in $exits} { set low $bottom_y }
    if {$high == $low} continue
    dict set trunk_span $net [list $low $high]
    foreach x [dict get $trunk_x $net] {
        if {$net in $upper} {
            vwire metal5 $x $low $high
            lappend high_trunks [list $net $x [expr {$low - 0.145}] [expr {$high + 0.145}]]
            foreach track_y $ys {
                stack $x $track_y 3 5
                lappend trunks [list $net $x [expr {$track_y - 0.19}] [expr {$track_y + 0.19}] 0.19]
            }
            continue
        }
        vwire metal4 $x $low $high
        lappend trunks [list $net $x [expr {$low - 0.145}] [expr {$high + 0.145}]]
        foreach track_y $ys { cut via3 $x $track_y }
        if {$net eq "VSS"} { cut via3 $x $strap_y }
    }
}
clash $trunks "metal4 trunk"
clash $high_trunks "metal5 trunk"

# WBL leaves its lane on metal5 for its trunk
hwire metal5 $stack_y [lane WBL] [dict get $trunk_x WBL]

# power gets a full-width track in every channel, the global inputs only in the first
# channel that lists them, where their port is
set crossed {}
set lines {}
dict for {channel nets} $tracks {
    dict for {net track_y} $nets {
        set xs {}
        if {[dict exists $reach $channel,$net]} { set xs [dict get $reach $channel,$net] }
        if {[dict exists $trunk_span $net]} { lappend xs {*}[dict get $trunk_x $net] }
        if {$net in {VDD VSS} || ($net in $globals && $net ni $crossed)} {
            lappend crossed $net
            rect metal3 0 [expr {$track_y - 0.1}] $width [expr {$track_y + 0.1}]
            lappend lines [list $net $track_y 0 $width]
        } elseif {[llength $xs]} {
            hwire metal3 $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            lappend lines [list $net $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
}

# nets sharing a track must stay apart along it
foreach first $lines {
    foreach second $lines {
        lassign $first net_a y_a left_a right_a
        lassign $second net_b y_b left_b right_b
        if {$net_a eq $net_b || $y_a != $y_b} continue
        if {$left_a < $right_b + 0.5 && $left_b < $right_a + 0.5} {
            puts stderr "metal3 track: $net_a ($left_a..$right_a) against $net_b ($left_b..$right_b) at $y_a"
            incr clashes
        }
    }
}
if {$clashes} { error "$clashes clashes" }

# ports of the periphery
foreach net {PRE SEN WB VDD} {
    dict for {channel nets} $tracks {
        if {[dict exists $nets $net]} {
            mark $net metal3 [expr {$width - 0.3}] [dict get $nets $net]
            break
        }
    }
}
foreach net $exits {
    mark $net [expr {$net in $upper ? "metal5" : "metal4"}] [dict get $trunk_x $net] $bottom_y
}

# write the GDS
select top cell
puts "column: [box values]"
gds write $output/column.gds
quit -noprompt
