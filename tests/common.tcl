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

# scratch folders go before tcltest looks for files left behind
proc forget_scratch {} {
    foreach dir [lsort -unique $::scratch_dirs] {
        file delete -force $dir
    }
    set ::scratch_dirs {}
}
set ::scratch_dirs {}
