namespace eval ::lutrim::deck {
    # least time after an edge's end, in ns and ns per pF of the output load: half what lutrim
    # char gives the delay runs, so that a deck whose waits are cut below it fails
    variable settle {0.5 30.0}
    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    # the sources' nodes that the ideal cell reads, and the node it drives
    variable clock clock
    variable data data
    variable output output
    # times closer than this, in s, are the same
    variable epsilon 1e-15
    variable tokens
    array set tokens {}
}

::lutrim::register deck "deck FILE ..." \
    "check characterisation decks as ngspice would run them, with an ideal flip-flop or toggle cell for the cell"

proc ::lutrim::command::deck {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "deck needs one or more deck files"
    }
    set bad 0
    foreach path $args {
        set text [::lutrim::read_file deck $path]
        set findings [::lutrim::deck::check $text]
        foreach finding $findings {
            puts "[::lutrim::relative $path]:$finding"
        }
        if {[llength $findings]} {
            incr bad
        } else {
            puts "[::lutrim::relative $path]: every run and measure fits its edges"
        }
    }
    if {$bad} {
        ::lutrim::fail "$bad of [llength $args] decks do not fit their edges"
    }
}

# A deck is run through with an ideal cell in place of the real one, so that each run and
# measure can be held against the edges that move it. The ideal flip-flop takes D at each
# rising 50 % crossing of CLK. Where the deck's cell instance has no data node, the ideal cell
# toggles there instead. Findings come back as "LINE: message", each once; a deck that cannot
# be read fails.
proc ::lutrim::deck::check {text} {
    set once [dict create]
    foreach finding [dict get [interpret $text] findings] {
        dict set once $finding 1
    }
    return [dict keys $once]
}

# the deck run through: findings and the lines that its echo commands print
proc ::lutrim::deck::interpret {text} {
    variable params [dict create]
    variable sources [dict create]
    variable model flop
    variable shell [dict create]
    variable vectors [dict create]
    variable run {}
    variable pending 0
    variable findings {}
    variable printed {}
    variable line 0

    # join continuation lines, keeping each statement's first line number
    set statements {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        if {[string match "+*" $raw] && [llength $statements]} {
            lset statements end 1 "[lindex $statements end 1] [string range $raw 1 end]"
            continue
        }
        lappend statements [list $number $raw]
    }

    set control {}
    set inside 0
    set seen_control 0
    foreach statement $statements {
        lassign $statement number body
        set body [string trim $body]
        set line $number
        if {$inside} {
            if {[string equal -nocase $body .endc]} {
                set inside 0
                continue
            }
            lappend control [list $number $body]
            continue
        }
        if {[string equal -nocase $body .control]} {
            set inside 1
            set seen_control 1
            continue
        }
        circuit_line $body
    }
    if {!$seen_control} {
        ::lutrim::fail "the deck has no .control section"
    }
    if {$inside} {
        ::lutrim::fail "the deck's .control section has no .endc"
    }
    foreach node [inputs] {
        if {![dict exists $sources $node]} {
            ::lutrim::fail "no source drives $node"
        }
    }
    set index 0
    set tree [block $control index {}]
    execute $tree
    return [dict create findings $findings printed $printed]
}

# the nodes that the ideal cell reads
proc ::lutrim::deck::inputs {} {
    variable model
    variable clock
    variable data
    return [expr {$model eq "toggle" ? [list $clock] : [list $clock $data]}]
}

proc ::lutrim::deck::finding {message} {
    variable findings
    variable line
    lappend findings "$line: $message"
}

proc ::lutrim::deck::stop {message} {
    variable line
    ::lutrim::fail "line $line: $message"
}

# the circuit part: parameters, the sources of the inputs, the stored value at the start and
# the cell instance, whose nodes choose the ideal cell
proc ::lutrim::deck::circuit_line {body} {
    variable params
    variable sources
    variable model
    variable clock
    variable data
    if {$body eq "" || [string match "\\**" $body]} {
        return
    }
    if {[regexp -nocase {^x\S*\s+(.*\S)\s+\S+$} $body -> nodes]} {
        set nodes [split [regsub -all {\s+} $nodes " "]]
        if {$clock in $nodes && $data ni $nodes} {
            set model toggle
        }
        return
    }
    if {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $body -> name value]} {
        dict set params $name [value [string trim $value "{} "]]
        return
    }
    if {[regexp -nocase {^\.nodeset\s+v\(([^)]+)\)\s*=\s*(.+)$} $body -> node value]} {
        if {$node eq [set [namespace current]::output]} {
            dict set params @nodeset [string trim $value "{} "]
        }
        return
    }
    if {[regexp -nocase {^v[A-Za-z0-9_]*\s+(\S+)\s+0\s+(\S.*)$} $body -> node shape]} {
        if {[regexp -nocase {^(pwl|pulse)\s*\((.*)\)\s*$} $shape -> kind arguments]} {
            dict set sources $node [list [string tolower $kind] [words $arguments]]
        } else {
            dict set sources $node [list dc [list [string trim $shape "{} "]]]
        }
    }
}

# the words of a source's arguments, each braced expression one word
proc ::lutrim::deck::words {text} {
    set out {}
    foreach {- word} [regexp -all -inline {(\{[^\}]*\}|[^\s\{\}]+)} $text] {
        lappend out [string trim $word "{}"]
    }
    return $out
}

# control statements as a tree: {line statement}, {line if CONDITION THEN ELSE}, {line repeat COUNT BODY}
proc ::lutrim::deck::block {lines indexName closers} {
    upvar 1 $indexName index
    variable line
    set nodes {}
    while {$index < [llength $lines]} {
        lassign [lindex $lines $index] number body
        set line $number
        incr index
        set word [string tolower [lindex [split $body] 0]]
        if {$word in $closers} {
            return [list $nodes $word]
        }
        if {$word eq "if"} {
            lassign [block $lines index {else end}] then closer
            set else {}
            if {$closer eq "else"} {
                lassign [block $lines index {end}] else closer
            }
            if {$closer ne "end"} {
                set line $number
                stop "if without end"
            }
            lappend nodes [list $number if [string trim [string range $body 2 end]] $then $else]
        } elseif {$word eq "repeat"} {
            lassign [block $lines index {end}] body_nodes closer
            if {$closer ne "end"} {
                set line $number
                stop "repeat without end"
            }
            lappend nodes [list $number repeat [string trim [string range $body 6 end]] $body_nodes]
        } elseif {$word in {end else}} {
            stop "$word without if or repeat"
        } elseif {$body ne ""} {
            lappend nodes [list $number statement $body]
        }
    }
    if {[llength $closers]} {
        return [list $nodes ""]
    }
    return $nodes
}

proc ::lutrim::deck::execute {nodes} {
    variable line
    foreach node $nodes {
        lassign $node number kind
        set line $number
        switch -- $kind {
            statement {
                statement [lindex $node 2]
            }
            if {
                lassign $node - - condition then else
                if {[number [expression [substitute $condition]]] != 0} {
                    execute $then
                } else {
                    execute $else
                }
            }
            repeat {
                lassign $node - - count body
                set count [substitute $count]
                if {![string is integer -strict $count] || $count < 0} {
                    stop "repeat count '$count' is no whole number"
                }
                for {set pass 0} {$pass < $count} {incr pass} {
                    execute $body
                }
            }
        }
    }
}

# shell variables ($name) and vector values ($&name) put into a statement's text
proc ::lutrim::deck::substitute {text} {
    variable shell
    variable vectors
    set out ""
    while {[regexp -indices {\$(&?)([A-Za-z_][A-Za-z0-9_]*)} $text match vector name]} {
        lassign $match from to
        set key [string range $text {*}$name]
        append out [string range $text 0 [expr {$from - 1}]]
        if {[lindex $vector 1] >= [lindex $vector 0]} {
            if {![dict exists $vectors $key]} {
                stop "no vector $key"
            }
            set value [dict get $vectors $key]
            if {![string is double -strict $value]} {
                stop "vector $key is a waveform, not a number"
            }
            append out [format %.10g $value]
        } else {
            if {![dict exists $shell $key]} {
                stop "no variable $key"
            }
            append out [dict get $shell $key]
        }
        set text [string range $text [expr {$to + 1}] end]
    }
    return $out$text
}

proc ::lutrim::deck::statement {body} {
    variable params
    variable shell
    variable vectors
    variable pending
    variable run
    variable printed
    set word [string tolower [lindex [split $body] 0]]
    switch -- $word {
        set {
            if {[regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $body -> name value]} {
                dict set shell $name [string trim [substitute $value] "\" "]
            } elseif {[regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s*$} $body -> name]} {
                dict set shell $name ""
            } else {
                stop "unread set: $body"
            }
        }
        alterparam {
            if {![regexp {^alterparam\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} [substitute $body] -> name value]} {
                stop "unread alterparam: $body"
            }
            dict set params $name [value $value]
            set pending 1
        }
        reset {
            set pending 0
        }
        tran {
            set words [split [regsub -all {\s+} [string trim [substitute $body]] " "]]
            if {[llength $words] != 3} {
                stop "unread tran: $body"
            }
            if {$pending} {
                finding "a transient runs after alterparam without reset, so the new parameters are not used"
            }
            transient [value [lindex $words 2]]
        }
        op {
            if {$pending} {
                finding "an operating point runs after alterparam without reset, so the new parameters are not used"
            }
            set run [dict create kind op]
            set vectors [dict create]
        }
        let {
            if {![regexp {^let\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $body -> name text]} {
                stop "unread let: $body"
            }
            dict set vectors $name [expression [substitute $text]]
        }
        meas {
            measure [substitute $body]
        }
        echo {
            lappend printed [string trim [substitute [string range $body 4 end]] "\" "]
        }
        default {
            stop "unread statement: $body"
        }
    }
}

# a SPICE number with its scale, or a parameter expression of the deck
proc ::lutrim::deck::value {text} {
    set result [expression $text params]
    if {![string is double -strict $result]} {
        stop "'$text' is no number"
    }
    return $result
}

proc ::lutrim::deck::number {text} {
    if {![string is double -strict $text]} {
        stop "'$text' is a waveform, not a number"
    }
    return $text
}

# An expression over numbers, parameters or vectors, with abs() and comparisons. In a
# transient, i() and v() are waveforms, and so is what is made of them; in an operating
# point v() is the ideal node's level and i() zero.
proc ::lutrim::deck::expression {text {names vectors}} {
    variable params
    variable vectors
    variable run
    variable tokens
    set source [dict get [set $names]]
    if {![info exists tokens($text)]} {
        set tokens($text) [tokenize $text]
    }
    set out ""
    set wave 0
    foreach {kind token} $tokens($text) {
        switch -- $kind {
            text {
                append out " $token"
            }
            probe {
                lassign $token probe node
                if {$names eq "params"} {
                    stop "a parameter holds ${probe}($node)"
                }
                if {[dict exists $run kind] && [dict get $run kind] eq "op"} {
                    append out " [expr {$probe eq "v" ? [level_at $node 0] : 0.0}]"
                } else {
                    set wave 1
                    append out " 0.0"
                }
            }
            name {
                if {![dict exists $source $token]} {
                    stop "no [expr {$names eq "params" ? "parameter" : "vector"}] $token in '$text'"
                }
                set known [dict get $source $token]
                if {$known eq "wave"} {
                    set wave 1
                    append out " 0.0"
                } else {
                    append out " ($known)"
                }
            }
        }
    }
    if {$wave} {
        return wave
    }
    if {[catch {expr $out} result]} {
        stop "expression '$text' does not evaluate: $result"
    }
    return $result
}

# an expression's tokens, each once for every text, as pairs: text (a number in plain
# form, an operator or abs), probe {i|v node} and name
proc ::lutrim::deck::tokenize {text} {
    variable scales
    set found {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest space]} {
            set rest [string range $rest [string length $space] end]
            continue
        }
        if {[regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*} $rest token digits scale]} {
            set scale [string tolower $scale]
            lappend found text "([expr {double($digits)}] * [expr {$scale eq "" ? 1 : [dict get $scales $scale]}])"
        } elseif {[regexp -nocase {^([iv])\(\s*([A-Za-z0-9_.]+)\s*\)} $rest token kind node]} {
            lappend found probe [list [string tolower $kind] $node]
        } elseif {[regexp {^abs\s*\(} $rest token]} {
            lappend found text "abs("
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            lappend found name $token
        } elseif {[regexp {^(>=|<=|!=|==|[-+*/(),<>=])} $rest token]} {
            lappend found text [expr {$token eq "=" ? "==" : $token}]
        } else {
            stop "unread expression '$text'"
        }
        set rest [string range $rest [string length $token] end]
    }
    return $found
}

# A transient: the inputs' waveforms from their sources, their edges, and the ideal cell's
# output edges, each with the clock edge that moved it.
proc ::lutrim::deck::transient {stop_time} {
    variable params
    variable sources
    variable model
    variable run
    variable vectors
    variable clock
    variable data
    variable output
    variable epsilon
    set vdd [dict get $params vdd]
    set vectors [dict create]
    set run [dict create kind tran stop $stop_time vdd $vdd edges {} q_edges {}]
    foreach node [inputs] {
        set points [points $node $stop_time $vdd]
        dict set run points $node $points
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {abs($v1 - $v0) > 1e-9 && $t0 < $stop_time} {
                dict lappend run edges [list $node $t0 $t1 [expr {$v1 > $v0 ? "rise" : "fall"}]]
            }
        }
    }

    # The ideal cell: at each rising crossing of VDD/2 on CLK, Q takes D, or a toggle cell's Q
    # its own inverse. A toggle cell that starts unknown stays so.
    set q x
    if {[dict exists $params @nodeset]} {
        set q [expr {[value [dict get $params @nodeset]] > $vdd / 2 ? 1 : 0}]
    }
    dict set run q_start $q
    foreach edge [dict get $run edges] {
        lassign $edge node start end direction
        if {$node ne $clock || $direction ne "rise"} {
            continue
        }
        set at [crossing_time $node $start $end [expr {$vdd / 2}]]
        if {$at eq "" || $at >= $stop_time} {
            continue
        }
        if {$model eq "toggle"} {
            set d [expr {$q eq "x" ? "x" : 1 - $q}]
        } else {
            set d [expr {[level_at $data $at] > $vdd / 2 ? 1 : 0}]
        }
        if {$q ne $d} {
            if {$q ne "x"} {
                dict lappend run q_edges [list $at $end [expr {$d ? "rise" : "fall"}] $start]
            }
            set q $d
        }
    }

    # every run lasts past its last edge by the settling time at its load
    set periodic 0
    foreach node [inputs] {
        if {[lindex [dict get $sources $node] 0] eq "pulse"} {
            set periodic 1
        }
    }
    set last ""
    foreach edge [dict get $run edges] {
        set end [lindex $edge 2]
        if {$last eq "" || $end > $last} {
            set last $end
        }
    }
    if {$last ne "" && !$periodic} {
        set least [least_settle]
        if {$stop_time < $last + $least - $epsilon} {
            finding [format "the run stops %.4g ns after its last edge ends, less than the %.4g ns it needs to settle" \
                [expr {1e9 * ($stop_time - $last)}] [expr {1e9 * $least}]]
        }
    }
}

proc ::lutrim::deck::least_settle {} {
    variable settle
    variable params
    lassign $settle base per_pf
    set load [expr {[dict exists $params load] ? [dict get $params load] : 0.0}]
    return [expr {1e-9 * ($base + $per_pf * $load * 1e12)}]
}

# a source's points up to the stop time, each level 0 or VDD and each time after the last
proc ::lutrim::deck::points {node stop_time vdd} {
    variable sources
    variable epsilon
    lassign [dict get $sources $node] kind arguments
    set values [lmap argument $arguments {value $argument}]
    switch -- $kind {
        pwl {
            if {[llength $values] % 2 || [llength $values] < 2} {
                stop "the pwl source of $node has no even count of times and levels"
            }
            set points $values
        }
        pulse {
            if {[llength $values] != 7} {
                stop "the pulse source of $node needs seven values"
            }
            lassign $values low high delay rise fall width period
            set points [list 0.0 $low $delay $low]
            for {set start $delay} {$start < $stop_time} {set start [expr {$start + $period}]} {
                lappend points [expr {$start + $rise}] $high [expr {$start + $rise + $width}] $high \
                    [expr {$start + $rise + $width + $fall}] $low [expr {$start + $period}] $low
            }
        }
        dc {
            set points [list 0.0 [lindex $values 0]]
        }
    }
    set previous ""
    foreach {t v} $points {
        if {abs($v) > 1e-9 && abs($v - $vdd) > 1e-9} {
            finding [format "the source of %s drives %.4g V at %.4g ns, neither 0 nor VDD" $node $v [expr {1e9 * $t}]]
        }
        if {$previous ne "" && $t <= $previous + $epsilon && $t < $stop_time} {
            finding [format "the source of %s goes back in time from %.6g to %.6g ns" $node [expr {1e9 * $previous}] [expr {1e9 * $t}]]
        }
        set previous $t
    }
    return $points
}

# the level of a node at a time: an input from its points, the output from the ideal cell
proc ::lutrim::deck::level_at {node at} {
    variable run
    variable params
    variable output
    set vdd [dict get $params vdd]
    if {[dict get $run kind] eq "op"} {
        if {$node eq $output} {
            if {![dict exists $params @nodeset]} {
                return [expr {$vdd / 2}]
            }
            return [value [dict get $params @nodeset]]
        }
        set points [points $node 0.0 $vdd]
        return [lindex $points 1]
    }
    if {$node eq $output} {
        set q [dict get $run q_start]
        foreach edge [dict get $run q_edges] {
            if {[lindex $edge 0] <= $at} {
                set q [expr {[lindex $edge 2] eq "rise" ? 1 : 0}]
            }
        }
        return [expr {$q eq "x" ? $vdd / 2 : $q * $vdd}]
    }
    if {![dict exists $run points $node]} {
        stop "no source of $node"
    }
    set points [dict get $run points $node]
    set level [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$at >= $t1} {
            set level $v1
        } elseif {$at >= $t0} {
            return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0) : $v1}]
        }
    }
    return $level
}

proc ::lutrim::deck::crossing_time {node start end level} {
    set v0 [level_at $node $start]
    set v1 [level_at $node $end]
    if {($v0 - $level) * ($v1 - $level) > 0 || $v1 == $v0} {
        return ""
    }
    return [expr {$start + ($end - $start) * ($level - $v0) / ($v1 - $v0)}]
}

# The crossings of a level on a node after a time, in order, each {time edge} where edge is
# the clock edge that moved it (the output) or the edge itself (an input).
proc ::lutrim::deck::crossings {node level after direction} {
    variable run
    variable output
    set found {}
    if {$node eq $output} {
        foreach edge [dict get $run q_edges] {
            lassign $edge at end way cause
            if {$at > $after && ($direction eq "cross" || $direction eq $way)} {
                lappend found [list $at [list clock $cause]]
            }
        }
        return $found
    }
    foreach edge [dict get $run edges] {
        lassign $edge name start end way
        if {$name ne $node} {
            continue
        }
        set at [crossing_time $node $start $end $level]
        if {$at ne "" && $at > $after && ($direction eq "cross" || $direction eq $way)} {
            lappend found [list $at [list $node $start]]
        }
    }
    return [lsort -real -index 0 $found]
}

# one side of a trig/targ measure: {node level td direction count}
proc ::lutrim::deck::side {text} {
    if {![regexp -nocase {^v\(([A-Za-z0-9_]+)\)\s+(.*)$} [string trim $text] -> node options]} {
        stop "unread measure side '$text'"
    }
    set settings [dict create td 0.0]
    foreach option [split [regsub -all {\s+} [string trim $options] " "]] {
        if {![regexp {^([a-z]+)=(\S+)$} $option -> key value]} {
            stop "unread measure option '$option'"
        }
        if {$key in {rise fall cross}} {
            if {![string is integer -strict $value] || $value < 1} {
                stop "measure count $key=$value is no whole number from 1"
            }
            dict set settings direction $key
            dict set settings count $value
        } elseif {$key in {val td}} {
            dict set settings $key [value $value]
        } else {
            stop "unread measure option '$option'"
        }
    }
    foreach key {val direction} {
        if {![dict exists $settings $key]} {
            stop "measure side '$text' has no $key"
        }
    }
    return [list $node [dict get $settings val] [dict get $settings td] [dict get $settings direction] [dict get $settings count]]
}

proc ::lutrim::deck::nth {name what side} {
    variable run
    lassign $side node level td direction count
    set found [crossings $node $level $td $direction]
    if {[llength $found] < $count} {
        finding [format "measure %s: its %s has no %s %s of v(%s) after %.4g ns" $name $what \
            [ordinal $count] $direction $node [expr {1e9 * $td}]]
        return ""
    }
    return [lindex $found [expr {$count - 1}]]
}

# the ordinal name of a measure's count, which side takes as any whole number from 1: a word
# up to the tenth, then the number with its suffix (11th, 12th, 21st, 22nd, 23rd, 101st)
proc ::lutrim::deck::ordinal {count} {
    set words {1 first 2 second 3 third 4 fourth 5 fifth 6 sixth 7 seventh 8 eighth 9 ninth 10 tenth}
    if {[dict exists $words $count]} {
        return [dict get $words $count]
    }
    set suffix th
    if {$count % 100 < 11 || $count % 100 > 13} {
        set suffix [dict get {0 th 1 st 2 nd 3 rd 4 th 5 th 6 th 7 th 8 th 9 th} [expr {$count % 10}]]
    }
    return $count$suffix
}

proc ::lutrim::deck::measure {body} {
    variable run
    variable vectors
    variable output
    variable epsilon
    if {![regexp -nocase {^meas\s+tran\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s+(.*)$} $body -> name kind rest]} {
        stop "unread measure: $body"
    }
    if {![dict exists $run kind] || [dict get $run kind] ne "tran"} {
        stop "measure $name follows no transient"
    }
    set stop_time [dict get $run stop]
    set kind [string tolower $kind]
    switch -- $kind {
        trig {
            if {![regexp -nocase {^(.*)\s+targ\s+(.*)$} $rest -> trig targ]} {
                stop "measure $name has no targ"
            }
            set trig [side $trig]
            set targ [side $targ]
            set first [nth $name trigger $trig]
            set second [nth $name target $targ]
            if {$first eq "" || $second eq ""} {
                dict set vectors $name 0.0
                return
            }
            lassign $first trig_at trig_edge
            lassign $second targ_at targ_edge
            set trig_node [lindex $trig 0]
            set targ_node [lindex $targ 0]
            if {$targ_node eq $output && $trig_node ne $output} {
                if {$trig_edge ne $targ_edge} {
                    finding [format "measure %s triggers on the %s edge at %.4g ns, but the output edge it targets is moved by the clock edge at %.4g ns" \
                        $name $trig_node [expr {1e9 * [lindex $trig_edge 1]}] [expr {1e9 * [lindex $targ_edge 1]}]]
                }
            } elseif {$targ_node eq $output && $trig_node eq $output} {
                if {$trig_edge ne $targ_edge} {
                    finding [format "measure %s starts on the output edge of the clock edge at %.4g ns and ends on that of %.4g ns" \
                        $name [expr {1e9 * [lindex $trig_edge 1]}] [expr {1e9 * [lindex $targ_edge 1]}]]
                }
            } else {
                finding "measure $name targets v($targ_node), not the output"
            }
            if {$targ_at < $trig_at - $epsilon} {
                finding "measure $name ends before it starts"
            }
            # an output edge counts only before the run's end, so a trigger after it finds no match above
            dict set vectors $name [expr {$targ_at - $trig_at}]
        }
        integ - avg {
            if {![regexp -nocase {^(\S+)\s+from=(\S+)\s+to=(\S+)\s*$} $rest -> what from to]} {
                stop "unread measure: $body"
            }
            set from [value $from]
            set to [value $to]
            if {$from < 0 || $to <= $from || $to > $stop_time + $epsilon} {
                finding [format "measure %s: its window %.4g to %.4g ns lies not within the run of %.4g ns" \
                    $name [expr {1e9 * $from}] [expr {1e9 * $to}] [expr {1e9 * $stop_time}]]
            }
            window $name $kind $what $from $to
            dict set vectors $name [expr {$kind eq "integ" ? 1e-15 : 1e-9}]
        }
        find {
            if {![regexp -nocase {^v\(([A-Za-z0-9_]+)\)\s+at=(\S+)\s*$} $rest -> node at]} {
                stop "unread measure: $body"
            }
            set at [value $at]
            if {$at > $stop_time + $epsilon} {
                finding [format "measure %s reads at %.4g ns, after the run's end" $name [expr {1e9 * $at}]]
            }
            set least [least_settle]
            foreach edge [all_edges] {
                lassign $edge node_moved start end
                if {$start < $at && $end > $at - $least + $epsilon} {
                    finding [format "measure %s reads v(%s) at %.4g ns, before the %s edge of %.4g ns has settled" \
                        $name $node [expr {1e9 * $at}] $node_moved [expr {1e9 * $start}]]
                    break
                }
            }
            dict set vectors $name [level_at $node $at]
        }
        default {
            stop "unread measure kind $kind: $body"
        }
    }
}

# the inputs' edges and the output's, each {node start end}; an output edge ends with its clock edge
proc ::lutrim::deck::all_edges {} {
    variable run
    variable output
    set edges {}
    foreach edge [dict get $run edges] {
        lappend edges [lrange $edge 0 2]
    }
    foreach edge [dict get $run q_edges] {
        lassign $edge at end
        lappend edges [list $output $at $end]
    }
    return $edges
}

# An energy window holds at least one whole edge, each ending the settling time before the
# window does, and a leakage window none. A pin's charge window holds whole edges of that pin.
proc ::lutrim::deck::window {name kind what from to} {
    variable epsilon
    set least [least_settle]
    set inside {}
    foreach edge [all_edges] {
        lassign $edge node start end
        if {$end <= $from + $epsilon || $start >= $to - $epsilon} {
            continue
        }
        if {$start < $from - $epsilon} {
            finding [format "measure %s: the %s edge of %.4g ns is still moving when its window opens at %.4g ns" \
                $name $node [expr {1e9 * $start}] [expr {1e9 * $from}]]
            continue
        }
        lappend inside $edge
    }
    if {[regexp -nocase {^i\(v([A-Za-z0-9_]+)\)$} $what -> pin]} {
        set whole 0
        foreach edge $inside {
            lassign $edge node start end
            if {$node eq $pin && $end <= $to + $epsilon} {
                incr whole
            } elseif {$node eq $pin} {
                finding [format "measure %s: the %s edge of %.4g ns ends after the window" $name $pin [expr {1e9 * $start}]]
            }
        }
        if {!$whole} {
            finding "measure $name holds no whole edge of $pin"
        }
        return
    }
    if {$kind eq "avg"} {
        foreach edge $inside {
            lassign $edge node start
            finding [format "measure %s: the %s edge of %.4g ns moves within its leakage window" \
                $name $node [expr {1e9 * $start}]]
        }
        return
    }
    if {[llength $inside] == 0} {
        finding "measure $name: its window holds no edge"
    }
    foreach edge $inside {
        lassign $edge node start end
        if {$end > $to - $least + $epsilon} {
            finding [format "measure %s: the %s edge of %.4g ns ends %.4g ns before the window does, less than the %.4g ns it needs to settle" \
                $name $node [expr {1e9 * $start}] [expr {1e9 * ($to - $end)}] [expr {1e9 * $least}]]
        }
    }
}
