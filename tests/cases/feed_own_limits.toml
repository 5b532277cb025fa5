# The project's own rows that bench/open_own.tcl reads with --feed, in its own layout, for tests/open_own_tests.tcl
[[spec]]
name = "zin_b_positive"
figure = "feed.rin_b_min_ohm"
min = 0
stretch = true
