proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

# the listed misses of tests/misses: a test name and its reason on each line
proc read_misses {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s+(\S.*)$} $line -> name reason] || [dict exists $result $name]} {
            error "$path line $number: '$line' is not a test name and its reason, or repeats one"
        }
        dict set result $name reason [string trim $reason]
    }
    return $result
}
