# ----------------------------------------------------------------------------
# pending.tcl    rows of signoff/pending that keep a check's miss open
# ----------------------------------------------------------------------------

namespace eval jidra::pending {}

# a leading -pending FILE of a check's arguments, as {file rest}
proc jidra::pending::option {argv} {
    if {[lindex $argv 0] ne "-pending"} {
        return [list {} $argv]
    }
    set path [lindex $argv 1]
    if {$path eq ""} {
        error "-pending needs a file"
    }
    return [list $path [lrange $argv 2 end]]
}

# Rows keyed KIND:CELL:ITEM, as a dict from cell:item in lower case to the
# row's key; a row of the kind that is not of that FORM with a reason fails.
proc jidra::pending::rows {path kind form} {
    if {![file readable $path]} {
        error "no pending list $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows [dict create]
    foreach line [split $text \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {![string match $kind:* $key]} {
            continue
        }
        set fields [split $key :]
        if {[llength $fields] != 3 || [lindex $fields 2] eq ""
                || [string trim [string range $line [string length $key] end]] eq ""} {
            error "$path: row '$key' is not $form with a reason"
        }
        dict set rows [string tolower [lindex $fields 1]:[lindex $fields 2]] $key
    }
    return $rows
}

# Each pair over LIMIT stays open under its row; a pair over it without a
# row, and a row over no pair or over a pair within it, fail, so that the
# list never outlives the miss.  FIGURES maps cell:item in lower case to
# {ratio name missing}: NAME and MISSING word the line of a pair without a
# row, and WORD names the ratio.  Returns 1 when anything failed.
proc jidra::pending::settle {path rows figures limit word} {
    set failed 0
    dict for {key figure} $figures {
        lassign $figure ratio name missing
        if {$ratio <= $limit} continue
        if {[dict exists $rows $key]} {
            puts "open   [dict get $rows $key]: $word [format %.5f $ratio], kept open by $path"
        } else {
            puts "fail   $name: $word [format %.5f $ratio] and $missing in $path"
            set failed 1
        }
    }
    dict for {key row} $rows {
        if {![dict exists $figures $key]} {
            puts "fail   $row: no such pair was compared; remove the row"
            set failed 1
        } elseif {[lindex [dict get $figures $key] 0] <= $limit} {
            puts "fail   $row: the pair is within [format %g [expr {($limit - 1) * 100}]]%; remove the row"
            set failed 1
        }
    }
    return $failed
}
