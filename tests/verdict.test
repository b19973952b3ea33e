package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set lutrim [file join $::sandbox::root bin lutrim]
set scratch [file join $::sandbox::root build tests verdict.[pid]]
file mkdir $scratch

proc verdict {text} {
    set path [file join $::scratch out.[incr ::count]]
    sandbox::write $path $text
    set status [catch {exec [info nameofexecutable] $::lutrim verdict $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}
set count 0

test verdict-pass {SIGNOFF PASS passes} -body {
    verdict "OPEN  drc\nSIGNOFF PASS cml_central: 14 passed\n"
} -result {0 {signoff verdict: PASS}}

test verdict-open {SIGNOFF OPEN passes, with its summary after the word} -body {
    verdict "figures: x=1\nSIGNOFF OPEN cml_central (not signed off): 3 passed; open: drc\n"
} -result {0 {signoff verdict: OPEN}}

test verdict-fail {SIGNOFF FAIL fails} -body {
    verdict "SIGNOFF OPEN earlier\nSIGNOFF FAIL cml_central (not signed off): 1 passed\n"
} -result {1 {lutrim: signoff ended with 'SIGNOFF FAIL cml_central (not signed off): 1 passed'}}

test verdict-partial {SIGNOFF PARTIAL fails} -body {
    lindex [verdict "SIGNOFF PARTIAL cml_central\n"] 0
} -result 1

test verdict-not-last {a verdict above the last line does not count} -body {
    lindex [verdict "SIGNOFF PASS cml_central\nTraceback (most recent call last):\n"] 0
} -result 1

test verdict-near {a word that only starts like the verdict fails} -body {
    lindex [verdict "SIGNOFF OPENED\n"] 0
} -result 1

test verdict-empty {an empty output fails} -body {
    verdict ""
} -match glob -result {1 {lutrim: *out.* is empty}}

test verdict-missing {a missing output fails} -body {
    set status [catch {exec [info nameofexecutable] $lutrim verdict [file join $scratch none] 2>@1} output]
    list $status [string match "lutrim: no signoff output *none*" $output]
} -result {1 1}

proc verdicts {args} {
    set paths {}
    foreach text $args {
        set path [file join $::scratch out.[incr ::count]]
        sandbox::write $path $text
        lappend paths $path
    }
    set status [catch {exec [info nameofexecutable] $::lutrim verdict {*}$paths 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test verdict-two {two outputs that end PASS and OPEN pass, and each is named} -body {
    lassign [verdicts "SIGNOFF PASS cml_central\n" "SIGNOFF OPEN tspc\n"] status output
    list $status [regexp -all {signoff verdict: (PASS|OPEN) \(} $output]
} -result {0 2}

test verdict-second-fails {a FAIL in the second of two outputs fails} -body {
    lassign [verdicts "SIGNOFF OPEN cml_central\n" "SIGNOFF FAIL tspc\n"] status output
    list $status [string match "*signoff verdict: OPEN*lutrim: *: signoff ended with 'SIGNOFF FAIL tspc'" $output]
} -result {1 1}

test verdict-first-fails {a FAIL in the first of two outputs fails, and the second is still read} -body {
    lassign [verdicts "SIGNOFF FAIL cml_central\n" "SIGNOFF PASS tspc\n"] status output
    list $status [string match "*signoff verdict: PASS*lutrim: *: signoff ended with 'SIGNOFF FAIL cml_central'" $output]
} -result {1 1}

test verdict-none {no file at all fails} -body {
    lindex [verdicts] 0
} -result 1

file delete -force $scratch
cleanupTests
