#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# ned.tcl    NED and NSD from an energy deck's log
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/ned.tcl [-liberty FILE] [LOG [WAVEFORM]]
#        (default: run.log and supply.txt in $SIGNOFF_DIR, and the Liberty
#        file of $SIGNOFF_CORNER in lib/, read only for a deck with pin
#        checks)
#
# The energy of a cycle is VPWR times the charge that an instance takes from
# every driver: from its VPWR source over the window from the 50% point of
# CLK's rise to that of the next, plus what its CLK pin and each dual-rail
# input rail take from their sources between the start of the pin's rise
# and the start of its fall.  A single-rail pin's charge is counted while
# the pin is high, within its own cycle, and printed apart.

namespace eval jidra::ned {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # a pin's rise starts where it passes this share of VPWR going up, and
    # its fall where it passes 1 less it going down
    variable start 0.001
}

source [file join $jidra::ned::root char libread.tcl]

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
    set log [dict create instances {} checks {} pinchecks {} cycles {} integ {}]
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
                known $log $k $where
                number $load $where
                dict set log instances $k [dict create cell $cell \
                    scenario $scenario load $load inputs $inputs senses {}]
            }
            check {
                if {[llength $words] != 4} {
                    error "$where: garbled '$line'"
                }
                lassign $words - k cell load
                set k [whole $k $where]
                known $log $k $where
                dict set log checks $k [dict create cell $cell \
                    load [number $load $where]]
            }
            pincheck {
                if {[llength $words] != 5} {
                    error "$where: garbled '$line'"
                }
                lassign $words - k cell pin level
                set k [whole $k $where]
                known $log $k $where
                dict set log pinchecks $k [dict create cell $cell pin $pin level $level]
            }
            sense {
                # sense K clock|rail PIN LEVEL, or sense K single PIN LEVEL OFFSET
                lassign $words - k part pin level offset
                set count [expr {$part eq "single" ? 6 : 5}]
                if {[llength $words] != $count || $part ni {clock rail single}} {
                    error "$where: garbled '$line'"
                }
                set k [whole $k $where]
                if {![dict exists $log instances $k]} {
                    error "$where: sense of an unknown instance $k"
                }
                set sense [dict create part $part pin $pin level $level offset 0.0]
                if {$part eq "single"} {
                    dict set sense offset [number $offset $where]
                }
                foreach other [dict get $log instances $k senses] {
                    if {[dict get $other pin] eq $pin} {
                        error "$where: instance $k, pin $pin sensed twice"
                    }
                }
                dict set log instances $k senses [concat [dict get $log instances $k senses] [list $sense]]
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
                if {![dict exists $log instances $k] && ![dict exists $log checks $k]
                        && ![dict exists $log pinchecks $k]} {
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
    foreach k [concat [dict keys [dict get $log instances]] [dict keys [dict get $log checks]] \
                      [dict keys [dict get $log pinchecks]]] {
        if {![dict exists $log cycles $k]} {
            error "instance $k: the log gives no cycles"
        }
    }
    return $log
}

# an instance number that the log has not named yet
proc jidra::ned::known {log k where} {
    foreach kind {instances checks pinchecks} {
        if {[dict exists $log $kind $k]} {
            error "$where: instance $k given twice"
        }
    }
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

# mean, least, greatest and standard deviation of a list of energies
proc jidra::ned::summary {values} {
    set n [llength $values]
    if {$n == 0} {
        error "no energies"
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values] sd [expr {sqrt($squares / $n)}]]
}

# the summary of a list of energies with NED, NSD and the index of the
# largest and the smallest (the first of equals); NSD uses the standard
# deviation over all values
proc jidra::ned::statistics {values} {
    set n [llength $values]
    if {$n < 2} {
        error "$n energies: NED needs two at least"
    }
    set values [lmap value $values {expr {double($value)}}]
    set result [summary $values]
    dict with result {}
    if {$max <= 0 || $mean <= 0} {
        error "no energy drawn (largest $max fJ, mean $mean fJ)"
    }
    dict set result hi [lsearch -exact -real $values $max]
    dict set result lo [lsearch -exact -real $values $min]
    dict set result ned [expr {($max - $min) / $max}]
    dict set result nsd [expr {$sd / $mean}]
    return $result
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

# the spans in which a pin is high, each {start end}: from the start of its
# rise, where it passes LOW going up, to the start of its fall, where it
# passes HIGH going down.  A pin high from the first sample starts there; a
# span still open at the last sample ends with an empty end.
proc jidra::ned::spans {times values low high} {
    set result {}
    set up [expr {[lindex $values 0] >= $low}]
    set from [expr {$up ? [lindex $times 0] : ""}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {!$up && $v0 < $low && $v1 >= $low} {
            set from [expr {$t0 + ($low - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            set up 1
        } elseif {$up && $v0 > $high && $v1 <= $high} {
            lappend result [list $from [expr {$t0 + ($v0 - $high) * ($t1 - $t0) / ($v0 - $v1)}]]
            set up 0
        }
        set t0 $t1
        set v0 $v1
    }
    if {$up} {
        lappend result [list $from ""]
    }
    return $result
}

# the span of SPANS whose middle lies in [A, B), or "" if none; two in one
# window fail, and so does a span still open at the transient's END whose
# middle may lie in the window
proc jidra::ned::span_in {spans a b end what} {
    set found ""
    foreach span $spans {
        lassign $span from to
        if {$to eq ""} {
            if {($from + $end) / 2.0 < $b} {
                error "$what rises at $from s and does not fall before the transient ends"
            }
            continue
        }
        set middle [expr {($from + $to) / 2.0}]
        if {$middle >= $a && $middle < $b} {
            if {$found ne ""} {
                error "$what is high twice in the window from $a s to $b s"
            }
            set found $span
        }
    }
    return $found
}

# charge of CURRENT over the parts of [A, B) in which the pin is high
proc jidra::ned::high_charge {times current spans a b} {
    set sum 0.0
    foreach span $spans {
        lassign $span from to
        if {$to eq ""} {
            set to $b
        }
        set lo [expr {max($from, $a)}]
        set hi [expr {min($to, $b)}]
        if {$hi > $lo} {
            set sum [expr {$sum + [integral $times $current $lo $hi]}]
        }
    }
    return $sum
}

# energy in fJ of every measured window of every instance, by part: vpwr
# (VPWR times the charge drawn from the instance's VPWR source, from the
# 50% point of CLK's rise c to that of rise c + 1), clock and inputs (VPWR
# times the charge that CLK and each dual-rail rail take between the start
# of their rise in window c and the start of their fall), their total, and
# single (VPWR times the charge that each single-rail pin takes while it is
# high, in its own cycle: the window moved by the pin's offset).  Pin checks
# give the charge of their pin, in fC, in each window.
proc jidra::ned::energies {log path} {
    variable start
    lassign [waveform $path] names columns
    set times [lindex $columns 0]
    set v [dict get $log supply]
    set rises [crossings $times [column $names $columns v(clk) $path] [expr {$v / 2.0}]]
    if {[lindex $times end] < [dict get $log end] * (1 - 1e-9)} {
        error "$path: ends at [lindex $times end] s, before the transient ([dict get $log end] s)"
    }
    set low  [expr {$start * $v}]
    set high [expr {(1 - $start) * $v}]
    set end  [lindex $times end]

    # the high spans of every level that a sense names
    set levels [dict create]
    foreach kind {instances pinchecks} {
        dict for {k spec} [dict get $log $kind] {
            set senses [expr {$kind eq "instances" ? [dict get $spec senses] : [list $spec]}]
            foreach sense $senses {
                set level [dict get $sense level]
                if {![dict exists $levels $level]} {
                    dict set levels $level [spans $times \
                        [column $names $columns v($level) $path] $low $high]
                }
            }
        }
    }

    set result [dict create]
    dict for {k span} [dict get $log cycles] {
        set kind [expr {[dict exists $log pinchecks $k] ? "pincheck" : "supply"}]
        if {$kind eq "supply"} {
            set supply [column $names $columns i(vp$k) $path]
        }
        set senses {}
        if {[dict exists $log instances $k]} {
            set senses [dict get $log instances $k senses]
        } elseif {$kind eq "pincheck"} {
            set senses [list [dict merge [dict get $log pinchecks $k] {part pin offset 0.0}]]
        }
        set currents [dict create]
        foreach sense $senses {
            set pin [dict get $sense pin]
            dict set currents $pin [column $names $columns i(vq${k}_[string tolower $pin]) $path]
        }
        foreach c [measured $log $k] {
            if {$c + 1 >= [llength $rises]} {
                error "$path: CLK rises [llength $rises] times, cycle $c needs [expr {$c + 2}]"
            }
            set a [lindex $rises $c]
            set b [lindex $rises [expr {$c + 1}]]
            set parts [dict create vpwr 0.0 clock 0.0 inputs 0.0 single 0.0 pin 0.0]
            if {$kind eq "supply"} {
                dict set parts vpwr [expr {-1e15 * $v * [integral $times $supply $a $b]}]
            }
            foreach sense $senses {
                dict with sense {}
                set spans [dict get $levels $level]
                set current [dict get $currents $pin]
                set what "instance $k, pin $pin"
                if {$part eq "single"} {
                    set from [expr {$a + $offset}]
                    set to [expr {$b + $offset}]
                    if {$to > $end * (1 + 1e-9)} {
                        error "$what: window of cycle $c ends at $to s, after the transient ($end s)"
                    }
                    set charge [high_charge $times $current $spans $from $to]
                } else {
                    set found [span_in $spans $a $b $end $what]
                    if {$found eq ""} {
                        if {$part in {clock pin}} {
                            error "$what does not rise in the window of cycle $c"
                        }
                        continue
                    }
                    set charge [integral $times $current {*}$found]
                }
                if {$part eq "pin"} {
                    dict set parts pin [expr {1e15 * $charge}]
                } else {
                    set key [part_name $part]
                    dict set parts $key [expr {[dict get $parts $key] + 1e15 * $v * $charge}]
                }
            }
            dict set parts total [expr {[dict get $parts vpwr] + [dict get $parts clock] + [dict get $parts inputs]}]
            dict set result $k $c $parts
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

# the part of the energy that a sense adds to: every dual-rail rail to
# inputs, CLK to clock, a single-rail pin to single
proc jidra::ned::part_name {part} {
    expr {$part eq "rail" ? "inputs" : $part}
}

# the parts that an instance's senses give, besides vpwr and total
proc jidra::ned::parts_of {spec} {
    set parts {}
    foreach sense [dict get $spec senses] {
        set name [part_name [dict get $sense part]]
        if {$name ni $parts} {
            lappend parts $name
        }
    }
    return [lsort $parts]
}

# the figures of every instance and of every cell and scenario, at the
# worse load, as a list of {name value}, with lines naming the extremes and
# the part of the energy that carries the spread
proc jidra::ned::figures {log energies} {
    set result {}
    set notes {}
    set worst [dict create]
    set cell_worst [dict create]
    dict for {k spec} [dict get $log instances] {
        dict with spec {}
        set labels {}
        set series [dict create]
        foreach {c pair} [pairs $log $k] {
            dict for {part value} [dict get $energies $k $c] {
                dict lappend series $part $value
            }
            lappend labels [list $c $pair]
        }
        set name ${cell}_${scenario}_[tag $load]
        set stats [dict create]
        foreach part {total vpwr} {
            if {[catch {statistics [dict get $series $part]} s]} {
                error "instance $k ($cell, $scenario, $load fF), $part: $s"
            }
            dict set stats $part $s
        }
        set parts [concat total vpwr [parts_of $spec]]
        set summaries [dict create]
        foreach part $parts {
            dict set summaries $part [summary [dict get $series $part]]
            foreach stat {mean min max sd} {
                lappend result [list ${part}_${stat}_fj_$name [dict get $summaries $part $stat]]
            }
        }
        lappend result [list ned_$name [dict get $stats total ned]] \
                       [list nsd_$name [dict get $stats total nsd]] \
                       [list ned_vpwr_$name [dict get $stats vpwr ned]] \
                       [list nsd_vpwr_$name [dict get $stats vpwr nsd]]

        set n [llength $inputs]
        foreach part {total vpwr} {
            set extremes {}
            foreach end {hi lo} {
                set i [dict get $stats $part $end]
                lassign [lindex $labels $i] c pair
                lassign $pair before after
                set split {}
                foreach other $parts {
                    if {$other ne "total"} {
                        lappend split "$other [format %.4f [lindex [dict get $series $other] $i]]"
                    }
                }
                lappend extremes [format "%.4f fJ at %s>%s (cycle %d; %s)" \
                    [lindex [dict get $series $part] $i] \
                    [vector $before $n] [vector $after $n] $c [join $split {, }]]
            }
            lappend notes [format "extremes of %s %s %s %s (%s): max %s, min %s" \
                $part $cell $scenario [tag $load] [join $inputs {}] {*}$extremes]
        }
        set spread {}
        foreach part [lrange $parts 1 end] {
            lappend spread "$part [format %.4f [dict get $summaries $part sd]] fJ"
        }
        lappend notes "spread of $cell $scenario [tag $load] (standard deviation): [join $spread {, }]"

        set ned [dict get $stats total ned]
        set row ${cell}_$scenario
        if {![dict exists $worst $row] || $ned > [lindex [dict get $worst $row] 0]} {
            dict set worst $row [list $ned [dict get $stats vpwr ned]]
        }
        if {![dict exists $cell_worst $cell] || $ned > [dict get $cell_worst $cell]} {
            dict set cell_worst $cell $ned
        }
    }
    dict for {row entry} $worst {
        lassign $entry ned vpwr
        lappend result [list ned_$row $ned] [list ned_vpwr_$row $vpwr]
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
    if {[dict size $checks] == 0} {
        return {}
    }
    if {[dict size $checks] != 3} {
        error "the inverter check needs three loads, the log has [dict size $checks]"
    }
    set means {}
    dict for {k spec} $checks {
        set values [lmap parts [dict values [dict get $energies $k]] {dict get $parts vpwr}]
        set mean [dict get [summary $values] mean]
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

# the second calculation of pin charge: the mean charge of each pin over
# its Liberty rise_capacitance times VPWR; a pin with several checks (a
# precharged cell's data pin with CLK low and with CLK high) takes the mean
# of their means, as the Liberty averages the edges of its cycles
proc jidra::ned::pin_checks {log energies liberty} {
    set checks [dict get $log pinchecks]
    if {[dict size $checks] == 0} {
        return {}
    }
    if {$liberty eq ""} {
        error "the log has pin checks and no Liberty file is given"
    }
    set library [jidra::libread::read $liberty]
    set v [dict get $log supply]
    set means [dict create]
    dict for {k spec} $checks {
        set charges [lmap parts [dict values [dict get $energies $k]] {dict get $parts pin}]
        dict lappend means [list [dict get $spec cell] [dict get $spec pin]] \
            [dict get [summary $charges] mean]
    }
    set result {}
    dict for {key values} $means {
        lassign $key cell pin
        set mean [dict get [summary $values] mean]
        set group [jidra::libread::pin [jidra::libread::cell $library $cell] $pin]
        set farads [number [jidra::libread::attribute $group rise_capacitance] "$cell $pin rise_capacitance"]
        if {$farads <= 0} {
            error "$cell $pin: rise_capacitance $farads pF"
        }
        set fc [expr {$farads * 1000.0 * $v}]
        set name ${cell}_[string tolower $pin]
        lappend result [list pin_fc_$name $mean] [list pin_liberty_fc_$name $fc] \
            [list pin_ratio_$name [expr {$mean / $fc}]]
    }
    return $result
}

# the second integration: ngspice's own integral over windows taken from
# the deck's timing, against every VPWR window above.  The difference is
# over the instance's largest energy, because a static cell draws almost
# nothing in a cycle where its output holds.
proc jidra::ned::second {log energies} {
    set largest 0.0
    dict for {k cycles} $energies {
        if {[dict exists $log pinchecks $k]} {
            continue
        }
        set scale 0.0
        set difference 0.0
        dict for {c parts} $cycles {
            set energy [dict get $parts vpwr]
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
        if {![dict exists $energies $k] || [dict exists $log pinchecks $k]} {
            error "instance $k: ngspice integrated a supply that is not measured"
        }
    }
    return [list [list second_dev $largest]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# the Liberty file of the signoff run's corner, if one is set
proc jidra::ned::corner_liberty {} {
    variable root
    if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
        return ""
    }
    return [jidra::libread::corner_file [file join $root lib] $::env(SIGNOFF_CORNER)]
}

proc jidra::ned::main {argv} {
    set dir .
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    set liberty ""
    if {[lindex $argv 0] eq "-liberty"} {
        if {[llength $argv] < 2} {
            error "-liberty needs a file"
        }
        set liberty [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {![file readable $liberty]} {
            error "no Liberty file $liberty"
        }
    }
    set path [file join $dir run.log]
    set wave [file join $dir supply.txt]
    if {[llength $argv] > 2} {
        error "usage: tclsh bench/ned.tcl \[-liberty FILE\] \[LOG \[WAVEFORM\]\]"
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
    if {$liberty eq "" && [dict size [dict get $log pinchecks]] > 0} {
        set liberty [corner_liberty]
    }

    set energies [energies $log $wave]
    lassign [figures $log $energies] result notes
    lappend result {*}[inverter $log $energies] {*}[pin_checks $log $energies $liberty] \
        {*}[second $log $energies]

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
