# Lucil sign-off: helpers shared by the Magic scripts of flow/magic. Sourced by each script;
# the caller (crates/signoff) sets the LUCIL_* environment variables and reads LUCIL_RESULT.
# Every script writes its findings as "KEY value" lines to LUCIL_RESULT and ends with "DONE";
# a result file without "DONE" is a failure for the caller.

proc lucil_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

set lucil_res [open [lucil_env LUCIL_RESULT] w]
proc lucil_put {args} {
    puts $::lucil_res [join $args " "]
    flush $::lucil_res
}

# Read a GDS file and check that it made the top cell: Magic's `gds read` of a garbled file
# returns without error and `load` of a missing cell makes an empty one, so the cell list is
# compared before and after the read, and the file path of every cell is reported (a cell
# taken from the kit's libraries shows the kit's path).
proc lucil_read_gds {gds top} {
    set before [cellname list allcells]
    if {[lsearch -exact $before $top] >= 0} {
        error "cell $top exists before the GDS is read"
    }
    gds read $gds
    set after [cellname list allcells]
    foreach c $after {
        if {$c eq "(UNNAMED)"} { continue }
        lucil_put CELL $c [cellname list filepath $c]
    }
    if {[lsearch -exact $after $top] < 0} {
        error "the GDS made no cell named $top"
    }
    load $top
    select top cell
    set bb [box values]
    lucil_put BBOX {*}$bb
    lucil_put SCALE_NM [expr {[cif scale out] * 1000.0}]
    lucil_put CHILDREN [llength [cellname list children $top]]
    return $bb
}

# Load a .mag file by its path and check that Magic read it (a missing file makes an empty cell).
proc lucil_load_mag {mag top} {
    if {![file readable $mag]} { error "cannot read $mag" }
    set dir [file dirname [file normalize $mag]]
    addpath $dir
    load [file rootname [file normalize $mag]]
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "loading $mag made no cell named $top"
    }
    load $top
    select top cell
    set bb [box values]
    lucil_put BBOX {*}$bb
    lucil_put SCALE_NM [expr {[cif scale out] * 1000.0}]
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} { continue }
        lucil_put CELL $c [cellname list filepath $c]
    }
    return $bb
}

proc lucil_finish {script} {
    if {[catch {uplevel #0 $script} err]} {
        lucil_put ERROR [string map {"\n" " "} $err]
    } else {
        lucil_put DONE
    }
    close $::lucil_res
    quit -noprompt
}
