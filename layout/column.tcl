# One column of ascgaincellbuffer: sixteen gain cells, reference row and periphery.
# Run from the project root with Magic and the kit's magicrc; writes build/layout/column.gds.
set output build/layout
file mkdir $output
snap internal

# The TopMetal1 over each MIM needs 1.64 um to the next cell's, which sets the 3.4 um pitch.
# The sense amplifier's pairs with their dummies set the 8 um width.
set width 8.0
set pitch 3.4
set rows 16

# bit-line lanes (metal2, the column's length)
set lane {WBL 1.88 VSS_A 2.58 RBL 3.28 VSS_B 3.98 RBLD 4.68 VSS_C 5.38}
proc lane {name} { return [dict get $::lane $name] }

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
proc cut {layer x y} {
    square $layer $x $y 0.1
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
}

# metal1 up to metal5 at one point, with pads large enough for the minimum area
proc stack {x y from to} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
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
    set cell [magic::gencell_makecell sg13g2::$model {*}$args viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    if {![info exists ::terminals($cell)]} {
        set current [cellname list self]
        load $cell
        set found {}
        set names {D S G}
        if {[dict exists $args nf] && [dict get $args nf] > 1} { set names {D0 S1 G} }
        foreach name $names {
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

# array cell
set mw [device sg13_hv_nmos w 0.3 l 0.6 topc 0 botc 1]
set ms [device sg13_lv_nmos w 0.3 l 0.4 topc 0 botc 1]
set mr [device sg13_lv_nmos w 0.5 l 0.3 topc 1 botc 0]
set cs [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2]

set sn_x 0.9
set sn_y 1.7
set wwl_y 0.3
set rwl_y 3.1
set read_y 2.3

load column_bit -silent
place_at $mw D $sn_x 1.0
place_at $ms D 1.31 $read_y
place_at $mr S [lane RBL] $read_y
place $cs 3.02 $sn_y

# storage node up to the MIM top plate
lassign [terminal $ms G] gx gy
set ms_gate_x [expr {1.31 - [lindex [terminal $ms D] 0] + $gx}]
set ms_gate_y [expr {$read_y - [lindex [terminal $ms D] 1] + $gy}]
rect metal1 0.795 0.9 1.005 1.845
rect metal1 0.795 1.45 [expr {$ms_gate_x + 0.1}] 1.65
rect metal1 [expr {$ms_gate_x - 0.105}] 1.45 [expr {$ms_gate_x + 0.105}] $ms_gate_y
stack $sn_x $sn_y 1 5
square metal5 $sn_x $sn_y 0.31
square via5 $sn_x $sn_y 0.31
rect metal6 [expr {$sn_x - 0.63}] [expr {$sn_y - 0.82}] 3.84 [expr {$sn_y + 0.82}]

# bottom plate, continuous along the column
rect metal5 1.42 0 4.62 $pitch
foreach name {VSS_A VSS_B} {
    stack [lane $name] $sn_y 2 5
}

# write device: gate to WWL, source to WBL
lassign [terminal $mw G] gx gy
lassign [terminal $mw D] dx dy
set mw_gate_x [expr {$sn_x - $dx + $gx}]
set mw_gate_y [expr {1.0 - $dy + $gy}]
rect metal1 1.045 [expr {$wwl_y - 0.145}] [expr {$mw_gate_x + 0.1}] $mw_gate_y
stack 1.15 $wwl_y 1 3
rect metal1 [expr {[lane WBL] - 0.15}] 0.895 [expr {[lane WBL] + 0.15}] 1.21
cut via1 [lane WBL] 1.05

# read path: MS drain and MR gate to RWL, X between them, MR source to RBL
set mr_x [expr {[lane RBL] - [lindex [terminal $mr S] 0]}]
set mr_gate_x [expr {$mr_x + [lindex [terminal $mr G] 0]}]
set mr_gate_y [expr {$read_y - [lindex [terminal $mr S] 1] + [lindex [terminal $mr G] 1]}]
rect metal1 1.205 $read_y 1.415 [expr {$rwl_y + 0.145}]
rect metal1 1.205 [expr {$mr_gate_y - 0.08}] [expr {$mr_gate_x + 0.13}] [expr {$mr_gate_y + 0.12}]
stack 1.31 $rwl_y 1 3
set ms_source [expr {1.31 + 0.78}]
set mr_drain [expr {[lane RBL] - 0.68}]
rect metal1 $ms_source [expr {$read_y - 0.1}] $mr_drain [expr {$read_y + 0.1}]
cut via1 [lane RBL] $read_y

# substrate tie
tap ptap [lane VSS_C] $read_y
cut via1 [lane VSS_C] $read_y

# lanes and word lines
foreach {name x} $lane {
    set half [expr {$name eq "WBL" ? 0.1 : 0.15}]
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $pitch
}
rect metal3 0 [expr {$wwl_y - 0.15}] $width [expr {$wwl_y + 0.15}]
rect metal3 0 [expr {$rwl_y - 0.15}] $width [expr {$rwl_y + 0.15}]

# idle read device on RBLD, gate and drain at VSS
load column_idle -silent
set idle_x [expr {[lane RBLD] - [lindex [terminal $mr S] 0]}]
place_at $mr S [lane RBLD] $read_y
cut via1 [lane RBLD] $read_y
cut via1 [lane VSS_B] $read_y
set idle_gate_x [expr {$idle_x + [lindex [terminal $mr G] 0]}]
rect metal1 [expr {[lane VSS_B] - 0.105}] $read_y [expr {[lane VSS_B] + 0.105}] [expr {$mr_gate_y + 0.12}]
rect metal1 [expr {[lane VSS_B] - 0.105}] [expr {$mr_gate_y - 0.08}] [expr {$idle_gate_x + 0.13}] [expr {$mr_gate_y + 0.12}]

# reference row: two strings of two MS, then two strings of two MR, into RBLD
load column_reference -silent
set ms_y 1.0
set ms_centres {2.6 3.89 5.18 6.47}
set mr_centres {3.1 4.34 5.53 6.72}
foreach centre $ms_centres {
    place $ms [expr {$centre - [lindex [terminal $ms D] 0] - 0.39}] [expr {$ms_y - [lindex [terminal $ms D] 1]}]
}
foreach centre $mr_centres {
    place $mr [expr {$centre - [lindex [terminal $mr D] 0] - 0.34}] [expr {$read_y - [lindex [terminal $mr D] 1]}]
}

# MS chain bridges (S1, XD, S2) and MR chain bridges (R1, RBLD, R2)
foreach {left right} {2.99 3.5 4.28 4.79 5.57 6.08} {
    rect metal1 $left [expr {$ms_y - 0.1}] $right [expr {$ms_y + 0.1}]
}
foreach {left right} {3.44 4.0 4.68 5.19 5.87 6.38} {
    rect metal1 $left [expr {$read_y - 0.1}] $right [expr {$read_y + 0.1}]
}
cut via1 [lane RBLD] $read_y

# XD: MS middle to both MR string ends
rect metal1 2.66 1.5 7.16 1.7
rect metal1 2.66 1.5 2.86 $read_y
rect metal1 6.96 1.5 7.16 $read_y
rect metal1 4.43 $ms_y 4.63 1.7

# VDUM on the MS gates
set ms_gate_dy [expr {[lindex [terminal $ms G] 1] - [lindex [terminal $ms D] 1]}]
set vdum_gate_y [expr {$ms_y + $ms_gate_dy}]
rect metal1 [lindex $ms_centres 0] [expr {$vdum_gate_y - 0.28}] [lindex $ms_centres end] [expr {$vdum_gate_y - 0.08}]
foreach centre $ms_centres {
    rect metal1 [expr {$centre - 0.105}] [expr {$vdum_gate_y - 0.28}] [expr {$centre + 0.105}] $vdum_gate_y
}
rect metal1 5.895 [expr {$wwl_y - 0.145}] 6.105 [expr {$vdum_gate_y - 0.08}]
stack 6.0 $wwl_y 1 3

# RWLD on the MR gates and the MS string ends
set rwld_gate_y [expr {$read_y - [lindex [terminal $mr D] 1] + [lindex [terminal $mr G] 1]}]
rect metal1 [lindex $mr_centres 0] [expr {$rwld_gate_y + 0.08}] 7.655 [expr {$rwld_gate_y + 0.28}]
foreach centre $mr_centres {
    rect metal1 [expr {$centre - 0.105}] $rwld_gate_y [expr {$centre + 0.105}] [expr {$rwld_gate_y + 0.28}]
}
rect metal1 7.445 $ms_y 7.655 [expr {$rwl_y + 0.145}]
rect metal1 6.86 [expr {$ms_y - 0.1}] 7.65 [expr {$ms_y + 0.1}]
stack 7.55 $rwl_y 1 3
rect metal1 1.21 [expr {$ms_y - 0.1}] 2.21 [expr {$ms_y + 0.1}]
rect metal1 1.205 $ms_y 1.415 [expr {$rwl_y + 0.145}]
stack 1.31 $rwl_y 1 3

# lanes, plate and row lines as in the array
foreach {name x} $lane {
    set half [expr {$name eq "WBL" ? 0.1 : 0.15}]
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $pitch
}
rect metal5 1.42 0 4.62 $pitch
rect metal3 0 [expr {$wwl_y - 0.15}] $width [expr {$wwl_y + 0.15}]
rect metal3 0 [expr {$rwl_y - 0.15}] $width [expr {$rwl_y + 0.15}]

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
set stack_y -0.4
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

# periphery in bands of one device type. Gates are wired up to metal3 tracks in the
# channel above their band, sources and drains down to the channel below; nets that
# span channels ride metal4 trunks. Each device is {model w l fingers gate contacts}.
set track_pitch 0.5
set globals {PRE SEN WB WLE VDD VSS}

set plan {
    channel {PRE SEN}
    nmos {
        {sg13_lv_nmos 1 0.13 1 SEN {ENB VSS}}
        {sg13_lv_nmos 0.5 0.13 1 PRE {RBL VSS}}
        {ptap VSS}
        {sg13_lv_nmos 0.5 0.13 1 PRE {VSS RBLD}}
        {sg13_lv_nmos 1 0.13 1 SEN {VSS ENBD}}
    }
    channel {VSS ENBD RBL RBLD ENB SEN}
    pmos {
        {sg13_lv_pmos 0.6 0.13 1 SEN {VDD ENB}}
        {ntap VDD}
        {sg13_lv_pmos 3 0.2 2 RBL {ENBD ENBD ENBD}}
        {sg13_lv_pmos 3 0.13 1 ENB {VDD TAIL}}
        {sg13_lv_pmos 3 0.2 2 RBLD {ENBD ENBD ENBD}}
        {ntap VDD}
        {sg13_lv_pmos 0.6 0.13 1 SEN {ENBD VDD}}
    }
    channel {ENBD ENB TAIL VDD RBL RBLD}
    pmos {
        {sg13_lv_pmos 2 0.2 1 VDD {VDD VDD}}
        {sg13_lv_pmos 2 0.2 4 RBL {TAIL XP TAIL XP TAIL}}
        {sg13_lv_pmos 2 0.2 4 RBLD {TAIL XN TAIL XN TAIL}}
        {sg13_lv_pmos 2 0.2 1 VDD {VDD VDD}}
    }
    channel {TAIL XP XN VDD OUTP OUTN}
    pmos {
        {sg13_lv_pmos 1 0.2 1 VDD {VDD VDD}}
        {sg13_lv_pmos 1 0.2 4 OUTP {XP OUTN XP OUTN XP}}
        {sg13_lv_pmos 1 0.2 4 OUTN {XN OUTP XN OUTP XN}}
        {sg13_lv_pmos 1 0.2 1 VDD {VDD VDD}}
    }
    channel {XP XN VDD OUTN OUTP ENB VSS}
    nmos {
        {sg13_lv_nmos 0.3 0.13 1 ENB {OUTP VSS}}
        {sg13_lv_nmos 1 0.3 1 VSS {VSS VSS}}
        {sg13_lv_nmos 1 0.3 1 OUTN {OUTP VSS}}
        {sg13_lv_nmos 1 0.3 1 OUTP {VSS OUTN}}
        {sg13_lv_nmos 1 0.3 1 VSS {VSS VSS}}
        {sg13_lv_nmos 0.3 0.13 1 ENB {VSS OUTN}}
    }
    channel {VSS OUTP OUTN QI QB}
    pmos {
        {sg13_lv_pmos 1 0.13 1 OUTP {VDD S1}}
        {sg13_lv_pmos 1 0.13 1 QI {S1 QB}}
        {sg13_lv_pmos 1 0.13 1 QB {QI S2}}
        {sg13_lv_pmos 1 0.13 1 OUTN {S2 VDD}}
        {sg13_lv_pmos 2 0.13 1 QB {Q VDD}}
        {ntap VDD}
    }
    channel {VDD S1 S2 Q QB QI OUTP OUTN}
    nmos {
        {sg13_lv_nmos 1 0.13 1 OUTP {VSS QB}}
        {sg13_lv_nmos 0.5 0.13 1 QB {VSS QI}}
        {sg13_lv_nmos 0.5 0.13 1 QI {QB VSS}}
        {sg13_lv_nmos 1 0.13 1 OUTN {QI VSS}}
        {sg13_lv_nmos 1 0.13 1 QB {Q VSS}}
        {ptap VSS}
    }
    channel {QB QI VSS Q WBB WB WLEB WLE}
    pmos {
        {sg13_lv_pmos 0.6 0.13 1 WLE {VDD WLEB}}
        {sg13_lv_pmos 0.15 0.13 1 WLE {L LK}}
        {sg13_lv_pmos 0.6 0.13 1 WLEB {L M}}
        {ntap VDD}
        {sg13_lv_pmos 0.3 0.13 1 WB {DL M}}
        {sg13_lv_pmos 0.3 0.13 1 WBB {M Q}}
        {sg13_lv_pmos 0.6 0.13 1 WB {WBB VDD}}
    }
    channel {Q M DL L LK VDD WBB WLEB WB WLE}
    nmos {
        {ptap VSS}
        {sg13_lv_nmos 0.3 0.13 1 WLE {VSS WLEB}}
        {sg13_lv_nmos 0.15 0.13 1 WLEB {L LK}}
        {sg13_lv_nmos 0.6 0.13 1 WLE {L M}}
        {sg13_lv_nmos 0.3 0.13 1 WBB {DL M}}
        {sg13_lv_nmos 0.3 0.13 1 WB {M Q}}
        {sg13_lv_nmos 0.3 0.13 1 WB {WBB VSS}}
    }
    channel {Q DL M LK VSS L LB WBB WLEB}
    pmos {
        {sg13_lv_pmos 0.6 0.13 1 L {VDD LB}}
        {sg13_lv_pmos 0.3 0.13 1 LB {LK VDD}}
        {sg13_lv_pmos 2 0.13 1 LB {VDD WBL}}
        {ntap VDD}
    }
    channel {VDD LK WBL LB L}
    nmos {
        {sg13_lv_nmos 0.3 0.13 1 L {VSS LB}}
        {sg13_lv_nmos 0.15 0.13 1 LB {LK VSS}}
        {sg13_lv_nmos 1 0.13 1 LB {VSS WBL}}
        {ptap VSS}
    }
    channel {LB LK WBL VSS VDD}
}

# metal4 trunks: net and x; each runs between the outermost tracks of its net
set trunk_x {
    VDD 0.4 VSS 7.6 RBL 3.28 RBLD 4.68 WBL 1.88 SEN 6.9 ENB 1.3 ENBD 6.2 TAIL 4.0
    XP 2.3 XN 5.7 OUTP 3.28 OUTN 4.68 QI 2.3 QB 5.7 Q 6.6
    WLE 1.1 WLEB 1.7 LK 2.45 L 3.05 M 3.9 DL 4.6 WB 5.3 WBB 5.95 LB 3.6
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
        return [dict create kind $kind width 0.5 contacts [list [list 0 $net]] gate {} via_y 0 half 0.2]
    }
    lassign $entry model w l fingers gate nets
    set cell [device $model w $w l $l nf $fingers topc 1 botc 0]
    set first [terminal $cell [expr {$fingers == 1 ? "D" : "D0"}]]
    set second [terminal $cell [expr {$fingers == 1 ? "S" : "S1"}]]
    lassign $first x0 y0
    set step [expr {[lindex $second 0] - $x0}]
    set middle [expr {$x0 + $fingers * $step / 2.0}]
    lassign [terminal $cell G] gx gy
    set gate_y [expr {$gy - $y0 + 0.07}]
    if {$fingers > 1} {
        set gate_x 0.0
    } else {
        set gate_x [expr {$gx - $middle}]
    }
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [list [expr {$index * $step - $fingers * $step / 2.0}] [lindex $nets $index]]
    }
    set via_y [expr {min(0.15 - max($w / 2.0 - 0.07, 0.105), $gate_y - 0.55)}]
    return [dict create kind mos cell $cell width [expr {$fingers * $step + 0.3}] \
        origin [list [expr {-$middle}] [expr {-$y0}]] contacts $contacts \
        gate [list $gate_x $gate_y $gate] fingers $fingers via_y $via_y half [expr {$w / 2.0}]]
}

# bands and channels, top to bottom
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
        foreach net $body {
            dict set tracks $channel_index $net $track_y
            set y $track_y
            set track_y [expr {$track_y - $track_pitch}]
        }
        continue
    }
    set shapes [lmap entry $body {shape $entry}]
    set total 0.0
    foreach item $shapes { set total [expr {$total + [dict get $item width]}] }
    set gap [expr {floor(100 * min(0.4, (7.7 - $total) / ([llength $shapes] - 1))) / 100.0}]
    if {$gap < 0.21} { error "band too wide: $body" }
    set top 0.0
    set bottom 0.0
    foreach item $shapes {
        if {[dict get $item gate] ne {}} { set top [expr {max($top, [lindex [dict get $item gate] 1])}] }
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
            lassign [dict get $item gate] gate_x gate_y gate_net
            set gx [expr {$centre_x + $gate_x}]
            set gy [expr {$centre_y + $gate_y}]
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
            cut via1 $gx $gy
            lappend stubs [list $channel_index $gate_net $gx $gy]
            foreach contact [dict get $item contacts] {
                lassign $contact dx net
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

# one well over each run of PMOS bands
foreach run $wells {
    lassign $run low high
    rect nwell 0 $low $width $high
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
    set x [dict get $trunk_x $net]
    set high [tcl::mathfunc::max {*}$ys]
    set low [tcl::mathfunc::min {*}$ys]
    if {$net in $from_array} { set high [expr {$net eq "VSS" ? $strap_y : $stack_y}] }
    if {$net in $exits} { set low $bottom_y }
    if {$high == $low} continue
    dict set trunk_span $net [list $low $high]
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
clash $trunks "metal4 trunk"
clash $high_trunks "metal5 trunk"
if {$clashes} { error "$clashes clashes" }

# power gets a full-width track in every channel, the global inputs only in the first
# channel that lists them, where their port is
set crossed {}
dict for {channel nets} $tracks {
    dict for {net track_y} $nets {
        set xs {}
        if {[dict exists $reach $channel,$net]} { set xs [dict get $reach $channel,$net] }
        if {[dict exists $trunk_span $net]} { lappend xs [dict get $trunk_x $net] }
        if {$net in {VDD VSS} || ($net in $globals && $net ni $crossed)} {
            lappend crossed $net
            rect metal3 0 [expr {$track_y - 0.1}] $width [expr {$track_y + 0.1}]
        } elseif {[llength $xs]} {
            hwire metal3 $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
}

# ports of the periphery
foreach net {PRE SEN WB WLE VDD} {
    dict for {channel nets} $tracks {
        if {[dict exists $nets $net]} {
            mark $net metal3 7.7 [dict get $nets $net]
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
