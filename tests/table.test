package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set fixture [file join $::sandbox::root tests fixtures table]
set scratch [file join $::sandbox::root build tests table.[pid]]
file mkdir $scratch

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set original [sandbox::read [file join $fixture values.csv]]

# a spec folder whose values.csv is the fixture's with lines replaced (FROM TO ...), a line
# dropped where TO is empty, and lines added at the end
proc spec_with {{changes {}} {added {}}} {
    set lines {}
    foreach line [split [string trimright $::original \n] \n] {
        set kept 1
        foreach {from to} $changes {
            if {[string match $from $line]} {
                if {$to eq ""} {
                    set kept 0
                } else {
                    set line $to
                }
            }
        }
        if {$kept} {
            lappend lines $line
        }
    }
    lappend lines {*}$added
    set folder [file join $::scratch spec.[incr ::copies]]
    sandbox::write [file join $folder values.csv] "[join $lines \n]\n"
    return $folder
}
set copies 0

proc outcome {folder} {
    set status [catch {::lutrim::table::write $folder [file join $folder cells.rst]} message]
    list $status [expr {$status ? $message : ""}]
}

test table-fixture {the table of the committed run is the committed table} -body {
    set out [file join $scratch cells.rst]
    ::lutrim::table::write $fixture $out
    expr {[sandbox::read $out] eq [sandbox::read [file join $fixture cells.rst]]}
} -result 1

test table-smaller-swing {the table takes the smaller swing, whichever output comes first} -body {
    set first [spec_with {
        {cml_buf_m_swing,tt temp=25 vdd=2.5,283.35066876,*} {cml_buf_m_swing,tt temp=25 vdd=2.5,260.0,mV,layout}
    }]
    set second [spec_with {
        {cml_buf_m_swing,tt temp=25 vdd=2.5,283.35354675,*} {cml_buf_m_swing,tt temp=25 vdd=2.5,260.0,mV,layout}
    }]
    set values [list [::lutrim::table::read_values [file join $first values.csv]] \
        [::lutrim::table::read_values [file join $second values.csv]]]
    lmap set $values {lindex [::lutrim::table::row $set cml_buf_m tt] 0}
} -result {260.0 260.0}

# the corner's own point, and no other

test corner-temp-alone {tt without its own point fails, though values at 25 C and at 2.5 V are there} -body {
    outcome [spec_with {{cml_buf_l_tail,tt temp=25 vdd=2.5,*} {}}]
} -result {1 {row cml_buf_l_tail has no value at tt, 25 C, 2.5 V}}

test corner-supply-alone {ss without its own point fails, though values at 125 C and at 2.375 V are there} -body {
    set folder [spec_with {{cml_buf_h_swing,ss temp=125 vdd=2.375,*} {}}]
    outcome $folder
} -result {1 {row cml_buf_h_swing has no value at ss, 125 C, 2.375 V}}

test corner-other-name {a value at fh's supply and temperature under another corner is not taken} -body {
    set folder [spec_with {
        {cml_buf_m_tail,fh temp=125 vdd=2.625,*} {}
    } [list {cml_buf_m_tail,ss temp=125 vdd=2.625,0.9,mA,layout}]]
    outcome $folder
} -result {1 {row cml_buf_m_tail has no value at fh, 125 C, 2.625 V}}

test corner-point-parts {only corner, temperature and supply all equal select a value} -body {
    set values [dict create r {
        {{tt temp=25 vdd=2.625} 1.0} {{tt temp=125 vdd=2.5} 2.0} {{ss temp=25 vdd=2.5} 3.0}
        {{tt temp=25 vdd=2.5} 4.0}
    }]
    ::lutrim::table::at_corner $values r tt
} -result 4.0

test table-unknown-corner {a corner the table does not hold fails} -body {
    list [catch {::lutrim::table::at_corner [dict create r {}] r ff} message] $message
} -result {1 {no corner ff in the table}}

# the emitter limit over every swept point

test emitter-limit {1 mA through one emitter passes and 1.001 mA fails, at a point off the corners} -body {
    set results {}
    foreach value {1.000 1.001} {
        set folder [spec_with {} [list "cml_buf_h_emitter,ss temp=-40 vdd=2.625,$value,mA,layout"]]
        lappend results {*}[outcome $folder]
    }
    set results
} -result {0 {} 1 {an emitter carries more than 1.0 mA: 1.001 mA in cml_buf_h at ss temp=-40 vdd=2.625}}

test emitter-greatest-order {the largest emitter current is found wherever it stands} -body {
    set low {{tt temp=25 vdd=2.5} 0.5}
    set high {{tt temp=-40 vdd=2.625} 0.7}
    set results {}
    foreach order [list [list $low $high] [list $high $low]] {
        set entries $order
        foreach temp {-40 25 125} {
            foreach vdd {2.375 2.5 2.625} {
                lappend entries [list "tt temp=$temp vdd=$vdd" 0.1]
            }
        }
        lappend results [::lutrim::table::greatest [dict create r $entries] r tt]
    }
    set results
} -result {{0.7 {tt temp=-40 vdd=2.625}} {0.7 {tt temp=-40 vdd=2.625}}}

test swing-least-order {the least swing is found wherever it stands, and the greatest beside it} -body {
    set low {{fh temp=-40 vdd=2.375} 210.0}
    set high {{fh temp=125 vdd=2.625} 390.0}
    set results {}
    foreach order [list [list $low $high] [list $high $low]] {
        set entries $order
        foreach temp {-40 25 125} {
            foreach vdd {2.375 2.5 2.625} {
                lappend entries [list "fh temp=$temp vdd=$vdd" 300.0]
            }
        }
        lappend results [::lutrim::table::extreme [dict create r $entries] r fh min] \
            [::lutrim::table::extreme [dict create r $entries] r fh max]
    }
    set results
} -result {{210.0 {fh temp=-40 vdd=2.375}} {390.0 {fh temp=125 vdd=2.625}} {210.0 {fh temp=-40 vdd=2.375}} {390.0 {fh temp=125 vdd=2.625}}}

test emitter-greatest-cells {the largest emitter is named whichever cell carries it} -body {
    set results {}
    foreach cell {cml_buf_l cml_buf_h} {
        set folder [spec_with {} [list "${cell}_emitter,tt temp=125 vdd=2.375,0.995,mA,layout"]]
        outcome $folder
        lappend results [lindex [split [string trim [sandbox::read [file join $folder cells.rst]]] \n] end]
    }
    set results
} -result {{Largest current through one emitter over every swept point: 0.995 mA, cml_buf_l at tt temp=125 vdd=2.375.} {Largest current through one emitter over every swept point: 0.995 mA, cml_buf_h at tt temp=125 vdd=2.375.}}

test emitter-missing-point {an emitter row without one point of the sweep fails} -body {
    outcome [spec_with {{cml_buf_m_emitter,fh temp=-40 vdd=2.5,*} {}}]
} -result {1 {row cml_buf_m_emitter has no value at fh temp=-40 vdd=2.5}}

# missing and garbled input

test values-missing {a spec folder without values.csv fails} -body {
    file mkdir [file join $scratch empty]
    outcome [file join $scratch empty]
} -match glob -result {1 {no values file *empty/values.csv}}

test values-header {a values file with another header fails} -body {
    set folder [spec_with {{row,where,value,unit,netlist} {row,where,value,unit}}]
    outcome $folder
} -match glob -result {1 {*: header is 'row,where,value,unit', not row,where,value,unit,netlist}}

test values-garbled {a value that is no number fails} -body {
    outcome [spec_with {{cml_buf_m_fmax,tt,*} {cml_buf_m_fmax,tt,48.2x,GHz,layout}}]
} -match glob -result {1 {*values.csv:*: cml_buf_m_fmax has no number: 48.2x}}

test values-short-line {a line with four fields fails} -body {
    outcome [spec_with {{cml_buf_m_fmax,tt,*} {cml_buf_m_fmax,tt,48.2,GHz}}]
} -match glob -result {1 {*values.csv:*: 4 fields, 5 expected}}

test values-schematic {a value simulated on the schematic fails} -body {
    outcome [spec_with {{cml_buf_m_delay,tt,*} {cml_buf_m_delay,tt,3.92,ps,schematic}}]
} -match glob -result {1 {*values.csv:*: cml_buf_m_delay was simulated on the schematic netlist, not the extracted layout}}

test values-bad-point {a point that is neither a corner nor a swept point fails} -body {
    outcome [spec_with {{cml_buf_m_delay,tt,*} {cml_buf_m_delay,tt temp=25,3.92,ps,layout}}]
} -result {1 {point 'tt temp=25' is neither a corner nor 'CORNER temp=T vdd=V'}}

test values-twice {a delay given twice at one corner fails} -body {
    outcome [spec_with {} {cml_buf_l_delay,ss,10.0,ps,layout}]
} -result {1 {row cml_buf_l_delay has 2 values at ss, one expected}}

test values-row-missing {a row the table needs but the run lacks fails} -body {
    outcome [spec_with {{cml_buf_h_delay_fo3,*} {}}]
} -result {1 {no values of row cml_buf_h_delay_fo3}}

# the command line

test table-arguments {lutrim table SPEC OUT reads SPEC and writes OUT} -body {
    set folder [spec_with {{cml_buf_l_fmax,fh,*} {cml_buf_l_fmax,fh,33.3,GHz,layout}}]
    set out [file join $scratch elsewhere table.rst]
    set result [sandbox::run $::sandbox::root table $folder $out]
    list [dict get $result status] [regexp {cml_buf_l fh .* 33\.3 } [sandbox::read $out]]
} -result {0 1}

test table-no-spec {lutrim table with a folder that is not there fails} -body {
    set result [sandbox::run $::sandbox::root table [file join $scratch none] [file join $scratch x.rst]]
    list [dict get $result status] [sandbox::error_line $result] [file exists [file join $scratch x.rst]]
} -match glob -result {1 {lutrim: no spec folder *none} 0}

test lef-area {the area is the LEF's SIZE} -body {
    sandbox::write [file join $scratch a.lef] "MACRO a\n  SIZE 16.320 BY 18.900 ;\nEND a\n"
    format %.3f [::lutrim::table::lef_area [file join $scratch a.lef]]
} -result 308.448

test lef-no-size {a LEF without SIZE fails} -body {
    sandbox::write [file join $scratch b.lef] "MACRO b\nEND b\n"
    list [catch {::lutrim::table::lef_area [file join $scratch b.lef]} message] $message
} -match glob -result {1 {*b.lef: no SIZE line}}

file delete -force $scratch
cleanupTests
