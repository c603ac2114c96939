namespace eval ::rocsize::spec {
    namespace export load conditions

    # keys of each table and the type their values take
    variable types {
        top {kind string kit string}
        corner {
            name string process string vdd number temp number
            res side cap side params params
        }
        spec {
            name string figure string min number max number unit string about string
            at at corners strings samples whole stretch boolean reason string
            statistic string out_of_reach strings
        }
    }
}

proc ::rocsize::spec::fail {path number reason} {
    error "spec: $path:$number: $reason"
}

# a value ends at a blank, a separator or a comment
proc ::rocsize::spec::ended {rest} {
    return [regexp {^(?:$|[\s,\]\}#])} $rest]
}

# One value from the front of a text, as {kind value rest}. Arrays come back
# as a list of {kind value} items and inline tables as a dict of them.
proc ::rocsize::spec::scan_value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "" {
            error "a value is missing"
        }
        \" {
            set scanned [scan_string $text]
        }
        \[ {
            set scanned [scan_array $text]
        }
        \{ {
            set scanned [scan_table $text]
        }
        default {
            if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
                set scanned [list boolean [expr {$word eq "true"}] $rest]
            } elseif {[regexp {^([+-]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)(.*)$} \
                    $text -> number rest]} {
                if {!($number > -Inf && $number < Inf)} {
                    error "$number is out of range"
                }
                set scanned [list number $number $rest]
            } else {
                error "not a value: $text"
            }
        }
    }
    if {![ended [lindex $scanned 2]]} {
        error "not a value: $text"
    }
    return $scanned
}

proc ::rocsize::spec::scan_string {text} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        error "unterminated string: $text"
    }
    foreach escape [regexp -all -inline {\\.} $body] {
        if {$escape ni [list "\\\"" "\\\\"]} {
            error "unknown escape $escape in a string"
        }
    }
    return [list string [string map [list "\\\"" "\"" "\\\\" "\\"] $body] $rest]
}

proc ::rocsize::spec::scan_array {text} {
    set items {}
    set text [string trimleft [string range $text 1 end]]
    while {[string index $text 0] ne "\]"} {
        if {$text eq ""} {
            error "unterminated array"
        }
        lassign [scan_value $text] kind value text
        if {$kind ni {string number}} {
            error "an array holds only numbers or strings"
        }
        lappend items [list $kind $value]

        set text [string trimleft $text]
        if {[string index $text 0] eq ","} {
            set text [string trimleft [string range $text 1 end]]
        } elseif {$text eq ""} {
            error "unterminated array"
        } elseif {[string index $text 0] ne "\]"} {
            error "expected , or \] in an array: $text"
        }
    }
    return [list array $items [string range $text 1 end]]
}

proc ::rocsize::spec::scan_table {text} {
    set table [dict create]
    set text [string trimleft [string range $text 1 end]]
    if {[string index $text 0] eq "\}"} {
        return [list table $table [string range $text 1 end]]
    }
    while 1 {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
            error "expected key = value in an inline table: $text"
        }
        if {[dict exists $table $key]} {
            error "$key is given twice in an inline table"
        }
        lassign [scan_value $text] kind value text
        if {$kind eq "table"} {
            error "an inline table holds no tables"
        }
        dict set table $key [list $kind $value]

        set text [string trimleft $text]
        switch -- [string index $text 0] {
            , {
                set text [string trimleft [string range $text 1 end]]
            }
            \} {
                return [list table $table [string range $text 1 end]]
            }
            "" {
                error "unterminated inline table"
            }
            default {
                error "expected , or \} in an inline table: $text"
            }
        }
    }
}

proc ::rocsize::spec::article {kind} {
    if {$kind eq "array"} {
        return "an array"
    }
    return "a $kind"
}

# Check a scanned value against the type of its key and strip its kinds.
proc ::rocsize::spec::convert {key type kind value} {
    switch -- $type {
        string - number - boolean {
            if {$kind ne $type} {
                error "$key must be [article $type], not [article $kind]"
            }
            return $value
        }
        whole {
            if {$kind ne "number" || ![regexp {^[+-]?[0-9]+$} $value]} {
                error "$key must be a whole number"
            }
            return $value
        }
        side {
            if {$kind ne "string" || $value ni {low high}} {
                error "$key must be \"low\" or \"high\""
            }
            return $value
        }
        strings {
            if {$kind ne "array" || ![llength $value]} {
                error "$key must be an array of one or more strings"
            }
            set names {}
            foreach item $value {
                lassign $item kind name
                if {$kind ne "string"} {
                    error "$key must be an array of one or more strings"
                }
                lappend names $name
            }
            return $names
        }
        at {
            if {$kind ne "table"} {
                error "at must be an inline table of temp and vdd"
            }
            set at [dict create]
            dict for {name item} $value {
                if {$name ni {temp vdd}} {
                    error "at takes temp and vdd, not $name"
                }
                lassign $item kind items
                if {$kind eq "number"} {
                    set items [list [list number $items]]
                } elseif {$kind ne "array" || ![llength $items]} {
                    error "at $name must be a number or an array of numbers"
                }
                set numbers {}
                foreach entry $items {
                    lassign $entry kind number
                    if {$kind ne "number"} {
                        error "at $name must be a number or an array of numbers"
                    }
                    lappend numbers $number
                }
                dict set at $name $numbers
            }
            return $at
        }
        params {
            if {$kind ne "table"} {
                error "params must be an inline table"
            }
            set params [dict create]
            dict for {name item} $value {
                lassign $item kind setting
                if {$kind ni {string number}} {
                    error "params $name must be a number or a string"
                }
                dict set params $name $setting
            }
            return $params
        }
    }
}

# The kit is installed as $PDK_ROOT/sky130 or with its variant letter, sky130A.
proc ::rocsize::spec::find_kit {kit} {
    if {![regexp {^[A-Za-z0-9_-]+$} $kit]} {
        error "kit must be a plain name: $kit"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set found [glob -nocomplain -types d -directory $::env(PDK_ROOT) -- $kit "$kit\[A-Z\]"]
    if {![llength $found]} {
        error "kit $kit is not under $::env(PDK_ROOT)"
    }
    return [lindex $found 0]
}

proc ::rocsize::spec::load {path} {
    variable types
    if {[catch {open $path r} channel]} {
        error "spec: cannot read $path"
    }
    set text [read $channel]
    close $channel

    # tables with their header line and the line of each key
    set tables {}
    set table top
    set header 0
    set values [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[string index $line 0] eq "\["} {
            if {[regexp {^\[\[\s*(corner|spec)\s*\]\]\s*(?:#.*)?$} $line -> name]} {
                lappend tables [list $table $header $values $lines]
                set table $name
                set header $number
                set values [dict create]
                set lines [dict create]
            } elseif {[regexp {^\[\[\s*([^\[\]]+?)\s*\]\]\s*(?:#.*)?$} $line -> name]} {
                fail $path $number "unknown table \[\[$name\]\]"
            } elseif {[regexp {^\[\s*([^\[\]]+?)\s*\]\s*(?:#.*)?$} $line -> name]} {
                fail $path $number "unknown table \[$name\]"
            } else {
                fail $path $number "expected key = value or a table header: $line"
            }
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
            fail $path $number "expected key = value or a table header: $line"
        }
        if {![dict exists $types $table $key]} {
            set place [expr {$table eq "top" ? "at the top" : "in \[\[$table\]\]"}]
            fail $path $number "unknown key $key $place"
        }
        if {[dict exists $values $key]} {
            fail $path $number "$key is given twice in this table"
        }
        if {[catch {
            lassign [scan_value $rest] kind value rest
            if {![regexp {^\s*(?:#.*)?$} $rest]} {
                error "unexpected text after the value of $key: [string trim $rest]"
            }
            convert $key [dict get $types $table $key] $kind $value
        } value]} {
            fail $path $number $value
        }
        dict set values $key $value
        dict set lines $key $number
    }
    lappend tables [list $table $header $values $lines]

    set spec [dict create kind "" kit "" corners [dict create] rows [dict create]]
    set places [dict create]
    foreach entry $tables {
        lassign $entry table header values lines
        switch -- $table {
            top {
                dict for {key value} $values {
                    dict set spec $key $value
                }
                if {![dict exists $values kit]} {
                    error "spec: $path: no kit is named"
                }
                if {[catch {find_kit [dict get $values kit]} reason]} {
                    fail $path [dict get $lines kit] $reason
                }
            }
            corner {
                if {![dict exists $values name]} {
                    fail $path $header "a corner lacks name"
                }
                set name [dict get $values name]
                foreach key {process vdd temp} {
                    if {![dict exists $values $key]} {
                        fail $path $header "corner $name lacks $key"
                    }
                }
                if {[dict exists $spec corners $name]} {
                    fail $path [dict get $lines name] "corner $name is given twice"
                }
                set corner [dict merge {process {} vdd {} temp {} res {} cap {}} $values]
                dict unset corner name
                dict set spec corners $name $corner
            }
            spec {
                if {![dict exists $values name]} {
                    fail $path $header "a row lacks name"
                }
                set name [dict get $values name]
                if {![dict exists $values min] && ![dict exists $values max]} {
                    fail $path $header "row $name has neither min nor max"
                }
                if {[dict exists $spec rows $name]} {
                    fail $path [dict get $lines name] "row $name is given twice"
                }
                if {[dict exists $values min] && [dict exists $values max]
                        && [dict get $values min] > [dict get $values max]} {
                    fail $path [dict get $lines max] "row $name has min above max"
                }
                set row [dict create figure ""]
                foreach key {min max} {
                    if {[dict exists $values $key]} {
                        dict set row $key [dict get $values $key]
                    }
                }
                set row [dict merge $row \
                    {unit {} about {} stretch 0 at {} corners {} samples 0 reason {}} $values]
                dict unset row name
                dict set spec rows $name $row
                dict set places $name $lines
            }
        }
    }

    # corners may follow the rows that name them
    dict for {name row} [dict get $spec rows] {
        foreach corner [dict get $row corners] {
            if {![dict exists $spec corners $corner]} {
                fail $path [dict get $places $name corners] "row $name names an unknown corner $corner"
            }
        }
    }
    return $spec
}

# Every condition a row is held at, corner by corner in file order, then
# each temp of its at list, then each vdd.
proc ::rocsize::spec::conditions {spec name} {
    if {![dict exists $spec rows $name]} {
        error "spec: no row $name"
    }
    set row [dict get $spec rows $name]
    set corners [dict get $row corners]

    # a mismatch row without corners runs at the typical corner alone, as sign-off runs it
    if {![llength $corners]} {
        dict for {corner values} [dict get $spec corners] {
            if {[dict get $row samples] in {"" 0} || [dict get $values process] eq "tt"} {
                lappend corners $corner
            }
        }
    }

    set conditions {}
    set done {}
    foreach corner $corners {
        if {$corner in $done} continue
        lappend done $corner
        if {![dict exists $spec corners $corner]} {
            error "spec: row $name names an unknown corner $corner"
        }
        set values [dict get $spec corners $corner]
        foreach key {temp vdd} {
            set $key [dict get $values $key]
            if {[dict exists $row at $key]} {
                set $key [dict get $row at $key]
            }
        }
        foreach each_temp $temp {
            foreach each_vdd $vdd {
                lappend conditions [dict create corner $corner \
                    process [dict get $values process] temp $each_temp vdd $each_vdd \
                    res [dict get $values res] cap [dict get $values cap]]
            }
        }
    }
    return $conditions
}
