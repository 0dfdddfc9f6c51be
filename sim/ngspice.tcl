# ----------------------------------------------------------------------------
# ngspice.tcl    ngspice runner shared by the characteriser and benches
# ----------------------------------------------------------------------------

namespace eval jidra::sim {
    variable count 0
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# port order of a .SUBCKT (or .subckt) line, continuation lines joined
proc jidra::sim::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "$cell: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "$cell: $path has no .subckt $cell"
}

# nodes of a cell's ports in a bench: supplies and bulks on vpwr and 0, each
# other port on the node of its own name in lower case
proc jidra::sim::bench_nodes {ports} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes vpwr}
            VGND - VNB {lappend nodes 0}
            default    {lappend nodes [string tolower $port]}
        }
    }
    return $nodes
}

# first lines of a bench deck under signoff: the title, signoff's model
# header and extracted netlist, VPWR at vdd, a pwl source on each pin of
# the dict waves (pin -> points), the cell, and load (a SPICE value) on Y
# and Y_N
proc jidra::sim::bench_head {title cell vdd waves load} {
    set netlist [signoff_setting SIGNOFF_NETLIST]
    set nodes [bench_nodes [subckt_ports $netlist $cell]]
    set lines [list "* $title"]
    lappend lines ".include [signoff_setting SIGNOFF_HEADER]"
    lappend lines ".include $netlist"
    lappend lines "vpwr vpwr 0 $vdd"
    dict for {pin points} $waves {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl($points)"
    }
    lappend lines "x1 $nodes $cell"
    lappend lines "cy y 0 $load"
    lappend lines "cyn y_n 0 $load"
    return $lines
}

# a variable that signoff sets for a bench command
proc jidra::sim::signoff_setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

# A session is one ngspice process in its own run folder, one thread, fed
# through a pipe so that the models are read once and every later command
# can depend on the results before it.  Everything ngspice prints goes to
# ngspice.out in the folder.
proc jidra::sim::open_session {folder deck} {
    variable count
    file mkdir $folder
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $deck
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ngbehavior=hsa"
    puts $out "set numdgt=10"
    close $out

    set here [pwd]
    cd $folder
    set code [catch {open "|ngspice -p deck.sp 2>@1" r+} chan]
    cd $here
    if {$code} {
        error "ngspice does not start in $folder: $chan"
    }
    fconfigure $chan -buffering line -translation lf
    set log [open [file join $folder ngspice.out] w]
    set session [list chan $chan log $log folder $folder mark 0]
    send session
    return $session
}

# lines that mean the run cannot be trusted
proc jidra::sim::fault {line} {
    return [regexp -nocase {\merror\M|timestep too small|aborted|singular matrix|no convergence|\mfailed\M|not found|unknown|cannot|can't|no such command} $line]
}

# sends commands, reads until ngspice has done them; any error line fails
proc jidra::sim::send {sessionVar {commands {}}} {
    upvar 1 $sessionVar session
    set chan [dict get $session chan]
    set log  [dict get $session log]
    dict incr session mark
    set mark [dict get $session mark]
    set token "@@jidra$mark"

    # an ngspice that has already stopped breaks the pipe instead
    if {[catch {
        if {$commands ne ""} {
            puts $chan $commands
        }
        puts $chan "echo $token"
        flush $chan
    } message]} {
        error "ngspice in [dict get $session folder] stopped before '$token' (see ngspice.out): $message"
    }

    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "ngspice in [dict get $session folder] stopped before '$token' (see ngspice.out)"
        }
        puts $log $line
        if {[string trim $line] eq $token} {
            break
        }
        if {[string match "ngspice*->*echo $token" $line]} {
            continue
        }
        if {[fault $line]} {
            error "ngspice in [dict get $session folder]: [string trim $line]"
        }
        lappend lines $line
    }
    return $lines
}

# runs commands that print 'name = value' lines; every name is read once
proc jidra::sim::measure {sessionVar commands names} {
    upvar 1 $sessionVar session
    return [values [send session $commands] $names]
}

proc jidra::sim::values {lines names} {
    set found [dict create]
    foreach line $lines {
        set line [regsub {^ngspice \d+ -> } $line ""]
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.()#]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $found $name]} {
                error "ngspice printed '$name' twice"
            }
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "ngspice printed no value for '$name'"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "ngspice printed '$value' for '$name', which is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc jidra::sim::close_session {sessionVar} {
    upvar 1 $sessionVar session
    set chan [dict get $session chan]
    puts $chan quit
    flush $chan
    while {[gets $chan line] >= 0} {
        puts [dict get $session log] $line
    }
    set code [catch {close $chan} message]
    close [dict get $session log]
    if {$code} {
        error "ngspice in [dict get $session folder] ended badly: $message"
    }
}

# a session that failed part-way is closed without judging its end
proc jidra::sim::abandon {sessionVar} {
    upvar 1 $sessionVar session
    catch {puts [dict get $session chan] quit}
    catch {close [dict get $session chan]}
    catch {close [dict get $session log]}
}
