# THE FEED HAND CHECK
# The script runs in its own tclsh, and its procs are sourced here for the hand value and the parser cases.
source [file join $root bench feed_hand.tcl]

# Exit status, standard output and standard error of one run of the script
proc feed_hand_run {arguments} {
    global root
    set dir [file join $root build tests feed_hand]
    file mkdir $dir
    set errors [file join $dir stderr.txt]
    file delete $errors
    set status [catch {exec [info nameofexecutable] [file join $root bench feed_hand.tcl] {*}$arguments \
        < /dev/null 2> $errors} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set message ""
    if {[file exists $errors]} {
        set handle [open $errors]
        set message [read $handle]
        close $handle
    }
    return [list $status $output $message]
}

# 1 when value lies within percent of target
proc feed_hand_within {value target percent} {
    return [expr {[string is double -strict $value] && abs($value - $target) <= abs($target) * $percent / 100.0}]
}

apply {{root} {
    set cases [file join $root tests cases]
    set forward [file join $cases feed_hand_stages_forward.txt]
    set low_first [file join $cases feed_hand_values_low_first.csv]

    # MISSING OR GARBLED INPUT
    # Every case must exit non-zero, print no table and name the problem on stderr.
    foreach {case stages values text} {
        missing_case_file    feed_hand_no_such.txt              feed_hand_values_low_first.csv     {no case file at}
        missing_values_file  feed_hand_stages_forward.txt       feed_hand_no_such.csv              {no values file at}
        complex_no_digit     feed_hand_complex_no_digit.txt     feed_hand_values_low_first.csv     {"10.5-j" is not a complex number}
        complex_word         feed_hand_complex_word.txt         feed_hand_values_low_first.csv     {"abc" is not a complex number}
        complex_double_sign  feed_hand_complex_double_sign.txt  feed_hand_values_low_first.csv     {"10.5--1j" is not a complex number}
        complex_empty        feed_hand_complex_empty.txt        feed_hand_values_low_first.csv     {line 2: expected a stage name and an impedance}
        stage_twice          feed_hand_stages_twice.txt         feed_hand_values_low_first.csv     {stage Q1 is listed twice}
        no_stage             feed_hand_no_stage.txt             feed_hand_values_low_first.csv     {lists no stage}
        no_zfeed             feed_hand_stages_forward.txt       feed_hand_values_no_zfeed.csv      {has no zfeed row}
        zfeed_zero           feed_hand_stages_forward.txt       feed_hand_values_zfeed_zero.csv    {zfeed "0" is not a finite positive number}
        zfeed_negative       feed_hand_stages_forward.txt       feed_hand_values_zfeed_negative.csv {zfeed "-350" is not a finite positive number}
        zfeed_infinite       feed_hand_stages_forward.txt       feed_hand_values_zfeed_infinite.csv {zfeed "1e999" is not a finite positive number}
        zfeed_nan            feed_hand_stages_forward.txt       feed_hand_values_zfeed_nan.csv     {zfeed "nan" is not a finite positive number}
        zfeed_word           feed_hand_stages_forward.txt       feed_hand_values_zfeed_word.csv    {zfeed "high" is not a finite positive number}
        zfeed_empty          feed_hand_stages_forward.txt       feed_hand_values_zfeed_empty.csv   {zfeed "" is not a finite positive number}
        zfeed_kohm           feed_hand_stages_forward.txt       feed_hand_values_zfeed_kohm.csv    {zfeed is in "kohm", not ohm}
        open_quote           feed_hand_stages_forward.txt       feed_hand_values_open_quote.csv    {line 3: unterminated quote}
        field_count          feed_hand_stages_forward.txt       feed_hand_values_field_count.csv   {line 3: 4 fields where the header has 5}
        no_header            feed_hand_stages_forward.txt       feed_hand_values_no_header.csv     {has no header line}
    } {
        lassign [feed_hand_run [list [file join $cases $stages] [file join $cases $values]]] status output message
        result feed_hand.refuses_$case [expr {$status > 0 && [string first $text $message] >= 0
            && [string first === $output] < 0}] "exited $status, stderr \"[string trim $message]\" lacks \"$text\""
    }
    lassign [feed_hand_run [list $forward]] status output message
    result feed_hand.refuses_one_argument [expr {$status > 0 && [string match usage:* $message]}] \
        "exited $status with stderr \"[string trim $message]\""

    # LEAST RATIO AND LEAST ZFEED IN EITHER ORDER
    # Q1 has the greatest |Zb| in both stage orders, and 350 ohm at ss_wcs is the lesser zfeed in both row orders.
    foreach {case stages values} {
        forward_low_first   feed_hand_stages_forward.txt   feed_hand_values_low_first.csv
        backward_high_first feed_hand_stages_backward.txt  feed_hand_values_high_first.csv
    } {
        lassign [feed_hand_run [list [file join $cases $stages] [file join $cases $values]]] status output message
        result feed_hand.least_ratio_$case [expr {$status == 0
            && [string first "The least ratio with 300 ohm is 20.59 at Q1," $output] >= 0
            && [string first "The least ratio with zfeed_min is 24.02 at Q1," $output] >= 0}] \
            "exited $status: $output$message"
        result feed_hand.least_zfeed_$case [expr {$status == 0
            && [string first "zfeed_min = 350 ohm at \"ss_wcs temp=125\" (extracted," $output] >= 0
            && [string first "the least of 2 zfeed rows" $output] >= 0}] "exited $status: $output$message"
    }

    # HAND VALUE FOR Q1
    # |Zb| = sqrt(10.5^2 + 10.1^2) = sqrt(110.25 + 102.01) = sqrt(212.26) = 14.569 ohm
    # 300 / 14.569 = 20.59
    # |Zb + 300| = |310.5 - 10.1j| = sqrt(96410.25 + 102.01) = sqrt(96512.26) = 310.664 ohm
    # share = |Zb| / |Zb + 300| = 14.569 / 310.664 = 0.046897
    # zfeed 350 ohm gives 350 / 14.569 = 24.02 in the order cases above.
    set row [lindex [feed_hand::impedance_table [list [list Q1 10.5-10.1j [feed_hand::complex_parse 10.5-10.1j]]] 350] 0]
    result feed_hand.hand_magnitude [feed_hand_within [dict get $row magnitude] 14.569 0.01] \
        "|Zb| = [dict get $row magnitude] ohm, hand 14.569 ohm within 0.01 %"
    result feed_hand.hand_ratio [feed_hand_within [dict get $row reference_ratio] 20.59 0.01] \
        "300/|Zb| = [dict get $row reference_ratio], hand 20.59 within 0.01 %"
    result feed_hand.hand_share [feed_hand_within [dict get $row reference_share] 0.046897 0.01] \
        "share at 300 ohm = [dict get $row reference_share], hand 0.046897 within 0.01 %"
    lassign [feed_hand_run [list $forward $low_first]] status output message
    set printed [lsearch -inline -regexp [split $output "\n"] {^Q1 }]
    result feed_hand.hand_table_row [expr {$status == 0 && [lrange $printed 0 4] eq {Q1 10.5-10.1j 14.569 20.59 4.69}}] \
        "exited $status, Q1 row \"$printed\""

    # COMPLEX VALUES THAT MUST PARSE
    foreach {case text re im} {
        plus_sign      7+3.3j     7     3.3
        plain_real     50         50    0
        signed_real    +4.5-1j    4.5   -1
        imaginary_only -2.5j      0     -2.5
        exponent       1e1-2.5e0j 10    -2.5
        leading_zero   010-1j     10    -1
    } {
        set parsed [catch {feed_hand::complex_parse $text} value]
        result feed_hand.parses_$case [expr {!$parsed && [llength $value] == 2
            && [lindex $value 0] == $re && [lindex $value 1] == $im}] "\"$text\" read as \"$value\", expected $re $im"
    }
    lassign [feed_hand_run [list [file join $cases feed_hand_stages_plus_real.txt] $low_first]] status output message
    set printed [lsearch -all -inline -regexp [split $output "\n"] {^Q[PRS] }]
    result feed_hand.parses_case_file [expr {$status == 0 && [llength $printed] == 3
        && [lrange [lindex $printed 1] 0 3] eq {QR 50 50.000 6.00}}] "exited $status, rows \"$printed\": $message"

    # CSV FIELDS
    foreach {case line fields} {
        quoted_comma {zfeed,"tt, temp=27",300,ohm,extracted} {zfeed {tt, temp=27} 300 ohm extracted}
        doubled_quote {a,"say ""on""",b} {a {say "on"} b}
        empty_fields {a,,} {a {} {}}
    } {
        set refused [catch {csv_fields $line} value]
        result feed_hand.csv_$case [expr {!$refused && $value eq $fields}] "\"$line\" split as \"$value\""
    }
    foreach {case line} {
        text_after_quote {a,"b"c,d}
        quote_inside {a,b"c",d}
        open_quote {a,"b,c}
    } {
        result feed_hand.csv_refuses_$case [catch {csv_fields $line}] "\"$line\" was split"
    }
}} $root
