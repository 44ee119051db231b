# ----------------------------------------------------------------------------
# noise.tcl    Noise decks, device split and ENC figures
# ----------------------------------------------------------------------------

package provide elkpixsize::noise 0.1

namespace eval ::noise {
    variable here     [file dirname [file normalize [info script]]]
    variable corners  {tt 27 tt -20 ss 27 ss -20 ff 27 ff -20}
    variable spectrum 161

    # Column devices by the line through which their noise reaches the
    # pixel. The replica feeds VF through REP.
    variable lines {
        vbp_csa {MPB RBP CBP}
        vf      {MFR MFM MFP CVF M1R M2R MPR MRD}
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::noise::read_text {path} {
    if {[catch {measure::contents $path} text]} {
        error "noise: $text"
    }
    return $text
}

proc ::noise::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Column bias lines
# ----------------------------------------------------------------------------

# The lines under each ruled title of a deck, keyed by the title.
proc ::noise::sections {path} {
    set lines [split [read_text $path] \n]
    set found {}
    set title {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines [expr {$index + 1}]]
        set rule [lindex $lines [expr {$index + 2}]]
        if {[regexp {^\*\s*-{20,}\s*$} $line] && [regexp {^\*\s+(\S.*\S|\S)\s*$} $next -> heading]
                && [regexp {^\*\s*-{20,}\s*$} $rule]} {
            set title $heading
            if {[dict exists $found $title]} {
                error "noise: $path has two sections $title"
            }
            dict set found $title {}
            incr index 2
            continue
        }
        if {$title ne {}} {
            dict lappend found $title $line
        }
    }
    return $found
}

# The supplies and bias of the column deck, the one place that holds the
# column's reference currents, and the name of its column bias instance,
# which must drive the pixel's VF and VBP_CSA from its first two ports.
proc ::noise::bias {path} {
    set found [sections $path]
    set text {}
    foreach title {Supplies Bias} {
        if {![dict exists $found $title]} {
            error "noise: $path has no section $title"
        }
        lappend text {*}[dict get $found $title]
    }
    set instances {}
    set sources 0
    foreach line $text {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x" && [string tolower [lindex $words end]] eq "column_bias"} {
            lappend instances $words
        } elseif {$kind eq "i"} {
            incr sources
        }
    }
    if {[llength $instances] != 1} {
        error "noise: $path places column_bias [llength $instances] times, not once"
    }
    set ports [string tolower [lrange [lindex $instances 0] 1 2]]
    if {$ports ne {vf vbp}} {
        error "noise: the column bias in $path drives [join $ports { and }], not vf and vbp"
    }
    if {$sources == 0} {
        error "noise: $path feeds the column bias no reference current"
    }
    return [list [join $text \n] [string tolower [lindex $instances 0 0]]]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# The element lines of a netlist with their continuations joined, each as
# name, nodes, model and a dict of parameters, names and nodes in lower
# case. Only X and R lines are read.
proc ::noise::elements {path} {
    set joined {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {$joined eq {}} {
                error "noise: $path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set result {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set head [string index [lindex $words 0] 0]
        if {$head ni {x r}} {
            continue
        }
        set parameters {}
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z_]\w*)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend plain $word
            }
        }
        if {$head eq "r"} {
            if {[llength $plain] < 2} {
                error "noise: $path has a resistor line without two nodes: $line"
            }
            lappend result [list [lindex $words 0] [lrange $plain 0 1] wiring $parameters]
            continue
        }
        if {[llength $plain] < 3} {
            error "noise: $path has a device line without nodes and model: $line"
        }
        lappend result [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $parameters]
    }
    return $result
}

# A length in metres from a SPICE value with an optional u, n or m suffix.
proc ::noise::metres {value} {
    if {![regexp -nocase {^([0-9.eE+-]+)(u|n|m)?$} $value -> number unit]} {
        error "noise: size $value is no number"
    }
    if {![measure::figure $number]} {
        error "noise: size $value is no number"
    }
    set scale [dict get {{} 1.0 u 1e-6 n 1e-9 m 1e-3} [string tolower $unit]]
    return [expr {$number * $scale}]
}

# The net of an extracted node, whose label and wire pieces Magic marks
# with a double underscore.
proc ::noise::net {node} {
    regsub {__.*$} [string tolower $node] {} node
    return $node
}

proc ::noise::key {element} {
    lassign $element name nodes model parameters
    set nets [lmap node $nodes {net $node}]
    if {[string match sg13_lv_*mos $model]} {
        if {[llength $nets] != 4 || ![dict exists $parameters l] || ![dict exists $parameters w]} {
            error "noise: $name is no four-terminal transistor with w and l"
        }
        set channel [lsort [list [lindex $nets 0] [lindex $nets 2]]]
        set length [format %.4g [expr {1e6 * [metres [dict get $parameters l]]}]]
        return [list $model [lindex $nets 1] $channel $length]
    }
    return [list $model [lsort $nets]]
}

# The size a device adds to its schematic partner, its width for a
# transistor and its area for a capacitor.
proc ::noise::size {element} {
    lassign $element name nodes model parameters
    foreach side {w l} {
        if {![dict exists $parameters $side]} {
            error "noise: $name has no $side"
        }
    }
    set width [metres [dict get $parameters w]]
    if {[string match sg13_lv_*mos $model]} {
        return $width
    }
    return [expr {$width * [metres [dict get $parameters l]]}]
}

# Schematic name of each extracted device, from its model, gate, channel
# nets and length, or from its model and nets. The extracted parts of one
# device must add up to its drawn width or area within 1 %.
proc ::noise::names {extracted schematic} {
    set drawn {}
    set sizes {}
    foreach element [elements $schematic] {
        if {[lindex $element 2] eq "wiring"} {
            continue
        }
        regsub {^x} [lindex $element 0] {} name
        dict lappend drawn [key $element] [string toupper $name]
        dict set sizes [string toupper $name] [size $element]
    }
    set result {}
    set found {}
    foreach element [elements $extracted] {
        set name [lindex $element 0]
        if {[lindex $element 2] eq "wiring"} {
            dict set result $name wiring
            continue
        }
        set key [key $element]
        if {![dict exists $drawn $key]} {
            error "noise: extracted device $name of $extracted matches no device of $schematic"
        }
        set partners [dict get $drawn $key]
        if {[llength $partners] != 1} {
            error "noise: extracted device $name of $extracted matches [join $partners { and }] of $schematic"
        }
        set partner [lindex $partners 0]
        dict set result $name $partner
        set before [expr {[dict exists $found $partner] ? [dict get $found $partner] : 0.0}]
        dict set found $partner [expr {$before + [size $element]}]
    }
    dict for {partner value} $sizes {
        if {![dict exists $found $partner]} {
            error "noise: device $partner of $schematic has no extracted device in $extracted"
        }
        set total [dict get $found $partner]
        if {abs($total / $value - 1.0) > 0.01} {
            error "noise: the extracted parts of $partner add up to [format %.4g $total] against [format %.4g $value] in $schematic"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Noise totals
# ----------------------------------------------------------------------------

# The integrated output noise of each element, from ngspice's totals plot
# printed whole. A source's line carries its element's name with a suffix,
# so an element is a name that extends no other name. Their sum in
# quadrature must give the total within 1 %.
proc ::noise::totals {path} {
    set values {}
    set total {}
    foreach line [split [read_text $path] \n] {
        if {![string match onoise_total* $line]} {
            continue
        }
        if {![regexp {^onoise_total(?:_(\S+))?\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "noise: $path has a garbled line: $line"
        }
        if {![measure::figure $value]} {
            error "noise: $path gives '$value' for [expr {$name eq {} ? {onoise_total} : $name}]"
        }
        if {$name eq {}} {
            if {$total ne {}} {
                error "noise: $path gives onoise_total twice"
            }
            set total $value
        } else {
            dict lappend values $name $value
        }
    }
    if {$total eq {}} {
        error "noise: $path holds no onoise_total, so the noise analysis did not run"
    }
    set names [lsort [dict keys $values]]
    set result {}
    foreach name $names {
        set source 0
        foreach at [lsearch -all [split $name {}] _] {
            if {[dict exists $values [string range $name 0 [expr {$at - 1}]]]} {
                set source 1
                break
            }
        }
        if {$source} {
            continue
        }
        if {[llength [dict get $values $name]] != 1} {
            error "noise: $path gives $name twice"
        }
        dict set result $name [dict get $values $name]
    }
    if {[dict size $result] == 0} {
        error "noise: $path holds no noise of any element"
    }
    set sum [quadrature [dict values $result]]
    if {$total <= 0 || abs($sum / $total - 1.0) > 0.01} {
        error "noise: the elements of $path add up to [format %.4g $sum] V against onoise_total [format %.4g $total] V"
    }
    return [list $total $result]
}

# The part of the total that PSP's induced gate noise makes, the sources
# named igig, in quadrature.
proc ::noise::induced {path} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^onoise_total_\S+_igig\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![measure::figure $value]} {
                error "noise: $path gives '$value' for an induced gate noise"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "noise: $path holds no induced gate noise"
    }
    return [quadrature $values]
}

proc ::noise::quadrature {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# The group of one element: "csa NAME" by its schematic name, "column
# NAME" by its column device without the copy number, or "bench NAME".
# The csa is the deck's xcsa and the column its instance of column_bias.
proc ::noise::group {element names column} {
    set parts [split $element .]
    if {[llength $parts] < 2} {
        error "noise: noise element $element has no instance"
    }
    set top [lindex $parts 1]
    if {[llength $parts] == 2} {
        return "bench $top"
    }
    set inner [lindex $parts 2]
    if {$top eq "xcsa"} {
        if {![dict exists $names $inner]} {
            error "noise: noise element $element is no device of the extracted csa"
        }
        return "csa [dict get $names $inner]"
    }
    if {$top eq $column} {
        if {![regexp {^x([a-z0-9]+?)(?:_[0-9]+)?$} $inner -> base]} {
            error "noise: noise element $element is no device of the column bias"
        }
        return "column [string toupper $base]"
    }
    return "bench $top"
}

# Rms of each group, in V.
proc ::noise::groups {elements names column} {
    set members {}
    dict for {element value} $elements {
        dict lappend members [group $element $names $column] $value
    }
    set result {}
    foreach name [lsort [dict keys $members]] {
        dict set result $name [quadrature [dict get $members $name]]
    }
    return $result
}

# The column's share and that of each of its lines. A column device on
# neither line counts as other.
proc ::noise::column {groups} {
    variable lines
    set parts {column {} vbp_csa {} vf {} other {}}
    dict for {name value} $groups {
        if {![string match "column *" $name]} {
            continue
        }
        set device [lindex $name 1]
        dict lappend parts column $value
        set line other
        dict for {which devices} $lines {
            if {$device in $devices} {
                set line $which
            }
        }
        dict lappend parts $line $value
    }
    if {[llength [dict get $parts column]] == 0} {
        error "noise: no noise comes from the column bias"
    }
    set result {}
    dict for {name values} $parts {
        dict set result $name [quadrature $values]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

# Rows of frequency, whole density and density without flicker, from an
# ASCII raw file of a noise spectrum written with every source.
proc ::noise::spectrum {path} {
    set lines [split [read_text $path] \n]
    set index [lsearch -exact $lines Variables:]
    set start [lsearch -exact $lines Values:]
    if {$index < 0 || $start < $index} {
        error "noise: $path is no ASCII raw file"
    }
    set names {}
    foreach line [lrange $lines [expr {$index + 1}] [expr {$start - 1}]] {
        if {[llength $line] < 3} {
            error "noise: $path has a garbled variable line: $line"
        }
        lappend names [lindex $line 1]
    }
    set whole   [lsearch -exact $names onoise_spectrum]
    set flicker [lsearch -all -regexp $names {_(flicker|1overf)$}]
    if {[lindex $names 0] ne "frequency" || $whole < 0} {
        error "noise: $path holds no output noise spectrum"
    }
    set count [llength $names]
    set words [concat {*}[lrange $lines [expr {$start + 1}] end]]
    if {[llength $words] == 0 || [llength $words] % ($count + 1) != 0} {
        error "noise: $path has a short or garbled value block"
    }
    set rows {}
    for {set at 0} {$at < [llength $words]} {incr at [expr {$count + 1}]} {
        set row [lrange $words [expr {$at + 1}] [expr {$at + $count}]]
        foreach column [concat 0 $whole $flicker] {
            if {![measure::figure [lindex $row $column]]} {
                error "noise: $path holds '[lindex $row $column]', which is no number"
            }
        }
        set density [lindex $row $whole]
        set power [expr {$density * $density}]
        foreach column $flicker {
            set power [expr {$power - [lindex $row $column] ** 2}]
        }
        lappend rows [list [lindex $row 0] $density [expr {sqrt(max($power, 0.0))}]]
    }
    return $rows
}

# The frequency where the density without flicker first falls 3 dB below
# its value at the lowest frequency, interpolated on log axes. Flicker is
# taken out because it would put the low-frequency value on its own 1/f
# slope and the fall near the first decade.
proc ::noise::pole {rows} {
    if {[llength $rows] < 2} {
        error "noise: a spectrum of [llength $rows] points has no pole"
    }
    set floor [lindex $rows 0 2]
    if {$floor <= 0} {
        error "noise: the white density at the lowest frequency is [format %.3g $floor]"
    }
    set target [expr {$floor / sqrt(2.0)}]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f0 - d0
        lassign [lindex $rows $index] f1 - d1
        if {$d0 >= $target && $d1 < $target} {
            set fraction [expr {log($d0 / $target) / log($d0 / $d1)}]
            return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    error "noise: the white density never falls 3 dB below its low-frequency value"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Title, kit header, netlists, parameters, column supplies and bias, and
# the body of one deck.
proc ::noise::deck {title corner temp netlists parameters bias name} {
    variable here
    set lines [list "* $title at $corner, $temp C" {*}[spice::header $corner $temp]]
    foreach path $netlists {
        read_text $path
        lappend lines ".include [file normalize $path]"
    }
    dict for {key value} $parameters {
        lappend lines ".param $key=$value"
    }
    lappend lines $bias [spice::body [file join $here $name]]
    return [join $lines \n]
}

# A run whose operating point fell back to ngspice's transient start holds
# no true operating point, and its figures are refused.
proc ::noise::clean_point {log where} {
    if {[regexp -line {^.*Transient op started.*$} $log]} {
        error "noise: the operating point of $where did not converge and fell back to a transient start"
    }
    if {[regexp -nocase {could not be simulated|no simulations run} $log]} {
        error "noise: $where did not run"
    }
}

# Removes the products of an earlier run, so that a noise analysis that
# did not run cannot leave an old file to be read.
proc ::noise::clear {folder files} {
    foreach name $files {
        file delete -force [file join $folder $name]
    }
}

proc ::noise::enc {rms gain} {
    if {![measure::figure $rms] || ![measure::figure $gain]} {
        error "noise: ENC needs a number of rms and gain, not '$rms' and '$gain'"
    }
    if {$gain <= 0} {
        error "noise: the charge gain is [format %.4g $gain] mV/ke-, so no ENC follows"
    }
    return [expr {$rms / ($gain * 1e-6)}]
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Rows of a report table, each a dict of the header's columns. Lines
# starting with # are comments, and every field after the leading text
# columns must be a number.
proc ::noise::table {path columns texts} {
    set rows {}
    set header {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq {} || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$header eq {}} {
            set header $words
            foreach column $columns {
                if {$column ni $header} {
                    error "noise: $path has no column $column"
                }
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "noise: $path has a row of [llength $words] fields, not [llength $header]: $line"
        }
        set row {}
        foreach name $header word $words {
            dict set row $name $word
        }
        foreach name [lrange $header $texts end] {
            if {![measure::figure [dict get $row $name]]} {
                error "noise: $path gives '[dict get $row $name]' for $name"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "noise: $path holds no rows"
    }
    return $rows
}

# The one row whose first columns hold the values given.
proc ::noise::row {rows keys} {
    set found {}
    foreach row $rows {
        set match 1
        dict for {name value} $keys {
            if {![dict exists $row $name] || [dict get $row $name] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "noise: [llength $found] rows match $keys, not one"
    }
    return [lindex $found 0]
}

# The key of the least or greatest figure, the first of equal ones.
proc ::noise::pick {rows figure mode} {
    if {$mode ni {most least}} {
        error "noise: pick takes most or least, not $mode"
    }
    set best {}
    foreach row $rows {
        set value [dict get $row $figure]
        if {$best eq {} || ($mode eq "most" && $value > $top) || ($mode eq "least" && $value < $top)} {
            set best $row
            set top  $value
        }
    }
    if {$best eq {}} {
        error "noise: no row to pick $figure from"
    }
    return $best
}
