source [file join [file dirname [file normalize [info script]]] support.tcl]

set log [file join $cases meas_conv.out]

test meas-1.1 {the echo form} -body {
    ::rocsize::meas::read "gain_db = -9.41" gain_db
} -result {gain_db -9.41}

test meas-1.2 {the .meas form with its padding} -body {
    set value [dict get [::rocsize::meas::read "gain_db              =  -9.410000e+00" gain_db] gain_db]
    list $value [expr {$value == -9.41}]
} -result {-9.410000e+00 1}

test meas-1.3 {the .meas form with an at= field after the value} -body {
    ::rocsize::meas::read "vrf_max             =  1.184000e-01 at=  2.512500e-07" vrf_max
} -result {vrf_max 1.184000e-01}

test meas-1.4 {the .meas form with targ= and trig= after the value} -body {
    ::rocsize::meas::read \
        "lo_rise             =  4.862000e-11 targ=  1.054862e-07 trig=  1.054376e-07" lo_rise
} -result {lo_rise 4.862000e-11}

test meas-1.5 {blanks before the name and none around the sign} -body {
    ::rocsize::meas::read "   gain_db=-9.41\n\tiso_db   =71.1" {gain_db iso_db}
} -result {gain_db -9.41 iso_db 71.1}

test meas-1.6 {exactly the names asked, in the order asked} -body {
    ::rocsize::meas::read "gain_db = -9.41\niso_db = 71.1\nidd_ma = 1.43" {idd_ma gain_db}
} -result {idd_ma 1.43 gain_db -9.41}

test meas-1.7 {no names asked reads nothing} -body {
    ::rocsize::meas::read "gain_db = -9.41" {}
} -result {}

test meas-1.8 {lines of other names are skipped whatever they hold} -body {
    ::rocsize::meas::read "iso_db = nan\nidd_ma = \ngain_db = -9.41\niso_db = 1.2.3" gain_db
} -result {gain_db -9.41}

test meas-1.9 {both forms from an ngspice log} -body {
    ::rocsize::meas::file $log {gain_db iso_db idd_ma vrf_max lo_rise}
} -result {gain_db -9.41 iso_db 71.1 idd_ma 1.43 vrf_max 1.184000e-01 lo_rise 4.862000e-11}

test meas-1.10 {a line ending in a carriage return} -body {
    ::rocsize::meas::read "gain_db = -9.41\r\n" gain_db
} -result {gain_db -9.41}

# a name that starts another
test meas-2.1 {gain does not match gain_db} -body {
    ::rocsize::meas::read "gain_db = -9.41" gain
} -returnCodes error -result {meas: text: gain is missing}

test meas-2.2 {gain_db does not match gain} -body {
    ::rocsize::meas::read "gain = 0.34" gain_db
} -returnCodes error -result {meas: text: gain_db is missing}

test meas-2.3 {gain and gain_db side by side} -body {
    ::rocsize::meas::read "gain_db = -9.41\ngain = 0.34" {gain gain_db}
} -result {gain 0.34 gain_db -9.41}

# ngspice's own lines
test meas-3.1 {the elapsed time is not a figure} -body {
    ::rocsize::meas::read "Total elapsed time (seconds) = 9.05" Total
} -returnCodes error -result {meas: text: Total is missing}

test meas-3.2 {nor are its words} -body {
    lmap name {time seconds} {
        catch {::rocsize::meas::read "Total elapsed time (seconds) = 9.05" $name}
    }
} -result {1 1}

test meas-3.3 {a node voltage is not a figure} -body {
    lmap name {v vbsw xdut} {
        catch {::rocsize::meas::read "v(xdut.vbsw) = 8.0e-01" $name}
    }
} -result {1 1 1}

test meas-3.4 {the temperature in the analysis banner is not a figure} -body {
    ::rocsize::meas::file $log TEMP
} -returnCodes error -result "meas: $log: TEMP is missing"

# values that are not figures
test meas-4.1 {a missing figure fails} -body {
    ::rocsize::meas::read "iso_db = 71.1" {iso_db gain_db}
} -returnCodes error -result {meas: text: gain_db is missing}

test meas-4.2 {a missing figure names the given source} -body {
    ::rocsize::meas::read "iso_db = 71.1" gain_db conv.log
} -returnCodes error -result {meas: conv.log: gain_db is missing}

test meas-4.3 {a figure given twice fails} -body {
    ::rocsize::meas::read "gain_db = -9.41\niso_db = 71.1\ngain_db = -9.41" gain_db
} -returnCodes error -result {meas: text: gain_db is given twice, on lines 1 and 3}

test meas-4.4 {a nan figure fails} -body {
    ::rocsize::meas::read "iso_db = 71.1\ngain_db = nan" gain_db
} -returnCodes error -result {meas: text:2: gain_db is not a finite number: nan}

test meas-4.5 {an infinite figure fails} -body {
    ::rocsize::meas::read "gain_db = inf" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: inf}

test meas-4.6 {a negative infinite figure fails} -body {
    ::rocsize::meas::read "gain_db = -Inf" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: -Inf}

test meas-4.7 {a figure overflowing a double fails} -body {
    ::rocsize::meas::read "gain_db = 1e999" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: 1e999}

test meas-4.8 {a word for a figure fails} -body {
    ::rocsize::meas::read "gain_db = abc" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: abc}

test meas-4.9 {an empty figure fails} -body {
    ::rocsize::meas::read "gain_db =   " gain_db
} -returnCodes error -result {meas: text:1: gain_db has no value}

test meas-4.10 {a number with two points fails} -body {
    ::rocsize::meas::read "gain_db = 1.2.3" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: 1.2.3}

test meas-4.11 {a hexadecimal figure fails} -body {
    ::rocsize::meas::read "gain_db = 0x10" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: 0x10}

test meas-4.12 {a unit glued to the value fails} -body {
    ::rocsize::meas::read "gain_db = -9.41dB" gain_db
} -returnCodes error -result {meas: text:1: gain_db is not a finite number: -9.41dB}

# files
test meas-5.1 {a missing file fails} -body {
    ::rocsize::meas::file [file join $cases meas_no_such.log] gain_db
} -returnCodes error -result "meas: cannot read [file join $cases meas_no_such.log]"

test meas-5.2 {a bad figure in a file names the file and line} -body {
    set path [file join [scratch meas nan] conv.log]
    write_file $path "iso_db = 71.1\ngain_db = nan\n"
    ::rocsize::meas::file $path gain_db
} -returnCodes error -result "meas: [file join $root build tests meas nan conv.log]:2: gain_db is not a finite number: nan"

test meas-5.3 {a figure missing from a file names the file} -body {
    ::rocsize::meas::file $log p1db_dbm
} -returnCodes error -result "meas: $log: p1db_dbm is missing"

cleanupTests
