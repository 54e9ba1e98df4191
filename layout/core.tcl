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
set P_TRI_L    23.0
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
set A_CST_W    14.1
set A_CST_L    14.1
set A_SW_W     0.3
set A_SW_L     0.13
# latch: clock buffers, tail, pair (w=1u in two halves), loads, reset, stage 2, feet, output buffer
set L_BUF_L    0.13
set L_BUFN_W   0.15
set L_BUFP_W   0.3
set L_TAIL_W   6.0
set L_TAIL_L   6.0
set L_PAIR_W   0.5
set L_PAIR_L   1.0
set L_LOAD_W   2.0
set L_LOAD_L   0.5
set L_RST_W    0.5
set L_RST_L    0.13
set L_SET_W    0.3
set L_SET_L    0.6
set L_HOLD_W   0.3
set L_HOLD_L   0.13
set L_FOOT_W   3.0
set L_FOOT_L   6.0
set L_O1N_W    0.15
set L_O1P_W    0.3
set L_O2N_W    0.3
set L_O2P_W    0.6
# noise capacitors: preamp outputs and latch stage-1 nodes to vss (0 = none)
set P_COUT_W   10.0
set L_CX_W     3.7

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
dev RB    n $P_REP_W $P_REP_L 1 p.rd p.rt inn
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
dev LT    n $L_TAIL_W $L_TAIL_L 1 l.tail vss vbl
dev L1a   n $L_PAIR_W $L_PAIR_L 1 l.xn l.tail lp
dev L1b   n $L_PAIR_W $L_PAIR_L 1 l.tail l.xn lp
dev L2a   n $L_PAIR_W $L_PAIR_L 1 l.xp l.tail ln
dev L2b   n $L_PAIR_W $L_PAIR_L 1 l.tail l.xp ln
dev LDL   n $L_PAIR_W $L_PAIR_L 1 vss vss vss
dev LDR   n $L_PAIR_W $L_PAIR_L 1 vss vss vss
dev L6    p $L_LOAD_W $L_LOAD_L 1 l.xn vdd l.xp vdd
dev L7    p $L_LOAD_W $L_LOAD_L 1 vdd l.xp l.xn vdd
dev L5    p $L_RST_W $L_RST_L 1 l.xn l.xp l.rstb vdd
dev L8    p $L_SET_W $L_SET_L 1 l.q vddd l.xn vddd
dev L9    p $L_SET_W $L_SET_L 1 vddd l.qb l.xp vddd
dev L10   n $L_HOLD_W $L_HOLD_L 1 l.q l.footq l.qb
dev L11   n $L_HOLD_W $L_HOLD_L 1 l.footqb l.qb l.q
dev LFQ   n $L_FOOT_W $L_FOOT_L 1 l.footq vss vbl
dev LFQB  n $L_FOOT_W $L_FOOT_L 1 vss l.footqb vbl
dev O1N   n $L_O1N_W $L_BUF_L 1 l.qo vss l.q
dev O1P   p $L_O1P_W $L_BUF_L 1 l.qo vddd l.q vddd
dev O2N   n $L_O2N_W $L_BUF_L 1 dec vss l.qo
dev O2P   p $L_O2P_W $L_BUF_L 1 dec vddd l.qo vddd

# noise capacitors; the storage pair side by side at the axis
set capsL {CN}
set capsR {CP}
if {$L_CX_W > 0} {
    cap CXN $L_CX_W l.xn vss
    cap CXP $L_CX_W l.xp vss
    set capsL [linsert $capsL 0 CXN]
    lappend capsR CXP
}
if {$P_COUT_W > 0} {
    cap CON $P_COUT_W outn vss
    cap COP $P_COUT_W outp vss
    set capsL [linsert $capsL 0 CON]
    lappend capsR COP
}

# ---- rows, bottom to top; tap:NET is a substrate or well tie, gap a well break
# pairs and their routing mirror about x = 0
set rows [list \
    [list n {tap:vss MTa tap:vss MTb tap:vss MR MQD MQ RA RB RC tap:vss}] \
    [list n {tap:vss M1C tap:vss PDL M1a M2a tap:vss M2b M1b PDR tap:vss M2C tap:vss}] \
    [list p {tap:vdd M4a tap:vdd M3a tap:vdd M3b tap:vdd M4b tap:vdd}] \
    [list p {tap:vdd MK1 M6 tap:vdd M5 MK2 tap:vdd}] \
    [list p {MPF tap:p.cg gap tap:vdd MPB MB tap:vdd MD tap:vdd MP tap:vdd}] \
    [list n {tap:vss LFQ L10 B1N B2N tap:vss B3N DRN O1N O2N L11 LFQB tap:vss}] \
    [list p {tap:vddd L8 B1P B2P tap:vddd O1P O2P L9 tap:vddd}] \
    [list p {tap:vdd B3P L6 L5 L7 DRP tap:vdd}] \
    [list n {tap:vss LT tap:vss LDL L1a L2a tap:vss L2b L1b LDR tap:vss}] \
    [list p {tap:vdd SN tap:vdd SP tap:vdd}] \
]
# the loop capacitor beyond the mirrored ones
set caps [concat $capsL $capsR CV]
# every device placed once
set placed_all $caps
foreach row $rows { foreach it [lindex $row 1] { if {[dict exists $devs $it]} { lappend placed_all $it } } }
foreach name [dict keys $devs] {
    if {[llength [lsearch -all $placed_all $name]] != 1} { error "device $name is placed [llength [lsearch -all $placed_all $name]] times" }
}

# mirror pairs: their trunks take mirrored slots
set mirrors {{outn outp} {ln lp} {inn inp} {l.xp l.xn} {l.qb l.q} {l.footqb l.footq}}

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

proc chan_height {pins} {
    global PITCH
    set nets {}
    foreach p $pins { if {[lindex $p 0] ni $nets} { lappend nets [lindex $p 0] } }
    return [expr {0.9 + ([llength $nets] - 1) * $PITCH + 0.6}]
}

foreach row $rows {
    lassign $row kind items
    # width and height
    set w 0.0; set h 0.0
    foreach it $items {
        lassign [item_size $kind $it] iw ih
        set w [expr {$w + $iw + $GAP}]
        set h [expr {max($h, $ih)}]
    }
    set w [expr {$w - $GAP}]
    # pins relative to the row's lower left, to size the channels
    set sdpins {}; set gpins {}
    set x [expr {-$w / 2.0}]
    set placed {}
    foreach it $items {
        lassign [item_size $kind $it] iw ih
        if {[string match tap:* $it]} {
            lappend placed [list tap [string range $it 4 end] $x]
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
        set x [expr {$x + $iw + $GAP}]
    }
    foreach p $placed {
        if {[lindex $p 0] eq "tap"} { lappend sdpins [list [lindex $p 1] 0 tap 0] }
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
    lappend chans [list $rb -1 $sdp]
    set hg [chan_height $gp]
    lappend chans [list $rt 1 $gp]
    set y [expr {$rt + $hg}]
}

# ---- capacitor row: bottom plate tapped on its ring, top plate led down on TopMetal1
set cpins {}
# centre the mirrored capacitors on the axis
set cwsym 0.0
foreach c [concat $capsL $capsR] {
    lassign [dict get $devs $c bb] x1 y1 x2 y2
    set cwsym [expr {$cwsym + $x2 - $x1 + $CGAP}]
}
set cwsym [expr {$cwsym - $CGAP}]
foreach c $caps { lappend cpins [list [dict get $devs $c top] 0 0 c] [list [dict get $devs $c bot] 0 0 c] }
set hc [chan_height $cpins]
set yb [expr {$y + $hc + 2.0}]
set x [expr {-$cwsym / 2.0}]
set cpins {}
set reserved {}
foreach c $caps {
    set d [dict get $devs $c]
    lassign [dict get $d bb] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$yb - $y1}]
    getcell [dict get $d cell] child 0 0 parent [q $ox]um [q $oy]um
    set W [expr {$x2 - $x1}]
    set cx [expr {$x + $W / 2.0}]
    set cy [expr {$yb + ($y2 - $y1) / 2.0}]
    # bottom plate: Via4 in the Metal5 ring, on the side away from the axis
    set bx [expr {$c in $capsL ? $x + 0.3 : $x + $W - 0.3}]
    via via4 $bx [expr {$yb + 0.3}]
    lappend cpins [list [dict get $d bot] $bx [expr {$yb + 0.3}] c]
    # top plate: TopMetal1 down to a TopVia1 on a Metal5 pad below the plate
    rect metal6 [expr {$cx - 0.82}] [expr {$yb - 2.0}] [expr {$cx + 0.82}] $cy
    via via5 $cx [expr {$yb - 1.3}] 0.62
    rect metal5 [expr {$cx - 0.5}] [expr {$yb - 1.8}] [expr {$cx + 0.5}] [expr {$yb - 0.8}]
    via via4 $cx [expr {$yb - 1.3}]
    lappend cpins [list [dict get $d top] $cx [expr {$yb - 1.3}] c]
    lappend reserved $bx $cx
    set x [expr {$x + $W + $CGAP}]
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

# ---- channels: one Metal3 track a net, Metal2 (Metal4 for capacitors) stubs with vias
set tracks {}     ;# net -> list of {y x1 x2}
foreach ch $chans {
    lassign $ch yb0 dir pins
    set nets {}
    foreach p [lsort -real -index 1 $pins] { if {[lindex $p 0] ni $nets} { lappend nets [lindex $p 0] } }
    set i 0
    foreach net $nets {
        set ty [expr {$yb0 + $dir * (0.9 + $i * $PITCH)}]
        set xs {}
        foreach p $pins {
            lassign $p pn px py side
            if {$pn ne $net} continue
            lappend xs $px
            if {$side eq "c"} {
                rect metal4 [expr {$px - 0.15}] [expr {$ty - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
                via via3 $px $ty
            } elseif {$dir < 0} {
                rect metal2 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
                via via2 $px $ty
            } else {
                rect metal2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
                via via2 $px $ty
            }
        }
        dict lappend tracks $net [list $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr i
    }
}

# ---- trunks: a Metal4 slot for each net on more than one track
proc slot_free {k} {
    global used reserved KPITCH
    if {[dict exists $used $k]} { return 0 }
    foreach r $reserved { if {abs($k * $KPITCH - $r) < 0.6} { return 0 } }
    return 1
}
proc centre {net} {
    global tracks
    set s 0.0; set n 0
    foreach t [dict get $tracks $net] { set s [expr {$s + [lindex $t 1] + [lindex $t 2]}]; incr n 2 }
    return [expr {$s / $n}]
}
set used {}
set trunk {}
foreach pair $mirrors {
    lassign $pair a b
    if {![dict exists $tracks $a] || [llength [dict get $tracks $a]] < 2} continue
    set k0 [expr {max(1, int(round(abs([centre $a]) / $KPITCH)))}]
    set sa [expr {[centre $a] < 0 ? -1 : 1}]
    for {set k $k0} {1} {incr k} {
        if {[slot_free $k] && [slot_free [expr {-$k}]]} break
    }
    dict set used $k 1; dict set used [expr {-$k}] 1
    dict set trunk $a [expr {$sa * $k * $KPITCH}]
    dict set trunk $b [expr {-$sa * $k * $KPITCH}]
}
foreach net [lsort [dict keys $tracks]] {
    if {[dict exists $trunk $net] || [llength [dict get $tracks $net]] < 2} continue
    set k0 [expr {int(round([centre $net] / $KPITCH))}]
    for {set j 0} {1} {incr j} {
        if {[slot_free [expr {$k0 + $j}]]} { set k [expr {$k0 + $j}]; break }
        if {[slot_free [expr {$k0 - $j}]]} { set k [expr {$k0 - $j}]; break }
    }
    dict set used $k 1
    dict set trunk $net [expr {$k * $KPITCH}]
}

# draw the tracks, reaching their trunk, and the trunks
foreach net [dict keys $tracks] {
    set ys {}
    foreach t [dict get $tracks $net] {
        lassign $t ty x1 x2
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            set x1 [expr {min($x1, $tx)}]; set x2 [expr {max($x2, $tx)}]
            via via3 $tx $ty
        }
        if {$x2 - $x1 < 0.6} { set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]; set x2 [expr {$x1 + 0.6}] }
        rect metal3 [expr {$x1 - 0.25}] [expr {$ty - $TW / 2.0}] [expr {$x2 + 0.25}] [expr {$ty + $TW / 2.0}]
        lappend ys $ty
    }
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        rect metal4 [expr {$tx - $KW / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$tx + $KW / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# ---- labels: ports on their trunk (or track), the core's own nets too
set ports {inp inn clk azo dec vbp vcm vrl vbl vdd vddd vss}
set n 0
foreach net [concat $ports {outp outn lp ln}] {
    if {![dict exists $tracks $net]} { error "net $net has no track" }
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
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
