# A copy of an extracted netlist with the wiring of some nets taken out, to show which parasitic moves a figure
# (doc/stage_bias.rst, section Extracted against schematic). Run as:
#   awk -v what=R -v nets=EM,GND -f study/extracted/parasitic_copy.awk IN.spice > OUT.spice
# what=R sets every wiring resistor (a name starting Rw, as Magic's resistance extraction writes them) that touches
# one of the nets to 1 mohm; what=C drops every wiring capacitor (Cw) that touches one. A net is named as in the
# schematic and takes in its pieces NET__*, case aside; nets=* takes every net. A netlist in which nothing
# matched, an unknown what and an empty list of nets fail.
function base(node) {
    node = toupper(node)
    sub(/__.*$/, "", node)
    return node
}
function chosen(node) {
    return all || (base(node) in wanted)
}
BEGIN {
    if (what != "R" && what != "C") {
        print "parasitic_copy.awk: what must be R or C, got \"" what "\"" > "/dev/stderr"
        failed = 1
        exit 1
    }
    if (nets == "") {
        print "parasitic_copy.awk: give the nets with -v nets=NET,NET or nets=*" > "/dev/stderr"
        failed = 1
        exit 1
    }
    all = (nets == "*")
    count = split(toupper(nets), list, ",")
    for (i = 1; i <= count; i++) {
        wanted[list[i]] = 1
    }
    prefix = (what == "R") ? "RW" : "CW"
}
{
    name = toupper($1)
    if (substr(name, 1, 2) == prefix && NF >= 4 && (chosen($2) || chosen($3))) {
        changed++
        if (what == "C") {
            next
        }
        $4 = "1e-3"
    }
    print
}
END {
    if (failed) {
        exit 1
    }
    if (!changed) {
        print "parasitic_copy.awk: no wiring " what " touches " nets " in " FILENAME > "/dev/stderr"
        exit 1
    }
}
