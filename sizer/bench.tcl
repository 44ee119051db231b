# ----------------------------------------------------------------------------
# bench.tcl    Table build and sizing speed benchmark
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sizer.tcl]

if {$argc != 4} {
    puts stderr "usage: tclsh bench.tcl KIT JOBS FOLDER DOC.rst"
    exit 2
}
lassign $argv kit jobs folder doc

namespace eval ::bench {
    variable requests     1000
    variable seed         1
    variable gmid_range   {8 20}
    variable id_range     {1e-7 1e-5}
    variable vds_range    {0.1 1.0}
    variable vsb_range    {0 0.6}
    variable build_budget 600
    variable size_budget  1000
    variable begin_marker ".. bench-sizer figures begin"
    variable end_marker   ".. bench-sizer figures end"

    # build pool
    variable running  {}
    variable failures {}
    variable finished 0
    variable reports  {}

    # A sizer error with one of these texts is a refusal of the request, and
    # any other error, such as a missing or garbled table, fails the run.
    variable refusals {
        {asks for gm/ID}                         {gm/ID outside the curve}
        {asks for ID/W}                          {ID/W outside the curve}
        {under the table's least finger width}   {finger under the least width}
        {over the table's widest finger}         {finger over the widest}
        {found no finger width}                  {no finger width found}
        {um wide in}                             {drawn off its target}
        {fingers, more than}                     {over the most fingers}
    }
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc ::bench::contents {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "bench: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The line numbers of the two markers, each standing once, in order.
proc ::bench::markers {lines path} {
    variable begin_marker
    variable end_marker
    set trimmed [lmap line $lines {string trimright $line}]
    set found {}
    foreach marker [list $begin_marker $end_marker] {
        set hits [lsearch -all -exact $trimmed $marker]
        if {[llength $hits] == 0} {
            error "bench: $path has no line '$marker'"
        }
        if {[llength $hits] > 1} {
            error "bench: $path holds the line '$marker' [llength $hits] times"
        }
        lappend found [lindex $hits 0]
    }
    lassign $found begin end
    if {$end < $begin} {
        error "bench: $path has '$end_marker' before '$begin_marker'"
    }
    return $found
}

# The old document is kept whole until the new one is written out.
proc ::bench::replace {path block} {
    set lines [split [contents $path] \n]
    lassign [markers $lines $path] begin end
    set lines [concat [lrange $lines 0 $begin] [list {}] $block [list {}] [lrange $lines $end end]]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
}

proc ::bench::table {headers rows} {
    set widths [lmap header $headers {string length $header}]
    foreach entry $rows {
        set index 0
        foreach cell $entry {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [row $widths $headers] $rule]
    foreach entry $rows {
        lappend lines [row $widths $entry]
    }
    lappend lines $rule
    return $lines
}

proc ::bench::row {widths cells} {
    set text {}
    foreach width $widths cell $cells {
        append text [format "%-*s  " $width $cell]
    }
    return [string trimright $text]
}

# ----------------------------------------------------------------------------
# Host and revision
# ----------------------------------------------------------------------------

proc ::bench::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return "not a git checkout"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "bench: git status failed in $root: $changes"
    }
    if {[string trim $changes] ne {}} {
        return "uncommitted tree"
    }
    return $hash
}

proc ::bench::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return unknown
    }
    return $count
}

proc ::bench::load_average {} {
    if {[catch {lindex [contents /proc/loadavg] 0} value] || ![string is double -strict $value]} {
        return unknown
    }
    return $value
}

# ----------------------------------------------------------------------------
# Table build
# ----------------------------------------------------------------------------

proc ::bench::start {job} {
    variable running
    set command [concat [dict get $job command] [list 2>@1]]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set job started [clock milliseconds]
    dict set job output  {}
    dict set running $channel $job
    fileevent $channel readable [list ::bench::collect $channel]
}

# A pipe closed while non-blocking hides the child's exit status, so it is
# set blocking again before the close.
proc ::bench::collect {channel} {
    variable running
    variable failures
    variable finished
    variable reports
    dict with running $channel {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    set job [dict get $running $channel]
    dict unset running $channel
    fconfigure $channel -blocking 1
    set name    [dict get $job name]
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    if {[catch {close $channel} message]} {
        set output [string trim [dict get $job output]]
        if {$output eq {}} {
            set output $message
        }
        lappend failures "$name: $output"
        puts "failed  $name after [format %.1f $seconds] s"
    } elseif {[catch {::tables::read_report [dict get $job output]} report]} {
        lappend failures "$name: $report"
        puts "failed  $name after [format %.1f $seconds] s"
    } else {
        dict set reports $name $report
        puts [format "built   %s in %.1f s, ngspice %.2f s, import %.2f s" $name $seconds \
            [dict get $report ngspice] [dict get $report import]]
    }
    flush stdout
    incr finished
}

# Runs the jobs with at most JOBS at once. After a failure no job is
# started, and those running are waited for before the error.
proc ::bench::pool {jobs count} {
    variable running
    variable failures
    variable reports
    set running  {}
    set failures {}
    set reports  {}
    while {1} {
        while {[dict size $running] < $count && [llength $jobs] > 0 && [llength $failures] == 0} {
            start [lindex $jobs 0]
            set jobs [lrange $jobs 1 end]
        }
        if {[dict size $running] == 0} {
            break
        }
        vwait ::bench::finished
    }
    if {[llength $failures] > 0} {
        error "bench: table build failed\n[join $failures \n]"
    }
}

proc ::bench::build {kit count folder here} {
    set tables [file join $folder tables]
    file delete -force $tables
    file mkdir $tables

    set jobs  {}
    set paths {}
    foreach model [dict keys [dict get [::tables::kit $kit] devices]] {
        foreach corner $::tables::corners {
            foreach temp $::tables::temperatures {
                set name   ${model}_${corner}_${temp}
                set output [file join $tables $name.db]
                set work   [file join $tables work $name]
                lappend jobs [dict create name $name command [list [info nameofexecutable] \
                    [file join $here make_table.tcl] $kit $model $corner $temp $output $work]]
                lappend paths $output
            }
        }
    }

    set started [clock milliseconds]
    pool $jobs $count
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # ngspice and import times summed over the tables
    set ngspice 0.0
    set import  0.0
    set ratio   0.0
    dict for {name report} $::bench::reports {
        set ngspice [expr {$ngspice + [dict get $report ngspice]}]
        set import  [expr {$import + [dict get $report import]}]
        set ratio   [expr {max($ratio, [dict get $report import] / [dict get $report ngspice])}]
    }
    if {[dict size $::bench::reports] != [llength $paths]} {
        error "bench: [dict size $::bench::reports] of [llength $paths] builds reported their times"
    }

    set bytes 0
    set points {}
    foreach path $paths {
        if {![file isfile $path]} {
            error "bench: the build left no $path"
        }
        incr bytes [file size $path]
        sqlite3 ::bench::db $path -readonly 1
        lappend points [::bench::db onecolumn {SELECT count(*) FROM point}]
        ::bench::db close
    }
    if {[llength [lsort -unique $points]] != 1} {
        error "bench: the tables hold different numbers of points ([join $points {, }])"
    }
    return [dict create tables $tables seconds $seconds bytes $bytes \
        count [llength $paths] points [lindex $points 0] \
        ngspice $ngspice import $import ratio $ratio]
}

# ----------------------------------------------------------------------------
# Sizing requests
# ----------------------------------------------------------------------------

proc ::bench::uniform {range} {
    lassign $range low high
    return [expr {$low + ($high - $low) * rand()}]
}

proc ::bench::pick {list} {
    return [lindex $list [expr {int(rand() * [llength $list])}]]
}

# ID spans two decades, so it is drawn evenly on a log scale.
proc ::bench::draw {count} {
    variable seed
    variable gmid_range
    variable id_range
    variable vds_range
    variable vsb_range
    expr {srand($seed)}
    lassign $id_range low high
    set drawn {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set drawn R$index [dict create \
            device [pick {nmos pmos}] \
            l      [pick $::tables::lengths] \
            gmid   [uniform $gmid_range] \
            id     [expr {exp(log($low) + log($high / $low) * rand())}] \
            corner [pick $::tables::corners] \
            temp   [pick $::tables::temperatures] \
            vds    [uniform $vds_range] \
            vsb    [uniform $vsb_range]]
    }
    return $drawn
}

proc ::bench::reason {message} {
    variable refusals
    foreach {text reason} $refusals {
        if {[string first $text $message] >= 0} {
            return $reason
        }
    }
    return {}
}

proc ::bench::size {kit tables drawn} {
    ::sizer::setup $kit $tables
    set refused {}
    set started [clock microseconds]
    dict for {name request} $drawn {
        if {[catch {::sizer::size $name $request} message]} {
            set reason [reason $message]
            if {$reason eq {}} {
                error "bench: $name failed: $message"
            }
            dict incr refused $reason
        }
    }
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    ::sizer::close_tables
    return [dict create seconds $seconds refused $refused]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[catch {
    ::tables::kit $kit
    if {![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
        error "bench: JOBS must be a whole number of 1 or more, not $jobs"
    }
    set jobs [scan $jobs %d]
    ::bench::markers [split [::bench::contents $doc] \n] $doc

    set root    [file dirname $here]
    set commit  [::bench::commit $root]
    set cores   [::bench::cores]
    set load    [::bench::load_average]
    set date    [clock format [clock seconds] -format %Y-%m-%d]
    set name    "``tclsh sizer/bench.tcl [join $argv { }]``"
    if {$jobs == 2} {
        set name "``make bench-sizer``"
    }

    puts "building the tables in [file join $folder tables], $jobs at once"
    flush stdout
    set built [::bench::build $kit $jobs $folder $here]

    set count $::bench::requests
    set drawn [::bench::draw $count]
    set sized [::bench::size $kit [dict get $built tables] $drawn]

    set refused 0
    dict for {reason number} [dict get $sized refused] {
        incr refused $number
    }
    set seconds [dict get $sized seconds]
    set stored  [expr {[dict get $built count] * [dict get $built points]}]
    set rows [list \
        [list Run                                $name] \
        [list Commit                             $commit] \
        [list "Host cores"                       $cores] \
        [list "Load average at start"            $load] \
        [list Date                               $date] \
        [list Jobs                               $jobs] \
        [list "Table build wall time (s)"        [format %.1f [dict get $built seconds]] \
            "$::bench::build_budget or less"] \
        [list "ngspice time, all tables (s)"     [format %.1f [dict get $built ngspice]]] \
        [list "Import time, all tables (s)"      [format %.1f [dict get $built import]] \
            "ngspice time or less"] \
        [list "ngspice time a point (us)"        [format %.2f [expr {[dict get $built ngspice] * 1e6 / $stored}]]] \
        [list "Import time a point (us)"         [format %.2f [expr {[dict get $built import] * 1e6 / $stored}]]] \
        [list "Largest import/ngspice, a table"  [format %.2f [dict get $built ratio]] "1 or less"] \
        [list "Total table size (MB)"            [format %.1f [expr {[dict get $built bytes] / 1e6}]] \
            "under $::bench::size_budget"] \
        [list "Tables"                           [dict get $built count]] \
        [list "Points a table"                   [dict get $built points]] \
        [list "Time for $count requests (s)"     [format %.2f $seconds]] \
        [list "Time a request (ms)"              [format %.2f [expr {$seconds * 1000 / $count}]]] \
        [list "Requests refused"                 "$refused of $count"]]
    set block [::bench::table {Figure Value Budget} $rows]

    puts [join $block \n]
    if {[dict get $built import] > [dict get $built ngspice] || [dict get $built ratio] > 1} {
        puts "the import took longer than the ngspice run"
    }
    if {$refused > 0} {
        puts "refused requests by reason"
        dict for {reason number} [dict get $sized refused] {
            puts [format "  %-32s %d" $reason $number]
        }
    }
    ::bench::replace $doc $block
    puts "figures written to $doc"

    # The benchmark's own tables serve nothing after the run.
    ::sizer::close_tables
    file delete -force [file join $folder tables]
} message]} {
    puts stderr $message
    exit 1
}
