# ----------------------------------------------------------------------------
# spice.tcl    Kit headers and single-thread ngspice runs
# ----------------------------------------------------------------------------

package provide elkpixsize::spice 0.1

namespace eval ::spice {
    variable capacitors {tt typ ss wcs ff bcs}
    variable kit_root   /opt/pdk
}

# An unset or empty PDK_ROOT falls back to the kit root the Makefile names.
proc ::spice::models {} {
    global env
    variable kit_root
    set root $kit_root
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
        set root $env(PDK_ROOT)
    }
    set folder [file join $root ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $folder]} {
        error "spice: kit models are missing at $folder"
    }
    return $folder
}

# Header lines of one corner, with the capacitor corner that signoff pairs
# with each transistor corner.
proc ::spice::header {corner temp} {
    variable capacitors
    if {![dict exists $capacitors $corner]} {
        error "spice: unknown corner $corner (tt, ss or ff)"
    }
    set models [file join [models] models]
    return [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$corner" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $capacitors $corner]" \
        ".temp $temp"]
}

# The lines of a signoff bench deck after its title, for a deck of our own
# that puts its header and netlists first.
proc ::spice::body {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [join [lrange [split $text \n] 1 end] \n]
}

# Writes the deck and a start-up file into the folder, runs ngspice there
# on one thread and returns its log. An error line in the log is an error.
proc ::spice::run {folder name deck} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach library [lsort [glob -directory [file join [models] osdi] *.osdi]] {
        puts $channel "osdi $library"
    }
    close $channel

    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel

    if {[catch {exec -ignorestderr sh -c "cd [list $folder] && ngspice -b $name.sp 2>&1"} log]} {
        error "spice: ngspice failed on $folder/$name.sp: $log"
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\M.*$} $log line]} {
        error "spice: $folder/$name.sp: $line"
    }
    return $log
}
