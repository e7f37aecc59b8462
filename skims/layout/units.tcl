# Magic batch script: the finger units of the power stage from the kit's generator
package require json

set root [file normalize [file join [file dirname [info script]] .. ..]]
set handle [open [file join $root design power_stage.json]]
set params [json::json2dict [read $handle]]
close $handle

set width [dict get $params finger_width_um]
set length [dict get $params length_um]
set model [dict get $params model]

# one cell for each finger count
foreach {name fingers} {unit2 2 unit1 1} {
    cellname create holder_$name
    load holder_$name
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model g_$name w $width l $length nf $fingers guard 0
    set child [lindex [cellname list children holder_$name] 0]
    cellname rename $child power_stage_$name
    load power_stage_$name
    gds write power_stage_$name.gds
}
quit -noprompt
