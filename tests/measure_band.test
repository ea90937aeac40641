# Band coverage of the four codes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0
source [file join $cases signals.tcl]

proc coverage {edges} {
    set result [measure::band_coverage $edges]
    list [dict get $result cover_low] [dict get $result cover_high] [dict get $result min_overlap]
}

# Overlapping codes, the narrowest overlap between codes 3 and 2
set overlapping {
    {0 2.50e9 2.65e9}
    {1 2.40e9 2.56e9}
    {2 2.31e9 2.46e9}
    {3 2.22e9 2.36e9}
}

# A gap above code 1, so the lower segment is the longest
set gap_above {
    {0 2.55e9 2.70e9}
    {1 2.40e9 2.50e9}
    {2 2.30e9 2.42e9}
    {3 2.20e9 2.33e9}
}

# A gap below code 2, so the upper segment is the longest
set gap_below {
    {0 2.50e9 2.65e9}
    {1 2.40e9 2.56e9}
    {2 2.31e9 2.46e9}
    {3 2.10e9 2.25e9}
}

test band_coverage-1.1 {overlapping codes, highest band first} -body {
    coverage $overlapping
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.2 {overlapping codes, lowest band first} -body {
    coverage [lreverse $overlapping]
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.3 {overlapping codes, shuffled} -body {
    coverage [lmap index {2 0 3 1} {lindex $overlapping $index}]
} -match within -result {{2.22e9 2.65e9 0.05e9} 1}

test band_coverage-1.4 {gap above the longest segment, highest band first} -body {
    coverage $gap_above
} -match within -result {{2.20e9 2.50e9 -0.05e9} 1}

test band_coverage-1.5 {gap above the longest segment, lowest band first} -body {
    coverage [lreverse $gap_above]
} -match within -result {{2.20e9 2.50e9 -0.05e9} 1}

test band_coverage-1.6 {gap below the longest segment, highest band first} -body {
    coverage $gap_below
} -match within -result {{2.31e9 2.65e9 -0.06e9} 1}

test band_coverage-1.7 {gap below the longest segment, lowest band first} -body {
    coverage [lreverse $gap_below]
} -match within -result {{2.31e9 2.65e9 -0.06e9} 1}

test band_coverage-1.8 {a code inside its neighbour still merges} -body {
    coverage {{0 2.3e9 2.6e9} {1 2.35e9 2.4e9} {2 2.55e9 2.7e9}}
} -match within -result {{2.3e9 2.7e9 -0.15e9} 1}

test band_coverage-2.1 {f_low at f_high fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9 2.4e9}}
} -returnCodes error -match glob -result {measure: code 1 has f_low * at or above f_high*}

test band_coverage-2.2 {a single code fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9}}
} -returnCodes error -result {measure: band coverage needs at least 2 codes, got 1}

test band_coverage-2.3 {an entry short of a field fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9}}
} -returnCodes error -result {measure: band entry "1 2.4e9" is not {code f_low f_high}}

test band_coverage-2.4 {a non-numeric frequency fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {1 2.4e9 2.56e9x}}
} -returnCodes error -match glob -result {measure: f_high of code 1 is not a finite number*}

test band_coverage-2.5 {a code listed twice fails} -body {
    measure::band_coverage {{0 2.5e9 2.65e9} {0 2.4e9 2.56e9}}
} -returnCodes error -result {measure: code 0 is listed twice}

cleanupTests
