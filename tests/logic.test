# ============================================================================
# logic.test  decoder structure, chain polarity, switching classes, fanout
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::logic

# ---------------------------------------------------------------- helpers

proc logic_step_counts {r n k} {
    set decoder [::hullpath::logic::decoder $r $n $k]
    ::hullpath::logic::counts [dict get $decoder gates] [::hullpath::logic::step $decoder]
}

proc logic_rising {r n k} {
    set decoder [::hullpath::logic::decoder $r $n $k]
    ::hullpath::logic::rising [dict get $decoder gates] [::hullpath::logic::step $decoder]
}

# Word lines at logic one for an address.
proc logic_asserted {decoder value} {
    set values [::hullpath::logic::evaluate [dict get $decoder gates] \
        [::hullpath::logic::address [dict get $decoder pins] $value]]
    lmap line [dict get $decoder wordlines] {
        if {[dict get $values $line]} { set line } else continue
    }
}

# Mismatches of one address: word lines and predecode lines that are
# asserted but should not be, or should be but are not.
proc logic_address_errors {decoder value} {
    set values [::hullpath::logic::evaluate [dict get $decoder gates] \
        [::hullpath::logic::address [dict get $decoder pins] $value]]
    set errors {}
    foreach line [dict get $decoder wordlines] {
        set wanted [expr {$line eq "wl$value"}]
        if {[dict get $values $line] != $wanted} {
            lappend errors "address $value: $line at [dict get $values $line]"
        }
    }
    foreach line [dict get $decoder lines] {
        set group  [dict get $line group]
        set wanted [expr {[dict get $line used]
            && [dict get $line line] == (($value >> (3 * $group)) & 7)}]
        set net [dict get $line net]
        if {[dict get $values $net] != $wanted} {
            lappend errors "address $value: $net at [dict get $values $net]"
        }
    }
    return $errors
}

proc logic_legal_n {r} {
    expr {$r == 3 ? {0} : {0 1 1.5 2}}
}

proc logic_driver {decoder net} {
    foreach gate [dict get $decoder gates] {
        if {[dict get $gate output] eq $net} {
            return $gate
        }
    }
    error "logic.test: no gate drives $net"
}

# Level and size of every gate whose name starts with a prefix.
proc logic_chain_of {decoder prefix} {
    set result {}
    foreach gate [dict get $decoder gates] {
        if {[string match $prefix* [dict get $gate name]]} {
            lappend result [dict get $gate level] [dict get $gate size]
        }
    }
    return $result
}

# The source method's 4-to-16 decoder: four input inverters, two 2-to-4
# predecoders of AND2 gates and sixteen output AND2 gates.
proc logic_source_decoder {} {
    set gates {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend gates [::hullpath::logic::gate in$bit inv [list a$bit] nb$bit 1 input input]
    }
    foreach {group low high} {0 0 1  1 2 3} {
        for {set line 0} {$line < 4} {incr line} {
            set first  [expr {$line & 1 ? "a$low"  : "nb$low"}]
            set second [expr {$line & 2 ? "a$high" : "nb$high"}]
            lappend gates [::hullpath::logic::gate pre$group.and$line and \
                [list $first $second] p$group.$line 1 predecode predecode predecode]
        }
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend gates [::hullpath::logic::gate wl$i.and and \
            [list p0.[expr {$i & 3}] p1.[expr {$i >> 2}]] wl$i 1 output output wordline]
    }
    return $gates
}

proc logic_source_pins {value} {
    ::hullpath::logic::address {a0 a1 a2 a3} $value
}

# ---------------------------------------------------------------- chains

test logic-chain-values {each chain value gives its sizes and replace flag} -body {
    lmap x {0 1 1.5 2} {
        set chain [::hullpath::logic::chain $x]
        list [dict get $chain sizes] [dict get $chain replaces]
    }
} -result {{{} 0} {{1 4} 0} {{1 4 16} 1} {{1 4 16 64} 0}}

test logic-chain-trailing-zero {1.50 is read as 1.5} -body {
    list [::hullpath::logic::chain_value 1.50] [::hullpath::logic::chain 1.50]
} -result {1.5 {sizes {1 4 16} replaces 1}}

test logic-chain-names {each chain value has its name, and back} -body {
    lmap x {0 1 1.50 2} {
        set name [::hullpath::logic::chain_name $x]
        list $name [::hullpath::logic::chain_of_name $name]
    }
} -result {{k0 0} {k1 1} {k1p5 1.5} {k2 2}}

test logic-chain-names-refused {names that are not a value's own are refused} -body {
    lmap name {k3 k1.5 k1p50 k01 k kp5 1p5 K1 {}} {
        catch {::hullpath::logic::chain_of_name $name}
    }
} -result {1 1 1 1 1 1 1 1 1}

test logic-chain-names-message {the refusal names the known names} -body {
    ::hullpath::logic::chain_of_name k3
} -returnCodes error -result {hullpath: 'k3' names no chain value (known: k0, k1, k1p5, k2)}

foreach {label value} {three 3  negative -1  half 0.5  letter x  empty {}} {
    test logic-chain-refused-$label "chain value '$value' fails on one line naming it" -body {
        set code [catch {::hullpath::logic::chain $value} message]
        list $code [string match "hullpath: *'$value'*" $message] \
            [string first \n $message]
    } -result {1 1 -1}
}

# ---------------------------------------------------------------- decoder limits

test logic-decoder-below {2 row bits fail naming the range} -body {
    ::hullpath::logic::decoder 2 0 0
} -returnCodes error -match glob -result {hullpath: '2' row bits *range of 3 to 9*}

test logic-decoder-above {10 row bits fail naming the range} -body {
    ::hullpath::logic::decoder 10 0 0
} -returnCodes error -match glob -result {hullpath: '10' row bits *range of 3 to 9*}

test logic-decoder-ends {3 and 9 row bits build 8 and 512 word lines} -body {
    lmap r {3 9} {
        llength [dict get [::hullpath::logic::decoder $r 0 0] wordlines]
    }
} -result {8 512}

test logic-decoder-fraction {a non-integer row count fails naming it} -body {
    ::hullpath::logic::decoder 4.5 0 0
} -returnCodes error -match glob -result {hullpath: '4.5' row bits *range of 3 to 9*}

test logic-decoder-word {a word for the row count fails naming it} -body {
    ::hullpath::logic::decoder six 0 0
} -returnCodes error -match glob -result {hullpath: 'six' row bits *}

test logic-decoder-three-bits-chain {3 row bits with n = 1 fail naming n} -body {
    ::hullpath::logic::decoder 3 1 0
} -returnCodes error -match glob -result {hullpath: *3 row bits*n must be 0, not 1}

test logic-decoder-three-bits-odd {3 row bits with n = 1.50 fail as well} -body {
    ::hullpath::logic::decoder 3 1.50 0
} -returnCodes error -match glob -result {hullpath: *n must be 0, not 1.5}

test logic-decoder-three-bits-zero {3 row bits take n = 0.0 as 0} -body {
    dict get [::hullpath::logic::decoder 3 0.0 1] n
} -result 0

test logic-decoder-bad-k {an illegal k fails naming it} -body {
    ::hullpath::logic::decoder 6 1 3
} -returnCodes error -match glob -result {hullpath: chain value '3' *}

test logic-decoder-bad-n {an illegal n fails naming it} -body {
    ::hullpath::logic::decoder 6 x 1
} -returnCodes error -match glob -result {hullpath: chain value 'x' *}

# ---------------------------------------------------------------- chain placement

test logic-chain-placement {the n chain follows each predecode line, the odd k chain replaces the word-line inverter} -body {
    set decoder [::hullpath::logic::decoder 6 2 1.5]
    list [logic_chain_of $decoder g0.line0.] [logic_chain_of $decoder wl0.] \
        [dict get [logic_driver $decoder g0.p0] name] \
        [dict get [logic_driver $decoder wl0] name]
} -result {{out_inv 1 out_chain1 1 out_chain2 4 out_chain3 16 out_chain4 64} {wl_nand 1 wl_chain1 1 wl_chain2 4 wl_chain3 16} g0.line0.out_chain4 wl0.wl_chain3}

test logic-chain-three-bits {with 3 row bits the k chain follows the predecoder} -body {
    set decoder [::hullpath::logic::decoder 3 0 2]
    list [logic_chain_of $decoder g0.line5.] \
        [dict get [logic_driver $decoder wl5] name] [dict get $decoder lines]
} -result {{out_inv 1 out_chain1 1 out_chain2 4 out_chain3 16 out_chain4 64} g0.line5.out_chain4 {}}

# ---------------------------------------------------------------- rising counts

test logic-rising-r6 {6 row bits} -body {
    logic_rising 6 0 0
} -result {6 2 2 2 2 1 1}

test logic-rising-r4 {4 row bits, a full group and a 1-bit group} -body {
    logic_rising 4 0 0
} -result {4 1 1 2 2 1 1}

# One group: three input inverters, then one rising line per stage, and
# the output inverters are the word-line drivers.
test logic-rising-r3 {3 row bits} -body {
    logic_rising 3 0 0
} -result {3 1 1 1 1}

# Groups of 3, 3 and 1 bits: seven inputs fall, the 1-bit group's upper
# stages are quiet, but its output NAND of line 1 rises.
test logic-rising-r7 {7 row bits} -body {
    logic_rising 7 0 0
} -result {7 2 2 3 3 1 1}

# Three full groups: one rising upper and output line each.
test logic-rising-r9 {9 row bits} -body {
    logic_rising 9 0 0
} -result {9 3 3 3 3 1 1}

test logic-rising-chains {every chain stage has one rising gate per path} -body {
    list [logic_rising 6 1.5 2] [::hullpath::logic::rising \
        [dict get [::hullpath::logic::decoder 6 1.5 2] gates] \
        [::hullpath::logic::step [::hullpath::logic::decoder 6 1.5 2]] stage]
} -result {{6 2 2 2 2 2 2 1 1 1 1 1 1} {3 1 1 1 1 1 1 3 1 1 1 1 1 1 1 1 1 1 1 1}}

# ---------------------------------------------------------------- classes

# Per full group, upper NAND 3 rises, 0 falls, 1 and 2 see one input
# toggle each and hold. Output NAND 7 rises, 0 falls, the other six hold
# with a toggling input. Of the 64 word-line NAND2 gates, the 28 that read
# line 0 or 7 of either group see a toggle, wl63 rises and wl0 falls.
test logic-classes-r6 {all four classes at every level of 6 row bits} -body {
    logic_step_counts 6 0 0
} -result {{input {rise 6 fall 0 hold_toggle 0 hold_quiet 0}} {upper_nand {rise 2 fall 2 hold_toggle 4 hold_quiet 0}} {upper_inv {rise 2 fall 2 hold_toggle 0 hold_quiet 4}} {out_nand {rise 2 fall 2 hold_toggle 12 hold_quiet 0}} {out_inv {rise 2 fall 2 hold_toggle 0 hold_quiet 12}} {wl_nand {rise 1 fall 1 hold_toggle 26 hold_quiet 36}} {wl_inv {rise 1 fall 1 hold_toggle 0 hold_quiet 62}}}

test logic-classes-tied {the tied inputs of a short group hold quiet} -body {
    set decoder [::hullpath::logic::decoder 4 0 0]
    set classes [::hullpath::logic::step $decoder]
    lmap name {g1.input0 g1.input1 g1.input2 g1.upper_nand0 g1.out_nand0 g1.out_nand1 g1.out_nand2} {
        dict get $classes $name class
    }
} -result {rise hold_quiet hold_quiet hold_quiet fall rise hold_toggle}

test logic-classes-values {a class entry carries the inputs and output around the step} -body {
    set classes [::hullpath::logic::step [::hullpath::logic::decoder 6 0 0]]
    dict get $classes wl0.nand
} -result {class fall before {0 0} after {1 1} out_before 1 out_after 0}

# Every level's classes add up to its gates, and all levels to the gate
# count, for every row count and three pairs of chains.
test logic-classes-sum {class counts add up per level and in total} -body {
    set errors {}
    set checked 0
    for {set r 3} {$r <= 9} {incr r} {
        foreach {n k} {0 0  1.5 2  1 1.5} {
            if {$r == 3} {
                set n 0
            }
            set decoder [::hullpath::logic::decoder $r $n $k]
            set gates   [dict get $decoder gates]
            set sizes   [dict create]
            foreach gate $gates {
                dict incr sizes [dict get $gate level]
            }
            set total 0
            foreach entry [::hullpath::logic::counts $gates [::hullpath::logic::step $decoder]] {
                lassign $entry level classes
                set sum [::tcl::mathop::+ {*}[dict values $classes]]
                if {$sum != [dict get $sizes $level]} {
                    lappend errors "r $r n $n k $k $level: $sum of [dict get $sizes $level]"
                }
                incr total $sum
            }
            if {$total != [llength $gates]} {
                lappend errors "r $r n $n k $k: $total of [llength $gates]"
            }
            incr checked
        }
    }
    list $errors $checked
} -result {{} 21}

# A predecoder has 3 input inverters, 4 upper NAND2 and 4 inverters, 8
# output NAND2 and 8 inverters, 27 gates. Two predecoders make 54 and the
# 64 word lines add a NAND2 and an inverter each, 128, so 182 in all.
test logic-gates-r6 {6 row bits with n = k = 0 have 182 gates} -body {
    llength [dict get [::hullpath::logic::decoder 6 0 0] gates]
} -result 182

# Each predecode line now has its NAND2, an inverter and four chain
# inverters, 48 gates a group and 59 with the upper stages. Each word
# line has its NAND2 and three chain inverters, 256 in all.
test logic-gates-r6-chains {6 row bits with n = 2 and k = 1.5 have 374 gates} -body {
    llength [dict get [::hullpath::logic::decoder 6 2 1.5] gates]
} -result 374

# ---------------------------------------------------------------- source method

# The AND2 gates of the reference decoder have no inverter of their own,
# so a predecoder line and its word line each see a single rising gate.
test logic-source-rising {the 4-to-16 decoder rises 4, 2, 1 per level} -body {
    set gates [logic_source_decoder]
    ::hullpath::logic::rising $gates \
        [::hullpath::logic::classify $gates [logic_source_pins 15] [logic_source_pins 0]]
} -result {4 2 1}

test logic-source-classes {the 4-to-16 decoder's four classes per level} -body {
    set gates [logic_source_decoder]
    ::hullpath::logic::counts $gates \
        [::hullpath::logic::classify $gates [logic_source_pins 15] [logic_source_pins 0]]
} -result {{input {rise 4 fall 0 hold_toggle 0 hold_quiet 0}} {predecode {rise 2 fall 2 hold_toggle 4 hold_quiet 0}} {output {rise 1 fall 1 hold_toggle 10 hold_quiet 4}}}

test logic-source-select {the 4-to-16 decoder selects one line per address} -body {
    set gates  [logic_source_decoder]
    set errors {}
    for {set value 0} {$value < 16} {incr value} {
        set values [::hullpath::logic::evaluate $gates [logic_source_pins $value]]
        for {set i 0} {$i < 16} {incr i} {
            if {[dict get $values wl$i] != ($i == $value)} {
                lappend errors "address $value: wl$i"
            }
        }
    }
    return $errors
} -result {}

# ---------------------------------------------------------------- polarity

test logic-polarity {every chain pair asserts the top line before the step and line 0 after} -body {
    set errors  {}
    set checked 0
    foreach r {3 4 6 7 9} {
        set top [expr {(1 << $r) - 1}]
        foreach n [logic_legal_n $r] {
            foreach k {0 1 1.5 2} {
                set decoder [::hullpath::logic::decoder $r $n $k]
                set before  [logic_asserted $decoder $top]
                set after   [logic_asserted $decoder 0]
                if {$before ne "wl$top" || $after ne "wl0"} {
                    lappend errors "r $r n $n k $k: before {$before} after {$after}"
                }
                incr checked
            }
        }
    }
    list $errors $checked
} -result {{} 68}

# ---------------------------------------------------------------- addresses

test logic-address-all {every address of 3 to 7 row bits selects only its own lines} -body {
    set errors  {}
    set checked 0
    for {set r 3} {$r <= 7} {incr r} {
        set decoder [::hullpath::logic::decoder $r [expr {$r == 3 ? 0 : 1.5}] 1]
        for {set value 0} {$value < (1 << $r)} {incr value} {
            lappend errors {*}[logic_address_errors $decoder $value]
            incr checked
        }
    }
    list $errors $checked
} -result {{} 248}

test logic-address-r9 {a sample of 9-bit addresses selects only its own lines} -body {
    set decoder [::hullpath::logic::decoder 9 1.5 1]
    set errors  {}
    set sample  {}
    for {set value 0} {$value < 512} {incr value 37} {
        lappend sample $value
    }
    lappend sample 511
    foreach value $sample {
        lappend errors {*}[logic_address_errors $decoder $value]
    }
    list $errors [llength $sample]
} -result {{} 15}

# ---------------------------------------------------------------- evaluation

test logic-gate-types {each gate type's truth table} -body {
    set gates {}
    foreach type {nand and nor or} {
        lappend gates [::hullpath::logic::gate $type $type {x y} $type.out 1 s l]
    }
    lappend gates [::hullpath::logic::gate inv inv {x} inv.out 1 s l]
    lmap pins {{x 0 y 0} {x 0 y 1} {x 1 y 0} {x 1 y 1}} {
        set values [::hullpath::logic::evaluate $gates $pins]
        lmap type {nand and nor or inv} {dict get $values $type.out}
    }
} -result {{1 0 1 0 1} {1 0 0 1 1} {1 0 0 1 0} {0 1 0 1 0}}

test logic-gate-three-inputs {a three-input NAND is low only with all inputs high} -body {
    set gates [list [::hullpath::logic::gate triple nand {x y z} out 1 s l]]
    lmap value {0 3 5 6 7} {
        dict get [::hullpath::logic::evaluate $gates \
            [::hullpath::logic::address {x y z} $value]] out
    }
} -result {1 1 1 1 0}

test logic-evaluate-early-read {a net read before it is driven fails naming it} -body {
    ::hullpath::logic::evaluate [list \
        [::hullpath::logic::gate late inv {mid} out 1 s l] \
        [::hullpath::logic::gate early inv {a} mid 1 s l]] {a 1}
} -returnCodes error -result {hullpath: gate late reads net mid before it is driven}

test logic-evaluate-missing-pin {an address without a pin fails naming the pin} -body {
    set decoder [::hullpath::logic::decoder 6 0 0]
    ::hullpath::logic::evaluate [dict get $decoder gates] \
        [::hullpath::logic::address {a0 a1 a2 a3 a4} 0]
} -returnCodes error -match glob -result {hullpath: gate g1.input2 reads net a5 *}

test logic-evaluate-driven-twice {a net driven by two gates fails naming it} -body {
    ::hullpath::logic::evaluate [list \
        [::hullpath::logic::gate first inv {a} mid 1 s l] \
        [::hullpath::logic::gate second inv {a} mid 1 s l]] {a 1}
} -returnCodes error -result {hullpath: net mid is driven twice, again by second}

test logic-evaluate-driven-pin {a gate driving a pin or a tie fails} -body {
    lmap net {a tie0} {
        catch {::hullpath::logic::evaluate [list \
            [::hullpath::logic::gate clash inv {a} $net 1 s l]] {a 1}} message
        set message
    }
} -result {{hullpath: net a is driven twice, again by clash} {hullpath: net tie0 is driven twice, again by clash}}

test logic-evaluate-unknown-type {an unknown gate type fails naming the gate and the type} -body {
    ::hullpath::logic::evaluate [list \
        [::hullpath::logic::gate mixer xor {a b} out 1 s l]] {a 1 b 0}
} -returnCodes error -match regexp -result {^hullpath: (?=.*mixer)(?=.*'xor')[^\n]*$}

test logic-evaluate-wide-inverter {an inverter with two inputs fails naming the gate} -body {
    ::hullpath::logic::evaluate [list \
        [::hullpath::logic::gate buffer_in inv {a b} out 1 s l]] {a 1 b 0}
} -returnCodes error -match regexp -result {^hullpath: (?=.*buffer_in)[^\n]*$}

# ---------------------------------------------------------------- fanout

test logic-fanout-pins {fanout gives each reader with its pin index} -body {
    ::hullpath::logic::fanout [list \
        [::hullpath::logic::gate x inv {a} na 1 s l] \
        [::hullpath::logic::gate y nand {a na} n 1 s l] \
        [::hullpath::logic::gate z nor {n n} o 1 s l]]
} -result {a {{x 0} {y 0}} na {{y 1}} n {{z 0} {z 1}}}

test logic-fanout-tie {the tied inputs of a short group are read at their pins} -body {
    set fanout [::hullpath::logic::fanout [dict get [::hullpath::logic::decoder 4 0 0] gates]]
    list [dict get $fanout tie0] [dict get $fanout a3]
} -result {{{g1.input1 0} {g1.input2 0} {g1.upper_nand1 1} {g1.upper_nand2 0} {g1.upper_nand3 0} {g1.upper_nand3 1}} {{g1.input0 0} {g1.out_nand1 1} {g1.out_nand3 1} {g1.out_nand5 1} {g1.out_nand7 1}}}

test logic-fanout-predecode {a predecode line feeds its word-line NAND gates at the group's pin} -body {
    set fanout [::hullpath::logic::fanout [dict get [::hullpath::logic::decoder 4 0 0] gates]]
    list [dict get $fanout g0.p5] [dict get $fanout g1.p1] [dict exists $fanout g1.p2]
} -result {{{wl5.nand 0} {wl13.nand 0}} {{wl8.nand 1} {wl9.nand 1} {wl10.nand 1} {wl11.nand 1} {wl12.nand 1} {wl13.nand 1} {wl14.nand 1} {wl15.nand 1}} 0}

# ---------------------------------------------------------------- drives

# The gates marked wordline drive exactly the word lines, the gates
# marked predecode drive exactly the used predecode lines, and no other
# gate is marked.
test logic-drives-roles {drive marks match the word lines and used predecode lines} -body {
    set errors  {}
    set checked 0
    for {set r 3} {$r <= 9} {incr r} {
        foreach {n k} {0 0  1.5 1  2 1.5} {
            if {$r == 3} {
                set n 0
            }
            set decoder [::hullpath::logic::decoder $r $n $k]
            set marked  [dict create wordline {} predecode {} {} {}]
            foreach gate [dict get $decoder gates] {
                dict lappend marked [dict get $gate drives] [dict get $gate output]
            }
            set used {}
            foreach line [dict get $decoder lines] {
                if {[dict get $line used]} {
                    lappend used [dict get $line net]
                }
            }
            set drivers [dict get $marked wordline]
            if {[lsort $drivers] ne [lsort [dict get $decoder wordlines]]
                    || [llength $drivers] != (1 << $r)} {
                lappend errors "r $r n $n k $k: [llength $drivers] word-line drivers"
            }
            if {[lsort [dict get $marked predecode]] ne [lsort $used]} {
                lappend errors "r $r n $n k $k: predecode drivers differ"
            }
            foreach net [dict get $marked {}] {
                if {$net in [dict get $decoder wordlines] || $net in $used} {
                    lappend errors "r $r n $n k $k: $net unmarked"
                }
            }
            incr checked
        }
    }
    list $errors $checked
} -result {{} 21}

test logic-drives-unused {lines 2 to 7 of the 1-bit group drive nothing and feed nothing} -body {
    set decoder [::hullpath::logic::decoder 7 1 1]
    set fanout  [::hullpath::logic::fanout [dict get $decoder gates]]
    set result  {}
    for {set line 0} {$line < 8} {incr line} {
        set gate [logic_driver $decoder g2.p$line]
        lappend result [list $line [dict get $gate drives] [dict exists $fanout g2.p$line]]
    }
    return $result
} -result {{0 predecode 1} {1 predecode 1} {2 {} 0} {3 {} 0} {4 {} 0} {5 {} 0} {6 {} 0} {7 {} 0}}

test logic-drives-unused-lines {the decoder lists the 1-bit group's lines 2 to 7 as unused} -body {
    set decoder [::hullpath::logic::decoder 7 1 1]
    lmap line [dict get $decoder lines] {
        if {[dict get $line group] != 2} continue
        dict get $line used
    }
} -result {1 1 0 0 0 0 0 0}

test logic-drives-r3 {with 3 row bits the eight output drivers drive the word lines} -body {
    set decoder [::hullpath::logic::decoder 3 0 1.5]
    lmap line [dict get $decoder wordlines] {
        set gate [logic_driver $decoder $line]
        list [dict get $gate name] [dict get $gate drives]
    }
} -result {{g0.line0.out_chain3 wordline} {g0.line1.out_chain3 wordline} {g0.line2.out_chain3 wordline} {g0.line3.out_chain3 wordline} {g0.line4.out_chain3 wordline} {g0.line5.out_chain3 wordline} {g0.line6.out_chain3 wordline} {g0.line7.out_chain3 wordline}}
