# ==========================================================================
# flow_figures.test  Violations and slack from the flow's reports
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. measure flow_figures.tcl]

proc case {name} {
    file join $::here cases $name
}

# --------------------------------------------------------------------------
# Routing violations
# --------------------------------------------------------------------------

test route-last-count "the last iteration's count, matched by the report" -body {
    flow_figures::route_violations [case flow_route_ok.log] [case flow_route_drc.rpt]
} -result 3

test route-report-short "a report that lists fewer violations fails" -body {
    flow_figures::route_violations [case flow_route_ok.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result "*counts 3 routing violations but*lists 0"

test route-garbled "a count that is not a number fails" -body {
    flow_figures::route_violations [case flow_route_garbled.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result "*count of 'many'"

test route-stopped "a router that never finished fails" -body {
    flow_figures::route_violations [case flow_route_stopped.log] [case flow_route_clean.rpt]
} -returnCodes error -match glob -result "*no count of routing violations"

test route-missing-report "a missing report fails" -body {
    flow_figures::route_violations [case flow_route_ok.log] [case no_such.rpt]
} -returnCodes error -match glob -result "*no report at*"

# --------------------------------------------------------------------------
# Antenna violations
# --------------------------------------------------------------------------

test antenna-last-check "the last check's net count" -body {
    flow_figures::antenna_violations [case flow_route_ok.log]
} -result 2

test antenna-garbled "a count that is not a number fails" -body {
    flow_figures::antenna_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result "*count of 'x'"

test antenna-missing "a log without the check fails" -body {
    flow_figures::antenna_violations [case flow_route_stopped.log]
} -returnCodes error -match glob -result "*no antenna check"

test antenna-split "pin violations on no net fail" -body {
    flow_figures::antenna_violations [case flow_antenna_split.log]
} -returnCodes error -match glob -result "*0 nets but 4 pins*"

test antenna-missing-file "a missing log fails" -body {
    flow_figures::antenna_violations [case no_such.log]
} -returnCodes error -match glob -result "*no report at*"

# --------------------------------------------------------------------------
# Slack
# --------------------------------------------------------------------------

test slack-setup "the worst setup slack keeps its sign" -body {
    flow_figures::worst_slack [case flow_sta_ok.rpt] max
} -result -0.412

test slack-hold "the worst hold slack" -body {
    flow_figures::worst_slack [case flow_sta_ok.rpt] min
} -result 0.1898

test slack-both-orders "the worst in either order of the paths" -body {
    list [flow_figures::worst_slack [case flow_sta_ok.rpt] max] \
         [flow_figures::worst_slack [case flow_sta_reversed.rpt] max]
} -result {-0.412 -0.412}

test slack-hold-negative "a negative hold slack is the worst" -body {
    flow_figures::worst_slack [case flow_sta_reversed.rpt] min
} -result -0.052

test slack-unannotated "a driver without parasitics fails" -body {
    flow_figures::worst_slack [case flow_sta_unannotated.rpt] max
} -returnCodes error -match glob -result "*no parasitics for _1381_/Y"

test slack-garbled "an infinite slack fails" -body {
    flow_figures::worst_slack [case flow_sta_garbled.rpt] max
} -returnCodes error -match glob -result "*slack of 'INF'"

test slack-cut "a report without its summary fails" -body {
    flow_figures::worst_slack [case flow_sta_cut.rpt] min
} -returnCodes error -match glob -result "*0 summary lines of min slack"

test slack-no-annotation "a report without the annotation summary fails" -body {
    flow_figures::worst_slack [case flow_route_ok.log] max
} -returnCodes error -match glob -result "*no parasitic annotation summary"

test slack-missing "a missing report fails" -body {
    flow_figures::worst_slack [case no_such.rpt] max
} -returnCodes error -match glob -result "*no report at*"

test slack-type "a path type other than max or min fails" -body {
    flow_figures::worst_slack [case flow_sta_ok.rpt] setup
} -returnCodes error -match glob -result "*neither max nor min"

cleanupTests
