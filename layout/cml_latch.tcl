source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::start
    set cell [dict get $slice::job cell]

    # hold pair bases, each on the output that its partner's collector drives
    set hold {Q3 Q Q4 Q_N}

    slice::begin $cell [dict get [slice::latch_plan] width]
    slice::latch 0 {D 1 D_N 2 CK 3 CK_N 4 Q 5 Q_N 6} $hold
    slice::finish
}
