namespace eval ::rocsize::ifbw {
    namespace export figures gains read_stimulus
    variable reference 10e6
    variable level 3.0
}

# Stimulus of the multitone bench: pif_dbm (per tone), plo_dbm and flo once
# each, then one "tone" line per IF tone in rising order.
proc ::rocsize::ifbw::read_stimulus {path} {
    variable reference
    set stimulus [dict create]
    set tones {}
    foreach {number name value} [::rocsize::bench::read_pairs $path ifbw] {
        switch -- $name {
            tone {
                lappend tones $value
            }
            pif_dbm - plo_dbm - flo {
                if {[dict exists $stimulus $name]} {
                    error "ifbw: $path:$number: $name is given twice"
                }
                dict set stimulus $name $value
            }
            default {
                error "ifbw: $path:$number: unknown name $name"
            }
        }
    }
    foreach name {pif_dbm plo_dbm flo} {
        if {![dict exists $stimulus $name]} {
            error "ifbw: $path lacks $name"
        }
    }

    # tone list
    if {[llength $tones] == 0} {
        error "ifbw: $path lists no tones"
    }
    if {[llength $tones] == 1} {
        error "ifbw: $path lists one tone, and a bandwidth needs two or more"
    }
    set previous ""
    foreach tone $tones {
        if {$previous ne "" && $tone <= $previous} {
            error "ifbw: $path: the tones must rise, but [format %g [expr {$tone / 1e6}]] MHz\
                follows [format %g [expr {$previous / 1e6}]] MHz"
        }
        set previous $tone
    }
    if {abs([lindex $tones 0] - $reference) > 1.0} {
        error "ifbw: $path: the first tone is [format %g [expr {[lindex $tones 0] / 1e6}]] MHz,\
            not [format %g [expr {$reference / 1e6}]] MHz"
    }
    if {[catch {::rocsize::tones::check $tones [dict get $stimulus flo]} message]} {
        error "ifbw: $path: $message"
    }
    dict set stimulus tones $tones
    return $stimulus
}

# Gain of every tone from its upper sideband at RF, in dB over the available
# IF power of one tone.
proc ::rocsize::ifbw::gains {folder} {
    set duration [expr {$::rocsize::bench::window_stop - $::rocsize::bench::window_start}]
    set stimulus [read_stimulus [file join $folder ifbw.stim]]
    set path [file join $folder ifbw.dat]
    if {![file exists $path]} {
        error "ifbw: no waveform file $path"
    }
    set table [::rocsize::dft::read_table $path]
    if {[catch {::rocsize::bench::window $table v(rf)} rf]} {
        error "ifbw: $path: $rf"
    }

    set flo [dict get $stimulus flo]
    set gains {}
    foreach tone [dict get $stimulus tones] {
        set frequency [expr {$flo + $tone}]
        if {[catch {
            ::rocsize::dft::dbm [::rocsize::dft::amplitude $rf $frequency $duration] $::rocsize::bench::load
        } power]} {
            error "ifbw: $path: at [format %g [expr {$frequency / 1e6}]] MHz: $power"
        }
        lappend gains [expr {$power - [dict get $stimulus pif_dbm]}]
    }
    return [dict create tones [dict get $stimulus tones] gains $gains]
}

# The -3 dB point of the gain against its value at the first tone,
# interpolated in log frequency. When the drop stays under 3 dB to the last
# tone, that tone is returned with bw_bound 1 as a lower bound.
proc ::rocsize::ifbw::figures {folder} {
    variable level
    set measured [gains $folder]
    set tones [dict get $measured tones]
    set gains [dict get $measured gains]
    set first [lindex $gains 0]
    set drops [lmap gain $gains {expr {$first - $gain}}]
    set crossing [::rocsize::sweep::crossing $tones $drops $level log]

    set figures [dict create]
    dict set figures bw_mhz [expr {[dict get $crossing place] / 1e6}]
    dict set figures bw_bound [dict get $crossing bound]
    dict set figures ifbw_gain_db $first
    return $figures
}
