source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]
set deck [file join $root benches ifbw.sp]
set top 1070e6
set measured [dict create]

# tones of the deck, each with a source on either IF side and an echo line
proc deck_tones {path} {
    set values [dict create]
    set sources [dict create]
    set echoed {}
    foreach line [split [contents $path] \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            foreach {- index value} [regexp -all -inline {\mf(\d+)=(\S+)} $line] {
                dict set values $index $value
            }
        } elseif {[regexp -nocase {^VIF([PN])(\d+)\s+\S+\s+\S+\s+sin\(0\s+\{(-?)aif\}\s+\{f(\d+)\}\)$} \
                $line -> side index sign used]} {
            if {$index ne $used || ($side eq "P") != ($sign eq "")} {
                error "$path: source $line does not carry tone $index on its side"
            }
            dict lappend sources $index $side
        } elseif {[regexp {^echo "tone \$&f(\d+)" >> ifbw\.stim$} $line -> index]} {
            lappend echoed $index
        }
    }
    set indices [lsort -integer [dict keys $values]]
    if {[llength $indices] == 0 || $echoed ne $indices} {
        error "$path: tones [join $indices] are echoed as [join $echoed]"
    }
    foreach index $indices {
        if {![dict exists $sources $index] || [lsort [dict get $sources $index]] ne {N P}} {
            error "$path: tone $index lacks a source on one side"
        }
    }
    return [lmap index $indices {dict get $values $index}]
}

# figures and gains of a stand-in case, simulated once
proc simulated {case} {
    global measured
    if {![dict exists $measured $case]} {
        set folder [scratch ifbw $case]
        ::rocsize::ngspice::run $::deck [file join $::cases $case.spice] $folder
        dict set measured $case [dict create folder $folder \
            figures [::rocsize::ifbw::figures $folder] gains [::rocsize::ifbw::gains $folder]]
    }
    return [dict get $measured $case]
}

proc figure {case name} {
    return [dict get [simulated $case] figures $name]
}

# corners of the stand-in cases, from their R and C
proc corner {capacitance} {
    return [expr {1.0 / (2 * acos(-1) * 1e3 * $capacitance)}]
}

proc stimulus {tones} {
    set text "pif_dbm -30\nplo_dbm 0\nflo 9.15E+08\n"
    foreach tone $tones {
        append text "tone $tone\n"
    }
    return $text
}

# a run folder with a waveform of one sideband per tone, sampled on the
# bench's resampling grid so that the tones read back exactly
proc synthetic {name tones drops {stimulus ""} {stop 300e-9}} {
    set folder [scratch ifbw post $name]
    set flo 915e6
    set amplitude 0.01
    set count 8192
    set step [expr {200e-9 / $count}]
    set lines [list "time v(rf)" "9.9e-08 0"]
    for {set k 0} {100e-9 + $k * $step <= $stop + 1e-15} {incr k} {
        set time [expr {100e-9 + $k * $step}]
        set value 0.0
        foreach tone $tones drop $drops {
            set value [expr {$value + $amplitude * 10 ** (-$drop / 20.0)
                * sin(2 * acos(-1) * ($flo + $tone) * $time)}]
        }
        lappend lines [format "%.12e %.12e" $time $value]
    }
    write_file [file join $folder ifbw.dat] [join $lines \n]\n
    if {$stimulus eq ""} {
        set stimulus [stimulus $tones]
    }
    write_file [file join $folder ifbw.stim] $stimulus
    return $folder
}

set tones [::rocsize::tones::pick $top]
set flat [lrepeat [llength $tones] 0.0]

# deck

test ifbw-1.1 {the deck's tones are the picker's set for its top} -body {
    expr {[lmap tone [deck_tones $deck] {expr {entier($tone)}}] eq $tones}
} -result 1

test ifbw-1.2 {the deck's tones pass the checker} -body {
    ::rocsize::tones::collisions [deck_tones $deck]
} -result {}

test ifbw-1.3 {every tone and sideband of the deck lies below 2 GHz} -body {
    expr {[lindex [deck_tones $deck] end] + 915e6 < 2e9}
} -result 1

# calibration

test ifbw-2.1 {the RC stand-in reads its hand corner within 5 percent} -body {
    set fc [corner 0.6e-12]
    set bw [expr {[figure rc_mixer bw_mhz] * 1e6}]
    list [figure rc_mixer bw_bound] [expr {abs($bw / $fc - 1) <= 0.05 ? "ok" : "$bw Hz against $fc Hz"}]
} -result {0 ok}

test ifbw-2.2 {every tone of the RC stand-in droops as 1 + (f/fc)^2 within 0.1 dB} -body {
    set fc [corner 0.6e-12]
    set gains [dict get [simulated rc_mixer] gains]
    set first [lindex [dict get $gains gains] 0]
    set result {}
    foreach tone [dict get $gains tones] gain [dict get $gains gains] {
        set drop [expr {$first - $gain}]
        set expected [expr {10 * log10((1 + ($tone / $fc) ** 2) / (1 + (10e6 / $fc) ** 2))}]
        if {![near $drop $expected 0.1]} {
            lappend result "[expr {$tone / 1e6}] MHz: $drop against $expected dB"
        }
    }
    set result
} -result {}

test ifbw-2.3 {the stand-in's 10 MHz gain reads 2 |H|^2, about +3 dB} -body {
    # the open-circuit IF difference is twice the per-side amplitude, and the
    # product of two sines puts half of it in each sideband
    set fc [corner 0.6e-12]
    set expected [expr {10 * log10(2 / (1 + (10e6 / $fc) ** 2))}]
    near [figure rc_mixer ifbw_gain_db] $expected 0.05
} -result 1

test ifbw-2.4 {a corner above the top tone reads the top tone as a bound} -body {
    list [figure rc_mixer_wide bw_bound] [expr {[figure rc_mixer_wide bw_mhz] == 1070}] \
        [expr {[corner 0.1e-12] > $top}]
} -result {1 1 1}

test ifbw-2.5 {the deck echoes the picker's tones into ifbw.stim} -body {
    set folder [dict get [simulated rc_mixer] folder]
    set stimulus [::rocsize::ifbw::read_stimulus [file join $folder ifbw.stim]]
    list [expr {[lmap tone [dict get $stimulus tones] {expr {entier($tone)}}] eq $tones}] \
        [dict get $stimulus pif_dbm] [dict get $stimulus plo_dbm] [expr {[dict get $stimulus flo] == 915e6}]
} -result {1 -30 0 1}

# post inputs

test ifbw-3.1 {a crossing between two tones is interpolated in log frequency} -body {
    set folder [synthetic crossing $tones {0 0.5 1 1.5 2 4 6}]
    set figures [::rocsize::ifbw::figures $folder]
    list [format %.2f [dict get $figures bw_mhz]] [dict get $figures bw_bound] \
        [format %.2f [expr {sqrt(250.0 * 545.0)}]]
} -result {369.12 0 369.12}

test ifbw-3.2 {drops under 3 dB give the last tone as a bound} -body {
    set figures [::rocsize::ifbw::figures [synthetic flat $tones {0 0.5 1 1.5 2 2.5 2.9}]]
    list [dict get $figures bw_mhz] [dict get $figures bw_bound]
} -result {1070.0 1}

test ifbw-3.3 {a missing ifbw.dat fails} -body {
    set folder [synthetic no_table $tones $flat]
    file delete [file join $folder ifbw.dat]
    ::rocsize::ifbw::figures $folder
} -returnCodes error -match glob -result {ifbw: no waveform file */no_table/ifbw.dat}

test ifbw-3.4 {a missing ifbw.stim fails} -body {
    set folder [synthetic no_stimulus $tones $flat]
    file delete [file join $folder ifbw.stim]
    ::rocsize::ifbw::figures $folder
} -returnCodes error -match glob -result {ifbw: no stimulus file */no_stimulus/ifbw.stim}

test ifbw-3.5 {a garbled stimulus line fails} -body {
    ::rocsize::ifbw::figures [synthetic garbled $tones $flat \
        "pif_dbm -30\nplo_dbm 0\nflo 9.15E+08\ntone 1E+07\ntone 2.5E+07 Hz\n"]
} -returnCodes error -match glob -result {ifbw: */garbled/ifbw.stim:5: expected a name and a number: tone 2.5E+07 Hz}

test ifbw-3.6 {an empty tone list fails} -body {
    ::rocsize::ifbw::figures [synthetic empty $tones $flat [stimulus {}]]
} -returnCodes error -match glob -result {ifbw: */empty/ifbw.stim lists no tones}

test ifbw-3.7 {tones that do not rise fail} -body {
    ::rocsize::ifbw::figures [synthetic falling $tones $flat [stimulus {1E+07 5.5E+07 2.5E+07}]]
} -returnCodes error -match glob -result {ifbw: */falling/ifbw.stim: the tones must rise, but 25 MHz follows 55 MHz}

test ifbw-3.8 {a repeated tone fails as not rising} -body {
    ::rocsize::ifbw::figures [synthetic repeated $tones $flat [stimulus {1E+07 2.5E+07 2.5E+07}]]
} -returnCodes error -match glob -result {ifbw: */repeated/ifbw.stim: the tones must rise, but 25 MHz follows 25 MHz}

test ifbw-3.9 {a first tone other than 10 MHz fails} -body {
    ::rocsize::ifbw::figures [synthetic first $tones $flat [stimulus {2.5E+07 5.5E+07}]]
} -returnCodes error -match glob -result {ifbw: */first/ifbw.stim: the first tone is 25 MHz, not 10 MHz}

test ifbw-3.10 {a single tone fails} -body {
    ::rocsize::ifbw::figures [synthetic single $tones $flat [stimulus {1E+07}]]
} -returnCodes error -match glob -result {ifbw: */single/ifbw.stim lists one tone, and a bandwidth needs two or more}

test ifbw-3.11 {colliding tones fail} -body {
    ::rocsize::ifbw::figures [synthetic collide $tones $flat [stimulus {1E+07 2E+07 3E+07}]]
} -returnCodes error -match glob -result {ifbw: */collide/ifbw.stim: tones: * flo + 10 + 20 = flo + 30 MHz*}

test ifbw-3.12 {a stimulus without flo fails} -body {
    ::rocsize::ifbw::figures [synthetic no_flo $tones $flat "pif_dbm -30\nplo_dbm 0\ntone 1E+07\ntone 2.5E+07\n"]
} -returnCodes error -match glob -result {ifbw: */no_flo/ifbw.stim lacks flo}

test ifbw-3.13 {a level given twice fails} -body {
    ::rocsize::ifbw::figures [synthetic twice $tones $flat "pif_dbm -30\npif_dbm -20\n"]
} -returnCodes error -match glob -result {ifbw: */twice/ifbw.stim:2: pif_dbm is given twice}

test ifbw-3.14 {an unknown name fails} -body {
    ::rocsize::ifbw::figures [synthetic unknown $tones $flat "fif 1E+07\n"]
} -returnCodes error -match glob -result {ifbw: */unknown/ifbw.stim:1: unknown name fif}

test ifbw-3.15 {a nan level fails} -body {
    ::rocsize::ifbw::figures [synthetic nan $tones $flat "pif_dbm nan\n"]
} -returnCodes error -match glob -result {ifbw: */nan/ifbw.stim:1: expected a name and a number: pif_dbm nan}

test ifbw-3.16 {a waveform that stops short of the window fails} -body {
    ::rocsize::ifbw::figures [synthetic short $tones $flat "" 250e-9]
} -returnCodes error -match glob -result {ifbw: */short/ifbw.dat: dft: the samples span 9.9e-08 to 2.5*e-07, not the window *}

test ifbw-3.17 {a waveform without v(rf) fails} -body {
    set folder [synthetic no_rf $tones $flat]
    write_file [file join $folder ifbw.dat] "time v(out)\n9.9e-08 0\n3.01e-07 0\n"
    ::rocsize::ifbw::figures $folder
} -returnCodes error -match glob -result {ifbw: */no_rf/ifbw.dat: bench: the waveform has no vector v(rf)}

test ifbw-3.18 {a sideband with no power fails} -body {
    set folder [synthetic silent $tones $flat]
    write_file [file join $folder ifbw.dat] "time v(rf)\n9.9e-08 0\n3.01e-07 0\n"
    ::rocsize::ifbw::figures $folder
} -returnCodes error -match glob -result {ifbw: */silent/ifbw.dat: at 925 MHz: dft: no power in a tone of amplitude 0*}

test ifbw-3.19 {a garbled waveform line fails} -body {
    set folder [synthetic word $tones $flat]
    write_file [file join $folder ifbw.dat] "time v(rf)\n9.9e-08 0\n2e-07 zero\n3.01e-07 0\n"
    ::rocsize::ifbw::figures $folder
} -returnCodes error -match glob -result {dft: */word/ifbw.dat:3: not a number: zero}

# command line

test ifbw-4.1 {rocsize post ifbw prints every figure as name = number} -body {
    set folder [synthetic command $tones {0 0.5 1 1.5 2 4 6}]
    set result {}
    foreach line [split [exec tclsh $rocsize post ifbw $folder] \n] {
        lappend result [expr {[regexp {^(\w+) = (\S+)$} $line -> name value]
            && [string is double -strict $value] ? $name : "unparsed: $line"}]
    }
    set result
} -result {bw_mhz bw_bound ifbw_gain_db}

test ifbw-4.2 {rocsize post ifbw on a missing ifbw.dat exits non-zero and prints nothing} -body {
    set folder [synthetic command_missing $tones $flat]
    file delete [file join $folder ifbw.dat]
    set stdout [file join $folder stdout]
    set stderr [file join $folder stderr]
    set status [catch {exec tclsh $rocsize post ifbw $folder > $stdout 2> $stderr} message options]
    list $status [lindex [dict get $options -errorcode] 0] [file size $stdout] \
        [string match {rocsize: ifbw: no waveform file *ifbw.dat*} [contents $stderr]]
} -result {1 CHILDSTATUS 0 1}

cleanupTests
