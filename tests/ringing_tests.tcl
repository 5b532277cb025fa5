# THE RINGING READ
source [file join $root bench ringing.tcl]

apply {{root} {
    set cases [file join $root tests cases]
    set pi [expr {acos(-1)}]

    # SECOND-ORDER PREDICTION
    # zeta = 0.5 has a margin of atan(1 / sqrt(sqrt(1.25) - 0.5)) = 51.827 degrees, fn = fc / 0.78615 and a decay
    # of exp(-2 pi 0.5 / sqrt(0.75)) = 0.026597 a period.
    lassign [second_order 51.827 1e6] zeta fd decay
    result ringing.second_order_zeta [expr {abs($zeta - 0.5) < 1e-3}] "zeta = $zeta, hand 0.5"
    result ringing.second_order_frequency [expr {abs($fd / (1e6 / 0.78615 * sqrt(0.75)) - 1) < 1e-3}] "fd = $fd, hand 1.1016 MHz"
    result ringing.second_order_decay [expr {abs($decay - 0.026597) < 1e-4}] "decay = $decay, hand 0.026597"
    lassign [second_order 22.6 1e6] zeta
    result ringing.second_order_low_margin [expr {abs($zeta - 0.2) < 0.005}] "zeta = $zeta at 22.6 degrees, hand 0.2"
    foreach {case pm fc} {zero_margin 0 1e6 right_angle 90 1e6 negative_margin -20 1e6 zero_crossover 45 0 word 45 fast} {
        result ringing.second_order_refuses_$case [catch {second_order $pm $fc}] "second_order $pm $fc gave an answer"
    }

    # EXTREMES OF A DAMPED COSINE
    # 1 + a exp(-t / 20 ns) cos(2 pi 50 MHz t), once starting above its final value and once below
    set times {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend times [expr {$i * 0.05e-9}]
    }
    set expected_decay [expr {exp(-20e-9 / 20e-9)}]
    foreach {case amplitude} {above 0.3 below -0.3} {
        set values [lmap time $times {expr {1 + $amplitude * exp(-$time / 20e-9) * cos(2 * $pi * 50e6 * $time)}}]
        set found [extremes $times $values 0.1e-9 100e-9]
        if {[catch {ringing $found 1.0} ring]} {
            result ringing.damped_cosine_$case 0 $ring
            continue
        }
        lassign $ring period measured
        result ringing.damped_cosine_$case [expr {abs($period / 20e-9 - 1) < 0.01 && abs($measured - $expected_decay) < 0.01}] \
            "period [format %.4g $period] s and decay [format %.4f $measured], expected 20 ns and [format %.4f $expected_decay]"
    }
    set values [lmap time $times {expr {1 - exp(-$time / 20e-9)}}]
    result ringing.refuses_no_ringing [catch {ringing [extremes $times $values 0 100e-9] 1.0}] "a settling without ringing gave a ringing"

    # WAVEFORM FILES
    if {[catch {waveform_read [file join $cases ringing_good.dat] 2 1} waveform]} {
        result ringing.waveform_good 0 $waveform
    } else {
        lassign $waveform read_times read_values
        result ringing.waveform_good [expr {$read_times eq {0 1e-09 2e-09} && $read_values eq {8.1e-3 8.2e-3 8.15e-3}}] \
            "read $read_times and $read_values"
    }
    foreach case {short_row word nan time_falling two_points empty no_such} {
        result ringing.waveform_refuses_$case [catch {waveform_read [file join $cases ringing_$case.dat] 2 0}] \
            "a waveform came from ringing_$case.dat"
    }
}} $root
