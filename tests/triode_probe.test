# The bench's triode replicas against the pair they copy

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pair [file join $root circuits vco_pair.spice]
set probe [file join $root benches triode_probe.spice]

# Model and size words of one instance, continuation lines joined
proc device {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq [string tolower $name]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] instances named $name"
    }
    set words [lindex $found 0]
    set sizes [lsort [lsearch -all -inline -glob $words *=*]]
    set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
    if {$model eq "" || [llength $sizes] == 0} {
        error "$name in $path has no model or no sizes"
    }
    list $model $sizes
}

test triode_probe-1.1 {the NMOS replica has MN's model and sizes} -body {
    expr {[device $probe XPROBEMN] eq [device $pair XMN]}
} -result 1

test triode_probe-1.2 {the PMOS replica has MP's model and sizes} -body {
    expr {[device $probe XPROBEMP] eq [device $pair XMP]}
} -result 1

test triode_probe-1.3 {the comparison sees a changed width} -setup {
    set path [makeFile "XMN tank_n gn vss vss sg13_lv_nmos w=92u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u\n" narrow.spice]
} -body {
    expr {[device $probe XPROBEMN] eq [device $path XMN]}
} -cleanup {
    removeFile narrow.spice
} -result 0

test triode_probe-1.4 {a missing instance fails} -body {
    device $pair XMQ
} -returnCodes error -match glob -result {*holds 0 instances named XMQ}

test triode_probe-1.5 {an instance without sizes fails} -setup {
    set path [makeFile "* no sizes\nXMN d g s b sg13_lv_nmos\n" nosizes.spice]
} -body {
    device $path XMN
} -cleanup {
    removeFile nosizes.spice
} -returnCodes error -match glob -result {*XMN in * has no model or no sizes}

cleanupTests
