# file helpers of the bench scripts

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spit {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# nepra_ana's subcircuit alone: its .include lines would replace the extracted core
proc ana_only {text} {
    set a [string first "\n.subckt nepra_ana " "\n$text"]
    set b [string first "\n.ends nepra_ana" "\n$text"]
    if {$a < 0 || $b < $a} { error "cells/nepra_ana.spice: no .subckt nepra_ana ... .ends nepra_ana" }
    return "[string range $text $a [expr {$b - 1}]]\n.ends nepra_ana\n"
}
