#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ned.tcl    NED and NSD from the energy deck's log
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/ned.tcl [LOG [WAVEFORM]]
#        (default: run.log and supply.txt in $SIGNOFF_DIR)

namespace eval jidra::ned {}

# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

proc jidra::ned::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$what: '$text' is not a finite number"
    }
    return [expr {double($text)}]
}

proc jidra::ned::whole {text what} {
    if {![string is integer -strict $text] || $text < 0} {
        error "$what: '$text' is not a whole number"
    }
    return [expr {$text}]
}

# every line the deck prints for the bench, read strictly; ngspice's own
# lines are left, but any error it reports fails the log
proc jidra::ned::parse {text} {
    set log [dict create instances {} checks {} cycles {} integ {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set where "log line $number"
        if {[regexp -nocase {^\s*error\M|\merror:|failed|\mabort} $line]} {
            error "$where: ngspice reports '[string trim $line]'"
        }
        switch -- $key {
            supply - end {
                if {[llength $words] != 2} {
                    error "$where: garbled '$line'"
                }
                if {[dict exists $log $key]} {
                    error "$where: a second '$key' line"
                }
                dict set log $key [number [lindex $words 1] $where]
            }
            window {
                if {[llength $words] != 4} {
                    error "$where: garbled '$line'"
                }
                if {[dict exists $log period]} {
                    error "$where: a second 'window' line"
                }
                dict set log first  [number [lindex $words 1] $where]
                dict set log period [number [lindex $words 2] $where]
                dict set log warmup [whole [lindex $words 3] $where]
            }
            instance {
                if {[llength $words] < 6} {
                    error "$where: garbled '$line'"
                }
                lassign $words - k cell scenario load
                set inputs [lrange $words 5 end]
                set k [whole $k $where]
                if {[dict exists $log instances $k] || [dict exists $log checks $k]} {
                    error "$where: instance $k given twice"
                }
                number $load $where
                dict set log instances $k [dict create cell $cell \
                    scenario $scenario load $load inputs $inputs]
            }
            check {
                if {[llength $words] != 4} {
                    error "$where: garbled '$line'"
                }
                lassign $words - k cell load
                set k [whole $k $where]
                if {[dict exists $log instances $k] || [dict exists $log checks $k]} {
                    error "$where: instance $k given twice"
                }
                dict set log checks $k [dict create cell $cell \
                    load [number $load $where]]
            }
            sequence {
                if {[llength $words] < 3} {
                    error "$where: garbled '$line'"
                }
                set k [whole [lindex $words 1] $where]
                if {![dict exists $log instances $k]} {
                    error "$where: sequence of an unknown instance $k"
                }
                set symbols [lmap word [lrange $words 2 end] {whole $word $where}]
                dict set log instances $k sequence $symbols
            }
            cycles {
                if {[llength $words] != 4} {
                    error "$where: garbled '$line'"
                }
                lassign [lmap word [lrange $words 1 end] {whole $word $where}] k from to
                if {![dict exists $log instances $k] && ![dict exists $log checks $k]} {
                    error "$where: cycles of an unknown instance $k"
                }
                if {$to < $from} {
                    error "$where: cycles $from to $to"
                }
                dict set log cycles $k [list $from $to]
            }
            integ {
                if {[llength $words] != 4} {
                    error "$where: garbled '$line'"
                }
                set k [whole [lindex $words 1] $where]
                set c [whole [lindex $words 2] $where]
                if {[dict exists $log integ $k $c]} {
                    error "$where: instance $k, cycle $c integrated twice"
                }
                dict set log integ $k $c [number [lindex $words 3] $where]
            }
        }
    }
    foreach key {supply end first period warmup} {
        if {![dict exists $log $key]} {
            error "the log has no '$key'; the deck did not run to its end"
        }
    }
    if {[dict size [dict get $log instances]] == 0} {
        error "the log names no instance"
    }
    foreach k [concat [dict keys [dict get $log instances]] [dict keys [dict get $log checks]]] {
        if {![dict exists $log cycles $k]} {
            error "instance $k: the log gives no cycles"
        }
    }
    return $log
}

# ----------------------------------------------------------------------------
# One instance
# ----------------------------------------------------------------------------

# the measured cycles of instance K, each window checked against the end
# of the transient
proc jidra::ned::measured {log k} {
    lassign [dict get $log cycles $k] from to
    set stop [expr {[dict get $log first] + ($to + 1) * [dict get $log period]}]
    if {$stop > [dict get $log end] * (1 + 1e-9)} {
        error "instance $k: window of cycle $to ends at $stop s, after the transient ([dict get $log end] s)"
    }
    set cycles {}
    for {set c $from} {$c <= $to} {incr c} {
        lappend cycles $c
    }
    return $cycles
}

# the ordered pairs of a measured instance: every pair of its alphabet
# exactly once, each after the warm-up
proc jidra::ned::pairs {log k} {
    set spec [dict get $log instances $k]
    if {![dict exists $spec sequence]} {
        error "instance $k: no sequence"
    }
    set sequence [dict get $spec sequence]
    set size [expr {1 << [llength [dict get $spec inputs]]}]
    set cycles [measured $log $k]
    set warmup [dict get $log warmup]
    set seen [dict create]
    set result {}
    foreach c $cycles {
        if {$c < $warmup || $c >= [llength $sequence]} {
            error "instance $k: cycle $c is outside its measured sequence"
        }
        set pair [list [lindex $sequence [expr {$c - 1}]] [lindex $sequence $c]]
        foreach symbol $pair {
            if {$symbol >= $size} {
                error "instance $k: vector $symbol in a sequence of $size vectors"
            }
        }
        if {[dict exists $seen $pair]} {
            error "instance $k: pair $pair measured twice"
        }
        dict set seen $pair $c
        lappend result $c $pair
    }
    if {[dict size $seen] != $size * $size} {
        error "instance $k: [dict size $seen] of the $size x $size ordered pairs measured"
    }
    return $result
}

# mean, NED and NSD of a list of energies, with the index of the largest
# and the smallest; NSD uses the standard deviation over all values
proc jidra::ned::statistics {values} {
    set n [llength $values]
    if {$n < 2} {
        error "$n energies: NED needs two at least"
    }
    set values [lmap value $values {expr {double($value)}}]
    set sum 0.0
    set hi 0
    set lo 0
    set i 0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {$value > [lindex $values $hi]} {set hi $i}
        if {$value < [lindex $values $lo]} {set lo $i}
        incr i
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set max [lindex $values $hi]
    set min [lindex $values $lo]
    if {$max <= 0 || $mean <= 0} {
        error "no energy drawn (largest $max fJ, mean $mean fJ)"
    }
    return [dict create mean $mean max $max min $min hi $hi lo $lo \
        ned [expr {($max - $min) / $max}] \
        nsd [expr {sqrt($squares / $n) / $mean}]]
}

# a vector in the cell's input names, such as 01 for A = 0, B = 1
proc jidra::ned::vector {symbol n} {
    set bits ""
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        append bits [expr {($symbol >> $i) & 1}]
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

# columns of the waveform that wrdata writes with one scale and a header
# of names
proc jidra::ned::waveform {path} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: header '[lindex $lines 0]' is not time and its vectors"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $number: [llength $words] values under [llength $names] names"
        }
        set i 0
        foreach word $words {
            lset columns $i end+1 [number $word "$path line $number"]
            incr i
        }
    }
    if {$number < 3} {
        error "$path: fewer than two samples"
    }
    return [list $names $columns]
}

proc jidra::ned::column {names columns name path} {
    set i [lsearch -exact -nocase $names $name]
    if {$i < 0} {
        error "$path: no column $name"
    }
    return [lindex $columns $i]
}

# times at which V crosses LEVEL upwards, by linear interpolation
proc jidra::ned::crossings {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# trapezoidal integral of VALUES over TIMES from A to B, the end segments
# interpolated.  ngspice integrates charge by the trapezoidal rule, so this
# sum of a supply current is the charge its capacitances took.
proc jidra::ned::integral {times values a b} {
    set sum 0.0
    set last [expr {[llength $times] - 1}]
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $a])}]
    for {} {$i < $last} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        if {$t0 >= $b} {
            break
        }
        if {$t1 > $t0 && $t1 > $a} {
            set v0 [lindex $values $i]
            set v1 [lindex $values [expr {$i + 1}]]
            set lo [expr {max($t0, $a)}]
            set hi [expr {min($t1, $b)}]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set vlo [expr {$v0 + $slope * ($lo - $t0)}]
            set vhi [expr {$v0 + $slope * ($hi - $t0)}]
            set sum [expr {$sum + ($vlo + $vhi) * ($hi - $lo) / 2.0}]
        }
    }
    return $sum
}

# energy in fJ of every measured window of every supply: VPWR times the
# charge drawn, from the 50% point of CLK's rise c to that of rise c + 1
proc jidra::ned::energies {log path} {
    lassign [waveform $path] names columns
    set times [lindex $columns 0]
    set v [dict get $log supply]
    set rises [crossings $times [column $names $columns v(clk) $path] [expr {$v / 2.0}]]
    if {[lindex $times end] < [dict get $log end] * (1 - 1e-9)} {
        error "$path: ends at [lindex $times end] s, before the transient ([dict get $log end] s)"
    }

    set result [dict create]
    dict for {k span} [dict get $log cycles] {
        set current [column $names $columns i(vp$k) $path]
        foreach c [measured $log $k] {
            if {$c + 1 >= [llength $rises]} {
                error "$path: CLK rises [llength $rises] times, cycle $c needs [expr {$c + 2}]"
            }
            set a [lindex $rises $c]
            set b [lindex $rises [expr {$c + 1}]]
            dict set result $k $c [expr {-1e15 * $v * [integral $times $current $a $b]}]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc jidra::ned::tag {load} {
    return c[string map {. p} [format %g $load]]
}

# the figures of every instance and of every cell and scenario, at the
# worse load, as a list of {name value}, with lines naming the extremes
proc jidra::ned::figures {log energies} {
    set result {}
    set notes {}
    set worst [dict create]
    set cell_worst [dict create]
    dict for {k spec} [dict get $log instances] {
        dict with spec {}
        set values {}
        set labels {}
        foreach {c pair} [pairs $log $k] {
            lappend values [dict get $energies $k $c]
            lappend labels [list $c $pair]
        }
        if {[catch {statistics $values} stats]} {
            error "instance $k ($cell, $scenario, $load fF): $stats"
        }
        set name ${cell}_${scenario}_[tag $load]
        lappend result [list energy_fj_$name [dict get $stats mean]] \
                       [list ned_$name [dict get $stats ned]] \
                       [list nsd_$name [dict get $stats nsd]]

        set n [llength $inputs]
        set extremes {}
        foreach end {hi lo} {
            lassign [lindex $labels [dict get $stats $end]] c pair
            lassign $pair before after
            lappend extremes [format "%.4f fJ at %s>%s (cycle %d)" \
                [lindex $values [dict get $stats $end]] \
                [vector $before $n] [vector $after $n] $c]
        }
        lappend notes [format "extremes %s %s %s (%s): max %s, min %s" \
            $cell $scenario [tag $load] [join $inputs {}] {*}$extremes]

        set ned [dict get $stats ned]
        set row ${cell}_$scenario
        if {![dict exists $worst $row] || $ned > [dict get $worst $row]} {
            dict set worst $row $ned
        }
        if {![dict exists $cell_worst $cell] || $ned > [dict get $cell_worst $cell]} {
            dict set cell_worst $cell $ned
        }
    }
    dict for {row ned} $worst {
        lappend result [list ned_$row $ned]
    }
    dict for {cell ned} $cell_worst {
        lappend result [list ned_${cell}_worst $ned]
    }
    return [list $result $notes]
}

# the hand calculations: an inverter loaded with C draws C VPWR^2 more per
# cycle than the unloaded one, and the next load step adds its own C VPWR^2
proc jidra::ned::inverter {log energies} {
    set checks [dict get $log checks]
    if {[dict size $checks] != 3} {
        error "the inverter check needs three loads, the log has [dict size $checks]"
    }
    set means {}
    dict for {k spec} $checks {
        set values [dict values [dict get $energies $k]]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        lappend means [list [dict get $spec load] $mean]
    }
    lassign [lsort -real -index 0 $means] unloaded first second
    lassign $unloaded c0 e0
    lassign $first c1 e1
    lassign $second c2 e2
    if {$c0 != 0 || $c1 <= 0 || $c2 <= $c1} {
        error "the inverter check needs loads of 0, C1 and C2 > C1 fF, the log has $c0, $c1 and $c2"
    }
    set v [dict get $log supply]
    return [list [list inverter_fj_c0 $e0] [list inverter_fj_[tag $c1] $e1] \
        [list inverter_fj_[tag $c2] $e2] \
        [list cv2_ratio [expr {($e1 - $e0) / ($c1 * $v * $v)}]] \
        [list cv2_step_ratio [expr {($e2 - $e1) / (($c2 - $c1) * $v * $v)}]]]
}

# the second integration: ngspice's own integral over windows taken from
# the deck's timing, against every window above.  The difference is over
# the instance's largest energy, because a static cell draws almost
# nothing in a cycle where its output holds.
proc jidra::ned::second {log energies} {
    set result {}
    set largest 0.0
    dict for {k cycles} $energies {
        set scale 0.0
        set difference 0.0
        dict for {c energy} $cycles {
            if {![dict exists $log integ $k $c]} {
                error "instance $k, cycle $c: ngspice's integral is missing"
            }
            set scale [expr {max($scale, abs($energy))}]
            set difference [expr {max($difference, abs($energy - [dict get $log integ $k $c]))}]
        }
        if {$scale <= 0} {
            error "instance $k: no energy in any window"
        }
        set largest [expr {max($largest, $difference / $scale)}]
    }
    dict for {k cycles} [dict get $log integ] {
        if {![dict exists $energies $k]} {
            error "instance $k: ngspice integrated a supply that is not measured"
        }
    }
    return [list [list second_dev $largest]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::ned::main {argv} {
    set dir .
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    set path [file join $dir run.log]
    set wave [file join $dir supply.txt]
    if {[llength $argv] > 2} {
        error "usage: tclsh bench/ned.tcl \[LOG \[WAVEFORM\]\]"
    }
    if {[llength $argv] >= 1} {
        set path [lindex $argv 0]
        set wave [file join [file dirname $path] supply.txt]
    }
    if {[llength $argv] == 2} {
        set wave [lindex $argv 1]
    }
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set log [parse [read $handle]]
    close $handle

    set energies [energies $log $wave]
    lassign [figures $log $energies] result notes
    lappend result {*}[inverter $log $energies] {*}[second $log $energies]

    # every figure is known before the first is printed
    foreach note $notes {
        puts $note
    }
    foreach entry $result {
        lassign $entry name value
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jidra::ned::main $argv} message]} {
        puts stderr "ned.tcl: $message"
        exit 1
    }
}
