# Receiver size by block

# Run from the project's root with: yosys -c flow/size.tcl
# It synthesises the lane slice alone, then the receiver's top with its 18 slices
# left as black boxes, each with read_slang and the sky130hd Liberty at tt, and
# prints the cells and area of each against its target.

yosys -import

set flow [file dirname [file normalize [info script]]]
set rtl [file join [file dirname $flow] rtl]
if {![info exists ::env(PDK_ROOT)]} { error "size: PDK_ROOT is not set" }
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file isfile $liberty]} { error "size: missing Liberty $liberty" }
set files [lsort [glob -nocomplain -directory $rtl *.sv]]
if {$files eq ""} { error "size: no .sv files in $rtl" }
set limits {rx_lane_slice 2300 purlin_rx 10000}
set work [file join [file dirname $flow] build size]
file mkdir $work

# Map to cells and write the statistics
proc map_cells {top report} {
    global liberty
    synth -top $top -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    tee -q -o $report stat -liberty $liberty
}

# Read cells, area and black boxes from a statistics report
proc read_stat {report} {
    set text [read [set handle [open $report]]]
    close $handle
    if {![regexp -line {^\s+(\d+)\s+\S+\s+cells$} $text -> cells]} {
        error "size: no cell count in $report"
    }
    if {![regexp -line {^\s*Chip area for module \S+: ([\d.]+)$} $text -> area]} {
        error "size: no chip area in $report"
    }
    set boxes [regexp -all -line {^\s+1\s+-\s+rx_lane_slice\S*$} $text]
    set flops [regexp -all -inline -line {^\s+(\d+)\s+\S+\s+sky130_fd_sc_hd__(?:df|edf|sdf)\S+$} $text]
    set count 0
    foreach {line number} $flops { incr count $number }
    return [list $cells $area $boxes $count]
}

# Synthesise the slice alone
read_slang -I $rtl {*}$files --top rx_lane_slice
map_cells rx_lane_slice [file join $work rx_lane_slice.stat]
lassign [read_stat [file join $work rx_lane_slice.stat]] slice_cells slice_area - slice_flops
design -reset

# Synthesise the top with its slices as black boxes
read_slang -I $rtl {*}$files --top purlin_rx --keep-hierarchy
blackbox rx_lane_slice*
hierarchy -top purlin_rx
map_cells purlin_rx [file join $work purlin_rx.stat]
lassign [read_stat [file join $work purlin_rx.stat]] top_cells top_area boxes top_flops
if {$boxes != 18} { error "size: expected 18 slices in the top, found $boxes" }
set top_cells [expr {$top_cells - $boxes}]

# Print both against their targets
proc verdict {cells limit} { expr {$cells <= $limit ? "within" : "OVER"} }
set slice_limit [dict get $limits rx_lane_slice]
set top_limit [dict get $limits purlin_rx]
puts [format "size: rx_lane_slice %d cells (%d flip-flops), %.0f um^2, target %d, %s" \
          $slice_cells $slice_flops $slice_area $slice_limit [verdict $slice_cells $slice_limit]]
puts [format "size: purlin_rx top without its slices %d cells (%d flip-flops), %.0f um^2, target %d, %s" \
          $top_cells $top_flops $top_area $top_limit [verdict $top_cells $top_limit]]
puts [format "size: purlin_rx whole %d cells, %.0f um^2" \
          [expr {18 * $slice_cells + $top_cells}] [expr {18 * $slice_area + $top_area}]]
