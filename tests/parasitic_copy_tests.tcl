# TESTS OF study/extracted/parasitic_copy.awk
# On a made-up netlist: EM's two wiring resistors go to 1 mohm and A's stays; B's wiring capacitor goes and EM's
# stays; a net with no wiring, an unknown what and no nets fail.
set copier [file join $root study extracted parasitic_copy.awk]
set piece [file join $root tests cases parasitic_copy.spice]
proc parasitic_copy_run {what nets} {
    global copier piece
    set status [catch {exec awk -v what=$what -v nets=$nets -f $copier $piece 2>@1} output]
    return [list $status $output]
}
lassign [parasitic_copy_run R EM] status output
result parasitic_copy.resistance [expr {$status == 0
    && [regexp -line {^Rw0 em em__label13xn0 1e-3$} $output] && [regexp -line {^Rw1 em__label13xn0 em__label13xt2 1e-3$} $output]
    && [regexp -line {^Rw2 A a__label1xt0 1.5$} $output] && [llength [regexp -all -inline -line {^Cw} $output]] == 2}] \
    "status $status: $output"
lassign [parasitic_copy_run C b] status output
result parasitic_copy.capacitance [expr {$status == 0 && ![regexp -line {^Cw1 } $output]
    && [regexp -line {^Cw0 em GND 1.2e-16$} $output] && [llength [regexp -all -inline -line {^Rw} $output]] == 3}] \
    "status $status: $output"
foreach {case what nets text} {
    no_such_net R XYZ "no wiring R touches XYZ"
    unknown_what Q B "what must be R or C"
    no_nets R "" "give the nets"
} {
    lassign [parasitic_copy_run $what $nets] status output
    result parasitic_copy.refuses_$case [expr {$status != 0 && [string first $text $output] >= 0}] "status $status: $output"
}
