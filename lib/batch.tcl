# Magic exits 0 after a script error, so scripts run through here to give make a failing status.
set script $env(ANKERBIAS_RUN)
if {[catch {source $script} message]} {
    puts stderr "$script: $message"
    puts stderr $errorInfo
    exit 1
}
exit 0
