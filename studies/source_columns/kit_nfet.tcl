crashbackups stop

proc extract_rc {spice} {
    select top cell
    expand
    puts "UNIT [cif scale out]"
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $spice
}

if {[catch {
drc off
load kit_nfet_w20_l4_nf4

# kit device with its own guard ring. The gate contacts stay on li, so that
# the met1 straps can cross them.
set params [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] {w 20 l 4 nf 4 viagate 0}]
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
units microns
select top cell
set ring [box values]
set rules [dict merge $sky130::ruleset $params]
foreach key {w l nf contact_size via_size diff_surround gate_to_diffcont gate_to_polycont poly_surround metal_surround} {
    set $key [dict get $rules $key]
}
lassign $ring ring_left ring_bottom ring_right ring_top

# contact columns, centred on the origin
set pitch [expr {$l + 2 * $gate_to_diffcont}]
set columns {}
for {set k 0} {$k <= $nf} {incr k} {
    lappend columns [expr {($k - $nf / 2.0) * $pitch}]
}
set column_half [expr {$via_size / 2 + 0.03}]
set left_column [expr {[lindex $columns 0] - $column_half}]
set right_column [expr {[lindex $columns end] + $column_half}]

# The generator puts a drain on the even columns, the outer two included, and
# has no strap option. The device is symmetric, so the even columns are strapped
# to S and the odd ones to D, the same order as the HARLO cell.
set bar 0.29
set bar_gap 0.4
set low_bar [list [expr {$ring_bottom - $bar_gap - $bar}] [expr {$ring_bottom - $bar_gap}]]
set high_bar [list [expr {$ring_top + $bar_gap}] [expr {$ring_top + $bar_gap + $bar}]]
for {set k 0} {$k <= $nf} {incr k} {
    set x [lindex $columns $k]
    if {$k % 2 == 0} {
        box values [expr {$x - $column_half}]um [lindex $low_bar 0]um [expr {$x + $column_half}]um 0um
    } else {
        box values [expr {$x - $column_half}]um 0um [expr {$x + $column_half}]um [lindex $high_bar 1]um
    }
    paint m1
}
box values ${left_column}um [lindex $low_bar 0]um ${right_column}um [lindex $low_bar 1]um
paint m1
set s_bar [box values]
box values ${left_column}um [lindex $high_bar 0]um ${right_column}um [lindex $high_bar 1]um
paint m1
set d_bar [box values]

# gate strap on li across the top poly contacts
set gate_y [expr {$w / 2 + $gate_to_polycont}]
set gate_reach [expr {($nf - 1) / 2.0 * $pitch + $l / 2 - $poly_surround + $metal_surround}]
box values -${gate_reach}um [expr {$gate_y - $contact_size / 2}]um ${gate_reach}um [expr {$gate_y + $contact_size / 2}]um
paint li
set g_bar [box values]

# port labels
box values {*}$d_bar
label D center m1
box values {*}$g_bar
label G center li
box values {*}$s_bar
label S center m1
box values ${ring_left}um -0.1um ${left_column}um 0.1um
select area mvpsc
box values {*}[select bbox]
select clear
label B center li

# Signoff extracts from gds, where each contact is a row of separate cuts, while
# the generator paints one contact box per column. Both are extracted.
extract_rc kit_nfet_drawn.spice
gds write kit_nfet_w20_l4_nf4.gds
cellname rename kit_nfet_w20_l4_nf4 kit_nfet_drawn
gds read kit_nfet_w20_l4_nf4.gds
load kit_nfet_w20_l4_nf4
extract_rc kit_nfet_gds.spice
} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
