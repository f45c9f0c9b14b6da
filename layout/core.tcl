# core: main and replica TIA, the replica's dummy cap CD, and the CTLE with its
# trim bank, drawn on the kit's Magic generators (sg13g2::...) and wired here.
# Run in batch from build/layout (the Makefile's target layout); writes
# core_magic.gds there, to which layout/extblock.py adds EXTBlock. Units: um.
#
# Floor plan (x across, y up; the CTLE's axis is x = AX):
#   top     main TIA | replica TIA, same orientation, CD over the replica's
#           input (and a plate of its size on PD over the main one's); the VSS
#           and VDD straps (TopMetal1 and TopMetal2) under them, HG and HGB
#           lines (Metal4) over them
#   middle  CTLE pair in two rows D A B B A D / D B A A B D (A = M1, B = M2,
#           D = dummy with drain, gate and source on VSS), loads RL1 | RL2
#           on either side, bias mirror on the right
#           tails below in two rows D A B D / D B A D (A = MT1, B = MT2), the
#           tail diode MBD at the end of the second row
#   bottom  RS, RSL, RF and CHF on the left; the fast bank (4 x 3 units)
#           on the axis under the tails, the slow bank (4 x 3 units) under
#           it, each row mirrored about the axis; the six trim switches
#           at the left of the slow bank
# Metal1 and Metal2 wire the devices, Metal3 runs across, Metal4 up and down;
# the MIM bottom plates are Metal5 and the top plates (net X) TopMetal1;
# TopMetal1 and TopMetal2 also carry the supply.

# ---- Sizes (um): a per-finger w, fingers nf, length l ----
set TIA_MN   {6 0.13 20}  ;# inverter NMOS, 120 u in 20 fingers (schematic MN)
set TIA_MP   {6 0.13 40}  ;# inverter PMOS, 240 u in 40 fingers (MP)
set TIA_MSN  {5 0.13 40}  ;# range switch NMOS, 200 u in 40 fingers (MSN)
set TIA_MSP  {5 0.13 80}  ;# range switch PMOS, 400 u in 80 fingers, in its own well WSP (MSP)
set TIA_MWO  {2 0.13 1}   ;# well switch to OUT, 2 u (MWO), in a well of net WSP
set TIA_MWV  {1 0.13 1}   ;# well switch to VDD, 1 u (MWV), in a well on VDD
set SW_COV   20           ;# switch contacts over 20% of each finger: less OUT-SW coupling (design notes)
set OB       1.0          ;# OUT bar 1 um higher over the inverter's gate strips: less PD-OUT coupling
set TIA_RH   {1 16.2}     ;# rppd w l: high-gain feedback RH
set TIA_RF   {1 3.3}      ;# rppd w l: fast leg RF
set CD_SIDE  14.14        ;# replica dummy input cap_cmim, 300 fF
set PAIR     {10 0.5 40}  ;# CTLE pair, each side: 400 u in 40 fingers (M1, M2)
set PAIR_COV 40           ;# pair contacts over 40% of each finger: less drain-source coupling
set PAIR_U   4            ;# pair units per side: ABBA in two rows, 10 fingers each
set TAIL     {25 2 20}    ;# tails MT1, MT2: 500 u in 20 fingers
set TAIL_COV 40           ;# tail contacts over 40%: less SA, SB load
set TAIL_U   2            ;# tail units per side: D A B D / D B A D
set MBD      {25 2 2}     ;# tail diode, two fingers of the tails' kind
set MBN      {2 2 5}      ;# five VBG units, w 2 l 2 each (schematic m=5)
set MBP      {4 3 12}     ;# PMOS diode and mirror MBP1, MBP2: 48 u l 3 in 12 fingers
set RL       {2 3.6}      ;# rppd loads RL1, RL2
set RS       {1 21}       ;# rppd source degeneration RS
set RSL      {1 14}       ;# rppd of the slow branch, in series with the slow bank
set RF       {2 8.4}      ;# rppd of the fast branch, in series with the fast bank
set CHF      23.5         ;# cap_cmim across the sources
set CUL      41.4         ;# cap_cmim unit of the slow bank (CL0a-e base, CL1a, CL2a-b, CL3a-d)
set CUF      18.3         ;# cap_cmim unit of the fast bank (CF0a-e, CF1a, CF2a-b, CF3a-d)
set MLS      {{5 0.13 2} {5 0.13 4} {5 0.13 8}}       ;# EQ0..EQ2 switches of the slow bank
set MFS      {{2.5 0.13 2} {2.5 0.13 4} {2.5 0.13 8}} ;# EQ0..EQ2 switches of the fast bank
set AX       150          ;# the CTLE's axis

# ---- Supply: a power net, not signal wiring (docs/design-notes.md, "Supply") ----
# VSS and VDD are straps 5 um wide under the two TIAs across the whole core,
# each of TopMetal1 and TopMetal2 joined along its length by TopVia2, with pins
# at both ends; VSS comes down to the CTLE's tails on TopMetal2 straps at
# either side (passing under the VDD strap on Metal5), VDD to the loads on
# one TopMetal1 strap on the axis. Project rule, from the kit's
# process specification (SG13G2_os_process_spec, rev. 1.2, section 2.15,
# 11 years at 105 C): at most 2 mA per um of Metal2 to Metal5, 1 mA per um of
# Metal1, 15 mA per um of TopMetal1, 0.4 mA per Via1 to Via4 cut, 1.4 mA per
# TopVia1 cut, held at ff_cold's current (the largest: 8 mA in each inverter
# device, 0.65 mA in each CTLE tail and load). Each inverter device reaches
# its strap through a source bar, a Metal2 block and via arrays of 50 cuts or
# more at every level (0.16 mA a cut or less); a drop of 5 mV at a source is
# the target (make rc-record).
set SUPPLY_W 5.0          ;# strap width: VSS and VDD, each TopMetal1 and TopMetal2 joined by TopVia2

# ---- Drawing helpers ----
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box [r5 [expr {min($x1,$x2)}]]um [r5 [expr {min($y1,$y2)}]]um \
        [r5 [expr {max($x1,$x2)}]]um [r5 [expr {max($y1,$y2)}]]um
    paint $layer
}
# A horizontal or vertical wire of width w centred on a line.
proc H {layer y x1 x2 {w 0.5}} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc V {layer x y1 y2 {w 0.5}} { R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
# Via n (1..4: Via1..Via4, 5: TopVia1, 6: TopVia2) over a box, with its
# metals around it; Magic cuts a box wider than one via into an array.
proc via {n x1 y1 x2 y2} {
    set lo [lindex {- metal1 metal2 metal3 metal4 metal5 metal6} $n]
    set hi [lindex {- metal2 metal3 metal4 metal5 metal6 metal7} $n]
    set e [expr {$n >= 5 ? 0.5 : 0.06}]
    set b [expr {$n == 6 ? 0.5 : 0.1}]
    if {$n == 6} {
        # a TopVia2 cut (0.9 um) needs 0.5 um of its box around it: 1.9 um at least
        foreach {lo hi} {x1 x2 y1 y2} {
            set g [expr {max(0.0, (2.0 - ([set $hi] - [set $lo])) / 2.0)}]
            set $lo [expr {[set $lo] - $g}]; set $hi [expr {[set $hi] + $g}]
        }
    }
    R $lo [expr {$x1-$b}] [expr {$y1-$b}] [expr {$x2+$b}] [expr {$y2+$b}]
    R $hi [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    R [lindex {- via1 via2 via3 via4 via5 via6} $n] $x1 $y1 $x2 $y2
}
# Via arrays n1..n2 stacked over one box: a supply's way between its layers.
proc vstack {n1 n2 x1 y1 x2 y2} {
    for {set n $n1} {$n <= $n2} {incr n} { via $n $x1 $y1 $x2 $y2 }
}
# Vias n1..n2 stacked at a point (0.3 um cuts; TopVia1 0.7 um).
proc stack {n1 n2 x y} {
    for {set n $n1} {$n <= $n2} {incr n} {
        set h [expr {$n == 5 ? 0.35 : 0.15}]
        via $n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}
# p-substrate tap strip (Metal1 on it) and n-well tap strip in its own well.
proc ptap {x1 y1 x2 y2} {
    R metal1 $x1 $y1 $x2 $y2
    box [r5 [expr {$x1+0.1}]]um [r5 [expr {$y1+0.1}]]um [r5 [expr {$x2-0.1}]]um [r5 [expr {$y2-0.1}]]um
    sg13g2::subconn_draw
}
proc ntap {x1 y1 x2 y2} {
    R nwell [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    R metal1 $x1 $y1 $x2 $y2
    R nsd [expr {$x1+0.03}] [expr {$y1+0.03}] [expr {$x2-0.03}] [expr {$y2-0.03}]
    R nsc [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}
proc pin {name layer x y} {
    box [r5 [expr {$x-0.1}]]um [r5 [expr {$y-0.1}]]um [r5 [expr {$x+0.1}]]um [r5 [expr {$y+0.1}]]um
    label $name c $layer
    select area label; port make; select clear
}

# A MOS of the kit's generator: left edge xl, active from abot up, gates joined
# by the top poly contact strip; drains (even contact columns) on Metal2 strips,
# sources (odd columns) on Metal1. Returns what the wiring procs need.
proc mos {name type wlnf xl abot {drn 100} {cov 100} {src 0}} {
    lassign $wlnf w l nf
    set dy [expr {$type eq "nmos" ? 0.18 : 0.31}]
    box [r5 $xl]um [r5 [expr {$abot-$dy}]]um [r5 $xl]um [r5 [expr {$abot-$dy}]]um
    if {$cov < 100} { set drn -$cov }
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        topc 1 botc 0 conn_gates 1 viagate 0 viasrc $src viadrn $drn diffcov $cov
    select cell $name; lassign [box values] x1 y1 x2 y2; select clear
    set ab [expr {$y1 + $dy}]
    set d [dict create ox [expr {($x1+$x2)/2.0}] p [expr {$l+0.38}] nf $nf \
               abot $ab atop [expr {$ab+$w}] x1 $x1 x2 $x2 \
               cbot [expr {$ab + $w*(100-$cov)/200.0 + 0.1}]]
    # part coverage: the drain's contact and its Via1 at the top are one column
    if {$cov < 100} {
        for {set k 0} {$k <= $nf} {incr k 2} {
            V metal1 [cx $d $k] [expr {$ab + $w/2.0}] [expr {$ab + $w - 0.2}] 0.26
        }
    }
    return $d
}
proc cx {d k} { return [expr {[dict get $d ox] + ($k - [dict get $d nf]/2.0) * [dict get $d p]}] }
# Drains up: Metal2 strips carried to a bar from y1 to y2 above the gate strip.
proc drains {d y1 y2} {
    set nf [dict get $d nf]
    for {set k 0} {$k <= $nf} {incr k 2} { V metal2 [cx $d $k] [expr {[dict get $d atop]-0.2}] $y2 0.2 }
    R metal2 [expr {[cx $d 0]-0.1}] $y1 [expr {[cx $d [expr {$nf - $nf % 2}]]+0.1}] $y2
}
# Sources down: Metal1 columns carried to a bar from y1 to y2 below the active.
proc sources {d y1 y2} {
    set nf [dict get $d nf]
    for {set k 1} {$k <= $nf} {incr k 2} { V metal1 [cx $d $k] $y1 [dict get $d cbot] 0.26 }
    R metal1 [expr {[cx $d 1]-0.13}] $y1 [expr {[cx $d [expr {$nf - 1 + $nf % 2}]]+0.13}] $y2
}
# A source bar (y1..y2) to its supply strap (ys1..ys2, below it) as power: a
# Via1 array along the bar, a Metal2 block from under the active down into the
# strap, joined to each source column's Metal2 strip (a device drawn with
# viasrc), Via2 to Via4 arrays over the whole block from the strap up to the
# bar (Metal3 to Metal5 blocks beside it), and TopVia1 (and TopVia2, n2 = 6)
# arrays over the strap.
proc supply {d y1 y2 ys1 ys2 n2} {
    set nf [dict get $d nf]; set ab [dict get $d abot]
    set xa [expr {[cx $d 1]-0.13}]; set xb [expr {[cx $d [expr {$nf - 1 + $nf % 2}]]+0.13}]
    via 1 [expr {$xa+0.1}] $y1 [expr {$xb-0.1}] $y2
    R metal2 $xa [expr {$ys1+0.3}] $xb [expr {$ab-0.25}]
    for {set k 1} {$k <= $nf} {incr k 2} { V metal2 [cx $d $k] [expr {$ab-0.3}] [expr {$ab+0.5}] 0.2 }
    vstack 2 4 [expr {$xa+0.2}] [expr {$ys1+0.6}] [expr {$xb-0.2}] [expr {$y1-0.1}]
    vstack 5 $n2 [expr {$xa+0.2}] [expr {$ys1+0.6}] [expr {$xb-0.2}] [expr {$ys2-0.6}]
}
# Gate pad at the left (or right) end of the gate strip, Via1 to Metal2;
# returns the pad's centre.
proc gate {d {side left}} {
    set yg [expr {[dict get $d atop] + 0.22}]
    if {$side eq "left"} {
        set xe [cx $d 0]; set xp [expr {$xe - 0.75}]
    } else {
        set xe [cx $d [dict get $d nf]]; set xp [expr {$xe + 0.75}]
    }
    H metal1 $yg $xe $xp 0.16
    R metal1 [expr {$xp-0.2}] [expr {$yg-0.2}] [expr {$xp+0.2}] [expr {$yg+0.2}]
    stack 1 1 $xp $yg
    return [list $xp $yg]
}
# The CTLE's source nodes SA and SB (the degeneration, in series with 2/gm)
# run on 2 um Metal4 verticals, inward of xSA and of xSB; a line joins one
# through a row of vias n1..n2 along it (single cuts are 9 ohm each).
proc tie {n1 n2 x y} {
    global xSA
    if {$x == $xSA} { vstack $n1 $n2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+1.55}] [expr {$y+0.15}]
    } else { vstack $n1 $n2 [expr {$x-1.55}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
}
# A dummy: every contact on one Metal1 plate with its gate, carried down to y1.
proc dummy {name wlnf xl abot y1} {
    set d [mos $name nmos $wlnf $xl $abot 0]
    R metal1 [dict get $d x1] $y1 [dict get $d x2] [expr {[dict get $d atop]+0.3}]
    return $d
}
# An rppd (its guard ring is a substrate tap) or a cap_cmim centred at x y.
proc res {name wl x y} {
    lassign $wl w l
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    select cell $name; lassign [box values] x1 y1 x2 y2
    move to [r5 [expr {$x - ($x2-$x1)/2.0}]]um [r5 [expr {$y - ($y2-$y1)/2.0}]]um
    select clear
    # head centres (Metal2 pads): bottom, top; ring bottom edge
    set hy [expr {$l/2.0 + 0.24}]
    return [list [expr {$y-$hy}] [expr {$y+$hy}] [expr {$y - $l/2.0 - 1.07}]]
}
proc cap {name side x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 80 lmax 80
    select cell $name; lassign [box values] x1 y1 x2 y2
    move to [r5 [expr {$x - ($x2-$x1)/2.0}]]um [r5 [expr {$y - ($y2-$y1)/2.0}]]um
    select clear
}

# ---- TIA: one procedure, drawn twice in the same orientation ----
# Row 1: MN | MP | MSN on one active line; their drains meet on the OUT bar
# (Metal2). Row 2: MSP in its own well WSP, tapped along its foot. Row 3, over
# the SW bar: MWO (WSP to OUT, gate HG) in a WSP well and MWV (WSP to VDD,
# gate HGB) in a VDD well, each with its n-tap under it; MWV's VDD comes over
# on Metal5 into MP's column. MN and MP reach the straps below the TIA
# (supply). RF and RH stand on the right, RH's foot on the OUT bar and RF's on
# the SW bar. Returns the x of the input (IN), feedback (FB) and output (OUT,
# Metal4 down) wires.
proc tia {tag tx ty} {
    global TIA_MN TIA_MP TIA_MSN TIA_MSP TIA_MWO TIA_MWV TIA_RH TIA_RF SW_COV OB yS1 yS2 yV1 yV2
    set a1 [expr {$ty + 3.0}]
    # the inverter's sources carry Metal2 strips on Via1 (viasrc) beside
    # their Metal1, as the drains do: 0.8 mA a column at ff_cold
    set mn  [mos ${tag}MN  nmos $TIA_MN  [expr {$tx + 1.5}] $a1 100 100 100]
    set mp  [mos ${tag}MP  pmos $TIA_MP  [expr {[dict get $mn x2] + 1.2}] $a1 100 100 100]
    set msn [mos ${tag}MSN nmos $TIA_MSN [expr {[dict get $mp x2] + 1.5}] $a1 100 $SW_COV]
    set msp [mos ${tag}MSP pmos $TIA_MSP [expr {$tx + 1.5}] [expr {$ty + 11.7 + $OB}] 100 $SW_COV]
    set mnx1 [dict get $mn x1]; set mpx1 [dict get $mp x1]; set mpx2 [dict get $mp x2]
    set msx1 [dict get $msn x1]; set msx2 [dict get $msn x2]
    # supplies: VSS taps under MN and MSN, VDD tap in MP's well. MN's and
    # MP's sources, 8 mA each at ff_cold, reach their straps as power: source
    # bar, Via1 array, a Metal2 block down to the strap, via arrays up to it
    sources $mn [expr {$ty-0.2}] [expr {$ty+1.2}]
    ptap $mnx1 [expr {$ty+0.4}] [dict get $mn x2] [expr {$ty+1.0}]
    ptap $msx1 [expr {$ty+0.4}] $msx2 [expr {$ty+1.0}]
    sources $mp [expr {$ty-0.2}] [expr {$ty+1.2}]
    ntap [expr {$mpx1+0.4}] [expr {$ty+0.4}] [expr {$mpx2-0.4}] [expr {$ty+1.0}]
    R nwell $mpx1 [expr {$ty+0.1}] $mpx2 [expr {$ty+3.0}]
    supply $mn [expr {$ty-0.1}] [expr {$ty+1.1}] $yS1 $yS2 6
    supply $mp [expr {$ty-0.1}] [expr {$ty+1.1}] $yV1 $yV2 5
    # MSN's tap: Metal1 down to the VSS strap
    set x [expr {$msx1+0.75}]
    V metal1 $x [expr {$yS2-1.6}] [expr {$ty+0.5}] 1.0
    vstack 1 6 [expr {$x-0.45}] [expr {$yS1+0.9}] [expr {$x+0.45}] [expr {$yS2-0.9}]
    # inverter: gates joined on Metal1, drains on the OUT bar
    set g [gate $mn left]
    H metal1 [lindex $g 1] [cx $mn [dict get $mn nf]] [cx $mp 0] 0.16
    foreach d [list $mn $mp $msn] { drains $d [expr {$ty+9.6+$OB}] [expr {$ty+11.1+$OB}] }
    R metal2 [expr {[cx $mn 0]-0.1}] [expr {$ty+9.6+$OB}] [expr {$msx2+7.0}] [expr {$ty+11.1+$OB}]
    stack 2 2 {*}$g
    set xin [lindex $g 0]
    V metal3 $xin [lindex $g 1] [expr {$ty+34.0}] 0.4
    # range switch: MSN (gate HGB) source on SW below it, MSP (gate HG) drains
    # on the SW bar above it, its source on OUT below it; its well tap (WSP)
    # below the source bar, apart from it, carried left and up on Metal1
    sources $msn [expr {$ty+1.6}] [expr {$ty+2.2}]
    R nwell [dict get $msp x1] [expr {$ty+9.95+$OB}] [dict get $msp x2] [expr {$ty+11.8+$OB}]
    # (the source bar with its Via1 array and the tap strip are both wider
    # than 0.3 um along MSP's 40 um, so they stand 0.25 um apart: M1.e asks 0.22)
    sources $msp [expr {$ty+10.9+$OB}] [expr {$ty+11.25+$OB}]
    ntap [expr {[dict get $msp x1]+0.6}] [expr {$ty+10.25+$OB}] [expr {[dict get $msp x2]-0.6}] [expr {$ty+10.65+$OB}]
    via 1 [expr {[dict get $msp x1]+1.0}] [expr {$ty+11.0+$OB}] [expr {min([dict get $msp x2], $msx2)-1.0}] [expr {$ty+11.2+$OB}]
    set xw [expr {$tx+0.75}]
    H metal1 [expr {$ty+10.45+$OB}] [expr {$xw-0.15}] [expr {[dict get $msp x1]+1.0}] 0.4
    # well switches over the SW bar: taps from aw-2.6 to aw-2.0, actives from aw
    set aw [expr {$ty+22.5+$OB}]
    set mwo [mos ${tag}MWO pmos $TIA_MWO [expr {$tx+2.5}] $aw]
    set mwv [mos ${tag}MWV pmos $TIA_MWV [expr {[dict get $mwo x2]+4.0}] $aw]
    set yt [expr {$aw-2.3}]
    foreach d [list $mwo $mwv] {
        sources $d [expr {$aw-2.6}] [expr {$aw-2.0}]
        ntap [expr {[dict get $d x1]+0.4}] [expr {$aw-2.6}] [expr {[dict get $d x2]-0.4}] [expr {$aw-2.0}]
        R nwell [dict get $d x1] [expr {$aw-2.9}] [dict get $d x2] $aw
        V metal2 [cx $d 0] [expr {[dict get $d atop]-0.2}] [expr {[dict get $d atop]+1.1}] 0.2
        R metal2 [expr {[cx $d 0]-0.3}] [expr {[dict get $d atop]+0.6}] [expr {[cx $d 0]+0.3}] [expr {[dict get $d atop]+1.1}]
        stack 2 2 [cx $d 0] [expr {[dict get $d atop]+0.85}]
    }
    # WSP: MSP's tap, up the left edge, MWO's tap (its source), over to MWV's drain
    set xj [expr {[dict get $mwo x2]+1.5}]
    V metal1 $xw [expr {$ty+10.25+$OB}] [expr {$yt+0.3}] 0.3
    H metal1 $yt [expr {$xw-0.15}] [expr {$xj+0.3}] 0.6
    stack 1 2 $xj $yt
    V metal3 $xj $yt [expr {[dict get $mwv atop]+0.85}] 0.4
    H metal3 [expr {[dict get $mwv atop]+0.85}] $xj [cx $mwv 0] 0.4
    # OUT: MWO's drain down on Metal3 to the OUT bar
    V metal3 [cx $mwo 0] [expr {$ty+10.2+$OB}] [expr {[dict get $mwo atop]+0.85}] 0.4
    stack 2 2 [cx $mwo 0] [expr {$ty+10.2+$OB}]
    # VDD: MWV's tap (its source) over on Metal5 into MP's column and down
    # it to MP's own way to the VDD strap
    set xv [cx $mwv 1]
    set xm [expr {$mpx1+2.0}]
    stack 1 4 $xv $yt
    H metal5 $yt $xv $xm 0.6
    V metal5 $xm [expr {$yV2-1.0}] $yt 0.6
    # gates: MWO to HG, MWV to HGB
    foreach d [list $mwo $mwv] yl [list 31.3 32.3] {
        set gw [gate $d right]
        stack 2 2 {*}$gw
        V metal3 [lindex $gw 0] [lindex $gw 1] [expr {$ty+$yl}] 0.4
        stack 3 3 [lindex $gw 0] [expr {$ty+$yl}]
    }
    drains $msp [expr {$ty+17.5+$OB}] [expr {$ty+18.1+$OB}]
    set gn [gate $msn right]
    set gp [gate $msp right]
    stack 2 2 {*}$gn
    V metal3 [lindex $gn 0] [lindex $gn 1] [expr {$ty+32.3}] 0.4
    stack 3 3 [lindex $gn 0] [expr {$ty+32.3}]
    stack 2 2 {*}$gp
    V metal3 [lindex $gp 0] [lindex $gp 1] [expr {$ty+31.3}] 0.4
    stack 3 3 [lindex $gp 0] [expr {$ty+31.3}]
    set xsw [expr {$msx2 + 2.2}]
    H metal1 [expr {$ty+1.9}] [cx $msn 1] [expr {$xsw+0.3}] 0.6
    stack 1 2 $xsw [expr {$ty+1.9}]
    V metal3 $xsw [expr {$ty+1.9}] [expr {$ty+17.8+$OB}] 0.4
    stack 2 2 $xsw [expr {$ty+17.8+$OB}]
    # feedback: RF from SW, RH from OUT, joined at the top on FB
    set xrf [expr {$msx2 + 5.0}]; set xrh [expr {$xrf + 4.0}]
    lassign $TIA_RF wf lf; lassign $TIA_RH wh lh
    lassign [res ${tag}RF $TIA_RF $xrf [expr {$ty+17.8+$OB+$lf/2.0+0.24}]] rfb rft
    lassign [res ${tag}RH $TIA_RH $xrh [expr {$ty+10.35+$OB+$lh/2.0+0.24}]] rhb rht rhr
    H metal2 [expr {$ty+17.8+$OB}] [cx $msp 0] $xrf 0.6
    H metal2 $rhb [expr {$msx2-1.0}] $xrh 1.5
    V metal2 $xrf $rft $rht 0.6
    H metal2 $rht $xrf $xrh 0.6
    stack 2 2 $xrh $rht
    V metal3 $xrh $rht [expr {$ty+34.0}] 0.4
    # resistor rings (substrate taps) to VSS
    H metal1 [expr {$ty+19.0+$OB}] [expr {$xrf+1.0}] [expr {$xrh-1.0}] 0.5
    V metal1 $xrh [expr {$yS2-1.6}] [expr {$rhr+0.2}] 0.6
    vstack 1 6 [expr {$xrh-0.45}] [expr {$yS1+0.9}] [expr {$xrh+0.45}] [expr {$yS2-0.9}]
    # OUT leaves on Metal4, down to the CTLE
    set xout [expr {$msx2 + 1.4}]
    stack 2 3 $xout [expr {$ty+10.35+$OB}]
    return [list $xin $xrh $xout]
}

# ---- CTLE rows ----
# A matched row from x = xs: a dummy at each end (dname L and R), then the
# units of pattern (A or B) in order (name, letter, count), each drawn by the
# kit's generator and wired by the proc named in wire ({wire unit c y}); the
# tap strip under the row. Returns the right end.
proc matched_row {name dname dev units cov y abot tap pattern xs wire} {
    global G
    lassign $dev w l nf
    set unit [list $w $l [expr {$nf / $units}]]
    set d [dummy ${dname}L [list $w $l 2] $xs $abot [expr {$y+0.1}]]
    set x [expr {[dict get $d x2] + $G}]
    set i 0
    foreach c [split $pattern ""] {
        set u [mos ${name}$c[incr i] nmos $unit $x $abot 100 $cov]
        $wire $u $c $y
        set x [expr {[dict get $u x2] + $G}]
    }
    set d [dummy ${dname}R [list $w $l 2] $x $abot [expr {$y+0.1}]]
    ptap $xs [expr {$y+0.1}] [dict get $d x2] [expr {$y+$tap}]
    return [dict get $d x2]
}
# Pair unit in the row at yp: source lines SA SB (Metal3); over the drains,
# from the bottom, lines INP OUTP OUTN INN, so that each gate line lies beside
# the drain line that moves with it (vt with VEP, vr with VEN: little Miller
# charge, and the two sides alike). A = M1 (OUTN, INP, SA), B = M2 (OUTP,
# INN, SB).
proc pair_unit {u c yp} {
    set s [expr {$c eq "A" ? 1.2 : 1.95}]
    set o [expr {$c eq "A" ? 15.7 : 14.7}]
    set n [expr {$c eq "A" ? 13.7 : 16.7}]
    sources $u [expr {$yp+0.95}] [expr {$yp+2.2}]
    set k [expr {[dict get $u nf] - 1 + [dict get $u nf] % 2}]
    via 1 [cx $u 1] [expr {$yp+1.1}] [cx $u $k] [expr {$yp+2.05}]
    via 2 [cx $u 1] [expr {$yp+$s-0.15}] [cx $u $k] [expr {$yp+$s+0.15}]
    drains $u [expr {$yp+14.4}] [expr {$yp+16.0}]
    set k [expr {[dict get $u nf] - [dict get $u nf] % 2}]
    via 2 [cx $u 0] [expr {$yp+$o-0.15}] [cx $u $k] [expr {$yp+$o+0.15}]
    lassign [gate $u left] xp yg
    V metal2 $xp $yg [expr {$yp+$n+0.25}] 0.3
    stack 2 2 $xp [expr {$yp+$n}]
}
proc pair_row {row yp pattern xs} {
    global PAIR PAIR_U PAIR_COV
    matched_row P$row PD$row $PAIR $PAIR_U $PAIR_COV $yp [expr {$yp+2.8}] 0.6 $pattern $xs pair_unit
}
# Tail unit in the row at yt: sources on the tap strip (the sources' bar),
# drain lines SA SB and the gate line VBT. A = MT1 (SA), B = MT2 (SB).
proc tail_unit {u c yt} {
    set o [expr {$c eq "A" ? 27.55 : 28.55}]
    sources $u [expr {$yt+0.1}] [expr {$yt+0.9}]
    drains $u [expr {$yt+27.3}] [expr {$yt+28.9}]
    set k [expr {[dict get $u nf] - [dict get $u nf] % 2}]
    via 2 [cx $u 0] [expr {$yt+$o-0.15}] [cx $u $k] [expr {$yt+$o+0.15}]
    lassign [gate $u left] xp yg
    V metal2 $xp $yg [expr {$yt+29.7}] 0.3
    stack 2 2 $xp [expr {$yt+29.45}]
}
proc tail_row {row yt pattern xs} {
    global TAIL TAIL_U TAIL_COV
    matched_row T$row TD$row $TAIL $TAIL_U $TAIL_COV $yt [expr {$yt+1.6}] 0.9 $pattern $xs tail_unit
}

# ================= Drawing =================
units microns
load core
set G 1.6                  ;# gap between units: the gate pad sits in it

# ---- the two TIAs and CD ----
set ty 212.0
# supply straps under the TIAs: VSS (TopMetal2) yS1..yS2, VDD (TopMetal1) yV1..yV2
set yS1 [expr {$ty-0.6-$SUPPLY_W}]; set yS2 [expr {$ty-0.6}]
set yV1 [expr {$yS1-2.0-$SUPPLY_W}]; set yV2 [expr {$yS1-2.0}]
set yX  [expr {$yV1-0.7}]   ;# vt and vr cross to the pair's gate verticals here
# the two TIAs 75.5 um apart, placed so that vt lands 13.65 um right of xINP
# and vr 13.65 um left of xINN
set txm [expr {$AX - 92.37}]; set txr [expr {$txm + 75.5}]
lassign [tia XMAIN_ $txm $ty] xpd xfb xvt
lassign [tia XREP_  $txr $ty] xrin xrfb xvr
set xL [expr {$AX-100.0}]; set xR [expr {$AX+100.0}]
foreach {y1 y2} [list $yS1 $yS2 $yV1 $yV2] {            ;# VSS strap, VDD strap
    R metal6 $xL $y1 $xR $y2
    via 6 [expr {$xL+1.0}] [expr {$y1+1.0}] [expr {$xR-1.0}] [expr {$y2-1.0}]
    R metal7 $xL $y1 $xR $y2
}
H metal4 [expr {$ty+31.3}] [expr {$txm-4.0}] [expr {$txr+68.0}] 0.6  ;# HG
H metal4 [expr {$ty+32.3}] [expr {$txm-4.0}] [expr {$txr+68.0}] 0.6  ;# HGB
# CD above the replica's input: top plate to RIN up through TopVia1,
# bottom plate (Metal5) down to the VSS strap on a Metal5 line left of the
# replica
set ycd [expr {$ty + 45.0}]
cap XCD $CD_SIDE $xrin $ycd
stack 3 5 $xrin [expr {$ty+33.6}]
V metal6 $xrin [expr {$ty+33.6}] $ycd 2.0
set xcv [expr {$txr - 2.5}]
H metal5 [expr {$ycd - $CD_SIDE/2.0 + 0.5}] $xcv $xrin 1.0
V metal5 $xcv [expr {$yS1+0.6}] [expr {$ycd - $CD_SIDE/2.0 + 0.5}] 1.0
vstack 5 6 [expr {$xcv-0.45}] [expr {$yS1+0.9}] [expr {$xcv+0.45}] [expr {$yS2-0.9}]

# PD carries the same way up as RIN into a TopMetal1 plate of CD's top-plate
# size (the generator's: 0.2 um inside the MIM), with no MIM under it: the two
# inputs' wiring alike (PD and RIN to VSS 10.25 and 10.75 fF in the extraction)
stack 3 5 $xpd [expr {$ty+33.6}]
V metal6 $xpd [expr {$ty+33.6}] $ycd 2.0
set h [expr {$CD_SIDE/2.0 - 0.2}]
R metal6 [expr {$xpd-$h}] [expr {$ycd-$h}] [expr {$xpd+$h}] [expr {$ycd+$h}]

# ---- CTLE: verticals (Metal4) beside the rows ----
set xVSSL [expr {$AX-49.1}]; set xINP [expr {$AX-47.9}]; set xOUTN [expr {$AX-46.7}]; set xSA [expr {$AX-45.5}]
set xSB [expr {$AX+52.5}]; set xOUTP [expr {$AX+53.7}]; set xINN [expr {$AX+54.9}]; set xVBT [expr {$AX+56.1}]; set xVSSR [expr {$AX+57.3}]

# pair: two rows, ABBA and BAAB, dummies at both ends
lassign $PAIR w l nf
set pw [expr {2*(2*($l+0.38)+0.3) + $PAIR_U*(($nf/$PAIR_U)*($l+0.38)+0.3) + ($PAIR_U+1)*$G}]
set yp1 163.0; set yp2 180.6
set xs [expr {$AX - $pw/2.0}]
set xe [pair_row 1 $yp1 ABBA $xs]
pair_row 2 $yp2 BAAB $xs
foreach yp [list $yp1 $yp2] {
    H metal3 [expr {$yp+1.2}]  $xSA $xe            ;# SA
    H metal3 [expr {$yp+1.95}] $xs $xSB            ;# SB
    H metal3 [expr {$yp+13.7}] $xINP $xe           ;# INP
    H metal3 [expr {$yp+14.7}] $xs $xOUTP          ;# OUTP
    H metal3 [expr {$yp+15.7}] $xOUTN $xe          ;# OUTN
    H metal3 [expr {$yp+16.7}] $xs $xINN           ;# INN
    tie 3 3 $xSA [expr {$yp+1.2}]
    tie 3 3 $xSB [expr {$yp+1.95}]
    foreach {x y} [list $xINP 13.7 $xOUTP 14.7 $xOUTN 15.7 $xINN 16.7] {
        stack 3 3 $x [expr {$yp+$y}]
    }
    H metal1 [expr {$yp+0.35}] $xVSSL $xVSSR 0.5   ;# tap strip to both VSS verticals
    stack 1 3 $xVSSL [expr {$yp+0.35}]
    stack 1 3 $xVSSR [expr {$yp+0.35}]
}
foreach x [list $xOUTN $xOUTP] { V metal4 $x [expr {$yp1+6.0}] [expr {$yp2+16.0}] 0.6 }
V metal4 $xINP [expr {$yp1+13.7}] $yX 0.6
V metal4 $xINN [expr {$yp1+16.7}] $yX 0.6
# TIA outputs to the pair's gates
# (the TIAs stand so that vt runs left to xINP as far as vr runs right to xINN)
V metal4 $xvt $yX [expr {$ty+10.35+$OB}] 0.6
V metal4 $xvr $yX [expr {$ty+10.35+$OB}] 0.6
stack 3 3 $xvt $yX; H metal3 $yX $xINP $xvt; stack 3 3 $xINP $yX
stack 3 3 $xvr $yX; H metal3 $yX $xvr $xINN; stack 3 3 $xINN $yX

# loads RL1 | RL2 beside the pair: the upper head straight up onto the first
# pair row's OUTN / OUTP line (no vias in series with the load but one row),
# the lower heads on one Metal3 line fed at the axis from the VDD strap
# (TopMetal1 down the axis): both loads see one supply point and equal wiring
set yRL [expr {$yp1+4.0}]
foreach {name x yo} [list XRL1 [expr {$AX-39.5}] [expr {$yp1+15.7}] XRL2 [expr {$AX+39.5}] [expr {$yp1+14.7}]] {
    lassign [res $name $RL $x [expr {$yp1+8.0}]] hb ht hr
    V metal2 $x $ht [expr {$yo+0.15}] 1.0
    via 2 [expr {$x-0.45}] [expr {$yo-0.15}] [expr {$x+0.45}] [expr {$yo+0.15}]
    V metal2 $x [expr {$yRL-0.6}] $hb 1.0
    via 2 [expr {$x-0.45}] [expr {$yRL-0.6}] [expr {$x+0.45}] [expr {$yRL+0.6}]
    V metal1 $x [expr {$yp1+0.35}] [expr {$hr+0.2}] 0.6
}
H metal3 $yRL [expr {$AX-39.8}] [expr {$AX+39.8}] 2.0
vstack 3 5 [expr {$AX-1.0}] [expr {$yRL-0.6}] [expr {$AX+1.0}] [expr {$yRL+0.6}]
R metal6 [expr {$AX-1.2}] [expr {$yRL-1.1}] [expr {$AX+1.2}] [expr {$yV1+1.0}]

# tails: two rows, AB and BA, dummies at both ends; the tail diode after row 2
lassign $TAIL w l nf
set tw [expr {2*(2*($l+0.38)+0.3) + $TAIL_U*(($nf/$TAIL_U)*($l+0.38)+0.3) + ($TAIL_U+1)*$G}]
set yt1 100.0; set yt2 130.2
set xt [expr {$AX - $tw/2.0}]
tail_row 1 $yt1 AB $xt
set xte [tail_row 2 $yt2 BA $xt]
set mbd [mos XMBD nmos $MBD [expr {$xte + $G}] [expr {$yt2+1.6}]]
sources $mbd [expr {$yt2+0.1}] [expr {$yt2+0.9}]
ptap [expr {$xte-0.5}] [expr {$yt2+0.1}] [dict get $mbd x2] [expr {$yt2+0.9}]
drains $mbd [expr {$yt2+27.3}] [expr {$yt2+29.7}]
via 2 [cx $mbd 0] [expr {$yt2+29.3}] [cx $mbd 2] [expr {$yt2+29.6}]
lassign [gate $mbd left] xp yg
V metal2 $xp $yg [expr {$yt2+29.7}] 0.3
stack 2 2 $xp [expr {$yt2+29.45}]
foreach yt [list $yt1 $yt2] {
    H metal3 [expr {$yt+27.55}] $xSA [expr {$xt+$tw}]   ;# SA
    H metal3 [expr {$yt+28.55}] $xt $xSB                ;# SB
    H metal3 [expr {$yt+29.45}] $xt $xVBT               ;# VBT
    tie 3 3 $xSA [expr {$yt+27.55}]
    tie 3 3 $xSB [expr {$yt+28.55}]
    stack 3 3 $xVBT [expr {$yt+29.45}]
    # the tails' sources (0.65 mA each at ff_cold) on the tap line, with
    # Metal2 and Metal3 bars over it on via arrays, to both VSS verticals
    H metal1 [expr {$yt+0.5}] $xVSSL $xVSSR 0.8
    vstack 1 2 [expr {$xVSSL-0.2}] [expr {$yt+0.25}] [expr {$xVSSR+0.2}] [expr {$yt+0.75}]
    vstack 3 3 [expr {$xVSSL-0.2}] [expr {$yt+0.25}] [expr {$xVSSL+0.2}] [expr {$yt+0.75}]
    vstack 3 3 [expr {$xVSSR-0.2}] [expr {$yt+0.25}] [expr {$xVSSR+0.2}] [expr {$yt+0.75}]
}

# bias mirror: VBG units MBN into the PMOS diode MBP1, mirrored by MBP2 to VBT
set xb [expr {$AX + 62.0}]
set mbn [mos XMBN nmos $MBN $xb 186.0]
sources $mbn 184.6 185.2
ptap [dict get $mbn x1] 184.6 [dict get $mbn x2] 185.2
H metal1 184.9 $xVSSR [dict get $mbn x1] 0.6
stack 1 3 $xVSSR 184.9
set mbp1 [mos XMBP1 pmos $MBP $xb 196.0]
set mbp2 [mos XMBP2 pmos $MBP [expr {[dict get $mbp1 x2] + 1.6}] 196.0]
R nwell [dict get $mbp1 x1] 194.2 [dict get $mbp2 x2] 196.5
foreach d [list $mbp1 $mbp2] { sources $d 194.5 195.1 }
ntap [expr {[dict get $mbp1 x1]+0.4}] 194.5 [expr {[dict get $mbp2 x2]-0.4}] 194.9
vstack 1 3 [expr {$xb+0.8}] 194.55 [expr {$xb+6.0}] 195.05      ;# VDD of the mirror: arrays to a Metal4 block
R metal4 [expr {$xb+0.7}] 194.45 [expr {$xb+6.1}] [expr {$yV1+2.0}]
vstack 4 5 [expr {$xb+0.8}] [expr {$yV1+0.6}] [expr {$xb+6.0}] [expr {$yV2-0.6}]
lassign [gate $mbp1 left] xp yg
H metal1 $yg [cx $mbp1 [dict get $mbp1 nf]] [cx $mbp2 0] 0.16
drains $mbp1 [expr {[dict get $mbp1 atop]+0.6}] [expr {[dict get $mbp1 atop]+1.1}]
R metal2 [expr {$xp-0.15}] [expr {[dict get $mbp1 atop]+0.6}] [cx $mbp1 0] [expr {[dict get $mbp1 atop]+1.1}]
V metal2 $xp 188.6 [expr {[dict get $mbp1 atop]+1.1}] 0.3                      ;# PBT
R metal2 [expr {$xp-0.21}] $yg [cx $mbp1 0] [expr {[dict get $mbp1 atop]+1.1}]
drains $mbn 188.6 189.1
R metal2 [expr {$xp-0.15}] 188.6 [cx $mbn 0] 189.1
drains $mbp2 [expr {[dict get $mbp2 atop]+0.6}] [expr {[dict get $mbp2 atop]+1.1}]
set yv [expr {[dict get $mbp2 atop]+0.85}]
stack 2 2 [cx $mbp2 2] $yv
H metal3 $yv $xVBT [cx $mbp2 2]
stack 3 3 $xVBT $yv
V metal4 $xVBT [expr {$yt1+29.45}] $yv 0.6
lassign [gate $mbn right] xp yg
stack 2 3 $xp $yg
V metal4 $xp $yg [expr {$yg+3.0}] 0.6
pin VBN metal4 $xp [expr {$yg+2.5}]

# ---- RS, RSL, RF, CHF on the left of the tails ----
set xr [expr {$AX - 54.0}]
lassign [res XRS $RS $xr [expr {$yt1 + 2.0 + [lindex $RS 1]/2.0}]] hb ht hr   ;# ring bottom at the first tail row's tap line
H metal2 $ht $xr $xSA 0.6; tie 2 3 $xSA $ht
V metal2 $xr 96.5 $hb 0.6; stack 2 2 $xr 96.5
H metal3 96.5 $xr $xSB; tie 3 3 $xSB 96.5
V metal1 $xr [expr {$yt1+0.5}] [expr {$hr+0.2}] 0.6
H metal1 [expr {$yt1+0.55}] $xr $xVSSL 0.9
# RSL: top head on SA, foot X up to TopMetal2 and down to the slow bank
lassign [res XRSL $RSL $xr 84.0] hb ht hr
H metal2 $ht $xr $xSA 0.6; tie 2 3 $xSA $ht
H metal1 [expr {$hr+0.15}] $xr $xVSSL 0.3; stack 1 3 $xVSSL [expr {$hr+0.15}]
stack 2 5 $xr $hb
via 6 [expr {$xr-1.0}] [expr {$hb-1.0}] [expr {$xr+1.0}] [expr {$hb+1.0}]
set yxl 8.0                ;# X lands on the slow bank's first row here
V metal7 $xr $yxl $hb 2.0
via 6 [expr {$xr-1.0}] [expr {$yxl-1.0}] [expr {$xr+1.0}] [expr {$yxl+1.0}]
# RF: top head on SA, foot Y on Metal5 and TopMetal1 into the fast bank
lassign [res XRF $RF $xr 64.0] hb ht hr
set yrf $hr                ;# the lowest ring: VSS comes down to it
H metal2 $ht $xr $xSA 0.6; tie 2 3 $xSA $ht
H metal1 [expr {$hr+0.15}] $xr $xVSSL 0.3; stack 1 3 $xVSSL [expr {$hr+0.15}]
set yy $hb
stack 2 4 $xr $yy
H metal5 $yy $xr [expr {$xr+10.5}] 0.6        ;# ends 2 um short of the fast bank's bottom plates
stack 5 5 [expr {$xr+10.5}] $yy
set xc [expr {$AX - 70.0}]
cap XCHF $CHF $xc 70.0
H metal6 70.0 $xc [expr {$xSA+1.7}] 2.0
vstack 4 5 [expr {$xSA-0.1}] 69.4 [expr {$xSA+1.5}] 70.6
R metal4 [expr {$xSA-0.3}] 67.5 [expr {$xSA+1.7}] [expr {$yp2+1.5}]
R metal4 [expr {$xSB-1.7}] 8.0 [expr {$xSB+0.3}] [expr {$yp2+2.25}]
V metal4 $xVSSL 57.3 [expr {$yp2+0.8}] 0.6
V metal4 $xVSSR [expr {$yt1-0.5}] 185.5 0.6
# VSS down to the CTLE: a TopMetal2 strap over each VSS vertical, from below
# the VDD strap to the first tail row, joined to the vertical at each tail row
# (the tails' current) and at the pair rows' taps; it passes under the VDD
# strap on Metal5 into the VSS strap
foreach x [list $xVSSL $xVSSR] {
    set yb [expr {$yV1-2.0}]
    R metal7 [expr {$x-1.5}] [expr {$yt1-1.0}] [expr {$x+1.5}] $yb
    R metal5 [expr {$x-2.15}] [expr {$yb-4.8}] [expr {$x+2.15}] [expr {$yS2-0.6}]
    vstack 5 6 [expr {$x-2.05}] [expr {$yb-4.6}] [expr {$x+2.05}] [expr {$yb-0.5}]
    vstack 5 6 [expr {$x-2.05}] [expr {$yS1+0.6}] [expr {$x+2.05}] [expr {$yS2-0.6}]
    # at each tail row a via stack from the tap line up to it, outward of
    # the vertical (inward lie the signal verticals)
    set xo [expr {$x == $xVSSL ? $x-2.6 : $x+2.6}]
    set x4 [expr {$x == $xVSSL ? $x-3.6 : $x+3.6}]; set x5 [expr {$x == $xVSSL ? $x+0.5 : $x-0.5}]
    foreach y [list [expr {$yt1+0.5}] [expr {$yt2+0.5}]] {
        vstack 1 3 [expr {min($x,$xo)-0.2}] [expr {$y-1.1}] [expr {max($x,$xo)+0.2}] [expr {$y+1.1}]
        vstack 4 6 [expr {min($x4,$x5)}] [expr {$y-2.1}] [expr {max($x4,$x5)}] [expr {$y+2.1}]
    }
    vstack 4 6 [expr {$x-0.45}] [expr {$yp1-0.1}] [expr {$x+0.45}] [expr {$yp1+0.8}]
}
stack 4 4 $xc [expr {70.0 - $CHF/2.0 + 0.5}]
V metal4 $xc 8.5 [expr {70.0 - $CHF/2.0 + 0.5}] 0.6
stack 3 3 $xc 8.5

# ---- the two trim banks, each 4 x 3 units, every row mirrored about the axis ----
# Units by row, top to bottom: K E E K / B K K B / E K A E, with K the five
# base units (on SB), A the EQ0 unit, B the two EQ1 units, E the four EQ2
# units. Bottom plates (Metal5) meet their lines (Metal3) under the row; the
# top plates are joined on TopMetal1. The lines of SB run right to xSB (fast
# bank) or to the SB vertical at xSBL left of the slow bank (slow bank);
# the switch lines run left to the switches' drains.
set rows {{K E E K} {B K K B} {E K A E}}
set xSBL [expr {$AX - 88.5}]
proc bank {tag side pitch xc0 ytop lines top} {
    # lines: for each row, {net y-offset} pairs, the offset from the row's centre
    global AX rows
    upvar $top tops
    set r 0
    foreach row $rows {
        set y [expr {$ytop - $r * $pitch}]
        set c 0
        foreach u $row {
            set x [expr {$AX + ($c - 1.5) * $pitch}]
            cap X$tag[incr ::unit_$tag] $side $x $y
            stack 3 4 $x [expr {$y + [dict get [lindex $lines $r] $u]}]
            incr c
        }
        H metal6 $y [expr {$AX - 1.5*$pitch}] [expr {$AX + 1.5*$pitch}] 4.0
        lappend tops $y
        incr r
    }
}
set unit_CF 0; set unit_CL 0
# fast bank: rows at 72, 51, 30; lines SB, F2 / F1, SB / F2, SB, F0
set fp [expr {$CUF + 2.7}]
set fy [list 72.0 [expr {72.0 - $fp}] [expr {72.0 - 2*$fp}]]
set flines [list {K -8.0 E -5.5} {B -8.0 K -5.5} {E -6.0 K -3.5 A -1.0}]   ;# lines at 64, 66.5 / 43, 45.5 / 24, 26.5, 29: clear of SA's ties at the resistors' heads
set ftops {}
bank CF $CUF $fp $AX [lindex $fy 0] $flines ftops
V metal6 [expr {$AX - 1.5*$fp}] [lindex $fy 2] [lindex $fy 0] 4.0
R metal6 [expr {$xr+9.5}] [expr {$yy-2.9}] [expr {$AX - 1.5*$fp + 2.0}] [expr {$yy+1.5}]   ;# Y from RF's foot onto the left column, its top 1.5 um under the first row's MIM
# slow bank: rows at -4, -48.1, -92.2 (the top row's Metal5 2.95 under the
# fast bank's); lines SB, B2 / B1, SB / B2, SB, B0
set sp [expr {$CUL + 2.7}]
set sy [list -4.0 [expr {-4.0 - $sp}] [expr {-4.0 - 2*$sp}]]
set slines [list {K -14.0 E -11.0} {B -14.0 K -11.0} {E -14.0 K -11.0 A -8.0}]
set stops {}
bank CL $CUL $sp $AX [lindex $sy 0] $slines stops
V metal6 $xr [lindex $sy 2] $yxl 4.0                      ;# X: the rows and RSL's foot
# the lines: SB right (fast) or left (slow); switch lines left to xsw
set fxr [expr {$AX + 1.5*$fp}]; set fxl [expr {$AX - 1.5*$fp}]
set sxr [expr {$AX + 1.5*$sp}]; set sxl [expr {$AX - 1.5*$sp}]
foreach r {0 1 2} {
    set y [lindex $fy $r]
    dict for {u dy} [lindex $flines $r] {
        if {$u eq "K"} { H metal3 [expr {$y+$dy}] $fxl $xSB 1.0; tie 3 3 $xSB [expr {$y+$dy}]
        } else { lappend fline($u) [expr {$y+$dy}] }
    }
    set y [lindex $sy $r]
    dict for {u dy} [lindex $slines $r] {
        if {$u eq "K"} { H metal3 [expr {$y+$dy}] $xSBL $sxr 1.0; vstack 3 3 [expr {$xSBL-0.25}] [expr {$y+$dy-0.25}] [expr {$xSBL+0.25}] [expr {$y+$dy+0.25}]
        } else { lappend sline($u) [expr {$y+$dy}] }
    }
}
# SB on the left: a Metal4 vertical from the slow bank's lowest SB line to the
# SB line at 8.5 (Metal3, 2 um, over to xSB and CHF's bottom plate)
set ysbl [expr {[lindex $sy 2] - 11.0}]
V metal4 $xSBL [expr {$ysbl-0.6}] 9.2 1.0
H metal3 8.5 $xSBL $xSB 2.0
tie 3 3 $xSB 8.5
vstack 3 3 [expr {$xSBL-0.25}] 8.25 [expr {$xSBL+0.25}] 8.75

# switches: per bit the slow bank's then the fast bank's, drains to their
# lines (slow down, fast up), sources on SB (left to xSBL), gates of a bit
# joined on Metal3 over them and brought out as EQ0..EQ2; one tap strip under
# them, to VSS at RF's ring
set x [expr {$AX - 116.0}]
set xsw0 $x
set i 0
foreach szl $MLS szf $MFS a {A B E} {
    set gates {}
    foreach sz [list $szl $szf] bank {L F} {
        set m [mos XM${bank}S$i nmos $sz $x 0.0]
        sources $m -1.0 -0.5
        drains $m [expr {[dict get $m atop]+0.6}] [expr {[dict get $m atop]+1.1}]
        set yd [expr {[dict get $m atop]+0.85}]
        set xd [cx $m [dict get $m nf]]
        stack 2 3 $xd $yd
        if {$bank eq "L"} { set ys $sline($a) } else { set ys $fline($a) }
        set y2 [expr {$bank eq "L" ? min(0.0, [tcl::mathfunc::min {*}$ys]) : [tcl::mathfunc::max {*}$ys]}]
        V metal4 $xd $y2 $yd 0.6
        foreach y $ys {
            stack 3 3 $xd $y
            H metal3 $y $xd [expr {$bank eq "L" ? $sxr : $fxr}] 1.0
        }
        lassign [gate $m left] xp yg
        stack 2 3 $xp $yg
        V metal4 $xp $yg 10.5 0.6
        stack 3 3 $xp 10.5
        lappend gates $xp
        set x [expr {[dict get $m x2] + 2.0}]
    }
    H metal3 10.5 {*}$gates 0.5
    pin EQ$i metal4 [lindex $gates 0] 10.0
    incr i
}
H metal1 -0.75 $xsw0 $xSBL 0.5
tie 1 3 $xSBL -0.75
set xt0 [expr {$xsw0 - 2.0}]
ptap [expr {$xt0-0.3}] -2.2 [expr {$x-1.5}] -1.7
V metal2 $xt0 -2.2 57.5 0.4
stack 1 1 $xt0 -1.95
H metal2 57.5 $xt0 $xVSSL 0.4
stack 2 3 $xVSSL 57.5

# ---- ports ----
pin PD  metal3 $xpd  [expr {$ty+33.8}]
pin FB  metal3 $xfb  [expr {$ty+33.8}]
pin RIN metal3 $xrin [expr {$ty+33.0}]
pin RFB metal3 $xrfb [expr {$ty+33.8}]
pin HG  metal4 [expr {$txm-3.7}] [expr {$ty+31.3}]
pin HGB metal4 [expr {$txm-3.7}] [expr {$ty+32.3}]
pin VEN metal4 $xOUTN [expr {$yp2+15.8}]
pin VEP metal4 $xOUTP [expr {$yp2+15.8}]
foreach x [list [expr {$xL+1.0}] [expr {$xR-1.0}]] {
    pin VDD metal6 $x [expr {($yV1+$yV2)/2.0}]
    pin VSS metal7 $x [expr {($yS1+$yS2)/2.0}]
}

select top cell
writeall force
gds write core_magic.gds
quit -noprompt
