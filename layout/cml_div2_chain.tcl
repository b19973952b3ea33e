source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::array
}
