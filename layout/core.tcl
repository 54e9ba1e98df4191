# Groundquiet core: preamp, storage capacitors and latch, drawn from the kit's generators
# Run in build/layout (make layout): writes core.mag, core.gds and the device cells there.
# Rows of devices, each with a source/drain channel below and a gate channel above;
# channel tracks on Metal3, stubs on Metal2, one Metal4 trunk for each net that leaves a channel.
# Everything is placed from the generated cells' own extents: a size change moves the rest.

# ---- sizes (um): fingers as in circuit/preamp.spice, azstore.spice and latch.spice
# preamp pair XM1/XM2: w=8u ng=8, each side in two halves for ABBA
set P_PAIR_L   0.5
set P_PAIR_WF  1.0
set P_PAIR_NF  4
# replica pair XRA/XRB, one pair finger
set P_REP_L    $P_PAIR_L
set P_REP_W    1.0
# cascodes XM1C/XM2C: w=32u l=1u ng=8
set P_CAS_L    1.0
set P_CAS_WF   4.0
set P_CAS_NF   8
# cascode gate XMPF (own well) and its source XMPB
set P_CG_L     4.0
set P_CG_W     1.0
# loads XM3/XM4: w=8u l=4u ng=8, each in two halves for ABBA
set P_LOAD_L   4.0
set P_LOAD_WF  1.0
set P_LOAD_NF  4
# triode XM5/XM6
set P_TRI_L    19.5
set P_TRI_W    0.5
# clamp XMK1/XMK2
set P_CLAMP_L  1.0
set P_CLAMP_W  1.0
# tail XMT: w=6u l=6u ng=8, in two halves around a tap; replica tail XMR one finger
set P_TAIL_L   6.0
set P_TAIL_WF  0.75
set P_TAIL_NF  4
# replica cascode XRC: w=8u l=1u ng=2
set P_RC_L     1.0
set P_RC_WF    4.0
set P_RC_NF    2
# sense diode XMD and mirror XMP: w=16u l=1u ng=16
set P_MIR_L    1.0
set P_MIR_WF   1.0
set P_MIR_NF   16
# mirror XMQD/XMQ
set P_MQ_L     4.0
set P_MQ_W     1.0
# reference XMB: w=2u l=4u ng=2
set P_REF_L    4.0
set P_REF_WF   1.0
set P_REF_NF   2
# loop capacitor XCV
set P_CV_W     14.0
set P_CV_L     14.0
# storage: azo driver, capacitors XCP/XCN, reset switches XSP/XSN
set A_DRVP_W   0.5
set A_DRVN_W   0.3
set A_DRV_L    0.13
set A_CST_W    24.5
set A_CST_L    24.5
set A_SW_W     0.3
set A_SW_L     0.13
# latch: clock buffers, tail (in two halves), pair (w=2u in two halves), loads, reset, stage 2
# (set devices, their gates' switches, replica and sink, the keepers and their clock
# device), feet, output buffer
set L_BUF_L    0.13
set L_BUFN_W   0.15
set L_BUFP_W   0.3
set L_TAIL_W   12.0
set L_TAIL_L   6.0
set L_PAIR_W   1.0
set L_PAIR_L   0.3
set L_CATCH_W  0.5
set L_CATCH_L  0.3
set L_LOAD_W   2.0
set L_LOAD_L   0.5
set L_RST_W    2.0
set L_RST_L    0.13
set L_SET_W    2.0
set L_SET_L    0.13
set L_SW_W     0.3
set L_SW_L     1.0
set L_SINK_W   0.8
set L_SINK_L   6.0
set L_KEEP_W   0.3
set L_KEEP_L   0.13
set L_HOLD_W   0.3
set L_HOLD_L   0.13
set L_FOOT_W   6.0
set L_FOOT_L   6.0
set L_O1N_W    0.15
set L_O1P_W    0.3
set L_O2N_W    0.3
set L_O2P_W    0.6
# noise capacitors: preamp outputs and latch stage-1 nodes to vss (0 = none); set-gate coupling
set P_COUT_W   10.0
set L_CX_W     0
set L_CC_W     4.2

# ---- drawing rules (um)
set GAP     1.0   ;# between devices in a row
set WGAP    3.0   ;# between wells of different nets
set PITCH   0.8   ;# channel track pitch: 0.56 um gaps against sidewall coupling
set TW      0.24  ;# Metal3 track width
set KW      0.3   ;# Metal4 trunk width
set KPITCH  1.4   ;# trunk slot pitch, wide against sidewall coupling
set CGAP    3.0   ;# between capacitors

# ---- devices: name kind w(finger) l nf even-columns odd-columns gate well
# kind n or p; columns 0,2,.. take the even net; a one-finger device has drain 0, source 1
# the right-hand device of a mirrored pair lists its columns in mirror order
set devs {}
proc dev {name kind w l nf even odd gate {well ""}} {
    global devs
    dict set devs $name [dict create kind $kind w $w l $l nf $nf even $even odd $odd gate $gate well $well]
}
proc cap {name w top bot} {
    global devs
    dict set devs $name [dict create kind c w $w l $w top $top bot $bot]
}

# preamp
dev M1a   n $P_PAIR_WF $P_PAIR_L $P_PAIR_NF p.tail p.x1 inp
dev M1b   n $P_PAIR_WF $P_PAIR_L $P_PAIR_NF p.tail p.x1 inp
dev M2a   n $P_PAIR_WF $P_PAIR_L $P_PAIR_NF p.tail p.x2 inn
dev M2b   n $P_PAIR_WF $P_PAIR_L $P_PAIR_NF p.tail p.x2 inn
dev PDL   n $P_PAIR_WF $P_PAIR_L 1 vss vss vss
dev PDR   n $P_PAIR_WF $P_PAIR_L 1 vss vss vss
dev M1C   n $P_CAS_WF $P_CAS_L $P_CAS_NF p.x1 outn p.cg
dev M2C   n $P_CAS_WF $P_CAS_L $P_CAS_NF p.x2 outp p.cg
dev MTa   n $P_TAIL_WF $P_TAIL_L $P_TAIL_NF vss p.tail p.vt
dev MTb   n $P_TAIL_WF $P_TAIL_L $P_TAIL_NF vss p.tail p.vt
dev MR    n $P_TAIL_WF $P_TAIL_L 1 p.rt vss p.vt
dev RA    n $P_REP_W $P_REP_L 1 p.rd p.rt inp
dev RB    n $P_REP_W $P_REP_L 1 p.rt p.rd inn
dev RC    n $P_RC_WF $P_RC_L $P_RC_NF p.rd p.d p.cg
dev MQD   n $P_MQ_W $P_MQ_L 1 p.q vss p.q
dev MQ    n $P_MQ_W $P_MQ_L 1 p.vt vss p.q
dev MPF   p $P_CG_W $P_CG_L 1 vss p.cg p.tail p.cg
dev MPB   p $P_CG_W $P_CG_L 1 p.cg vdd vbp vdd
dev M3a   p $P_LOAD_WF $P_LOAD_L $P_LOAD_NF vdd outp vbp vdd
dev M3b   p $P_LOAD_WF $P_LOAD_L $P_LOAD_NF vdd outp vbp vdd
dev M4a   p $P_LOAD_WF $P_LOAD_L $P_LOAD_NF vdd outn vbp vdd
dev M4b   p $P_LOAD_WF $P_LOAD_L $P_LOAD_NF vdd outn vbp vdd
dev M5    p $P_TRI_W $P_TRI_L 1 vcm outp vss vdd
dev M6    p $P_TRI_W $P_TRI_L 1 outn vcm vss vdd
dev MK1   p $P_CLAMP_W $P_CLAMP_L 1 outn outp outn vdd
dev MK2   p $P_CLAMP_W $P_CLAMP_L 1 outn outp outp vdd
dev MD    p $P_MIR_WF $P_MIR_L $P_MIR_NF vdd p.d p.d vdd
dev MP    p $P_MIR_WF $P_MIR_L $P_MIR_NF vdd p.q p.d vdd
dev MB    p $P_REF_WF $P_REF_L $P_REF_NF vdd p.vt vbp vdd
cap CV    $P_CV_W p.vt vss
# storage
dev DRP   p $A_DRVP_W $A_DRV_L 1 a.azob vdd azo vdd
dev DRN   n $A_DRVN_W $A_DRV_L 1 a.azob vss azo
dev SP    p $A_SW_W $A_SW_L 1 vrl lp a.azob vdd
dev SN    p $A_SW_W $A_SW_L 1 ln vrl a.azob vdd
cap CP    $A_CST_W lp outp
cap CN    $A_CST_W ln outn
# latch
dev B1N   n $L_BUFN_W $L_BUF_L 1 l.ck1 vss clk
dev B1P   p $L_BUFP_W $L_BUF_L 1 l.ck1 vddd clk vddd
dev B2N   n $L_BUFN_W $L_BUF_L 1 l.ck2 vss l.ck1
dev B2P   p $L_BUFP_W $L_BUF_L 1 l.ck2 vddd l.ck1 vddd
dev B3N   n $L_BUFN_W $L_BUF_L 1 l.rstb vss l.ck2
dev B3P   p $L_BUFP_W $L_BUF_L 1 l.rstb vdd l.ck2 vdd
dev LTa   n [expr {$L_TAIL_W / 2.0}] $L_TAIL_L 1 vss l.tail vbl
dev LTb   n [expr {$L_TAIL_W / 2.0}] $L_TAIL_L 1 l.tail vss vbl
dev L1a   n $L_PAIR_W $L_PAIR_L 1 l.tail l.xn lp
dev L1b   n $L_PAIR_W $L_PAIR_L 1 l.xn l.tail lp
dev L2a   n $L_PAIR_W $L_PAIR_L 1 l.xp l.tail ln
dev L2b   n $L_PAIR_W $L_PAIR_L 1 l.tail l.xp ln
dev LMC   n $L_CATCH_W $L_CATCH_L 1 vdd l.tail vrl
dev LDL   n $L_PAIR_W $L_PAIR_L 1 vss vss vss
dev LDR   n $L_PAIR_W $L_PAIR_L 1 vss vss vss
dev L6    p $L_LOAD_W $L_LOAD_L 1 l.xn vdd l.xp vdd
dev L7    p $L_LOAD_W $L_LOAD_L 1 vdd l.xp l.xn vdd
dev L5    p $L_RST_W $L_RST_L 1 l.xp l.xn l.rstb vdd
dev L8    p $L_SET_W $L_SET_L 1 vddd l.q l.g8 vddd
dev L9    p $L_SET_W $L_SET_L 1 l.qb vddd l.g9 vddd
dev LS8   p $L_SW_W $L_SW_L 1 l.vset l.g8 l.ck1 vddd
dev LS9   p $L_SW_W $L_SW_L 1 l.g9 l.vset l.ck1 vddd
dev LR    p $L_SET_W $L_SET_L 1 l.vset vddd l.vset vddd
dev LRS   n $L_SINK_W $L_SINK_L 1 l.vset vss vbl
dev LKC   p $L_KEEP_W $L_KEEP_L 1 l.kp vddd l.ck1 vddd
dev LKQ   p $L_KEEP_W $L_KEEP_L 1 l.kp l.q l.qb vddd
dev LKQB  p $L_KEEP_W $L_KEEP_L 1 l.qb l.kp l.q vddd
dev L10   n $L_HOLD_W $L_HOLD_L 1 l.q l.footq l.qb
dev L11   n $L_HOLD_W $L_HOLD_L 1 l.footqb l.qb l.q
dev LFQ   n $L_FOOT_W $L_FOOT_L 1 l.footq vss vbl
dev LFQB  n $L_FOOT_W $L_FOOT_L 1 vss l.footqb vbl
dev O1N   n $L_O1N_W $L_BUF_L 1 l.qo vss l.q
dev O1P   p $L_O1P_W $L_BUF_L 1 l.qo vddd l.q vddd
dev O2N   n $L_O2N_W $L_BUF_L 1 dec vss l.qo
dev O2P   p $L_O2P_W $L_BUF_L 1 dec vddd l.qo vddd

# noise and set-gate capacitors; the storage pair side by side at the axis
set capsL {CN}
set capsR {CP}
cap CC8 $L_CC_W l.g8 l.xn
cap CC9 $L_CC_W l.g9 l.xp
set capsL [linsert $capsL 0 CC9]
lappend capsR CC8
if {$L_CX_W > 0} {
    cap CXN $L_CX_W l.xn vss
    cap CXP $L_CX_W l.xp vss
    set capsL [linsert $capsL 0 CXP]
    lappend capsR CXN
}
if {$P_COUT_W > 0} {
    cap CON $P_COUT_W outn vss
    cap COP $P_COUT_W outp vss
    set capsL [linsert $capsL 0 CON]
    lappend capsR COP
}

# ---- rows, bottom to top; tap:NET is a substrate or well tie, gap a well break
# ^ITEM sits centred on the axis x = 0, a row without one is centred. The latch mirrors about the
# axis, one side of each pair a side, so that its nodes see the same wires; the clock and output
# buffers have rows of their own below it. Its input pair is mirrored, not interleaved: ABBA would
# cross xn and xp, and the counter's offset measurement removes a gradient's few tens of uV.
set rows [list \
    [list n {tap:vss MTa tap:vss MR MQD RA ^tap:vss RB MQ RC tap:vss MTb tap:vss}] \
    [list n {tap:vss M1C tap:vss PDL M1a M2a ^tap:vss M2b M1b PDR tap:vss M2C tap:vss}] \
    [list p {tap:vdd M4a tap:vdd M3a ^tap:vdd M3b tap:vdd M4b tap:vdd}] \
    [list p {tap:vdd MK1 M6 ^tap:vdd M5 MK2 tap:vdd}] \
    [list p {MPF tap:p.cg gap tap:vdd MPB MB tap:vdd MD tap:vdd MP tap:vdd}] \
    [list n {tap:vss B1N B2N B3N DRN O2N tap:vss}] \
    [list p {tap:vdd B3P DRP tap:vdd gap tap:vddd B1P B2P O2P tap:vddd}] \
    [list n {tap:vss LFQB L11 ^tap:vss L10 LFQ O1N tap:vss LRS tap:vss}] \
    [list p {tap:vddd LKQB LS9 L9 ^LKC L8 LS8 LKQ tap:vddd O1P LR tap:vddd}] \
    [list p {tap:vdd SN L7 ^L5 L6 SP tap:vdd}] \
    [list n {LTa tap:vss LDL L2a L2b tap:vss ^LMC tap:vss L1b L1a LDR tap:vss LTb}] \
]
# the loop capacitor on the axis, between the storage pair: beyond COP, its plate 4.6 um from
# COP's gave outp 0.3 fF more than outn to p.vt (signoff extract)
set caps [concat $capsL CV $capsR]
# every device placed once
set placed_all $caps
foreach row $rows { foreach it [lindex $row 1] { set it [string trimleft $it ^]; if {[dict exists $devs $it]} { lappend placed_all $it } } }
foreach name [dict keys $devs] {
    if {[llength [lsearch -all $placed_all $name]] != 1} { error "device $name is placed [llength [lsearch -all $placed_all $name]] times" }
}

# mirror pairs, left net first: the left one's trunk left of the axis, the right one's mirrored
set mirrors {{outn outp} {inp inn} {p.x1 p.x2} {ln lp} {l.footqb l.footq} {l.qb l.q} {l.g9 l.g8} {l.xp l.xn}}
set partner {}
foreach pr $mirrors { lassign $pr a b; dict set partner $a $b; dict set partner $b $a }
set signal {l.xp l.xn ln lp outn outp inp inn p.x1 p.x2}
set blocked {}    ;# devices no other net's trunk passes over: x1 x2 y1 y2

# ---- helpers
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc via {layer x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# extents and labels of a generated cell, in um about its origin
proc magread {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set unit 0.01
    set layer ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer eq "checkpaint"} continue
            set x1 [expr {min($x1, $a * $unit)}]; set y1 [expr {min($y1, $b * $unit)}]
            set x2 [expr {max($x2, $c * $unit)}]; set y2 [expr {max($y2, $d * $unit)}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> a b c d name]} {
            lappend labels [list $name [expr {($a + $c) / 2.0 * $unit}] [expr {($b + $d) / 2.0 * $unit}]]
        }
    }
    return [list [list $x1 $y1 $x2 $y2] $labels]
}

# ---- generate the device cells
load core
foreach name [dict keys $devs] {
    set d [dict get $devs $name]
    set kind [dict get $d kind]
    if {$kind eq "c"} {
        set g [magic::gencell_makecell sg13g2::cap_cmim w [dict get $d w] l [dict get $d l]]
    } else {
        set gen [expr {$kind eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        set g [magic::gencell_makecell $gen w [dict get $d w] l [dict get $d l] nf [dict get $d nf] \
                   guard 0 topc 1 botc 0 full_metal 1 viagate 0 conn_gates 1]
    }
    writeall force $g
    lassign [magread $g] bb labels
    dict set devs $name cell $g
    dict set devs $name bb $bb
    dict set devs $name labels $labels
}
load core

# ---- tie cells (drawn in the top cell): 1 um of tap diffusion, contact, Metal1 and a Via1 below
set TAPW 1.0
set TAPH 1.6
proc draw_tap {kind x y} {
    global TAPW TAPH
    set diff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set cx [expr {$x + $TAPW / 2.0}]
    rect $diff $x $y [expr {$x + $TAPW}] [expr {$y + $TAPH}]
    rect $cont [expr {$cx - 0.25}] [expr {$y + 0.8}] [expr {$cx + 0.25}] [expr {$y + 1.3}]
    rect metal1 [expr {$cx - 0.35}] [expr {$y + 0.2}] [expr {$cx + 0.35}] [expr {$y + 1.4}]
    via via1 $cx [expr {$y + 0.45}]
    return [list $cx [expr {$y + 0.45}]]
}

# ---- rows: extents, pins and channel nets
# a pin: net x y side (sd: Metal2 stub down, g: gate riser up, c: Metal4 stub down)
proc item_size {kind it} {
    global devs TAPW TAPH WGAP GAP
    if {$it eq "gap"} { return [list [expr {$WGAP - $GAP}] 0] }
    if {[string match tap:* $it]} { return [list $TAPW $TAPH] }
    lassign [dict get $devs $it bb] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

set chans {}      ;# list of {ybase dir pins}: dir -1 tracks below ybase, +1 above
set y 0.0
set wells {}      ;# well rectangles: net x1 y1 x2 y2

# a channel's levels, nearest the row first: single nets, then mirror pairs, which thus cross no
# other net's stub. A pair each on its own side shares one level; a pair on both sides (ABBA,
# cross-coupled) takes two, each between vss shields, so both see the same neighbours; which of
# the two lies nearer the row alternates from one such channel to the next (draw 1 counts them).
# Stage 2 switches only after the decision: its pair takes empty levels, lighter than shields.
set stacked {}
proc levels {pins {draw 0}} {
    global partner mirrors stacked
    set xs {}
    foreach p [lsort -real -index 1 $pins] { dict lappend xs [lindex $p 0] [lindex $p 1] }
    set lv {}
    set lone 0
    foreach net [dict keys $xs] {
        if {![dict exists $partner $net] || ![dict exists $xs [dict get $partner $net]]} { lappend lv [list $net] }
        if {[dict exists $partner $net] && ![dict exists $xs [dict get $partner $net]]} { set lone 1 }
    }
    # a pair net without its partner here keeps a level's distance from the pairs
    if {$lone} { lappend lv {} }
    foreach pr $mirrors {
        lassign $pr a b
        if {![dict exists $xs $a] || ![dict exists $xs $b]} continue
        if {[tcl::mathfunc::max {*}[dict get $xs $a]] <= -0.25 && [tcl::mathfunc::min {*}[dict get $xs $b]] >= 0.25} {
            lappend lv [list $a $b]
        } else {
            if {[dict exists $stacked $a] && [dict get $stacked $a] % 2} { lassign [list $b $a] a b }
            set sh [list [list shield $a $b]]
            if {[lindex $pr 0] eq "l.qb"} { set sh {} }
            lappend lv $sh [list $a] $sh [list $b] $sh
            if {$draw} { dict incr stacked [lindex $pr 0] }
        }
    }
    return $lv
}
proc chan_height {pins} {
    global PITCH
    return [expr {0.9 + ([llength [levels $pins]] - 1) * $PITCH + 0.6}]
}

foreach row $rows {
    lassign $row kind items
    # positions along the row, then the axis
    set x 0.0; set h 0.0; set axis ""; set pos {}
    foreach it $items {
        set c [string match ^* $it]
        set it [string trimleft $it ^]
        lassign [item_size $kind $it] iw ih
        if {$c} { set axis [expr {$x + $iw / 2.0}] }
        lappend pos [list $it $x]
        set x [expr {$x + $iw + $GAP}]
        set h [expr {max($h, $ih)}]
    }
    if {$axis eq ""} { set axis [expr {($x - $GAP) / 2.0}] }
    # pins, about the axis, to size the channels
    set sdpins {}; set gpins {}
    set placed {}
    foreach p $pos {
        lassign $p it x
        set x [expr {$x - $axis}]
        if {[string match tap:* $it]} {
            lappend placed [list tap [string range $it 4 end] $x]
            lappend sdpins [list [string range $it 4 end] [expr {$x + $TAPW / 2.0}] tap 0]
        } elseif {$it ne "gap"} {
            lappend placed [list dev $it $x]
            set d [dict get $devs $it]
            lassign [dict get $d bb] bx1 by1
            set ox [expr {$x - $bx1}]
            set gx {}; set gy -1e9
            foreach lab [dict get $d labels] {
                lassign $lab nm lx ly
                if {$nm eq "G"} { lappend gx [expr {$ox + $lx}]; set gy [expr {max($gy, $ly)}]; continue }
                if {$nm eq "D"} { set col 0 } elseif {$nm eq "S"} { set col 1 } \
                elseif {[regexp {^[DS](\d+)$} $nm -> col]} {} else continue
                set cols($col) [list $lx $ly]
            }
            # the generator labels columns 0 to nf-1; the last one lies a pitch further
            set nf [dict get $d nf]
            if {$nf > 1 && ![info exists cols($nf)]} {
                set pitch [expr {[lindex $cols(1) 0] - [lindex $cols(0) 0]}]
                set cols($nf) [list [expr {[lindex $cols([expr {$nf - 1}]) 0] + $pitch}] [lindex $cols(0) 1]]
            }
            foreach col [array names cols] {
                lassign $cols($col) lx ly
                set net [dict get $d [expr {$col % 2 ? "odd" : "even"}]]
                lappend sdpins [list $net [expr {$ox + $lx}] $it $ly]
            }
            array unset cols
            set gxm [expr {([tcl::mathop::+ {*}$gx]) / [llength $gx]}]
            lappend gpins [list [dict get $d gate] $gxm $it $gy]
        }
    }
    # source/drain channel below, row, gate channel above
    set hs [chan_height $sdpins]
    set rb [expr {$y + $hs}]
    set rt [expr {$rb + $h}]
    # place
    set sdp {}; set gp {}
    foreach p $placed {
        lassign $p what it x
        if {$what eq "tap"} {
            lassign [draw_tap $kind $x $rb] cx cy
            lappend sdp [list $it $cx $cy sd]
            if {$kind eq "p"} { lappend wells [list $it $x $rb [expr {$x + $TAPW}] [expr {$rb + $TAPH}]] }
            continue
        }
        set d [dict get $devs $it]
        lassign [dict get $d bb] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$rb - $by1}]
        getcell [dict get $d cell] child 0 0 parent [q $ox]um [q $oy]um
        if {$kind eq "p"} { lappend wells [list [dict get $d well] $x $rb [expr {$x + $bx2 - $bx1}] [expr {$rb + $by2 - $by1}]] }
    }
    foreach p $sdpins {
        lassign $p net px it ly
        if {$it eq "tap"} continue
        lassign [dict get $devs $it bb] bx1 by1
        set py [expr {$rb - $by1 + $ly}]
        # narrow devices: their contact's Metal1 is under the minimum area
        if {[dict get $devs $it w] < 0.6} {
            rect metal1 [expr {$px - 0.1}] [expr {$py - 0.45}] [expr {$px + 0.1}] [expr {$py + 0.05}]
        }
        lappend sdp [list $net $px $py sd]
    }
    foreach p $gpins {
        lassign $p net px it ly
        lassign [dict get $devs $it bb] bx1 by1
        set gy [expr {$rb - $by1 + $ly}]
        # riser: Metal1 from the gate contact to above the row, Via1, then Metal2 up
        rect metal1 [expr {$px - 0.15}] $gy [expr {$px + 0.15}] [expr {$rt + 0.55}]
        via via1 $px [expr {$rt + 0.35}]
        lappend gp [list $net $px [expr {$rt + 0.35}] g]
    }
    # a row with a signal net on both sides of the axis (ABBA): no other net's trunk passes over
    # its devices, since the mirrored trunk then passes over the same net's other half (p.tail
    # and p.vt over the outer loads gave outn 0.04 fF more each than outp, signoff extract)
    set sides {}
    foreach p $placed {
        lassign $p what it x
        if {$what ne "dev"} continue
        set d [dict get $devs $it]
        foreach n [list [dict get $d even] [dict get $d odd] [dict get $d gate]] {
            if {$n in $signal} { dict set sides $n [expr {$x < 0 ? "l" : "r"}] 1 }
        }
    }
    set abba 0
    foreach n [dict keys $sides] { if {[dict size [dict get $sides $n]] == 2} { set abba 1 } }
    if {$abba} {
        foreach p $placed {
            lassign $p what it x
            if {$what ne "dev"} continue
            lassign [dict get $devs $it bb] bx1 by1 bx2 by2
            lappend blocked [list $x [expr {$x + $bx2 - $bx1}] $rb $rt]
        }
    }
    lappend chans [list $rb -1 $sdp]
    set hg [chan_height $gp]
    lappend chans [list $rt 1 $gp]
    set y [expr {$rt + $hg}]
}


# ---- capacitor row: bottom plate tapped on its ring, top plate led down on TopMetal1
# centre the row on the axis
set cwsym 0.0
foreach c $caps {
    lassign [dict get $devs $c bb] x1 y1 x2 y2
    set cwsym [expr {$cwsym + $x2 - $x1 + $CGAP}]
}
set cwsym [expr {$cwsym - $CGAP}]
# pin abscissae first, to size the channel
set x [expr {-$cwsym / 2.0}]
set cpins {}
set cxs {}
foreach c $caps {
    lassign [dict get $devs $c bb] x1 y1 x2 y2
    set W [expr {$x2 - $x1}]
    # bottom plate: Via4 in the Metal5 ring, on the side away from the axis
    set bx [expr {$c in $capsL ? $x + 0.3 : $x + $W - 0.3}]
    lappend cxs [list $c $x $bx [expr {$x + $W / 2.0}]]
    lappend cpins [list [dict get $devs $c top] [expr {$x + $W / 2.0}] 0 c] [list [dict get $devs $c bot] $bx 0 c]
    set x [expr {$x + $W + $CGAP}]
}
set hc [chan_height $cpins]
set yb [expr {$y + $hc + 2.0}]
set cpins {}
set reserved {}
foreach cx_ $cxs {
    lassign $cx_ c x bx cx
    set d [dict get $devs $c]
    lassign [dict get $d bb] x1 y1 x2 y2
    getcell [dict get $d cell] child 0 0 parent [q [expr {$x - $x1}]]um [q [expr {$yb - $y1}]]um
    set cy [expr {$yb + ($y2 - $y1) / 2.0}]
    via via4 $bx [expr {$yb + 0.3}]
    lappend cpins [list [dict get $d bot] $bx [expr {$yb + 0.3}] c]
    # top plate: TopMetal1 down to a TopVia1 on a Metal5 pad below the plate
    rect metal6 [expr {$cx - 0.82}] [expr {$yb - 2.0}] [expr {$cx + 0.82}] $cy
    via via5 $cx [expr {$yb - 1.3}] 0.62
    rect metal5 [expr {$cx - 0.5}] [expr {$yb - 1.8}] [expr {$cx + 0.5}] [expr {$yb - 0.8}]
    via via4 $cx [expr {$yb - 1.3}]
    lappend cpins [list [dict get $d top] $cx [expr {$yb - 1.3}] c]
    lappend reserved $bx $cx
}
lappend chans [list [expr {$y + $hc}] -1 $cpins]

# ---- wells: one Nwell over each run of one net
set merged {}
foreach wl [lsort -real -index 2 [lsort -real -index 1 $wells]] {
    lassign $wl net x1 y1 x2 y2
    set last [lindex $merged end]
    if {$last ne "" && [lindex $last 0] eq $net && abs([lindex $last 2] - $y1) < 0.01 && $x1 - [lindex $last 3] < $WGAP - 0.5} {
        lset merged end [list $net [lindex $last 1] [expr {min([lindex $last 2], $y1)}] $x2 [expr {max([lindex $last 4], $y2)}]]
    } else {
        lappend merged [list $net $x1 $y1 $x2 $y2]
    }
}
foreach wl $merged {
    lassign $wl net x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
}


# ---- trunks: Metal4, for each net in more than one channel; a mirror pair takes two mirrored
# slots, any other net a slot on each side of the axis, so that its tracks span the axis evenly
# a channel is even when it or the channel that adjoins it across a row gap (a row's gate channel
# and the next row's source/drain channel) holds a signal pair: a track spanning one side only
# there ran 1.2 um beside outp and not beside outn
set has {}
foreach ch $chans {
    set e 0
    foreach p [lindex $ch 2] { if {[lindex $p 0] in $signal} { set e 1 } }
    lappend has $e
}
set chev {}
for {set ci 0} {$ci < [llength $chans]} {incr ci} {
    set e [lindex $has $ci]
    if {$ci % 2 && $ci + 1 < [llength $chans]} { set e [expr {$e || [lindex $has [expr {$ci + 1}]]}] }
    if {$ci % 2 == 0 && $ci > 0} { set e [expr {$e || [lindex $has [expr {$ci - 1}]]}] }
    lappend chev $e
}
set present {}
set allx {}
set lonex {}      ;# pins of a pair net in channels without its partner
set evennets {}   ;# nets in a channel with a signal pair
set chy {}        ;# net -> the channels it is in, by their base
set ci 0
foreach ch $chans {
    set seen {}
    set even [lindex $chev $ci]
    incr ci
    if {$even} { foreach p [lindex $ch 2] { dict set evennets [lindex $p 0] 1 } }
    foreach p [lindex $ch 2] {
        lassign $p net px
        dict lappend allx $net $px
        if {$net ni $seen} { lappend seen $net; dict incr present $net }
    }
    foreach p [lindex $ch 2] {
        lassign $p net px
        if {[dict exists $partner $net] && [dict get $partner $net] ni $seen} { dict lappend lonex $net [expr {abs($px)}] }
    }
    foreach net $seen { dict lappend chy $net [lindex $ch 0] }
}
# a slot over a blocked device, within the net's channels (none for a signal net)
proc over_blocked {s net} {
    global blocked KPITCH chy signal
    if {$net eq "" || $net in $signal} { return 0 }
    set ys [dict get $chy $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 3.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]
    set x [expr {$s * $KPITCH}]
    foreach b $blocked {
        lassign $b bx1 bx2 by1 by2
        if {$x > $bx1 - 0.5 && $x < $bx2 + 0.5 && $by2 > $y1 && $by1 < $y2} { return 1 }
    }
    return 0
}
proc slot_free {k {net ""}} {
    global used reserved KPITCH
    foreach s [list $k [expr {-$k}]] {
        if {[dict exists $used $s]} { return 0 }
        foreach r $reserved { if {abs($s * $KPITCH - $r) < 0.6} { return 0 } }
        if {[over_blocked $s $net]} { return 0 }
    }
    return 1
}
# pad: slots kept empty on either side
proc slot {x {pad 0} {net ""}} {
    global KPITCH used
    set k [expr {max(1 + $pad, int(round(abs($x) / $KPITCH)))}]
    while {1} {
        set ok 1
        for {set j -$pad} {$j <= $pad} {incr j} { if {![slot_free [expr {$k + $j}] $net]} { set ok 0 } }
        if {$ok} break
        incr k
    }
    for {set j -$pad} {$j <= $pad} {incr j} { dict set used [expr {$k + $j}] 1; dict set used [expr {-$k - $j}] 1 }
    return [expr {$k * $KPITCH}]
}
proc centre {net} {
    global allx
    set xs [dict get $allx $net]
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}
set used {}
set trunk {}
# the latch's pairs first, nearest their own pins; the stage-1 nodes and preamp outputs with an
# empty slot either side
foreach pair [lreverse $mirrors] {
    lassign $pair a b
    if {![dict exists $present $a] || max([dict get $present $a], [dict get $present $b]) < 2} continue
    # beyond the pins a net has alone, so that its track there passes no stub of the other pairs
    set x [centre $a]
    foreach n $pair { if {[dict exists $lonex $n]} { set x [expr {max(abs($x), [tcl::mathfunc::max {*}[dict get $lonex $n]] + 1.0)}] } }
    # the preamp outputs pass the latch rows outside all their pins, clear of its clocks
    if {$a eq "outn"} {
        set ys [dict get $chy $a]
        foreach ch $chans {
            set yc [lindex $ch 0]
            if {$yc < [tcl::mathfunc::min {*}$ys] || $yc > [tcl::mathfunc::max {*}$ys]} continue
            set here 0
            foreach p [lindex $ch 2] { if {[lindex $p 0] in $pair} { set here 1 } }
            if {$here} continue
            foreach p [lindex $ch 2] { set x [expr {max(abs($x), abs([lindex $p 1]) + 2.0)}] }
        }
    }
    set s [slot $x [expr {$a in {l.xp outn}}]]
    dict set trunk $a [list [expr {-$s}]]
    dict set trunk $b [list $s]
}
# the reset gate takes the axis, which no other trunk uses: one trunk there is its own mirror image,
# and its pins lie near the axis in both rows it reaches. As a mirrored pair at +-19.6 um it carried
# 27.8 fF, charged from vdd every clock (signoff extract; column power 10.143 uW at tt, doc/failures.md).
dict set trunk l.rstb [list 0.0]
# a net that meets no signal pair: one slot near its pins
foreach net [lsort [dict keys $present]] {
    if {[dict exists $trunk $net] || [dict get $present $net] < 2} continue
    if {[dict exists $evennets $net]} {
        set s [slot [centre $net] 0 $net]
        dict set trunk $net [list [expr {-$s}] $s]
        continue
    }
    set k0 [expr {int(round([centre $net] / $KPITCH))}]
    for {set j 0} {1} {incr j} {
        set k [expr {$k0 + $j}]
        if {$k != 0 && ![dict exists $used $k]} {
            set ok 1
            foreach r $reserved { if {abs($k * $KPITCH - $r) < 0.6} { set ok 0 } }
            if {[over_blocked $k $net]} { set ok 0 }
            if {$ok} break
        }
        set k [expr {$k0 - $j}]
        if {$k != 0 && ![dict exists $used $k]} {
            set ok 1
            foreach r $reserved { if {abs($k * $KPITCH - $r) < 0.6} { set ok 0 } }
            if {[over_blocked $k $net]} { set ok 0 }
            if {$ok} break
        }
    }
    dict set used $k 1
    dict set trunk $net [list [expr {$k * $KPITCH}]]
}

# ---- channels: Metal3 tracks on the levels, Metal2 (Metal4 for capacitors) stubs with vias
# a mirror pair's tracks are each other's mirror image; in a channel with a signal pair any other
# net's track spans -X to X. A pair on two levels cannot be mirrored, so both its nets get the
# same: tracks from -X to X (single trunks in reach cross both), and every stub of either net
# runs to the farther of its two levels, so that each crosses the same shields and tracks.
set tracks {}     ;# net -> list of {y x1 x2}
set ci 0
foreach ch $chans {
    lassign $ch yb0 dir pins
    set even [lindex $chev $ci]
    incr ci
    set lvs [levels $pins 1]
    set lidx {}
    set i 0
    foreach lv $lvs {
        foreach net $lv { if {[lindex $net 0] ne "shield"} { dict set lidx $net $i } }
        incr i
    }
    set ext {}
    foreach p $pins { dict lappend ext [lindex $p 0] [lindex $p 1] }
    foreach net [dict keys $ext] {
        if {[dict exists $trunk $net]} { dict lappend ext $net {*}[dict get $trunk $net] }
    }
    set span {}
    foreach net [dict keys $ext] {
        set xs [dict get $ext $net]
        if {[dict exists $partner $net] && [dict exists $ext [dict get $partner $net]]} {
            set pn [dict get $partner $net]
            foreach x [dict get $ext $pn] { lappend xs [expr {-$x}] }
            if {[dict get $lidx $net] != [dict get $lidx $pn]} {
                set X 0.0
                foreach x $xs { set X [expr {max($X, abs($x))}] }
                dict set span $net [list [expr {-$X}] $X]
            } else {
                dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        } elseif {[dict exists $partner $net] || !$even} {
            set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
            # reaching a signal trunk that passes here, it reaches its mirror image too
            foreach sn $signal {
                if {![dict exists $trunk $sn] || $sn eq $net} continue
                set ys [dict get $chy $sn]
                if {$yb0 < [tcl::mathfunc::min {*}$ys] - 0.1 || $yb0 > [tcl::mathfunc::max {*}$ys] + 0.1} continue
                set t [expr {abs([dict get $trunk $sn])}]
                if {$x2 > $t - 1.0 || $x1 < 1.0 - $t} { set x1 [expr {min($x1, -$x2)}]; set x2 [expr {-$x1}] }
            }
            dict set span $net [list $x1 $x2]
        } else {
            set X 0.0
            foreach x $xs { set X [expr {max($X, abs($x))}] }
            dict set span $net [list [expr {-$X}] $X]
        }
    }
    set i 0
    foreach lv $lvs {
        set ty [expr {$yb0 + $dir * (0.9 + $i * $PITCH)}]
        foreach net $lv {
            # a shield: vss over the pair's extent, to the nearest vss trunk
            if {[lindex $net 0] eq "shield"} {
                lassign $net - a b
                set x1 [tcl::mathfunc::min {*}[dict get $span $a] {*}[dict get $span $b]]
                set x2 [tcl::mathfunc::max {*}[dict get $span $a] {*}[dict get $span $b]]
                set vx [tcl::mathfunc::max {*}[dict get $trunk vss]]
                dict lappend tracks vss [list $ty [expr {min($x1, -$vx)}] [expr {max($x2, $vx)}]]
                continue
            }
            # the stub's end: its own level, or the farther one of a pair on two levels
            set te $ty
            if {[dict exists $partner $net] && [dict exists $lidx [dict get $partner $net]]} {
                set j [expr {max($i, [dict get $lidx [dict get $partner $net]])}]
                set te [expr {$yb0 + $dir * (0.9 + $j * $PITCH)}]
            }
            foreach p $pins {
                lassign $p pn px py side
                if {$pn ne $net} continue
                if {$side eq "c"} {
                    rect metal4 [expr {$px - 0.15}] [expr {$te - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
                    via via3 $px $ty
                } elseif {$dir < 0} {
                    rect metal2 [expr {$px - 0.1}] [expr {$te - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
                    via via2 $px $ty
                } else {
                    rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$te + 0.15}]
                    via via2 $px $ty
                }
            }
            dict lappend tracks $net [list $ty {*}[dict get $span $net]]
        }
        incr i
    }
}

# draw the tracks, with a via on each of their trunks, and the trunks
foreach net [dict keys $tracks] {
    set ys {}
    foreach t [dict get $tracks $net] {
        lassign $t ty x1 x2
        if {[dict exists $trunk $net]} {
            foreach tx [dict get $trunk $net] { via via3 $tx $ty }
        }
        # short: lengthen away from the axis, clear of a mirrored partner on the same level
        if {$x2 - $x1 < 0.6} {
            if {$x2 < 0} { set x1 [expr {$x2 - 0.6}] } elseif {$x1 > 0} { set x2 [expr {$x1 + 0.6}] } \
            else { set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]; set x2 [expr {$x1 + 0.6}] }
        }
        # a track on one side ends short of the axis, where its partner may share the level
        set e1 [expr {$x1 > 0 ? min(0.25, $x1 - 0.105) : 0.25}]
        set e2 [expr {$x2 < 0 ? min(0.25, -$x2 - 0.105) : 0.25}]
        rect metal3 [expr {$x1 - $e1}] [expr {$ty - $TW / 2.0}] [expr {$x2 + $e2}] [expr {$ty + $TW / 2.0}]
        lappend ys $ty
    }
    if {[dict exists $trunk $net]} {
        foreach tx [dict get $trunk $net] {
            rect metal4 [expr {$tx - $KW / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$tx + $KW / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }
}

# ---- labels: ports on their trunk (or track), the core's own nets too
set ports {inp inn clk azo dec vbp vcm vrl vbl vdd vddd vss}
set n 0
foreach net [concat $ports {outp outn lp ln}] {
    if {![dict exists $tracks $net]} { error "net $net has no track" }
    if {[dict exists $trunk $net]} {
        set tx [lindex [dict get $trunk $net] 0]
        set ty [lindex [lsort -real -index 0 [dict get $tracks $net]] 0 0]
        box [q [expr {$tx - 0.1}]]um [q [expr {$ty - 0.1}]]um [q [expr {$tx + 0.1}]]um [q [expr {$ty + 0.1}]]um
        label $net c metal4
    } else {
        lassign [lindex [dict get $tracks $net] 0] ty x1
        box [q $x1]um [q [expr {$ty - 0.1}]]um [q [expr {$x1 + 0.2}]]um [q [expr {$ty + 0.1}]]um
        label $net c metal3
    }
    if {$net in $ports} { port make [incr n] }
}

# ---- write
select top cell
puts "core bbox [box values]"
save core
gds write core.gds
quit -noprompt
