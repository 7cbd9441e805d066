# ----------------------------------------------------------------------------
# schematic_svg.tcl        SVG of a whole xschem sheet, texts included
# ----------------------------------------------------------------------------
# Sourced by the Makefile rule build/schematics/%.png inside xschem -x. xschem's
# selection box leaves out the free texts (title, sizing notes), so the box is
# widened by each text line of the sheet, at its own size.

proc export_svg {sheet out} {
    xschem select_all
    lassign [xschem get bbox_selected] x1 y1 x2 y2
    xschem unselect_all
    set file [open $sheet r]
    set content [read $file]
    close $file
    # T {text} x y rotation flip xscale yscale {attributes}, the text may span lines
    foreach {-> text x y rot flip sx sy} [regexp -all -inline -- \
            {(?:^|\n)T \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $content] {
        set rows [split $text \n]
        set wide 0
        foreach row $rows { set wide [expr {max($wide, [string length $row])}] }
        set w [expr {$wide * 32.0 * $sx}]
        set h [expr {[llength $rows] * 52.0 * $sy}]
        # flip 1 draws the text to the left of its anchor
        if {$flip} { set left [expr {$x - $w}]; set right $x } else { set left $x; set right [expr {$x + $w}] }
        set x1 [expr {min($x1, $left)}]
        set x2 [expr {max($x2, $right)}]
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y + $h)}]
    }
    set m 40
    set x1 [expr {$x1 - $m}]; set y1 [expr {$y1 - $m}]
    set x2 [expr {$x2 + $m}]; set y2 [expr {$y2 + $m}]
    set scale 0.5
    xschem print svg $out [expr {int(($x2 - $x1) * $scale)}] [expr {int(($y2 - $y1) * $scale)}] $x1 $y1 $x2 $y2
    xschem exit closewindow force
}
