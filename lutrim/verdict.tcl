# signoff exits 0 on OPEN and PARTIAL alike, so only its last line tells them apart
::lutrim::register verdict "verdict FILE ..." \
    "exit 0 only if every signoff output given ends with SIGNOFF PASS or SIGNOFF OPEN"

proc ::lutrim::verdict {path} {
    set text [::lutrim::read_file "signoff output" $path]
    set lines [split [string trimright $text] \n]
    set last [string trimright [lindex $lines end] \r]
    if {$last eq ""} {
        ::lutrim::fail "[::lutrim::relative $path] is empty"
    }
    if {![regexp {^SIGNOFF (PASS|OPEN)( |$)} $last -> word]} {
        ::lutrim::fail "signoff ended with '$last'"
    }
    return $word
}

proc ::lutrim::command::verdict {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "verdict takes one or more files"
    }
    # every file is read before any fails, so that all verdicts are printed
    set failed {}
    foreach path $args {
        if {[catch {::lutrim::verdict $path} word]} {
            if {[llength $args] == 1} {
                ::lutrim::fail $word
            }
            lappend failed "[::lutrim::relative $path]: $word"
            continue
        }
        if {[llength $args] == 1} {
            puts "signoff verdict: $word"
        } else {
            puts "signoff verdict: $word ([::lutrim::relative $path])"
        }
    }
    if {[llength $failed] > 0} {
        ::lutrim::fail [join $failed "; "]
    }
}
