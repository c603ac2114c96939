namespace eval ::rocsize::meas {
    namespace export read file
}

# Figures from "name = value" lines, whether echoed by the deck or printed by
# .meas with fields such as at= or targ= after the value. Lines of names not
# asked for are skipped whatever they hold.
proc ::rocsize::meas::read {text names {source text}} {
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            set first [lindex [dict get $found $name] 0]
            error "meas: $source: $name is given twice, on lines $first and $number"
        }
        set value [lindex [regexp -inline {\S+} $rest] 0]
        if {$value eq ""} {
            error "meas: $source:$number: $name has no value"
        }
        if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]
                || ![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "meas: $source:$number: $name is not a finite number: $value"
        }
        dict set found $name [list $number $value]
    }

    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "meas: $source: $name is missing"
        }
        dict set figures $name [lindex [dict get $found $name] 1]
    }
    return $figures
}

proc ::rocsize::meas::file {path names} {
    if {[catch {open $path r} channel]} {
        error "meas: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    return [read $text $names $path]
}
