# Runs in Magic through lib/batch.tcl. Builds the test cell at the unit count in ANKERBIAS_UNITS.
set units $env(ANKERBIAS_UNITS)
set cell npn_mirror_$units
set out [file join [pwd] npn_mirror_$units.gds]
source [file join $env(ANKERBIAS_ROOT) cells npn_mirror.tcl]
