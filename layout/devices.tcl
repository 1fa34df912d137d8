# designsizer step 6: Magic script that writes each device of a cell with the kit's generators.
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/devices.tcl
# with DS_DEVICES naming a device list written by designsizer/layout/magic.py and DS_OUT a folder.
# Each list line is: CELL GENERATOR {PARAMETERS}; the generator "ring" paints a substrate guard ring
# (p+ tap, li, mcon, met1) whose centre line is a W x H box, with the kit's guard-ring routine.
# Every written cell must be clean in Magic's DRC, or the script exits with status 1.

proc ds_ring {w h} {
    box 0 0 ${w}um ${h}um
    sky130::subconn_guard_draw
    # met1 over the li ring, with mcon along each side, so that vss is labelled on metal
    set m 0.17
    foreach {x0 y0 x1 y1} [list 0 0 $w 0  0 $h $w $h  0 0 0 $h  $w 0 $w $h] {
        box [expr {$x0 - $m}]um [expr {$y0 - $m}]um [expr {$x1 + $m}]um [expr {$y1 + $m}]um
        paint m1
    }
    foreach {x0 y0 x1 y1} [list 0.4 0 [expr {$w - 0.4}] 0  0.4 $h [expr {$w - 0.4}] $h \
                               0 0.4 0 [expr {$h - 0.4}]  $w 0.4 $w [expr {$h - 0.4}]] {
        box [expr {$x0 - 0.085}]um [expr {$y0 - 0.085}]um [expr {$x1 + 0.085}]um [expr {$y1 + 0.085}]um
        paint mcon
    }
}

set failed 0
set fh [open $env(DS_DEVICES)]
set lines [split [read $fh] "\n"]
close $fh
foreach line $lines {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lassign $line cell gen pars
    load $cell -silent
    box 0 0 0 0
    if {$gen eq "ring"} {
        ds_ring [dict get $pars w] [dict get $pars h]
    } else {
        magic::gencell sky130::$gen x1 {*}$pars
    }
    select top cell
    expand
    drc check
    drc catchup
    set n [drc list count total]
    puts "designsizer: $cell ($gen) drc errors $n"
    if {$n != 0} {
        puts "designsizer: DRC errors in $cell: [drc listall why]"
        set failed 1
    }
    gds write $env(DS_OUT)/$cell.gds
}
if {$failed} {
    puts "designsizer: device generation failed"
    exit 1
}
quit -noprompt
