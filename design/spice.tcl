namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable corners {
        tt {hbt hbt_typ cap cap_typ res res_typ mos mos_tt temperature 27}
        slow_hot {hbt hbt_wcs cap cap_wcs res res_wcs mos mos_ss temperature 85}
        fast_cold {hbt hbt_bcs cap cap_bcs res res_bcs mos mos_ff temperature 0}
    }
}

proc spice::header {corner} {
    variable corners
    variable root
    if {![dict exists $corners $corner]} {
        error "corner '$corner' is not one of [join [dict keys $corners] {, }]"
    }
    set settings [dict get $corners $corner]
    return [list \
        ".lib cornerHBT.lib [dict get $settings hbt]" \
        ".lib cornerCAP.lib [dict get $settings cap]" \
        ".lib cornerRES.lib [dict get $settings res]" \
        ".lib cornerMOSlv.lib [dict get $settings mos]" \
        ".include [file join $root models spiral.lib]" \
        ".temp [dict get $settings temperature]" \
        ".option rshunt=1e12"]
}

# a value as ngspice prints it: a number, or a complex pair with a comma
proc spice::value {text} {
    set parts [split $text ,]
    if {[llength $parts] > 2} {
        error "'$text' is not a value"
    }
    foreach part $parts {
        if {![string is double -strict $part] || $part != $part || abs($part) > 1e300} {
            error "'$text' is not a finite number"
        }
    }
    return [expr {[llength $parts] == 1 ? [lindex $parts 0] : $parts}]
}

# every "name = value" line of a run's output; each expected name must be there once
proc spice::figures {text expected} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_().#]*)\s*=\s*(\S+)\s*$} $line -> name raw]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $expected} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        if {[catch {value $raw} number]} {
            error "figure $name: $number"
        }
        dict set found $name $number
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the output"
        }
    }
    return $found
}

# a deck in a folder of its own, with the kit's .spiceinit beside it
proc spice::prepare {folder name lines} {
    variable pdk_root
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
}

proc spice::start {folder name} {
    variable pdk_root
    set command [list /usr/bin/env PDK_ROOT=$pdk_root PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c \
        "cd '$folder' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"]
    return [open |[concat $command [list 2>@1]] r]
}

proc spice::finish {channel folder name expected} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set status [catch {read $channel; close $channel} message]
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] ||
            [regexp {could not find|no such vector|not available|measure .* failed|singular} $line]} {
            error "ngspice reported '[string trim $line]' on $deck"
        }
    }
    return [figures $text $expected]
}

# one ngspice run in a folder of its own, one thread, returning the expected figures
proc spice::run {folder name lines expected} {
    prepare $folder $name $lines
    return [finish [start $folder $name] $folder $name $expected]
}

# several runs, each {folder name lines expected}, at most `workers` at once, results in order
proc spice::run_all {jobs {workers 4}} {
    set results [lrepeat [llength $jobs] {}]
    set running {}
    set next 0
    while {$next < [llength $jobs] || [llength $running]} {
        while {$next < [llength $jobs] && [llength $running] < $workers} {
            lassign [lindex $jobs $next] folder name lines expected
            prepare $folder $name $lines
            lappend running [list $next [start $folder $name]]
            incr next
        }
        lassign [lindex $running 0] index channel
        set running [lrange $running 1 end]
        lassign [lindex $jobs $index] folder name lines expected
        if {[catch {finish $channel $folder $name $expected} figures]} {
            # the runs still going are waited for, so that none outlives the failure
            foreach run $running {
                catch {close [lindex $run 1]}
            }
            error $figures
        }
        lset results $index $figures
    }
    return $results
}
