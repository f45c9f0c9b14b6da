# devcap: the TIA inverter's two transistors, each on nets of its own, drawn as
# layout/core.tcl draws them, for the gate-capacitance check (`make device-cap`:
# benches/devcap.spice compares the schematic device with Magic's extraction).
# Run in batch from build/devcap; writes devcap.gds there. Units: um.
#
#   MN (TIA_MN, 16 fingers) | MP (TIA_MP, 32 fingers, in its n-well)
#   drains up on a Metal2 bar over the gate strip, sources down on a Metal1 bar,
#   the gate strip's pad (Via1) at MN's left and MP's right end, as in core.tcl.
# Unlike the core, where each tap strip lies in its device's source bar, the
# taps here are strips of their own under the source bars, so the bulk is a pin
# apart from the source: BN is the p-substrate (MN's bulk), BP is MP's n-well.
# Pins (labels on metal in the top cell): DN GN SN BN, DP GP SP BP.

# core.tcl draws the core when it is sourced whole. Its head, before the
# "Drawing" line, holds only the sizes (set) and the drawing procs (proc):
# those commands are evaluated here, so the device and its wiring are the
# core's own; any other command in the head stops the script.
set core [file join [file dirname [file normalize [info script]]] core.tcl]
set f [open $core]; set text [read $f]; close $f
set cut [string first "# ================= Drawing =================" $text]
if {$cut < 0} { error "devcap: no Drawing line in $core" }
set cmd ""
foreach line [split [string range $text 0 [expr {$cut-1}]] "\n"] {
    append cmd $line "\n"
    if {![info complete $cmd]} { continue }
    set word [lindex [regexp -inline {^\s*(\S*)} $cmd] 1]
    if {$word in {set proc}} {
        eval $cmd
    } elseif {$word ne "" && ![string match "#*" $word]} {
        error "devcap: core.tcl's head holds a command other than set or proc: $word"
    }
    set cmd ""
}
foreach p {mos sources drains gate ptap ntap pin R} {
    if {[info procs $p] eq ""} { error "devcap: core.tcl defines no proc $p" }
}

units microns
load devcap

# NMOS: active from y 3.0 (the core's row), source bar 1.0-1.6, tap strip 0.1-0.5
set mn [mos XMN nmos $TIA_MN 1.5 3.0]
sources $mn 1.0 1.6
ptap [dict get $mn x1] 0.1 [dict get $mn x2] 0.5
drains $mn 10.6 12.1                       ;# the core's OUT bar height (9.6 + OB)
lassign [gate $mn left] xgn ygn

# PMOS: 1.2 um right of MN as in the core; its n-well carried down over its tap
set mp [mos XMP pmos $TIA_MP [expr {[dict get $mn x2] + 1.2}] 3.0]
set px1 [dict get $mp x1]; set px2 [dict get $mp x2]
sources $mp 1.0 1.6
ntap [expr {$px1+0.4}] 0.1 [expr {$px2-0.4}] 0.5
R nwell $px1 -0.2 $px2 3.0
drains $mp 10.6 12.1
lassign [gate $mp right] xgp ygp      ;# right end: MN's gate strip is at MP's left

# pins, on the bars' middles and the gate pads (Metal2 over the Via1)
set xn [expr {([dict get $mn x1] + [dict get $mn x2]) / 2.0}]
set xp [expr {($px1 + $px2) / 2.0}]
pin DN metal2 $xn 11.35
pin SN metal1 $xn 1.3
pin BN metal1 $xn 0.3
pin GN metal2 $xgn $ygn
pin DP metal2 $xp 11.35
pin SP metal1 $xp 1.3
pin BP metal1 $xp 0.3
pin GP metal2 $xgp $ygp

select top cell
writeall force
gds write devcap.gds
quit -noprompt
