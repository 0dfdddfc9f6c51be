# ----------------------------------------------------------------------------
# common.tcl    helpers shared by the jidra test files
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force tcltest::*

set ::root  [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# scratch projects live under build/, which is never committed
set ::scratch_root [file join $::root build tests]
file mkdir $::scratch_root
tcltest::temporaryDirectory $::scratch_root

# a scratch copy of the files a tool reads, in a folder of its own
proc scratch_project {args} {
    set dir [file join [tcltest::temporaryDirectory] jidra.[pid].[incr ::scratch_count]]
    lappend ::scratch_dirs $dir
    file delete -force $dir
    file mkdir $dir
    foreach path $args {
        file mkdir [file join $dir [file dirname $path]]
        file copy [file join $::root $path] [file join $dir $path]
    }
    return $dir
}

# runs a command in DIR; returns {exit-code output}
proc run_in {dir args} {
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$args < /dev/null 2>@1} output options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        } else {
            set code 1
        }
    }
    return [list $code $output]
}

proc magic_build {dir cell} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [run_in $dir magic -dnull -noconsole -rcfile $rc layout/build.tcl $cell]
}

# ----------------------------------------------------------------------------
# Benches under signoff
# ----------------------------------------------------------------------------

set signoff_names {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}

# Runs a command with the signoff variables of SETTINGS and no other; the
# test's own environment is put back afterwards.
proc with_signoff {settings script} {
    set saved [dict create]
    foreach name $::signoff_names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $script} result options]
    foreach name $::signoff_names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return -options $options $result
}

# edges of a PWL source of a deck, each {start end rising}, times in ns
proc pwl_edges {deck pin} {
    regexp -line "^v[string tolower $pin] \\S+ 0 pwl\\((.*)\\)\$" $deck -> text
    set points [string map {n {}} $text]
    set edges {}
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$v1 != $v2} {
            lappend edges [list $t1 $t2 [expr {$v2 > $v1}]]
        }
    }
    return $edges
}

# scratch folders go before tcltest looks for files left behind
proc forget_scratch {} {
    foreach dir [lsort -unique $::scratch_dirs] {
        file delete -force $dir
    }
    set ::scratch_dirs {}
}
set ::scratch_dirs {}
