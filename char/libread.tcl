# ----------------------------------------------------------------------------
# libread.tcl    reads Liberty files into Tcl dicts
# ----------------------------------------------------------------------------

namespace eval jidra::libread {
    # the longest alternative wins, so a closed comment or string is taken
    # whole and its opening mark alone only where it is never closed
    variable token  {/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"(?:[^"\\\n]|\\.)*"|"|\\[ \t\r]*\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable tables {index_1 index_2 index_3 values}

    # tokens of the file being read
    variable path  ""
    variable kinds {}
    variable texts {}
    variable lines {}
    variable at    0
}

# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

proc jidra::libread::fail {line message} {
    variable path
    error "$path:$line: $message"
}

# fills kinds, texts and lines; comments and continuations are dropped
proc jidra::libread::tokenize {text} {
    variable token
    variable kinds {}
    variable texts {}
    variable lines {}
    variable at    0

    set breaks [regexp -all -indices -inline \n $text]
    set next   0
    set line   1
    foreach span [regexp -all -indices -inline $token $text] {
        lassign $span first last
        while {$next < [llength $breaks] && [lindex $breaks $next 0] < $first} {
            incr next
            incr line
        }
        set word [string range $text $first $last]
        set first [string index $word 0]
        if {$word eq "/*"} {
            fail $line "unterminated comment"
        } elseif {[string match {/[*]*} $word]} {
            continue
        } elseif {$word eq "\""} {
            fail $line "unterminated string"
        } elseif {$first eq "\""} {
            set kind string
            set word [regsub -all {\\\r?\n[ \t]*} [string range $word 1 end-1] ""]
            set word [regsub -all {\\(.)} $word {\1}]
        } elseif {$first eq "\\"} {
            if {![regexp {^\\[ \t\r]*\n$} $word]} {
                fail $line "stray backslash"
            }
            continue
        } elseif {$word eq "\{"} {
            set kind open
        } elseif {$word eq "\}"} {
            set kind close
        } elseif {[string first $first "();:,"] >= 0} {
            set kind $word
        } else {
            set kind word
        }
        lappend kinds $kind
        lappend texts $word
        lappend lines $line
    }
    lappend kinds end
    lappend texts ""
    lappend lines $line
}

proc jidra::libread::peek {} {
    variable kinds
    variable at
    return [lindex $kinds $at]
}

# the next token, which must be of one of KINDS
proc jidra::libread::take {kinds context} {
    variable texts
    variable lines
    variable at
    set kind [peek]
    if {$kind ni $kinds} {
        set line [lindex $lines $at]
        if {$kind eq "end"} {
            fail $line "file ends $context"
        }
        fail $line "unexpected '[lindex $texts $at]' $context"
    }
    set text [lindex $texts $at]
    incr at
    return $text
}

# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

proc jidra::libread::numbers {line name argument} {
    variable number
    set row {}
    foreach item [split $argument ,] {
        set item [string trim $item]
        if {![regexp $number $item]} {
            fail $line "'$item' in $name is not a number"
        }
        # scan, not expr, so that a leading zero is never read as octal
        ::scan $item %g value
        lappend row $value
    }
    return $row
}

proc jidra::libread::statement {} {
    variable lines
    variable tables
    variable at
    set line [lindex $lines $at]
    set name [take word "where an attribute or group name should stand"]

    if {[peek] eq ":"} {
        take : ""
        set value [take {word string} "where the value of $name should stand"]
        take {;} "where ';' should end $name"
        return [dict create kind simple name $name line $line value $value]
    }

    take ( "after '$name', which needs ':' or '('"
    set args {}
    if {[peek] ne ")"} {
        while 1 {
            lappend args [take {word string} "in the arguments of $name"]
            if {[take {, )} "in the arguments of $name"] eq ")"} {
                break
            }
        }
    } else {
        take ) ""
    }

    if {[peek] eq "open"} {
        take open ""
        set body {}
        while {[peek] ne "close"} {
            if {[peek] eq "end"} {
                fail $line "unbalanced braces: group $name ([join $args {, }]) is never closed"
            }
            lappend body [statement]
        }
        take close ""
        return [dict create kind group name $name line $line args $args body $body]
    }

    take {;} "where ';' should end $name ([join $args {, }])"
    if {$name in $tables} {
        set rows {}
        foreach argument $args {
            lappend rows [numbers $line $name $argument]
        }
        set args $rows
    }
    return [dict create kind complex name $name line $line args $args]
}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

# The library group of the Liberty file FILE, as a tree of nodes.  A node
# is a dict.  Every node has kind, name and line; a group (kind group) adds
# args and body, the list of its statements in file order; a simple
# attribute (kind simple) adds value; a complex attribute (kind complex)
# adds args.  Quotes are taken off every string.  The args of index_1,
# index_2, index_3 and values are lists of numbers, one list for each
# quoted argument.
proc jidra::libread::read {file} {
    variable path $file
    if {![file exists $file]} {
        error "no Liberty file $file"
    }
    if {![file isfile $file]} {
        error "cannot read Liberty file $file: not a file"
    }
    if {[catch {open $file r} handle]} {
        error "cannot read Liberty file $file: $handle"
    }
    if {[catch {::read $handle} text]} {
        close $handle
        error "cannot read Liberty file $file: $text"
    }
    close $handle

    variable lines
    variable at
    tokenize $text
    set libraries {}
    while {[peek] ne "end"} {
        if {[peek] eq "close"} {
            fail [lindex $lines $at] "unbalanced braces: '\}' closes no group"
        }
        set node [statement]
        if {[dict get $node kind] ne "group" || [dict get $node name] ne "library"} {
            fail [dict get $node line] "unbalanced braces or a stray statement: [dict get $node name] stands outside the library group"
        }
        lappend libraries $node
    }
    if {[llength $libraries] == 0} {
        error "$file holds no library group"
    }
    if {[llength $libraries] > 1} {
        error "$file holds [llength $libraries] library groups"
    }
    return [lindex $libraries 0]
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

# the one Liberty file of a corner in a folder, named jidra__CORNER_*.lib
proc jidra::libread::corner_file {dir corner} {
    set paths [glob -nocomplain -directory $dir jidra__${corner}_*.lib]
    if {[llength $paths] != 1} {
        error "[llength $paths] Liberty files for corner $corner in [file tail $dir]/, where one is needed"
    }
    return [lindex $paths 0]
}

# the first argument of a group, its name as the file gives it
proc jidra::libread::name {group} {
    return [lindex [dict get $group args] 0]
}

proc jidra::libread::label {group} {
    return [string trim "[dict get $group name] [join [dict get $group args] {, }]"]
}

# statements of GROUP of one kind, and of one name when NAME is given
proc jidra::libread::statements {group kind {name ""}} {
    set found {}
    foreach node [dict get $group body] {
        if {[dict get $node kind] eq $kind
                && ($name eq "" || [dict get $node name] eq $name)} {
            lappend found $node
        }
    }
    return $found
}

proc jidra::libread::groups {group type} {
    return [statements $group group $type]
}

# the one group of TYPE named NAME among the groups of PARENT
proc jidra::libread::member {parent type name} {
    set found {}
    foreach group [groups $parent $type] {
        if {$name in [dict get $group args]} {
            lappend found $group
        }
    }
    if {[llength $found] == 0} {
        error "no $type $name in [label $parent]"
    }
    if {[llength $found] > 1} {
        error "[label $parent] holds $type $name [llength $found] times"
    }
    return [lindex $found 0]
}

proc jidra::libread::cells {library} {
    set names {}
    foreach group [groups $library cell] {
        lappend names {*}[dict get $group args]
    }
    return $names
}

proc jidra::libread::cell {library name} {
    return [member $library cell $name]
}

# pin names of a cell; a group naming several pins gives each of them
proc jidra::libread::pins {cell} {
    set names {}
    foreach group [groups $cell pin] {
        lappend names {*}[dict get $group args]
    }
    return $names
}

proc jidra::libread::pin {cell name} {
    return [member $cell pin $name]
}

# value of a simple attribute; a missing one gives DEFAULT if one is passed
proc jidra::libread::attribute {group name args} {
    set found [statements $group simple $name]
    if {[llength $found] == 0} {
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        error "[label $group] has no $name"
    }
    if {[llength $found] > 1} {
        error "[label $group] gives $name [llength $found] times"
    }
    return [dict get [lindex $found 0] value]
}

# args of a complex attribute
proc jidra::libread::complex {group name} {
    set found [statements $group complex $name]
    if {[llength $found] != 1} {
        error "[label $group] gives $name [llength $found] times"
    }
    return [dict get [lindex $found 0] args]
}

# A table as a dict: template, index_1, index_2 (empty lists where the
# table has none) and values, a list of rows of numbers.
proc jidra::libread::table {group} {
    set table [dict create template [name $group] index_1 {} index_2 {}]
    foreach index {index_1 index_2} {
        if {[llength [statements $group complex $index]] > 0} {
            set rows [complex $group $index]
            if {[llength $rows] != 1} {
                error "[label $group]: $index holds [llength $rows] lists"
            }
            dict set table $index [lindex $rows 0]
        }
    }
    if {[llength [statements $group complex index_3]] > 0} {
        error "[label $group]: a table of three indices is not read"
    }
    dict set table values [complex $group values]
    return $table
}

# Timing groups of a pin, each a dict: related_pin, timing_type (the
# Liberty default combinational where none is given), timing_sense, line
# and tables, a dict of table name to table.
proc jidra::libread::timings {pin} {
    set result {}
    foreach group [groups $pin timing] {
        set line [dict get $group line]
        set related [attribute $group related_pin ""]
        if {$related eq ""} {
            error "the timing group at line $line of [label $pin] has no related_pin"
        }
        set timing [dict create \
            related_pin  $related \
            timing_type  [attribute $group timing_type combinational] \
            timing_sense [attribute $group timing_sense ""] \
            line         $line \
            tables       [dict create]]
        foreach child [dict get $group body] {
            if {[dict get $child kind] eq "group"
                    && [llength [statements $child complex values]] > 0} {
                if {[dict exists $timing tables [dict get $child name]]} {
                    error "the timing group at line $line of [label $pin] holds two [dict get $child name] tables"
                }
                dict set timing tables [dict get $child name] [table $child]
            }
        }
        lappend result $timing
    }
    return $result
}

# value of a table at the middle point of each index; an index of an even
# number of points has none
proc jidra::libread::middle {table} {
    set values [dict get $table values]
    set point  {}
    set shape  {}
    foreach index {index_1 index_2} {
        set size [llength [dict get $table $index]]
        if {$size == 0} {
            break
        }
        if {$size % 2 == 0} {
            error "$index holds $size points, so it has no middle point"
        }
        lappend point [expr {($size - 1) / 2}]
        lappend shape $size
    }

    # a table of one index keeps its values in one quoted list
    switch [llength $shape] {
        0 {
            set rows 1
            set columns 1
            set point {0 0}
        }
        1 {
            set rows 1
            set columns [lindex $shape 0]
            set point [list 0 [lindex $point 0]]
        }
        2 {
            lassign $shape rows columns
        }
    }
    if {[llength $values] != $rows} {
        error "values hold [llength $values] rows where the indices give $rows"
    }
    foreach row $values {
        if {[llength $row] != $columns} {
            error "a row of values holds [llength $row] numbers where the indices give $columns"
        }
    }
    return [lindex $values {*}$point]
}
