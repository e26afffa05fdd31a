# One-corner timing of a finished design

# Read the settings
foreach name {PURLIN_DESIGN PURLIN_RESULTS PURLIN_SDC PURLIN_LIBERTY PURLIN_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta_corner: $name is not set"
        exit 1
    }
}
set results $::env(PURLIN_RESULTS)
set reports $::env(PURLIN_REPORTS)
file mkdir $reports

# Load the final layout with this corner's Liberty alone, and its blocks' views
foreach liberty $::env(PURLIN_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
set_propagated_clock [all_clocks]

# Read the parasitics before and after the SDC
# A set_load in the SDC after read_spef is timed wrongly until the SPEF is read again.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(PURLIN_SDC)
read_spef $results/6_final.spef

# Send one command's report to a file
proc write_report {name args} {
    sta::redirect_file_begin [file join $::env(PURLIN_REPORTS) $name]
    set failed [catch {uplevel 1 $args} message]
    sta::redirect_file_end
    if {$failed} { error $message }
}

# List the instances without a Liberty cell
# Their paths would go untimed, so the bench fails on any of them.
set out [open $reports/liberty.rpt w]
set instances 0
set unbound 0
foreach cell [get_cells *] {
    incr instances
    if {[catch {get_property $cell liberty_cell} found] || $found eq ""} {
        incr unbound
        puts $out "unbound [get_full_name $cell] [get_property $cell ref_name]"
    }
}
puts $out "liberty: $instances instances, $unbound without a Liberty cell"
close $out

# Write what the session holds
write_report units.rpt report_units
write_sdc -no_timestamp $reports/constraints.sdc
write_report check_setup.rpt check_setup -verbose
write_report design_area.rpt report_design_area
write_report cell_usage.rpt report_cell_usage

# Report slack
write_report setup_worst.rpt report_worst_slack -max
write_report hold_worst.rpt report_worst_slack -min
write_report setup_paths.rpt report_checks -path_delay max -format full_clock_expanded \
    -fields {slew capacitance fanout} -group_path_count 5
write_report hold_paths.rpt report_checks -path_delay min -format full_clock_expanded \
    -fields {slew capacitance fanout} -group_path_count 5
write_report tns.rpt report_tns

# Check the crossings where the configuration lists them
if {[info exists ::env(PURLIN_CROSSINGS)] && $::env(PURLIN_CROSSINGS) ne ""} {
    source $::env(PURLIN_CROSSINGS)
    report_crossings $reports/crossings.rpt
}
