#!/usr/bin/env bash
# The flow script of sar (rtl/sar.sv): the kit's stock OpenROAD flow on
# ihp-sg13g2, slow and fast corners, 5% derate, 50 MHz (flow/config.mk,
# flow/constraint.sdc). Builds in build/flow/ and prints, from the final reports:
#   violations = N       detailed-routing DRC + antenna violations of the routed design
#   worst_slack_ns = X   worst setup or hold slack over the slow and fast corners
# Exits non-zero if the flow fails or a report is missing or unreadable.
# Usage, from the project's root: bash flow/run.sh
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no $FLOW_HOME/Makefile" >&2; exit 2; }

cores=$(nproc)
if [ "$cores" -gt 8 ]; then cores=8; fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc hangs with a long TMPDIR and no usable TERM
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then export TERM=xterm; fi

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow failed; log in build/flow/flow.log" >&2
    exit 1
fi
echo "# flow: $(( $(date +%s) - start )) s on $cores cores, log in build/flow/flow.log"

reports=$work/reports/ihp-sg13g2/sar/base
logs=$work/logs/ihp-sg13g2/sar/base
results=$work/results/ihp-sg13g2/sar/base
for f in "$results"/6_final.{odb,sdc,spef,gds} "$logs"/{5_2_route,6_report}.json; do
    [ -s "$f" ] || { echo "error: the flow left no $f" >&2; exit 1; }
done
# the router's report is empty when it has nothing to list
[ -f "$reports/5_route_drc.rpt" ] || { echo "error: no 5_route_drc.rpt" >&2; exit 1; }

# The final layout once more, in one session: the router's DRC and the antenna
# rule after fill, each corner's worst slack, and the comparator clock gate
# (cclk = clk & cken), whose enable the timer does not check by itself: cken
# must settle before clk rises at the gate and hold until clk has fallen there.
cat >"$work/final_check.tcl" <<'EOF'
set res $::env(RESULTS)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]

drt::check_drc -output_file $::env(WORK)/final_drc.rpt
puts "CHECK antenna_nets [check_antennas -report_file $::env(WORK)/final_antennas.rpt]"

foreach c {slow fast} {
    puts "CHECK setup_$c [sta::worst_slack -scene $c -max]"
    puts "CHECK hold_$c [sta::worst_slack -scene $c -min]"
}

# Walk back from the cclk port through buffers to the two-input gate.
set net [get_nets cclk]
while 1 {
    set cell [get_cells -of_objects [get_pins -of_objects $net -filter "direction==output"]]
    set ins [get_pins -of_objects $cell -filter "direction==input"]
    if {[llength $ins] == 2} break
    if {[llength $ins] != 1} { error "no clock gate behind cclk" }
    set net [get_nets -of_objects $ins]
}
# report_arrival lines: "(clk ^) r min:max f min:max" for each launching edge
proc arrivals {pin scene} {
    sta::redirect_string_begin
    report_arrival -scene $scene $pin
    set text [sta::redirect_string_end]
    set a [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {\(clk (\^|v)\) r (\S+):(\S+) f (\S+):(\S+)} $line -> e rmin rmax fmin fmax]} {
            dict set a $e [list $rmin $rmax $fmin $fmax]
        }
    }
    return $a
}
set period [get_property [get_clocks clk] period]
foreach c {slow fast} {
    set ck ""; set en ""
    foreach p $ins {
        set a [arrivals $p $c]
        if {[dict exists $a ^] && [lindex [dict get $a ^] 0] ne "---"} { set ck $a } else { set en $a }
    }
    if {$ck eq "" || $en eq "" || ![dict exists $en v]} { error "clock gate $c: arrivals not found" }
    lassign [dict get $ck ^] ck_rise_min
    lassign [dict get $ck v] - - - ck_fall_max
    lassign [dict get $en v] en_rmin en_rmax en_fmin en_fmax
    # setup: cken (launched on clk's fall) before clk's next rise at the gate
    puts "CHECK gate_setup_$c [expr {$period + $ck_rise_min - max($en_rmax, $en_fmax)}]"
    # hold: cken changes only after clk's fall has reached the gate
    puts "CHECK gate_hold_$c [expr {min($en_rmin, $en_fmin) - $ck_fall_max}]"
}
EOF
RESULTS=$results WORK=$work openroad -no_init -exit "$work/final_check.tcl" \
    >"$work/final_check.log" 2>&1 \
    || { tail -n 20 "$work/final_check.log" >&2; echo "error: the final check failed" >&2; exit 1; }

python3 - "$reports" "$logs" "$work" <<'EOF'
import json, re, sys

reports, logs, work = sys.argv[1:4]

def fail(msg):
    sys.exit(f"error: {msg}")

def metrics(name):
    try:
        with open(f"{logs}/{name}") as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        fail(f"{name} unreadable ({e})")

def count_violations(path):
    with open(path) as f:
        return len(re.findall(r"^\s*violation type:", f.read(), re.M))

# Routing: the detailed router's last report lists each violation
drc_route = count_violations(f"{reports}/5_route_drc.rpt")
route = metrics("5_2_route.json")
try:
    if int(route["detailedroute__route__drc_errors"]) != drc_route:
        fail("5_route_drc.rpt and the router's count disagree")
    ant_route = int(route["detailedroute__antenna__violating__nets"])
except (KeyError, ValueError) as e:
    fail(f"5_2_route.json has no DRC or antenna count ({e})")

# The final layout (after fill), checked once more by final_check.tcl
with open(f"{work}/final_check.log") as f:
    check = dict(re.findall(r"^CHECK (\S+) (\S+)$", f.read(), re.M))
need = ["antenna_nets"] + [f"{k}_{c}" for k in ("setup", "hold", "gate_setup", "gate_hold")
                           for c in ("slow", "fast")]
if any(k not in check for k in need):
    fail("final_check.log is incomplete")
drc_final = count_violations(f"{work}/final_drc.rpt")
ant_final = int(check["antenna_nets"])

# Timing: the flow's final metrics (extracted parasitics, both corners loaded),
# with the SDC's 5% derates still in force at the last stage
with open(f"{work}/results/ihp-sg13g2/sar/base/6_final.sdc") as f:
    sdc = f.read()
if not (re.search(r"^set_timing_derate -early 0\.95", sdc, re.M) and
        re.search(r"^set_timing_derate -late 1\.05", sdc, re.M)):
    fail("6_final.sdc has lost the 5% derates")
fin = metrics("6_report.json")
try:
    setup = float(fin["finish__timing__setup__ws"])
    hold = float(fin["finish__timing__hold__ws"])
except (KeyError, ValueError) as e:
    fail(f"6_report.json has no final slack ({e})")
s = {k: float(check[k]) for k in need[1:]}
if abs(min(s["setup_slow"], s["setup_fast"]) - setup) > 0.005 or \
   abs(min(s["hold_slow"], s["hold_fast"]) - hold) > 0.005:
    fail("the final check's slack disagrees with the flow's")

print(f"# routing DRC: {drc_route} routed, {drc_final} final; antenna nets: {ant_route} routed, {ant_final} final")
for c in ("slow", "fast"):
    print(f"# {c}: setup {s['setup_'+c]:.3f} ns, hold {s['hold_'+c]:.3f} ns; "
          f"cclk gate enable: setup {s['gate_setup_'+c]:.3f} ns, hold {s['gate_hold_'+c]:.3f} ns")
print(f"violations = {max(drc_route, drc_final) + max(ant_route, ant_final)}")
print(f"worst_slack_ns = {min(s.values()):.4f}")
EOF
