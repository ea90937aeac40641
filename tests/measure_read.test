# read_wrdata and column

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

set scratch [file join $cases tmp]
file mkdir $scratch

# Good tables

test read_wrdata-1.1 {header names become the keys in file order} -body {
    dict keys [measure::read_wrdata [file join $cases good.dat]]
} -result {time v(a) v(b)}

test read_wrdata-1.2 {every row lands in its own column} -body {
    set data [measure::read_wrdata [file join $cases good.dat]]
    concat [measure::column $data time] [measure::column $data v(b)]
} -match within -result {{0 1e-13 2e-13 3e-13 0 6.28255664e-08 2.51302266e-07 5.65427224e-07} 1e-20}

set t [uneven_times 0 20e-9 8e-12 3]
set p [sampled $t {0.6 + 0.38 * sin(2 * $pi * 2.44e9 * $time)}]
set n [sampled $t {0.6 - 0.38 * sin(2 * $pi * 2.44e9 * $time)}]

test read_wrdata-1.3 {a written sine reads back at its own frequency} -setup {
    set path [makeFile {} sine.dat $scratch]
    write_wrdata $path {time v(tank_p) v(tank_n)} [list $t $p $n]
} -body {
    set data [measure::read_wrdata $path]
    set frequency [measure::frequency [measure::column $data time] [measure::column $data v(tank_p)]]
    list [llength [measure::column $data v(tank_n)]] $frequency
} -cleanup {
    removeFile sine.dat $scratch
} -match within -result [list [list [llength $t] 2.44e9] 2.44e5]

# Broken tables

test read_wrdata-2.1 {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such.dat]
} -returnCodes error -match glob -result {measure: no waveform file *no_such.dat*}

test read_wrdata-2.2 {an empty file fails} -body {
    measure::read_wrdata [file join $cases empty.dat]
} -returnCodes error -match glob -result {measure: *empty.dat* is empty}

test read_wrdata-2.3 {a header without rows fails} -body {
    measure::read_wrdata [file join $cases header_only.dat]
} -returnCodes error -match glob -result {measure: *has 0 data rows*}

test read_wrdata-2.4 {a single row fails} -body {
    measure::read_wrdata [file join $cases one_row.dat]
} -returnCodes error -match glob -result {measure: *has 1 data rows*}

test read_wrdata-2.5 {a table without a header fails} -body {
    measure::read_wrdata [file join $cases no_header.dat]
} -returnCodes error -match glob -result {measure: *no header line*}

test read_wrdata-2.6 {a last row cut inside a field fails} -body {
    measure::read_wrdata [file join $cases truncated.dat]
} -returnCodes error -match glob -result {measure: *line 4 has 2 fields, the header has 3*}

test read_wrdata-2.7 {a last row cut inside a number without its newline fails} -body {
    measure::read_wrdata [file join $cases cut_number.dat]
} -returnCodes error -match glob -result {measure: *does not end with a newline*}

test read_wrdata-2.8 {a row short of a field fails} -body {
    measure::read_wrdata [file join $cases short_row.dat]
} -returnCodes error -match glob -result {measure: *line 4 has 2 fields*}

test read_wrdata-2.9 {a garbled number fails} -body {
    measure::read_wrdata [file join $cases garbled.dat]
} -returnCodes error -match glob -result {measure: *line 3 has a non-numeric field "1.0e-9x"}

test read_wrdata-2.10 {a nan from a failed run fails} -body {
    measure::read_wrdata [file join $cases nan.dat]
} -returnCodes error -match glob -result {measure: *non-numeric field "-nan"}

test read_wrdata-2.11 {a number too large for a double fails} -body {
    measure::read_wrdata [file join $cases overflow.dat]
} -returnCodes error -match glob -result {measure: *column v(a)*}

test read_wrdata-2.12 {time running backwards fails} -body {
    measure::read_wrdata [file join $cases time_backwards.dat]
} -returnCodes error -match glob -result {measure: *line 4: time 1e-13 does not follow 2e-13}

test read_wrdata-2.13 {a repeated time fails} -body {
    measure::read_wrdata [file join $cases time_repeated.dat]
} -returnCodes error -match glob -result {measure: *line 4: time 1e-13 does not follow 1e-13}

test read_wrdata-2.14 {a column named twice fails} -body {
    measure::read_wrdata [file join $cases duplicate_column.dat]
} -returnCodes error -match glob -result {measure: *names column "v(a)" twice}

test read_wrdata-2.15 {a blank line inside the table fails} -body {
    measure::read_wrdata [file join $cases blank_inside.dat]
} -returnCodes error -match glob -result {measure: *blank line 4 inside*}

# Columns

test column-1.1 {an absent column fails and lists those present} -body {
    measure::column [measure::read_wrdata [file join $cases good.dat]] v(c)
} -returnCodes error -result {measure: no column "v(c)" in the waveform data, it holds: time, v(a), v(b)}

test column-1.2 {data that is not a dictionary fails} -body {
    measure::column {time {0 1} v(a)} v(a)
} -returnCodes error -match glob -result {measure: *not a dictionary*}

cleanupTests
file delete -force $scratch
