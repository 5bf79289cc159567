# Routed timing of the flow's result at its slow and fast corners, parasitics from OpenRCX.
# bench/flow.py sets FLOW_ODB, FLOW_SDC, FLOW_SLOW_LIBS, FLOW_FAST_LIBS, FLOW_SET_RC, FLOW_RCX_RULES
# and FLOW_OUT, and reads the lines that start with 'figure'.
foreach name {FLOW_ODB FLOW_SDC FLOW_SLOW_LIBS FLOW_FAST_LIBS FLOW_SET_RC FLOW_RCX_RULES FLOW_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "flow_timing: $name is not set" }
}
set out $::env(FLOW_OUT)

define_corners slow fast
foreach lib $::env(FLOW_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FLOW_FAST_LIBS) { read_liberty -corner fast $lib }
read_db $::env(FLOW_ODB)
source $::env(FLOW_SET_RC)

# one RC set on ASAP7: the same extraction at both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $out/routed.spef
read_spef -corner slow $out/routed.spef
read_spef -corner fast $out/routed.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# the constraints as the timer holds them
write_sdc $out/timed.sdc
set scale [sta::unit_scale time]
foreach clock [all_clocks] {
    set period [expr {[get_property $clock period] * $scale * 1e9}]
    puts [format "figure period %s %.6f" [get_name $clock] $period]
}

foreach corner {slow fast} {
    foreach {side kind} {max setup min hold} {
        report_checks -corner $corner -path_delay $side -group_path_count 5 -digits 4 \
            -fields {slew cap fanout} > $out/${kind}_${corner}.rpt
        puts "figure report $kind $corner $out/${kind}_${corner}.rpt"
    }
}
check_setup -verbose > $out/check_setup.rpt
puts "figure time_unit_s $scale"
