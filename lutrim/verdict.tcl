# signoff exits 0 on OPEN and PARTIAL alike, so only its last line tells them apart
::lutrim::register verdict "verdict FILE" \
    "exit 0 only if the signoff output in FILE ends with SIGNOFF PASS or SIGNOFF OPEN"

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
    if {[llength $args] != 1} {
        ::lutrim::fail "verdict takes one file"
    }
    puts "signoff verdict: [::lutrim::verdict [lindex $args 0]]"
}
