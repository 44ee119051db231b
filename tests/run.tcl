# ----------------------------------------------------------------------------
# run.tcl    Runs every tcltest file and judges the results
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

set misses  {}
set trouble {}

if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend trouble "tests/misses line $number names no reason: $line"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# ----------------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------------

# tcltest exits 0 whatever fails, so the verdict is read from its output. The
# names of passed and failed tests must agree with the file's own summary,
# or the file counts as failed.
proc run_file {path} {
    set command [list [info nameofexecutable] $path -verbose pse]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status [catch {close $channel} message]

    set passed  {}
    set failed  {}
    set skipped {}
    set summary {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {^\S+:\s+Total\s+([0-9]+)\s+Passed\s+([0-9]+)\s+Skipped\s+([0-9]+)\s+Failed\s+([0-9]+)$} \
                $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }

    set problem {}
    if {$status} {
        set problem "ended with an error: $message"
    } elseif {$summary eq {}} {
        set problem "printed no tcltest summary"
    } else {
        lassign $summary total pass skip fail
        if {$pass != [llength $passed] || $fail != [llength $failed] ||
                $skip != [llength $skipped] || $total != $pass + $skip + $fail} {
            set problem "summary $summary does not match the tests it printed (is tcltest configured from argv?)"
        } elseif {$total == 0} {
            set problem "ran no test"
        }
    }
    return [dict create passed $passed failed [concat $failed $skipped] \
        skipped $skipped problem $problem output $output]
}

# ----------------------------------------------------------------------------
# All files
# ----------------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    lappend trouble "no test file in tests/"
}

set passed 0
set failed 0
set seen   {}
set listed {}

foreach path $files {
    set file    [file tail $path]
    set result  [run_file $path]
    set ok      [llength [dict get $result passed]]
    set bad     [llength [dict get $result failed]]
    set problem [dict get $result problem]
    if {$problem ne {}} {
        incr bad
    }
    incr passed $ok
    incr failed $bad
    lappend seen {*}[dict get $result passed] {*}[dict get $result failed]

    puts [format "%-24s %4d passed, %d failed" $file $ok $bad]

    if {$bad > 0} {
        foreach line [split [string trimright [dict get $result output]] \n] {
            if {[string trim $line] ne {} && ![string match "++++ * PASSED" $line]} {
                puts "    $line"
            }
        }
    }
    if {$problem ne {}} {
        puts "    $file $problem"
        lappend trouble "$file $problem"
    }

    foreach name [dict get $result failed] {
        set how [expr {$name in [dict get $result skipped] ? "skipped" : "failed"}]
        if {[dict exists $misses $name] && $how eq "failed"} {
            puts "    listed miss  $name  ([dict get $misses $name])"
            lappend listed $name
        } else {
            puts "    $how  $name"
            lappend trouble "$name $how"
        }
    }
}

# A listed miss that passes, or names no test, is stale.
dict for {name reason} $misses {
    if {$name ni $seen} {
        lappend trouble "tests/misses lists $name, which is no test"
    } elseif {$name ni $listed} {
        lappend trouble "tests/misses lists $name, which passes now"
    }
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

if {[llength $listed] > 0} {
    puts "listed misses: [llength $listed]"
}
foreach line $trouble {
    puts "not passed: $line"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $trouble] > 0}]
