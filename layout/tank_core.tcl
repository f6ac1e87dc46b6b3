# tank_core: the cross-coupled core, its tail array and the switched bank, drawn with the kit's generators.
#
# Plan. Devices sit in rows centred on the differential axis (x = 0), with the coil's edge at the top.
# In a row every transistor takes its drain and gate up in metal2 to one metal3 track per net in the
# channel above, and its source down to one track per net in the channel below; a resistor takes its
# first end up and its second down. Fingers are combed in metal2 (even contacts to a bar above, odd
# ones to a bar below; metal1 only on the contacts' ends, so no full-height metal1 runs between drain
# and source) and their gates strapped in metal1. A net with tracks in more than one channel, or a
# port, gets one metal2 spine left of everything, except the nets that a drop from above joins in every
# channel: each bank plate (metal5 from its bit's bar) and each varactor gate (metal4 down the outer
# side). The ports run down their spines to the bottom edge, but VDD goes up and along the top edge
# to the axis, where the coil's tap lands between the trunks. The tank nets are those two metal5
# trunks, from the top edge through the pair rows, where the drain tracks are stacked up to them, to
# the MIM arrays just below. The N half of the bank is the mirror image of the P half, each switch
# half sits right under its own bit's columns, and metal2 stays out of the arrays.

# sizes (um) and unit counts
set pair_unit {w 5 l 0.15 nf 16}        ;# M20, M21: W 480, nf 96 each
set pair_units 6                        ;# units per device, half of them in each pair row
set tail_l 0.5
set tail_unit_w 8
set tail_diode {M5 NT 8}
set tail_switched {M5b ND5 4.9}         ;# the diode's part that AMP3 switches off
set tail_units {M10 TF 15 M11 TD0 1 M12 TD1 2 M13 TD2 4}   ;# fixed F, then the DAC's three lower bits
set ref_unit {w 1.6 l 1}
set ref_units {M4 NT 7 M60 SG2 1 M61 SG3 2 M62 SG4 4 M69 SG5 4 M75 SG6 2}   ;# mirrors of the PB diode M3
set ref_diode {M3 PB 5}                 ;# the PB diode, in units as the schematic draws it
set bank_unit 5.3
set bank_switch_w 8                     ;# finger width of M1, M6, M11, M16, M21
set bank_column 8                       ;# units in a column of the MIM arrays
set couple_cap 28                       ;# C11, C12: two units each
set vb_cap 20                           ;# C17
set bank_resistors {R1 50 R2 50 R3 50 R4 50 R5 50 R6 50 R7 50 R8 50 R9 50 R10 50 R11 40 R12 40 R13 24 R14 23 R15 108}
set res_segment 27                      ;# longest straight res_high_po piece; longer ones in series

# drawing rules of this plan
set gap 0.9                             ;# between devices in a row
set track_pitch 0.7
set tank_space 1.5                      ;# beside a tank net's track, for less coupling
set spine_pitch 1.0
set trunk {8 16}                        ;# |x| of the OUTP and OUTN trunks (metal5)
set wide {OUTP 1.0 OUTN 1.0 TAIL 0.8 VDD 0.6 VSS 0.6}
set trunk_nets {OUTP OUTN}
# EN's track keeps the tank's spacing too: beside AMP3's, its 100 ps edge lifted that input to 2.12 V at ff, 85 C
set quiet_nets {EN}
set ports {OUTP OUTN IBIAS NBIAS EN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 AMP0 AMP1 AMP2 AMP3 VDD VSS}

# devices: name kind {w l nf} {drain gate source} (kind n, p, r; a resistor lists its two ends)
proc mos {name kind w l nf nets} {return [list $name $kind [list w [expr {$w / $nf}] l $l nf $nf] $nets]}

# the pair: ABBA... in the upper row and BAAB... in the lower (common centroid in two dimensions),
# a one-finger dummy at each end
proc pair_row {pattern} {
    global pair_unit pair_units
    set row [list [list DP$pattern dummy {w 5 l 0.15 nf 1} TAIL]]
    for {set i 0} {$i < $pair_units} {incr i} {
        set side [string index $pattern [expr {$i % 4}]]
        # drains on the inner contacts (down), the tail on the outer ones (up), for the least drain area
        if {$side eq "A"} {set name M20 ; set nets {TAIL OUTN OUTP}} else {set name M21 ; set nets {TAIL OUTP OUTN}}
        lappend row [list ${name}_$pattern$i n $pair_unit $nets]
    }
    lappend row [list DQ$pattern dummy {w 5 l 0.15 nf 1} TAIL]
    return $row
}

# units spread evenly: each device's units at keys (i + 1/2) / count, sorted
proc spread {groups} {
    set keyed {}
    foreach group $groups {
        lassign $group name net count
        for {set i 0} {$i < $count} {incr i} {lappend keyed [list [expr {($i + 0.5) / $count}] $name $net $i]}
    }
    return [lsort -real -index 0 $keyed]
}

# the tail mirror: every device split in two halves, mirrored about the axis, the diode in the middle
proc tail_row {} {
    global tail_l tail_unit_w tail_units tail_diode tail_switched
    set half {}
    foreach unit [spread [concat [list [list {*}[lrange $tail_diode 0 1] 0]] [lmap {n d c} $tail_units {list $n $d $c}]]] {
        lassign $unit key name drain i
        lappend half [list $name $drain [expr {$tail_unit_w / 2.0}] $i]
    }
    lassign $tail_diode name drain w
    lassign $tail_switched sname sdrain sw
    set half [linsert $half 0 [list $name $drain [expr {$w / 2.0}] 0] [list $sname $sdrain [expr {$sw / 2.0}] 0]]
    set left {}
    set right {}
    foreach unit $half {
        lassign $unit name drain w i
        set device [list w $w l $tail_l nf 1]
        lappend right [list ${name}_r$i n $device [list $drain NT VSS]]
        set left [linsert $left 0 [list ${name}_l$i n $device [list $drain NT VSS]]]
    }
    set dummy [list w [expr {$tail_unit_w / 2.0}] l $tail_l nf 1]
    return [concat [list [list DT0 dummy $dummy VSS]] $left $right [list [list DT1 dummy $dummy VSS]]]
}

# the PMOS reference mirror: the PB diode's units spread among its mirrors' units, all of one size
proc reference_row {} {
    global ref_unit ref_units ref_diode
    lassign $ref_unit - w - l
    set row {}
    foreach unit [spread [lmap {n d c} [concat $ref_diode $ref_units] {list $n $d $c}]] {
        lassign $unit key name drain i
        lappend row [mos ${name}_$i p $w $l 1 [list $drain PB VDD]]
    }
    return $row
}

# a resistor in straight pieces in series, the inner nodes alternating below and above
proc res {name l a b} {
    global res_segment
    set pieces [expr {int(ceil($l / double($res_segment)))}]
    set piece [expr {$l / double($pieces)}]
    set out {}
    set top $a
    for {set i 1} {$i <= $pieces} {incr i} {
        set next [expr {$i == $pieces ? $b : "${name}_$i"}]
        if {$i % 2} {lappend out [list ${name}_$i r [list l $piece] [list $top $next]]} \
        else {lappend out [list ${name}_$i r [list l $piece] [list $next $top]]}
        set top $next
    }
    return $out
}

proc bank_res {name a b} {
    global bank_resistors
    return [res bank_$name [dict get $bank_resistors $name] $a $b]
}

proc amp_bits {kind} {
    set out {}
    for {set k 0} {$k < 4} {incr k} {
        set m [expr {30 + 6 * $k}]
        # AMP3's NAND drives M5b's switch itself, with no driver after it
        if {$kind eq "n"} {
            lappend out [mos M[expr {$m + 2}] n 2 0.15 1 [list A${k}N ENB NS$k]]
            lappend out [mos M[expr {$m + 3}] n 2 0.15 1 [list NS$k AMP$k VSS]]
            if {$k < 3} {lappend out [mos M[expr {$m + 5}] n 1 0.15 1 [list AE$k A${k}N VSS]]}
        } else {
            lappend out [mos M$m p 2 0.15 1 [list A${k}N ENB VDD]]
            lappend out [mos M[expr {$m + 1}] p 2 0.15 1 [list A${k}N AMP$k VDD]]
            if {$k < 3} {lappend out [mos M[expr {$m + 4}] p 2 0.15 1 [list AE$k A${k}N VDD]]}
        }
    }
    return $out
}

proc bank_bits {kind} {
    set out {}
    for {set k 0} {$k < 5} {incr k} {
        set m [expr {2 + 5 * $k}]
        if {$kind eq "n"} {
            lappend out [mos bank_M[expr {$m + 1}] n 1 0.15 1 [list BOFF$k BAND$k VSS]]
            lappend out [mos bank_M[expr {$m + 3}] n 1 0.15 1 [list BON$k BOFF$k VSS]]
        } else {
            lappend out [mos bank_M$m p 2 0.15 1 [list BOFF$k BAND$k VDD]]
            lappend out [mos bank_M[expr {$m + 2}] p 2 0.15 1 [list BON$k BOFF$k VDD]]
        }
    }
    return $out
}

# rows, top to bottom: name, bulk kind (n rows tap VSS, p rows sit in a well on the net given), devices;
# the MIM arrays go where the list says mim
set rows {}
lappend rows [list pair_upper n VSS [pair_row ABBA]]
lappend rows [list pair_lower n VSS [pair_row BAAB]]
lappend rows [list tail_switches n VSS [list \
    [mos M15 n 36 0.15 4 {TAIL ENB TF}] [mos M16 n 2 0.15 1 {TAIL AE0 TD0}] [mos M17 n 4 0.15 1 {TAIL AE1 TD1}] \
    [mos M18 n 8 0.15 2 {TAIL AE2 TD2}] [mos M19 n 8 0.15 1 {NT A3N ND5}]]]
lappend rows mim
# each switch in two halves, one right under its bit's columns on each side (a fifth field: bit, side),
# XP on the outer contacts of the left half and XN on those of the right, so that both switch nodes
# carry the same diffusion; each plate's drop from its bar takes the local half's outer contacts and
# the far half's inner ones, and only that one track crosses the axis
set switches {}
foreach k {0 1 2 3 4} m {1 6 11 16 21} {
    set nf [expr {1 << $k}]
    set w [expr {$nf * $bank_switch_w}]
    lappend switches [concat [mos bank_M${m}a n $w 0.15 $nf [list XP$k BON$k XN$k]] [list [list $k -1]]]
    lappend switches [concat [mos bank_M${m}b n $w 0.15 $nf [list XN$k BON$k XP$k]] [list [list $k 1]]]
}
lappend rows [list bank_switches n VSS $switches]
# the plates' bias resistors right under their switches, so that the plate's drop ends there
set bias {}
for {set k 0} {$k < 5} {incr k} {
    foreach side {-1 1} p {XP XN} r [list [expr {2 * $k + 1}] [expr {2 * $k + 2}]] {
        set bias [concat $bias [lmap piece [bank_res R$r BOFF$k $p$k] i {0 1} {concat $piece [list [list $k $side $i]]}]]
    }
}
lappend rows [list bias_res n VSS $bias]
lappend rows [list varactors p VCTRL [list [mos bank_M26 p 450 0.15 90 {VCTRL GP VCTRL}] \
    [mos bank_M27 p 450 0.15 90 {VCTRL GN VCTRL}]]]
# the varactors' gate resistors right under them, at the outer ends where the gate nets come down
lappend rows [list gate_res n VSS [concat \
    [lmap r [bank_res R11 VB GP] i {0 1} {concat $r [list [list edge -1 $i]]}] \
    [lmap r [bank_res R12 VB GN] i {0 1} {concat $r [list [list edge 1 $i]]}]]]
lappend rows [list tail n VSS [tail_row]]
lappend rows [list reference p VDD [reference_row]]
# the first enable inverter (M22, M23) comes last in its rows, so that EN's track is not beside ENN's:
# side by side they coupled 30 fF, and EN's edge kicked ENN 0.34 V above VDD
lappend rows [list core_p p VDD [concat [list \
    [mos M63 p 2 0.15 1 {NT B2N SG2}] [mos M64 p 2 0.15 1 {NT B3N SG3}] [mos M65 p 2 0.15 1 {NT B4N SG4}] \
    [mos M68 p 2 0.15 1 {NT B34N SG5}] [mos M74 p 2 0.15 1 {NT B34O SG6}] \
    [mos M70 p 2 0.15 1 {B34N BAND3 VDD}] [mos M71 p 2 0.15 1 {B34N BAND4 VDD}] \
    [mos M76 p 2 0.15 1 {B34O B3N VDD}] [mos M77 p 2 0.15 1 {B34O B4N VDD}] \
    [mos M24 p 4 0.15 1 {ENB ENN VDD}] [mos M66 p 2 0.15 1 {B2N BAND2 VDD}] \
    [mos M26 p 2 0.15 1 {B3N BAND3 VDD}] [mos M28 p 2 0.15 1 {B4N BAND4 VDD}]] [amp_bits p] \
    [list [mos M22 p 2 0.15 1 {ENN EN VDD}]]]]
lappend rows [list core_n n VSS [concat [list \
    [mos M1 n 4 1 1 {NBIAS NBIAS VSS}] [mos M2a n 4 1 1 {PB NBIAS VSS}] [mos M2b n 4 1 1 {PB NBIAS VSS}]] \
    [res R1 2 NBIAS IBIAS] [list \
    [mos M25 n 2 0.15 1 {ENB ENN VSS}] [mos M67 n 1 0.15 1 {B2N BAND2 VSS}] \
    [mos M27 n 1 0.15 1 {B3N BAND3 VSS}] [mos M29 n 1 0.15 1 {B4N BAND4 VSS}] \
    [mos M72 n 2 0.15 1 {B34N BAND3 NS34}] [mos M73 n 2 0.15 1 {NS34 BAND4 VSS}] \
    [mos M78 n 2 0.15 1 {B34O B3N NS43}] [mos M79 n 2 0.15 1 {NS43 B4N VSS}]] [amp_bits n] \
    [list [mos M23 n 1 0.15 1 {ENN EN VSS}]]]]
lappend rows [list bank_p p VDD [bank_bits p]]
lappend rows [list bank_n n VSS [bank_bits n]]
lappend rows [list bank_r n VSS [concat \
    [bank_res R13 VA VDD] [bank_res R14 VSS VA] [bank_res R15 VSS VB]]]
lappend rows [list gate_bias p VA [list [mos bank_M28 p 1 0.15 1 {VB VB VA}]]]

# ---------------------------------------------------------------- drawing helpers
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {return [format %.3fum [ongrid $v]]}
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
# via1 with 0.03 um more of each metal on the sides named (two adjacent sides need 0.085 um)
proc via1 {x y m1 m2} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} sides [list $m1 $m2] {
        set grow {}
        foreach side {w s e n} {lappend grow [expr {$side in $sides ? 0.16 : 0.13}]}
        rect $layer [expr {$x - [lindex $grow 0]}] [expr {$y - [lindex $grow 1]}] [expr {$x + [lindex $grow 2]}] [expr {$y + [lindex $grow 3]}]
    }
}
proc via2 {x y} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
# metal3 to metal5 on a 1.6 um square
proc stack35 {x y} {
    rect m3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}
proc stack45 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}
proc stack24 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# one generated cell for each set of parameters, measured once (um, about its origin)
array set cells {}
proc device_cell {kind params} {
    global cells
    set key "$kind $params"
    if {[info exists cells($key)]} {return $cells($key)}
    switch $kind {
        n - dummy {set gen sky130_fd_pr__nfet_01v8 ; set cont ndiffc}
        p {set gen sky130_fd_pr__pfet_01v8 ; set cont pdiffc}
        r {set gen sky130_fd_pr__res_high_po_0p35 ; set cont xpolycontact ; set params [dict merge {w 0.35} $params]}
        c {set gen sky130_fd_pr__cap_mim_m3_1 ; set cont mimcc}
    }
    # on wide fingers metal1 covers only the contact's end where the comb's via lands (drains at the
    # top, sources at the bottom), so that no full-height metal1 runs between drain and source
    set gparams $params
    if {$kind in {n p} && [dict get $params w] >= 3} {set gparams [dict merge $params {viasrc +5 viadrn -5}]}
    set name [magic::gencell_makecell sky130::$gen {*}$gparams guard 0]
    load $name
    select top cell
    set cell [box values]
    set info [list name $name cell [lmap v $cell {expr {$v * 0.005}}]]
    foreach {what layer} [list cont $cont gate polycont bottom via3] {
        select clear
        box values {*}$cell
        select area $layer
        if {![catch {select bbox} found] && [llength $found] == 4} {dict set info $what [lmap v $found {expr {$v * 0.005}}]}
    }
    select clear
    if {[info exists ::top]} {load $::top}
    set cells($key) $info
    return $info
}

# one transistor: comb, straps and pin stubs; returns its pins
proc draw_mos {kind params nets x y} {
    set info [device_cell $kind $params]
    lassign [dict get $info cont] cx0 cy0 cx1 cy1
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    set nf [dict get $params nf]
    set l [dict get $params l]
    set first [expr {$cx0 + 0.085}]
    set pitch [expr {($cx1 - 0.085 - $first) / $nf}]
    set pad [expr {$gy1 - 0.085}]
    set top [expr {$cy1 + 0.06}]
    set bottom [expr {$cy0 - 0.06}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $info name] child 0 0
    set pins {}
    if {$kind eq "dummy"} {
        # drain, source and both gate pads in one piece of metal1, taken down as the source
        set right [expr {$first + $nf * $pitch}]
        rect m1 [expr {$x + $first - 0.115}] [expr {$y - $pad - 0.115}] [expr {$x + $right + 0.115}] [expr {$y - $pad + 0.115}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$x + $first + $i * $pitch}]
            rect m1 [expr {$cx - 0.115}] [expr {$y - $pad}] [expr {$cx + 0.115}] [expr {$y + $cy0}]
        }
        rect m1 [expr {$x + $gx0 - 0.06}] [expr {$y + $pad - 0.115}] [expr {$x + $gx1 + 0.06}] [expr {$y + $pad + 0.2}]
        set cx [expr {$x + $first + $pitch / 2.0}]
        via1 $cx [expr {$y - $pad - 0.015}] {s e w} {s e w}
        lappend pins [list [lindex $nets 0] $cx [expr {$y - $pad - 0.145}] down]
        return $pins
    }
    lassign $nets drain gate source
    if {$nf == 1} {
        set dx [expr {$x + $first}]
        set sx [expr {$x + $first + $pitch}]
        via1 $dx [expr {$y + $top - 0.13}] {s e w} {n e w}
        via1 $sx [expr {$y + $bottom + 0.13}] {n e w} {s e w}
        set gx [expr {$dx + 0.48}]
        rect m1 [expr {min($x + $gx0 - 0.06, $gx - 0.13)}] [expr {$y + $pad - 0.115}] [expr {max($x + $gx1 + 0.06, $gx + 0.13)}] [expr {$y + $pad + 0.115}]
        via1 $gx [expr {$y + $pad + 0.015}] {n e w} {n e w}
        # the unused lower gate pad, grown to metal1's least area
        rect m1 [expr {$x + $gx0 - 0.06}] [expr {$y - $pad - 0.2}] [expr {$x + $gx1 + 0.06}] [expr {$y - $pad + 0.115}]
        lappend pins [list $drain $dx [expr {$y + $top - 0.26}] up] [list $gate $gx [expr {$y + $pad - 0.115}] up] \
            [list $source $sx [expr {$y + $bottom + 0.26}] down]
        return $pins
    }
    # fingers: even contacts are drains (up), odd ones sources (down); gate strap on the right
    set last [expr {$x + $first + $nf * $pitch}]
    set side [expr {$last + 0.5}]
    set bar [expr {$pad + 0.2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + $first + $i * $pitch}]
        if {$i % 2 == 0} {
            via1 $cx [expr {$y + $top - 0.13}] {s e w} {n e w}
            rect m2 [expr {$cx - 0.13}] [expr {$y + $top - 0.26}] [expr {$cx + 0.13}] [expr {$y + $bar + 0.4}]
        } else {
            via1 $cx [expr {$y + $bottom + 0.13}] {n e w} {s e w}
            rect m2 [expr {$cx - 0.13}] [expr {$y + $bottom + 0.26}] [expr {$cx + 0.13}] [expr {$y - $bar - 0.4}]
        }
    }
    rect m2 [expr {$x + $first - 0.13}] [expr {$y + $bar}] [expr {$last + 0.13}] [expr {$y + $bar + 0.4}]
    rect m2 [expr {$x + $first + $pitch - 0.13}] [expr {$y - $bar}] [expr {$last - $pitch + 0.13}] [expr {$y - $bar - 0.4}]
    set both [expr {$l < 0.26}]
    rect m1 [expr {$x + $first}] [expr {$y + $pad - 0.115}] [expr {$side + 0.13}] [expr {$y + $pad + 0.115}]
    if {$both} {
        rect m1 [expr {$x + $first}] [expr {$y - $pad - 0.115}] [expr {$side + 0.13}] [expr {$y - $pad + 0.115}]
        rect m1 [expr {$side - 0.13}] [expr {$y - $pad - 0.115}] [expr {$side + 0.13}] [expr {$y + $pad + 0.115}]
    }
    via1 $side [expr {$y + $pad + 0.015}] {n e w} {n e w}
    set mid [expr {$x + $first + $nf * $pitch / 2.0}]
    if {$drain eq $source} {
        # drain and source on one net (the varactors): the bars joined down the left side, so that only
        # the gate's track runs above
        rect m2 [expr {$x + $first - 0.45}] [expr {$y - $bar - 0.4}] [expr {$x + $first - 0.13}] [expr {$y + $bar + 0.4}]
        rect m2 [expr {$x + $first - 0.45}] [expr {$y - $bar - 0.4}] [expr {$x + $first + $pitch}] [expr {$y - $bar}]
        return [list [list $gate $side [expr {$y + $pad - 0.115}] up] [list $source $mid [expr {$y - $bar}] down]]
    }
    lappend pins [list $drain $mid [expr {$y + $bar}] up] [list $gate $side [expr {$y + $pad - 0.115}] up] \
        [list $source $mid [expr {$y - $bar}] down]
    return $pins
}

proc draw_res {params nets x y} {
    set info [device_cell r $params]
    lassign [dict get $info cell] x0 y0 x1 y1
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $info name] child 0 0
    via1 $x [expr {$y + $y1 - 0.2}] {s e w} {n e w}
    via1 $x [expr {$y + $y0 + 0.2}] {n e w} {s e w}
    return [list [list [lindex $nets 0] $x [expr {$y + $y1 - 0.33}] up] [list [lindex $nets 1] $x [expr {$y + $y0 + 0.33}] down]]
}

# substrate or well tap along the bottom of a row; returns its pin
proc draw_tap {kind net x0 x1 y} {
    if {$kind eq "n"} {set contact psc ; set diff psd} else {set contact nsc ; set diff nsd}
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $diff [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.05}] [expr {$y - 0.085}] [expr {$x1 - 0.05}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - 0.145}] [expr {$x1 + 0.05}] [expr {$y + 0.145}]
    via1 [expr {$x0 + 0.13}] $y {n s e w} {s e w}
    return [list $net [expr {$x0 + 0.13}] [expr {$y - 0.13}] down]
}

proc track_width {net} {
    global wide
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.34
}

# channel of tracks for a list of nets, starting at y and going down; returns {y_after {net y ...}}
proc channel {nets y} {
    global track_pitch trunk_nets quiet_nets tank_space
    set out {}
    set previous 0.34
    set last {}
    foreach net $nets {
        set w [track_width $net]
        set wide_apart [expr {$net in $trunk_nets || $last in $trunk_nets || $net in $quiet_nets || $last in $quiet_nets}]
        set space [expr {$wide_apart ? $tank_space : $track_pitch - 0.34}]
        set y [expr {$y - ($previous + $w) / 2.0 - $space}]
        lappend out $net $y
        set previous $w
        set last $net
    }
    return [list [expr {$y - $previous / 2.0 - 0.4}] $out]
}

# ---------------------------------------------------------------- tank geometry
lassign $trunk inner outer
set array_inner [expr {$outer + 3.0}]
set column_gap 1.8

# one cap column at |x| = xc, its top at ytop; plates reach metal5 by pads on their strips' ends,
# the top plate's at the lower end and the bottom plate's at the upper end ("down"), or the other way
proc place_cap {size ny xc ytop side dir} {
    set info [device_cell c [list w $size l $size nx 1 ny $ny]]
    lassign [dict get $info cell] x0 y0 x1 y1
    set yc [expr {$ytop - $y1}]
    box values [um [expr {$side * $xc}]] [um $yc] [um [expr {$side * $xc}]] [um $yc]
    if {$side > 0} {getcell [dict get $info name] h child 0 0} else {getcell [dict get $info name] child 0 0}
    lassign [dict get $info cont] t0 - t1 -
    lassign [dict get $info bottom] b0 - b1 -
    # the N side's cells are flipped, so each strip lands on the mirror image of its P-side place
    set xt [expr {$side * ($xc - ($t0 + $t1) / 2.0)}]
    set xb [expr {$side * ($xc - ($b0 + $b1) / 2.0)}]
    set ctop [expr {$yc + $y1}]
    set cbottom [expr {$yc + $y0}]
    # a single cap's strips stop short of its outline, so the pads reach 0.5 um into it
    if {$dir eq "down"} {set yt [expr {$cbottom - 0.3}] ; set yb [expr {$ctop + 0.3}]} \
    else {set yt [expr {$ctop + 0.3}] ; set yb [expr {$cbottom - 0.3}]}
    stack45 $xt $yt
    stack45 $xb $yb
    return [list $xt $xb $yt $yb [expr {$x1 - $x0}] $cbottom]
}
# metal5 bar through pads at y, from x0 to x1
proc bar {x0 x1 y} {rect m5 $x0 [expr {$y - 0.8}] $x1 [expr {$y + 0.8}]}

set bank_columns {}
for {set k 0} {$k < 5} {incr k} {
    set units [expr {1 << $k}]
    while {$units > 0} {
        set ny [expr {min($units, $bank_column)}]
        lappend bank_columns [list $k $ny]
        set units [expr {$units - $ny}]
    }
}
# centre |x| of each bit's columns, where its switch halves sit
set x $array_inner
set bit_centre {}
foreach column $bank_columns {
    lassign $column k ny
    lassign [dict get [device_cell c [list w $bank_unit l $bank_unit nx 1 ny $ny]] cell] cx0 - cx1 -
    dict lappend bit_centre $k $x [expr {$x + $cx1 - $cx0}]
    set x [expr {$x + $cx1 - $cx0 + $column_gap}]
}
dict for {k xs} $bit_centre {dict set bit_centre $k [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]}
set tallest 0
foreach column $bank_columns {set tallest [expr {max($tallest, [lindex $column 1])}]}
set mim_height 0
foreach probe [list [list $bank_unit $tallest] [list $couple_cap 2]] {
    lassign $probe size ny
    lassign [dict get [device_cell c [list w $size l $size nx 1 ny $ny]] cell] - py0 - py1
    set mim_height [expr {max($mim_height, $py1 - $py0 + 6.0)}]
}

# extra points that a track must reach: {net x layer y}, joined to that net's track nearest to y
set extra {}

proc draw_mim {top} {
    global bank_columns bank_unit couple_cap array_inner column_gap inner extra array_outer trunk_bottom
    set ctop [expr {$top - 1.1}]
    foreach side {-1 1} {
        if {$side < 0} {set p XP ; set gatenet GP} else {set p XN ; set gatenet GN}
        set x $array_inner
        set bars {}
        foreach column $bank_columns {
            lassign $column k ny
            set probe [device_cell c [list w $bank_unit l $bank_unit nx 1 ny $ny]]
            lassign [dict get $probe cell] cx0 - cx1 -
            lassign [place_cap $bank_unit $ny [expr {$x - $cx0}] $ctop $side down] xt xb yt yb width
            dict lappend bars $k $xt $yt
            set x [expr {$x + $width + $column_gap}]
        }
        # a bar under each bit's columns, on their top-plate strips, with a metal5 drop to the switch node's track
        dict for {k points} $bars {
            set xs {}
            foreach {xt yt} $points {lappend xs $xt}
            bar [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] $yt
            set drop [lindex [lsort -real -increasing [lmap v $xs {expr {abs($v)}}]] 0]
            lappend extra [list $p$k [expr {$side * $drop}] m5 $yt all]
        }
        # varactor coupling caps outboard; their gate net runs down the outer side in metal4
        set probe [device_cell c [list w $couple_cap l $couple_cap nx 1 ny 2]]
        lassign [dict get $probe cell] cx0 - cx1 -
        lassign [place_cap $couple_cap 2 [expr {$x - $cx0}] $ctop $side down] xt xb yt yb width
        set edge [expr {$x + $width + 3.0}]
        bar $xt [expr {$side * $edge}] $yt
        stack45 [expr {$side * $edge}] $yt
        lappend extra [list $gatenet [expr {$side * $edge}] m4 $yt all]
        # bottom-plate bar along the top, into the trunk
        bar [expr {$side * $inner}] [expr {$side * ($edge - 2.2)}] $yb
        set array_outer $edge
    }

    # the trunks end just past the arrays' tank bars
    set trunk_bottom [expr {$ctop - 1.0}]
}

# ---------------------------------------------------------------- rows
set top tank_core
cellname create $top
load $top
box values 0 0 0 0

# device outlines: left, right, bottom, top about the device's origin
proc measure {kind params} {
    set info [device_cell $kind $params]
    lassign [dict get $info cell] x0 y0 x1 y1
    if {$kind eq "r"} {return [list [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $y0 $y1]}
    lassign [dict get $info cont] cx0 cy0 cx1 cy1
    set last [expr {$cx1 - 0.085}]
    set right [expr {[dict get $params nf] > 1 ? $last + 0.75 : $x1 + 0.3}]
    return [list [expr {$x0 - 0.05}] $right $y0 $y1]
}

set y 0.0
set tracks {}
set reach [dict create]
set extent_left 0
foreach row $rows {
    if {$row eq "mim"} {
        set mim_top [expr {$y - 2.0}]
        draw_mim $mim_top
        set y [expr {$mim_top - $mim_height - 2.0}]
        continue
    }
    lassign $row rowname kind bulk devices
    set widths {}
    set high 0
    set low 0
    foreach device $devices {
        lassign $device name type params nets
        lassign [measure $type $params] left right bottom up
        lappend widths [expr {$right - $left}] $left
        set high [expr {max($high, $up + 0.6)}]
        set low [expr {min($low, $bottom - 0.6)}]
    }
    set total [expr {-$gap}]
    foreach {w left} $widths {set total [expr {$total + $w + $gap}]}
    set x [expr {-$total / 2.0}]
    set places {}
    foreach {w left} $widths {
        lappend places [ongrid [expr {$x - $left}]]
        set x [expr {$x + $w + $gap}]
    }
    # devices that name a bit and side are centred under that bit's columns (edge: at the arrays' outer edge)
    set i 0
    foreach device $devices {
        if {[llength $device] > 4} {
            lassign [lindex $device 4] k side n
            lassign [measure [lindex $device 1] [lindex $device 2]] left right
            if {$k eq "edge"} {set xc [expr {$array_outer - 2.0 - 2.5 * $n}]} \
            elseif {$n eq ""} {set xc [dict get $bit_centre $k]} else {set xc [expr {[dict get $bit_centre $k] + 2.5 * ($n - 0.5)}]}
            lset places $i [ongrid [expr {$side * $xc - ($left + $right) / 2.0}]]
        }
        incr i
    }
    set x0 [expr {min(-$total / 2.0, [tcl::mathfunc::min {*}$places] - 1.0)}]
    set x1 [expr {max($total / 2.0, -$x0)}]
    set extent_left [expr {min($extent_left, $x0 - 1.5)}]

    # nets of the two channels, in order of first use
    set upnets {}
    set downnets {}
    foreach device $devices {
        lassign $device name type params nets
        if {$type eq "dummy"} {set ups {} ; set downs $nets} elseif {$type eq "r"} {
            set ups [lrange $nets 0 0] ; set downs [lrange $nets 1 1]
        } elseif {[lindex $nets 0] eq [lindex $nets 2] && [dict get $params nf] > 1} {
            set ups [lrange $nets 1 1] ; set downs [lrange $nets 2 2]
        } else {set ups [lrange $nets 0 1] ; set downs [lrange $nets 2 2]}
        foreach net $ups {if {$net ni $upnets} {lappend upnets $net}}
        foreach net $downs {if {$net ni $downnets} {lappend downnets $net}}
    }
    if {$bulk ni $downnets} {lappend downnets $bulk}
    # the P side's tank and plate nets at one end of a channel, the N side's at the other, the rest
    # between them: N first above the devices and last below, so that neighbouring channels meet N to N
    # or P to P and no P track runs beside an N one
    foreach which {upnets downnets} first {N P} last {P N} {
        set list [set $which]
        set ends [lsearch -all -inline -regexp $list "^(OUT|X)$first\\d?\$"]
        set tails [lsearch -all -inline -regexp $list "^(OUT|X)$last\\d?\$"]
        if {[llength $ends] && [llength $tails]} {
            set $which [concat $ends [lsearch -all -inline -not -regexp $list {^(OUT|X)[PN]\d?$}] $tails]
        }
    }

    lassign [channel $upnets $y] y upper
    set centre [ongrid [expr {$y - $high}]]
    puts "row $rowname: [llength $devices] devices at y = [format %.2f $centre], x from [format %.2f $x0] to [format %.2f $x1]"
    set tapy [ongrid [expr {$centre + $low - 0.5}]]
    lassign [channel $downnets [expr {$tapy - 0.4}]] y lower

    set pins {}
    foreach device $devices place $places {
        lassign $device name type params nets
        if {$type eq "r"} {set pins [concat $pins [draw_res $params $nets $place $centre]]} \
        else {set pins [concat $pins [draw_mos $type $params $nets $place $centre]]}
    }
    lappend pins [draw_tap $kind $bulk [expr {$x0 - 0.9}] [expr {$x1 - 0.3}] $tapy]
    if {$kind eq "p"} {rect nwell [expr {$x0 - 1.4}] [expr {$tapy - 0.5}] [expr {$x1 + 0.5}] [expr {$centre + $high - 0.3}]}

    # straight drops from every pin to its net's track
    foreach pin $pins {
        lassign $pin net px py dir
        if {$dir eq "up"} {set ty [dict get $upper $net]} else {set ty [dict get $lower $net]}
        rect m2 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$ty + ($dir eq "up" ? 0.19 : -0.19)}]
        via2 $px $ty
        dict lappend reach $net,$ty $px
    }
    foreach {net ty} [concat $upper $lower] {lappend tracks [list $net $ty]}
    set y [expr {$y - 1.0}]
}
set rows_bottom $y

# VB decoupling under the last row, its bottom plate to VSS's spine
set probe [device_cell c [list w $vb_cap l $vb_cap nx 1 ny 1]]
lassign [dict get $probe cell] vx0 - vx1 -
lassign [place_cap $vb_cap 1 [expr {$array_inner - $vx0}] [expr {$rows_bottom - 3.0}] -1 up] xt xb yt yb
set vb_edge [expr {-($array_outer + 3.0)}]
bar $vb_edge $xt $yt
stack45 $vb_edge $yt
lappend extra [list VB $vb_edge m4 $yt]
set vss_bar $yb
set vss_x $xb
set bottom_edge [expr {$yb - 3.0}]

# trunks, from the coil's edge down to the arrays
foreach side {-1 1} {rect m5 [expr {$side * $inner}] 1.5 [expr {$side * $outer}] $trunk_bottom}

# ---------------------------------------------------------------- spines, tracks, ports
set count [dict create]
foreach track $tracks {dict incr count [lindex $track 0]}
set spined {}
# nets that a metal5 drop joins in every channel need no spine
set dropped {}
foreach point $extra {if {[lindex $point 4] eq "all"} {lappend dropped [lindex $point 0]}}
dict for {net n} $count {
    if {$net ni $trunk_nets && $net ni $dropped && ($n > 1 || $net in $ports)} {lappend spined $net}
}
set spine_x [dict create]
set x [expr {min($extent_left, -($array_outer + 8.0)) - 2.0}]
foreach net [lsort $spined] {
    dict set spine_x $net $x
    set x [expr {$x - $spine_pitch}]
}
bar [dict get $spine_x VSS] $vss_x $vss_bar
stack45 [dict get $spine_x VSS] $vss_bar
stack24 [dict get $spine_x VSS] $vss_bar

# each extra point joins its net's nearest track by a straight wire, or all its tracks
foreach point $extra {
    lassign $point net px layer from how
    set near {}
    set all {}
    foreach track $tracks {
        lassign $track tnet ty
        if {$tnet ne $net} continue
        lappend all $ty
        if {$near eq "" || abs($ty - $from) < abs($near - $from)} {set near $ty}
    }
    set joined [expr {$how eq "all" ? $all : [list $near]}]
    set far $near
    foreach ty $joined {if {abs($ty - $from) > abs($far - $from)} {set far $ty}}
    if {$layer eq "m5"} {rect m5 [expr {$px - 0.8}] $from [expr {$px + 0.8}] $far} \
    else {rect m4 [expr {$px - 0.5}] $from [expr {$px + 0.5}] $far}
    foreach ty $joined {
        rect m3 [expr {$px - 0.3}] [expr {$ty - 0.17}] [expr {$px + 0.3}] [expr {$ty + 0.17}]
        rect via3 [expr {$px - 0.16}] [expr {$ty - 0.16}] [expr {$px + 0.16}] [expr {$ty + 0.16}]
        if {$layer eq "m5"} {stack45 $px $ty} else {rect m4 [expr {$px - 0.5}] [expr {$ty - 0.5}] [expr {$px + 0.5}] [expr {$ty + 0.5}]}
        dict lappend reach $net,$ty $px
    }
}
# the pair's drain tracks, each stacked up to its own trunk
foreach track $tracks {
    lassign $track net ty
    if {$net in $trunk_nets} {
        set px [expr {($net eq "OUTP" ? -1 : 1) * ($inner + $outer) / 2.0}]
        stack35 $px $ty
        dict lappend reach $net,$ty $px
    }
}

foreach track $tracks {
    lassign $track net ty
    set xs [dict get $reach $net,$ty]
    if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
    set hw [expr {[track_width $net] / 2.0}]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$ty - $hw}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$ty + $hw}]
}

dict for {net sx} $spine_x {
    set ys {}
    foreach track $tracks {
        lassign $track tnet ty
        if {$tnet eq $net} {lappend ys $ty ; via2 $sx $ty}
    }
    if {$net in $ports} {lappend ys [expr {$net eq "VDD" ? 0.75 : $bottom_edge}]}
    if {$net eq "VSS"} {lappend ys $vss_bar}
    rect m2 [expr {$sx - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.2}] [tcl::mathfunc::max {*}$ys]
    if {$net in $ports && $net ne "VDD"} {
        box values [um [expr {$sx - 0.2}]] [um $bottom_edge] [um [expr {$sx + 0.2}]] [um [expr {$bottom_edge + 0.6}]]
        label $net c m2
    }
}

# the coil's edge: PLUS on OUTP's trunk, MINUS on OUTN's, and the tap on VDD brought along the edge
set vdd_x [dict get $spine_x VDD]
stack24 $vdd_x 0.75
rect m4 [expr {$vdd_x - 0.3}] 0 2.0 1.5
box values [um -2] [um 0] [um 2] [um 1.5]
label VDD c m4
foreach {net side} {OUTP -1 OUTN 1} {
    box values [um [expr {$side * $outer}]] [um -0.5] [um [expr {$side * $inner}]] [um 1.5]
    label $net c m5
}

select top cell
puts "tank_core: [format %.1f [expr {[box width] * 0.005}]] x [format %.1f [expr {[box height] * 0.005}]] um"
file mkdir build/layout
gds write build/layout/tank_core.gds
quit -noprompt
