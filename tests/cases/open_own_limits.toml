# The rows of the specification that bench/open_own.tcl reads, in its own layout, for tests/open_own_tests.tcl
[[spec]]
name = "iout"
figure = "dc.iout_ma"
min = 7.2
max = 8.8

[[spec]]
name = "iref_open"
figure = "open.iout_ua"
max = 5
stretch = true

[[spec]]
name = "zfeed"
figure = "feed.zfeed_ohm"
min = 100
