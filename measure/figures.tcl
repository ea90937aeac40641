# Figures that a deck writes as "name = number" lines

proc ::measure::read_figures {path} {
    set text [ReadText $path]
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            Fail "$path:$number: not a \"name = number\" line: \"$line\""
        }
        if {[dict exists $figures $name]} {
            Fail "$path:$number: $name is given twice"
        }
        dict set figures $name [Number "$path:$number: $name" $value]
    }
    if {[dict size $figures] == 0} {
        Fail "$path: no figures"
    }
    return $figures
}

proc ::measure::figure {figures name} {
    if {![dict exists $figures $name]} {
        Fail "figure $name is missing; present: [lsort [dict keys $figures]]"
    }
    return [dict get $figures $name]
}
