#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist.tcl    first routed block's netlist from the cell table
# ----------------------------------------------------------------------------
#
# usage: tclsh block/first/netlist.tcl TABLE OUT.v DONT_TOUCH.tcl
#            [-bits N] [-count N] [-fanout N]
#
# Samplers take the single-rail inputs a[N-1:0]; each combinational cell of
# the table follows COUNT times, fed with the oldest pairs not yet used, so
# the block is a reduction tree that takes every new cell without editing.
# Pairs that nothing reads leave as y[k] and y_n[k].

namespace eval jidra::first {
    variable here         [file dirname [file normalize [info script]]]
    variable clock_buffer sky130_fd_sc_hd__clkbuf_4
    variable top          first
    variable table        ""
}
source [file join [file dirname [file dirname $jidra::first::here]] char verilog.tcl]

proc jidra::first::fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc jidra::first::load {path} {
    set cells [jidra::verilog::load $path]
    if {[dict size $cells] == 0} {
        error "cell table $path holds no cell"
    }
    return $cells
}

# the pins of a cell sorted into its roles
proc jidra::first::roles {cell spec} {
    set kind    [jidra::verilog::field $cell $spec kind]
    set inputs  [jidra::verilog::field $cell $spec inputs]
    set outputs [jidra::verilog::field $cell $spec outputs]
    set pairs   [jidra::verilog::field $cell $spec pairs]
    set clock   [expr {[dict exists $spec clock] ? [dict get $spec clock] : "CLK"}]
    if {$kind ni {precharged sampler}} {
        error "$cell: kind '$kind' is neither precharged nor sampler"
    }
    if {$clock ni $inputs} {
        error "$cell: clock $clock is not one of its inputs"
    }

    set in_pairs  {}
    set out_pairs {}
    set paired    {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "$cell: pair '$pair' is not two pins"
        }
        lassign $pair t f
        if {$t in $inputs && $f in $inputs} {
            lappend in_pairs $pair
        } elseif {$t in $outputs && $f in $outputs} {
            lappend out_pairs $pair
        } else {
            error "$cell: pair '$pair' is neither two inputs nor two outputs"
        }
        lappend paired $t $f
    }
    set singles {}
    foreach pin $inputs {
        if {$pin ni $paired && $pin ne $clock} {
            lappend singles $pin
        }
    }
    foreach pin $outputs {
        if {$pin ni $paired} {
            error "$cell: output $pin belongs to no pair"
        }
    }
    if {[llength $out_pairs] == 0} {
        error "$cell: no output pair"
    }
    return [dict create kind $kind clock $clock in_pairs $in_pairs \
                out_pairs $out_pairs singles $singles]
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

# instances as {name cell {pin net ...}}, pairs as net stems, and the
# clock pins as {instance pin}
proc jidra::first::build {cells bits count} {
    set samplers  {}
    set gates     {}
    foreach cell [lsort [dict keys $cells]] {
        set roles [roles $cell [dict get $cells $cell]]
        if {[dict get $roles kind] eq "sampler"} {
            lappend samplers $cell $roles
        } else {
            lappend gates $cell $roles
        }
    }
    if {[llength $samplers] == 0} {
        error "the table holds no sampler to take the single-rail inputs"
    }

    set instances {}
    set sinks     {}
    set pool      {}
    set unread    {}
    set input     0

    # samplers in turn on a[0] to a[bits-1]
    set kinds [dict keys $samplers]
    for {set i 0} {$i < $bits} {incr i} {
        set cell  [lindex $kinds [expr {$i % [llength $kinds]}]]
        set roles [dict get $samplers $cell]
        if {[llength [dict get $roles in_pairs]] > 0} {
            error "$cell: a sampler with input pairs has no place in this block"
        }
        set name  [format "s%d_%s" $i $cell]
        set pins  {}
        foreach pin [dict get $roles singles] {
            lappend pins $pin "a\[[expr {$input % $bits}]\]"
            incr input
        }
        foreach pair [dict get $roles out_pairs] {
            set stem r[llength $pool]
            lappend pool $stem
            lappend unread $stem
            lappend pins [lindex $pair 0] $stem [lindex $pair 1] ${stem}_n
        }
        lappend instances [list $name $cell $pins]
        lappend sinks [list $name [dict get $roles clock]]
    }

    # each gate COUNT times on the oldest unread pairs; once every pair is
    # read, round the pool from its first pair
    set round 0
    dict for {cell roles} $gates {
        if {[llength $pool] < [llength [dict get $roles in_pairs]]} {
            error "$cell reads [llength [dict get $roles in_pairs]] pairs, more than the [llength $pool] of the samplers"
        }
        for {set j 0} {$j < $count} {incr j} {
            set name  [format "g%d_%s" $j $cell]
            set pins  {}
            set taken {}
            foreach pair [dict get $roles in_pairs] {
                if {[llength $unread] > 0} {
                    set stem   [lindex $unread 0]
                    set unread [lrange $unread 1 end]
                } else {
                    set stem [lindex $pool [expr {$round % [llength $pool]}]]
                    incr round
                    while {$stem in $taken} {
                        set stem [lindex $pool [expr {$round % [llength $pool]}]]
                        incr round
                    }
                }
                lappend taken $stem
                lappend pins [lindex $pair 0] $stem [lindex $pair 1] ${stem}_n
            }
            foreach pin [dict get $roles singles] {
                lappend pins $pin "a\[[expr {$input % $bits}]\]"
                incr input
            }
            foreach pair [dict get $roles out_pairs] {
                set stem r[llength $pool]
                lappend pool $stem
                lappend unread $stem
                lappend pins [lindex $pair 0] $stem [lindex $pair 1] ${stem}_n
            }
            lappend instances [list $name $cell $pins]
            lappend sinks [list $name [dict get $roles clock]]
        }
    }

    # pairs that nothing reads become the outputs
    set outputs $unread
    return [dict create instances $instances sinks $sinks pool $pool outputs $outputs]
}

# a tree of clock buffers, each driving at most FANOUT loads, root at CLK
proc jidra::first::tree {sinks fanout} {
    set buffers {}
    set level   0
    set loads   $sinks
    set nets    {}
    set driven  {}
    while 1 {
        set groups [expr {([llength $loads] + $fanout - 1) / $fanout}]
        set next {}
        for {set g 0} {$g < $groups} {incr g} {
            set name  [format "clk_%d_%d" $level $g]
            set net   [format "clk_%d_%d_x" $level $g]
            lappend nets $net
            foreach load [lrange $loads [expr {$g * $fanout}] [expr {($g + 1) * $fanout - 1}]] {
                dict set driven $load $net
            }
            lappend buffers $name
            lappend next [list $name A]
        }
        set loads $next
        incr level
        if {[llength $loads] == 1} {
            break
        }
    }
    dict set driven [lindex $loads 0] CLK
    return [dict create buffers $buffers nets $nets driven $driven]
}

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

proc jidra::first::verilog {block tree bits} {
    variable clock_buffer
    variable top
    set outputs [dict get $block outputs]
    set last    [expr {[llength $outputs] - 1}]
    set driven  [dict get $tree driven]

    # outputs keep their port names, every other pair its stem
    set rename {}
    set k 0
    foreach stem $outputs {
        dict set rename $stem "y\[$k\]"
        dict set rename ${stem}_n "y_n\[$k\]"
        incr k
    }

    set lines {}
    variable table
    lappend lines "// Generated by block/first/netlist.tcl from $table; do not edit."
    lappend lines "module $top (CLK, a, y, y_n);"
    lappend lines "  input CLK;"
    lappend lines "  input \[[expr {$bits - 1}]:0\] a;"
    lappend lines "  output \[$last:0\] y;"
    lappend lines "  output \[$last:0\] y_n;"
    lappend lines ""
    foreach net [dict get $tree nets] {
        lappend lines "  wire $net;"
    }
    foreach stem [dict get $block pool] {
        if {$stem ni $outputs} {
            lappend lines "  wire $stem;" "  wire ${stem}_n;"
        }
    }
    lappend lines ""
    lappend lines "  // clock tree"
    foreach name [dict get $tree buffers] {
        set in [dict get $driven [list $name A]]
        lappend lines "  $clock_buffer $name (.A($in), .X(${name}_x));"
    }
    lappend lines ""
    lappend lines "  // cells"
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        set clock [lindex [lsearch -inline -index 0 [dict get $block sinks] $name] 1]
        set ports [list ".$clock\([dict get $driven [list $name $clock]])"]
        foreach {pin net} $pins {
            if {[dict exists $rename $net]} {
                set net [dict get $rename $net]
            }
            lappend ports ".$pin\($net)"
        }
        lappend lines "  $cell $name ([join $ports {, }]);"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# the nets and instances that no repair may touch
proc jidra::first::dont_touch {block tree} {
    set rails {}
    set k 0
    foreach stem [dict get $block pool] {
        if {$stem in [dict get $block outputs]} {
            lappend rails "y\[$k\]" "y_n\[$k\]"
            incr k
        } else {
            lappend rails $stem ${stem}_n
        }
    }
    set lines {}
    variable table
    lappend lines "# Generated by block/first/netlist.tcl from $table; do not edit."
    lappend lines "set jidra_rail_nets {[join $rails { }]}"
    lappend lines "set jidra_clock_nets {CLK [join [dict get $tree nets] { }]}"
    lappend lines "set jidra_clock_buffers {[join [dict get $tree buffers] { }]}"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::first::main {argv} {
    set bits   8
    set count  12
    set fanout 8
    set files  {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            -bits - -count - -fanout {
                set value [lindex $argv [incr i]]
                if {![string is integer -strict $value] || $value < 1} {
                    error "$word wants a whole number of at least 1, not '$value'"
                }
                set [string range $word 1 end] $value
            }
            default {
                lappend files $word
            }
        }
    }
    if {[llength $files] != 3} {
        error "usage: tclsh block/first/netlist.tcl TABLE OUT.v DONT_TOUCH.tcl \[-bits N\] \[-count N\] \[-fanout N\]"
    }
    if {$fanout < 2} {
        error "-fanout must be at least 2"
    }
    lassign $files path out touch
    variable table $path

    set block [build [load $path] $bits $count]
    set tree [tree [dict get $block sinks] $fanout]

    foreach {path text} [list $out [verilog $block $tree $bits] $touch [dont_touch $block $tree]] {
        file mkdir [file dirname $path]
        set channel [open $path.part w]
        puts -nonewline $channel $text
        close $channel
    }
    file rename -force $out.part $out
    file rename -force $touch.part $touch
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jidra::first::main $argv} message]} {
        jidra::first::fail $message
    }
}
