# Reading "name = number" figure files

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require huskel_measure 1.0

test figures-good "both figures with their values" -body {
    set figures [measure::read_figures [file join $cases figures_good.txt]]
    list [measure::figure $figures vgp_vgn_op_v] [measure::figure $figures core_current]
} -result {0.182421 0.0015}

test figures-missing-file "a missing file fails" -body {
    measure::read_figures [file join $cases no_such_figures.txt]
} -returnCodes error -match glob -result {measure: *no such file}

test figures-empty "an empty file fails" -body {
    measure::read_figures [file join $cases empty.dat]
} -returnCodes error -match glob -result {measure: *no figures}

test figures-garbled "a garbled number fails" -body {
    measure::read_figures [file join $cases figures_garbled.txt]
} -returnCodes error -match glob -result {measure: *not a finite number*}

test figures-twice "a figure given twice fails" -body {
    measure::read_figures [file join $cases figures_twice.txt]
} -returnCodes error -match glob -result {measure: *given twice}

test figures-absent "asking for an absent figure fails" -body {
    measure::figure [measure::read_figures [file join $cases figures_good.txt]] power_mw
} -returnCodes error -match glob -result {measure: figure power_mw is missing*}

test figures-not-a-line "a line that is no figure fails" -body {
    measure::read_figures [file join $cases good.dat]
} -returnCodes error -match glob -result {measure: *not a "name = number" line*}

cleanupTests
