# CKINV2, ANTP_BUF and ANTN_BUF Liberty cross-check

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval ::crosscheck {
    variable Root [file dirname [file dirname [file normalize [info script]]]]
    variable Cell CKINV2
    variable Slew 0.174
    variable Load 0.078
    variable TimingLimit 5.0
    variable CapacitanceLimit 15.0
    variable Figures {cell_rise rise_transition cell_fall fall_transition}

    # ANTP_BUF closing-edge energy on CLK, at the first slew of its table
    variable AntCell ANTP_BUF
    variable AntNode ap
    variable ClosingSlew 0.0186
    variable ClosingLimit 10.0
    variable Supply 1.2
    variable AntFigures {after_pass after_stop closing_energy leakage_a_low leakage_a_high}
    variable AntUnits {after_pass pJ after_stop pJ closing_energy pJ leakage_a_low pW leakage_a_high pW}

    # Library attributes the deck's measures assume
    variable Header {
        time_unit 1ns capacitive_load_unit {1 pf}
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }

    # Energy is read in capacitive_load_unit times voltage_unit squared
    variable EnergyHeader {voltage_unit 1V}

    # Gate parameters of the lv devices at tt
    #
    # Taken from the kit's SG13G2_dev model parameters, section Low Voltage
    # (lv) MOS Transistors, models sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp.
    # The mos_tt section of SG13G2_dev MOS corners sets the multipliers
    # sg13g2_lv_*_toxo and sg13g2_lv_*_toxovo to 1.0. DLQ and LOV carry a
    # pre_layout term, so each has a schematic value and an extra amount
    # taken off when pre_layout is 0.
    variable Models {
        sg13_lv_nmos {
            epsroxo 3.9 toxo 2.2404e-9 toxovo 2.2404e-9
            lap 2.9423e-8 lvaro 0.0 lvarl 0.0 wot -1e-8 dwq -1e-8
            dlq -1.3721e-8 dlq_layout 2e-8
            lov 2.9423e-8 lov_layout 9e-9
            cfrw 2e-16
        }
        sg13_lv_pmos {
            epsroxo 3.9 toxo 1.9704e-9 toxovo 1.9704e-9
            lap 2.5254e-8 lvaro 9.695e-8 lvarl -0.03438 wot 1.5e-8 dwq 1.5e-8
            dlq -9.5922e-8 dlq_layout 3e-8
            lov 2.5254e-8 lov_layout 8.85e-9
            cfrw 1e-16
        }
    }

    # ANT leakage in the states that signoff does not compare, each judged
    # after a pass and after a stop
    variable LeakageLimit 3.0
    variable LeakageHeader {leakage_power_unit 1pW}
    variable LeakageStates {
        antp_after_pass {ANTP_BUF !CLK&A} antp_after_stop {ANTP_BUF !CLK&A}
        antn_after_pass {ANTN_BUF CLK&!A} antn_after_stop {ANTN_BUF CLK&!A}
    }

    # Figures of the leakage deck that are printed only, with the state,
    # unit and label of each
    variable LeakageNotes {
        antp_x_high {ANTP_BUF !CLK&A pW {X held high}}
        antp_x_low {ANTP_BUF !CLK&A pW {X held low}}
        antn_y_high {ANTN_BUF CLK&!A pW {Y held high}}
        antn_y_low {ANTN_BUF CLK&!A pW {Y held low}}
        antp_x_operating_point {ANTP_BUF !CLK&A V {X, operating point}}
        antp_x_after_pass {ANTP_BUF !CLK&A V {X, settled after pass}}
        antp_x_after_stop {ANTP_BUF !CLK&A V {X, settled after stop}}
        antn_y_operating_point {ANTN_BUF CLK&!A V {Y, operating point}}
        antn_y_after_pass {ANTN_BUF CLK&!A V {Y, settled after pass}}
        antn_y_after_stop {ANTN_BUF CLK&!A V {Y, settled after stop}}
    }

    # ANTP_BUF hold of falling A and ANTN_BUF evaluating pulse width, each
    # run at its Liberty value and at half of it
    #
    # The evaluating edges are written here rather than taken from the cell
    # table, because the characteriser reads that table too, and a wrong edge
    # there would pass through both.
    variable HoldCell ANTP_BUF
    variable HoldTiming hold_rising
    variable PulseCell ANTN_BUF
    variable PulseWidth min_pulse_width_low
    variable PulseSetup setup_falling

    # Output within this share of the supply from its rail at the closing
    # edge, and clock-to-X pushed out by at most this many percent
    variable RailShare 0.1
    variable PushLimit 10.0

    variable HoldFigures {
        reference_start reference_level reference_delay
        value_start value_level value_delay
        half_start half_level half_delay
    }
    variable PulseFigures {
        pass_value_start pass_value_level pass_half_start pass_half_level
        stop_value_start stop_value_level stop_half_start stop_half_level
    }
}

# Numbers

proc ::crosscheck::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "crosscheck: $where: '$text' is not a number"
    }

    # Convert through scan because expr reads a leading zero as octal.
    scan $text %f value
    return $value
}

proc ::crosscheck::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "crosscheck: $where: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    scan $mantissa %f value
    return [expr {$value * $scale}]
}

proc ::crosscheck::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "crosscheck: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Liberty

# Read four table entries and the pin capacitances of the cell
proc ::crosscheck::read_liberty {path} {
    variable Cell
    variable Slew
    variable Load
    variable Figures
    variable Header
    set library [library $path $Header]
    set cell [::liberty::group $library cell $Cell]

    # Pick the arc from A to Y
    set timing [::liberty::group [::liberty::group $cell pin Y] timing "" related_pin A]
    set result [dict create]
    foreach kind $Figures {
        set table [::liberty::table [::liberty::group $timing $kind]]
        dict set result $kind [::liberty::entry $table $Slew $Load]
    }

    # Read the capacitances of pin A
    set pin [::liberty::group $cell pin A]
    set found 0
    foreach name {capacitance rise_capacitance fall_capacitance} {
        set value [::liberty::number $pin $name ""]
        if {$value ne ""} {
            dict set result pin_A_$name $value
            incr found
        }
    }
    if {!$found} {
        error "crosscheck: pin A of $Cell has no capacitance"
    }
    return $result
}

# Read a library and check the header attributes that the decks assume
proc ::crosscheck::library {path args} {
    set library [::liberty::read $path]
    foreach header $args {
        ::liberty::check_header $library $header
    }
    return $library
}

# Read the closing-edge energy of the ANTP_BUF clock pin from its table of one index
proc ::crosscheck::read_closing_energy {path} {
    variable AntCell
    variable ClosingSlew
    variable Header
    variable EnergyHeader
    set library [library $path $Header $EnergyHeader]
    set pin [::liberty::group [::liberty::group $library cell $AntCell] pin CLK]
    set table [::liberty::table [::liberty::group $pin {internal_power fall_power}]]
    return [::liberty::entry $table $ClosingSlew]
}

# Hand calculation of the gate and wiring capacitance of one node
#
# Gate terms follow the PSP 103.6 Verilog-A module of the kit, section
# Geometrical device variables and the local parameters of the charge model:
#   COX  = EPSO EPSROXO WEcv LEcv / TOXO
#   CGOV = EPSO EPSROXO WEcv LOV / TOXOVO, once per side
#   CFR  = CFRW Wcv / 1 um, once per side
# with LEcv = L + LVARO (1 + LVARL 1 um / L) - 2 LAP + DLQ,
# WEcv = W - 2 WOT + DWQ and Wcv = W + DWQ.
# The drawn W L is not used because the model's CV length is well under the
# drawn 0.13 um (DLQ is negative), so drawn area would double the figure.
# Miller charge on the drain side and the bias dependence of the overlap
# are left out, and the 15% limit allows for them.
proc ::crosscheck::gate_terms {model width length prelayout} {
    variable Models
    set epsilon0 8.8541878176e-12
    set micron 1e-6
    dict with Models $model {}
    set dlq [expr {$dlq - (1 - $prelayout) * $dlq_layout}]
    set lov [expr {$lov - (1 - $prelayout) * $lov_layout}]
    set lecv [expr {$length + $lvaro * (1 + $lvarl * $micron / $length) - 2 * $lap + $dlq}]
    set wecv [expr {$width - 2 * $wot + $dwq}]
    set wcv [expr {$width + $dwq}]
    set cox [expr {$epsilon0 * $epsroxo / $toxo}]
    set coxov [expr {$epsilon0 * $epsroxo / $toxovo}]
    return [dict create \
        intrinsic [expr {$cox * $wecv * $lecv}] \
        overlap [expr {2 * $coxov * $wecv * $lov}] \
        fringe [expr {2 * $cfrw * $wcv / $micron}]]
}

proc ::crosscheck::hand_capacitance {text {cell ""} {node A}} {
    variable Cell
    variable Models
    if {$cell eq ""} {
        set cell $Cell
    }
    if {![regexp -indices -nocase -line "^\\.subckt\\s+$cell\\s.*$" $text header]} {
        error "crosscheck: netlist has no subckt $cell"
    }
    set start [expr {[lindex $header 1] + 1}]
    set end [string first ".ends" [string tolower $text] $start]
    if {$end < 0} {
        error "crosscheck: subckt $cell is not closed"
    }
    set body [string range $text $start $end]
    set terms [dict create]
    set devices 0
    set number 0

    foreach line [split $body \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^x} $line]} {
            set fields [split [regsub -all {\s+} $line " "]]
            lassign $fields name drain gate source bulk model
            if {![string equal -nocase $gate $node]} continue
            if {![dict exists $Models $model]} {
                error "crosscheck: $name has its gate on $node but model $model has no gate data"
            }
            set parameters [dict create w "" l "" pre_layout 1 ng 1 m 1]
            foreach field [lrange $fields 6 end] {
                if {[regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
                    dict set parameters [string tolower $key] $value
                }
            }
            foreach key {ng m} {
                if {[spice_number [dict get $parameters $key] "$name $key"] != 1} {
                    error "crosscheck: $name has $key other than 1, which the hand calculation does not handle"
                }
            }
            set width [spice_number [dict get $parameters w] "$name w"]
            set length [spice_number [dict get $parameters l] "$name l"]
            set prelayout [spice_number [dict get $parameters pre_layout] "$name pre_layout"]
            dict for {term value} [gate_terms $model $width $length $prelayout] {
                set terms [Add $terms "$model $term" $value]
            }
            incr devices
        } elseif {[regexp -nocase {^cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value]} {
            if {[string equal -nocase $one $node] || [string equal -nocase $two $node]} {
                set terms [Add $terms "wiring on $node" [spice_number $value "netlist line $number"]]
            }
        }
    }
    if {!$devices} {
        error "crosscheck: no device of $cell has its gate on $node"
    }
    set terms [Add $terms "wiring on $node" 0.0]
    set total 0.0
    dict for {term value} $terms {
        set total [expr {$total + $value}]
    }
    return [dict create terms $terms total $total]
}

# Hand estimate of the ANTP_BUF closing-edge energy, pJ
#
# PM1P recharges AP from VSS to VDD after a pass, which draws C_AP VDD^2 from
# VDD, and the closing edge after a stop is taken as free, so the mean is half
# that. It leaves out the drain junctions on AP, the charge that the falling
# CLK, BP and A couple out of AP, and all that is drawn after a stop (clock
# coupling through PM1P, and FOOT charged through NA when A rises), so it comes
# to about half the simulated figure.
proc ::crosscheck::hand_closing_energy {capacitance} {
    variable Supply
    return [expr {$capacitance * $Supply * $Supply / 2.0 * 1e12}]
}

proc ::crosscheck::Add {terms key value} {
    if {[dict exists $terms $key]} {
        set value [expr {[dict get $terms $key] + $value}]
    }
    dict set terms $key $value
    return $terms
}

# ANT leakage

# Read the leakage of every state in LeakageStates, as cell, state and pW
proc ::crosscheck::read_leakage {path} {
    variable LeakageStates
    variable LeakageHeader
    set library [library $path $LeakageHeader]
    set result [dict create]
    foreach {figure state} $LeakageStates {
        lassign $state name when
        if {![dict exists $result $name $when]} {
            dict set result $name $when [leakage_state [::liberty::group $library cell $name] $name $when]
        }
    }
    return $result
}

proc ::crosscheck::leakage_state {cell name when} {
    set values {}
    foreach group [::liberty::groups $cell leakage_power] {
        set state [string map {" " "" "\t" ""} [::liberty::attribute $group when ""]]
        if {$state ne $when} continue
        set value [::liberty::attribute $group value ""]
        if {$value eq ""} {
            error "crosscheck: $name leakage_power when \"$when\" has no value"
        }
        if {[catch {::liberty::to_number $value "$name leakage_power when \"$when\""} number]} {
            error "crosscheck: $name leakage_power when \"$when\": '$value' is not a number"
        }
        lappend values $number
    }
    if {![llength $values]} {
        error "crosscheck: $name has no leakage_power when \"$when\""
    }
    if {[llength $values] > 1} {
        error "crosscheck: $name leakage_power when \"$when\" given [llength $values] times"
    }
    return [lindex $values 0]
}

# Names of every figure of the leakage deck
proc ::crosscheck::leakage_names {} {
    variable LeakageStates
    variable LeakageNotes
    return [list {*}[dict keys $LeakageStates] {*}[dict keys $LeakageNotes]]
}

# Fail a netlist that does not define the cell
proc ::crosscheck::check_subckt {path cell} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+${cell}(\\s|\$)" [read_text $path]]} {
        error "crosscheck: $path has no subckt $cell"
    }
}

# Compare each judged figure of the leakage deck with its Liberty state
proc ::crosscheck::leakage_comparisons {figures leakage} {
    variable LeakageStates
    variable LeakageLimit
    set comparisons {}
    foreach {figure state} $LeakageStates {
        lassign $state name when
        set label "$name $when [string map {_ " "} [regsub {^ant[pn]_} $figure {}]]"
        lappend comparisons [compare $label [dict get $leakage $name $when] [dict get $figures $figure] $LeakageLimit]
    }
    return $comparisons
}

# Lines of the figures that are printed only
proc ::crosscheck::leakage_notes {figures leakage} {
    variable LeakageNotes
    set lines {}
    dict for {figure note} $LeakageNotes {
        lassign $note name when unit label
        set value [dict get $figures $figure]
        if {$unit eq "pW"} {
            set liberty [dict get $leakage $name $when]
            lappend lines [format "%-38s cross-check %9.4f pW  against liberty %+7.2f%%  not judged" \
                "$name $when $label" $value [expr {100.0 * ($value - $liberty) / $liberty}]]
        } else {
            lappend lines [format "%-38s cross-check %9.5f V  not judged" "$name $when $label" $value]
        }
    }
    return $lines
}

# Hold of falling A and evaluating pulse width

# First point of a constraint table over the constrained pin's transition:
# the least data slew and its value, both in ns. LABEL names the timing group
# in messages.
proc ::crosscheck::constraint_point {library timing kind label} {
    set group [::liberty::group $timing $kind]
    set table [::liberty::table $group]
    set template [::liberty::group $library lu_table_template [::liberty::name $group]]
    set variable [::liberty::attribute $template variable_1]
    if {$variable ne "constrained_pin_transition" || [llength [dict get $table index_2]]} {
        error "crosscheck: $label $kind is over $variable, expected constrained_pin_transition alone"
    }
    set slew [lindex [dict get $table index_1] 0]
    if {$slew eq ""} {
        error "crosscheck: $label $kind has no index_1"
    }
    return [list $slew [::liberty::entry $table $slew]]
}

# Read the hold of falling A on the evaluating edge of ANTP_BUF, as a dict
# of slew and hold in ns
proc ::crosscheck::read_hold {path} {
    variable HoldCell
    variable HoldTiming
    variable Header
    set library [library $path $Header]
    set pin [::liberty::group [::liberty::group $library cell $HoldCell] pin A]
    set timing [::liberty::group $pin timing "" related_pin CLK timing_type $HoldTiming]
    lassign [constraint_point $library $timing fall_constraint "$HoldCell pin A $HoldTiming"] slew hold

    # Refuse a hold that halving moves later, away from its violating side
    if {$hold <= 0} {
        error "crosscheck: $HoldCell pin A $HoldTiming fall_constraint is $hold ns, and only a positive hold can be halved toward a violation"
    }
    return [dict create slew $slew hold $hold]
}

# Read the evaluating pulse width of ANTN_BUF and the setups of A at the
# least data slew, as a dict of width, setup_rise, setup_fall and slew in ns
proc ::crosscheck::read_pulse {path} {
    variable PulseCell
    variable PulseWidth
    variable PulseSetup
    variable Header
    set library [library $path $Header]
    set cell [::liberty::group $library cell $PulseCell]
    set width [::liberty::number [::liberty::group $cell pin CLK] $PulseWidth]
    if {$width <= 0} {
        error "crosscheck: $PulseCell pin CLK $PulseWidth is $width ns, not a positive width"
    }
    set timing [::liberty::group [::liberty::group $cell pin A] timing "" related_pin CLK timing_type $PulseSetup]
    set label "$PulseCell pin A $PulseSetup"
    lassign [constraint_point $library $timing rise_constraint $label] slew setup_rise
    lassign [constraint_point $library $timing fall_constraint $label] fall_slew setup_fall
    if {$fall_slew != $slew} {
        error "crosscheck: $label starts at $slew ns for rising A and at $fall_slew ns for falling A"
    }
    return [dict create width $width setup_rise $setup_rise setup_fall $setup_fall slew $slew]
}

# Outcome of one run, as a dict of works and the text of what was seen
#
# The output must start within RailShare of the other rail before the
# evaluating edge, or the run did not test the value, which is an error. It
# works when it is within RailShare of its own rail (high when rail is 1) at
# the closing edge and, where a reference delay is given, its clock-to-output
# is pushed out by at most PushLimit percent.
proc ::crosscheck::outcome {label start level rail {delay ""} {reference ""}} {
    variable Supply
    variable RailShare
    variable PushLimit
    set margin [expr {$RailShare * $Supply}]
    set other [expr {$rail ? 0.0 : $Supply}]
    set target [expr {$rail ? $Supply : 0.0}]
    if {abs($start - $other) > $margin} {
        error [format "crosscheck: %s started at %.4f V, not within %g%% of its other rail, so the run does not test the value" \
            $label $start [expr {100.0 * $RailShare}]]
    }
    if {abs($level - $target) > $margin} {
        return [dict create works 0 text [format "fails (%.4f V at the closing edge)" $level]]
    }
    if {$reference eq ""} {
        return [dict create works 1 text [format "works (%.4f V at the closing edge)" $level]]
    }
    if {$delay <= 0} {
        error "crosscheck: $label reached its rail but the deck gave no clock-to-output delay"
    }
    set push [expr {100.0 * ($delay - $reference) / $reference}]
    set text [format "%.4f V at the closing edge, clock-to-output %.5f ns, %+.1f%%" $level $delay $push]
    if {$push > $PushLimit} {
        return [dict create works 0 text "fails (pushed out, $text)"]
    }
    return [dict create works 1 text "works ($text)"]
}

# Verdict of a value that must work while half of it fails, with the reason
# of a failure
proc ::crosscheck::halving {value_works half_works} {
    set reasons {}
    if {!$value_works} {
        lappend reasons "the stated value fails, so it is too small"
    }
    if {$half_works} {
        lappend reasons "half of it still works, so the stated value is at least 2 times too large"
    }
    if {[llength $reasons]} {
        return [list FAIL [join $reasons {, and }]]
    }
    return [list PASS ""]
}

# Judge the hold deck's figures against the stated hold
proc ::crosscheck::hold_comparison {figures hold} {
    variable HoldCell
    variable HoldTiming
    foreach name {reference_delay value_delay half_delay} {
        if {[dict get $figures $name] != -1 && [dict get $figures $name] <= 0} {
            error "crosscheck: $name of [dict get $figures $name] ns is neither a delay nor -1"
        }
    }
    set reference [outcome "$HoldCell X with A falling after the closing edge" \
        [dict get $figures reference_start] [dict get $figures reference_level] 1 \
        [dict get $figures reference_delay] [dict get $figures reference_delay]]
    if {![dict get $reference works]} {
        error "crosscheck: the reference run of $HoldCell, with A falling after the closing edge, [dict get $reference text]"
    }
    set results [dict create]
    foreach case {value half} {
        dict set results $case [outcome "$HoldCell X with A falling at the $case" \
            [dict get $figures ${case}_start] [dict get $figures ${case}_level] 1 \
            [dict get $figures ${case}_delay] [dict get $figures reference_delay]]
    }
    lassign [halving [dict get $results value works] [dict get $results half works]] verdict reason
    return [dict create name "$HoldCell A $HoldTiming fall" liberty $hold \
        value_works [dict get $results value works] half_works [dict get $results half works] \
        value [dict get $results value text] half [dict get $results half text] \
        verdict $verdict reason $reason]
}

# Judge the pulse-width deck's figures against the stated width. The width
# must work for the pass (Y to ground) and the stop (Y to VDD), and half of it
# must fail for at least one of them.
proc ::crosscheck::pulse_comparison {figures width} {
    variable PulseCell
    variable PulseWidth
    set works [dict create]
    set texts [dict create]
    foreach case {value half} {
        dict set works $case 1
        dict set texts $case {}
        foreach state {pass stop} rail {0 1} {
            set result [outcome "$PulseCell Y of the $state at the $case" \
                [dict get $figures ${state}_${case}_start] [dict get $figures ${state}_${case}_level] $rail]
            if {![dict get $result works]} {
                dict set works $case 0
            }
            dict lappend texts $case "$state [dict get $result text]"
        }
    }
    lassign [halving [dict get $works value] [dict get $works half]] verdict reason
    return [dict create name "$PulseCell CLK $PulseWidth" liberty $width \
        value_works [dict get $works value] half_works [dict get $works half] \
        value [join [dict get $texts value] {, }] half [join [dict get $texts half] {, }] \
        verdict $verdict reason $reason]
}

# Lines of one halving comparison
proc ::crosscheck::halving_lines {comparison} {
    dict with comparison {}
    set words {fails works}
    set lines [list [format "%-26s liberty %9.6f ns  at value %s  at half %s  %s" $name $liberty \
        [lindex $words $value_works] [lindex $words $half_works] $verdict]]
    lappend lines [format "%-26s   at %.6f ns %s" "" $liberty $value]
    lappend lines [format "%-26s   at %.6f ns %s" "" [expr {$liberty / 2.0}] $half]
    if {$reason ne ""} {
        lappend lines [format "%-26s   %s" "" $reason]
    }
    return $lines
}

# Run the hold deck on the ANTP_BUF netlist
proc ::crosscheck::run_hold {netlist hold} {
    variable HoldCell
    variable HoldFigures
    check_subckt $netlist $HoldCell
    set log [run_deck $netlist $HoldCell crosscheck_antp_hold.sp antp_hold {} \
        [dict create hold [dict get $hold hold] data_slew [dict get $hold slew]]]
    return [parse_log $log $HoldFigures $HoldFigures]
}

# Run the pulse-width deck on the ANTN_BUF netlist
proc ::crosscheck::run_pulse {netlist pulse} {
    variable PulseCell
    variable PulseFigures
    check_subckt $netlist $PulseCell
    set log [run_deck $netlist $PulseCell crosscheck_antn_pulse.sp antn_pulse {} \
        [dict create width [dict get $pulse width] setup_rise [dict get $pulse setup_rise] \
            setup_fall [dict get $pulse setup_fall] data_slew [dict get $pulse slew]]]
    return [parse_log $log $PulseFigures $PulseFigures]
}

# ngspice run

proc ::crosscheck::run_deck {netlist {cell ""} {bench crosscheck_ckinv2.sp} {subfolder ""} {others {}} {parameters {}}} {
    variable Root
    variable Cell
    if {$cell eq ""} {
        set cell $Cell
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "crosscheck: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models cornerMOSlv.lib]
    foreach path [list $models [file join $kit .spiceinit] $netlist {*}$others] {
        if {![file readable $path]} {
            error "crosscheck: cannot read $path"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "crosscheck: ngspice is not on the PATH"
    }

    # Write the run folder
    set folder [file join $Root build crosscheck {*}$subfolder]
    file mkdir $folder
    file copy -force [file join $kit .spiceinit] $folder
    set deck [split [read_text [file join $Root bench $bench]] \n]
    set lines [list "* $cell cross-check deck, generated by scripts/crosscheck.tcl from bench/$bench"]
    lappend lines ".lib \"$models\" mos_tt" ".include \"[file normalize $netlist]\""
    foreach path $others {
        lappend lines ".include \"[file normalize $path]\""
    }
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}[lrange $deck 1 end]
    set channel [open [file join $folder crosscheck.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # Run from the folder so that ngspice finds the kit's .spiceinit
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b crosscheck.sp >& crosscheck.log} message]
    } finally {
        cd $here
    }
    set log [read_text [file join $folder crosscheck.log]]
    if {$failed} {
        error "crosscheck: ngspice failed ($message), see [file join $folder crosscheck.log]"
    }
    return $log
}

# Read the FIGURE lines of an ngspice log. Figures named in SIGNED may be
# zero or negative, such as a level near ground.
proc ::crosscheck::parse_log {log {names ""} {signed {}}} {
    variable Figures
    if {$names eq ""} {
        set names $Figures
    }
    set result [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {error|failed} $line]} {
            error "crosscheck: log line $number: $line"
        }
        if {![regexp {^FIGURE\s} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "crosscheck: log line $number: expected FIGURE NAME VALUE, got '$line'"
        }
        lassign $fields - name value
        if {$name ni $names} {
            error "crosscheck: log line $number: unknown figure $name"
        }
        if {[dict exists $result $name]} {
            error "crosscheck: log line $number: $name given twice"
        }
        set value [number $value "log line $number"]
        if {$value <= 0 && $name ni $signed} {
            error "crosscheck: log line $number: $name is not positive"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "crosscheck: log has no $name"
        }
    }
    return $result
}

# Comparison

proc ::crosscheck::compare {name liberty check limit} {
    if {$check <= 0} {
        error "crosscheck: $name cross-check value $check is not positive"
    }
    set difference [expr {100.0 * ($liberty - $check) / $check}]
    set verdict [expr {abs($difference) <= $limit ? "PASS" : "FAIL"}]
    return [list $name $liberty $check $difference $limit $verdict]
}

proc ::crosscheck::line {comparison unit} {
    lassign $comparison name liberty check difference limit verdict
    return [format "%-26s liberty %9.6f %s  cross-check %9.6f %s  diff %+7.2f%%  limit %g%%  %s" \
        $name $liberty $unit $check $unit $difference $limit $verdict]
}

proc ::crosscheck::main {arguments} {
    variable Cell
    variable Slew
    variable Load
    variable Figures
    variable TimingLimit
    variable CapacitanceLimit
    variable AntCell
    variable AntNode
    variable ClosingSlew
    variable ClosingLimit
    variable AntFigures
    variable AntUnits
    variable LeakageStates
    variable HoldCell
    variable HoldTiming
    variable HoldFigures
    variable PulseCell
    variable PulseWidth
    variable PulseFigures
    if {[llength $arguments] != 4} {
        puts "usage: tclsh scripts/crosscheck.tcl LIBERTY CKINV2_NETLIST ANTP_BUF_NETLIST ANTN_BUF_NETLIST"
        puts "CROSSCHECK FAIL"
        return 1
    }
    lassign $arguments liberty netlist ant_netlist antn_netlist

    try {
        # Add up the hand calculation
        puts "crosscheck: pin A capacitance by hand from $netlist"
        set hand [hand_capacitance [read_text $netlist]]
        dict for {term value} [dict get $hand terms] {
            puts [format "crosscheck:   %-26s %7.4f fF" $term [expr {$value * 1e15}]]
        }
        set capacitance [expr {[dict get $hand total] * 1e12}]
        puts [format "crosscheck:   %-26s %7.4f fF" total [expr {$capacitance * 1e3}]]

        # Estimate the closing-edge energy by hand
        puts "crosscheck: $AntCell $AntNode capacitance by hand from $ant_netlist"
        set ant_hand [hand_capacitance [read_text $ant_netlist] $AntCell $AntNode]
        dict for {term value} [dict get $ant_hand terms] {
            puts [format "crosscheck:   %-26s %7.4f fF" $term [expr {$value * 1e15}]]
        }
        puts [format "crosscheck:   %-26s %7.4f fF" total [expr {[dict get $ant_hand total] * 1e15}]]
        set estimate [hand_closing_energy [dict get $ant_hand total]]

        # Check the ANTN_BUF netlist before any run
        check_subckt $antn_netlist ANTN_BUF

        # Read the hold and the pulse width that the second decks run at
        puts "crosscheck: reading $HoldCell pin A $HoldTiming fall_constraint from $liberty at the least data slew"
        set hold [read_hold $liberty]
        puts [format "crosscheck:   hold %g ns at data slew %g ns" [dict get $hold hold] [dict get $hold slew]]
        puts "crosscheck: reading $PulseCell pin CLK $PulseWidth and the setups of A from $liberty at the least data slew"
        set pulse [read_pulse $liberty]
        puts [format "crosscheck:   width %g ns, setup of rising A %g ns, of falling A %g ns, at data slew %g ns" \
            [dict get $pulse width] [dict get $pulse setup_rise] [dict get $pulse setup_fall] [dict get $pulse slew]]

        # Run the deck
        puts "crosscheck: running bench/crosscheck_ckinv2.sp at tt in build/crosscheck"
        set start [clock milliseconds]
        set figures [parse_log [run_deck $netlist]]
        puts [format "crosscheck:   ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        dict for {name value} $figures {
            puts [format "crosscheck:   %-26s %9.6f ns" $name $value]
        }

        # Run the closing-edge deck
        puts "crosscheck: running bench/crosscheck_antp_closing.sp at tt in build/crosscheck/antp_closing"
        set start [clock milliseconds]
        set ant [parse_log [run_deck $ant_netlist $AntCell crosscheck_antp_closing.sp antp_closing] $AntFigures]
        puts [format "crosscheck:   ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach name $AntFigures {
            puts [format "crosscheck:   %-26s %10.6g %s" $name [dict get $ant $name] [dict get $AntUnits $name]]
        }

        # Run the leakage deck
        puts "crosscheck: running bench/crosscheck_ant_leakage.sp at tt in build/crosscheck/ant_leakage"
        set start [clock milliseconds]
        set names [leakage_names]
        set leakage_figures [parse_log [run_deck $ant_netlist "ANTP_BUF and ANTN_BUF leakage" \
            crosscheck_ant_leakage.sp ant_leakage [list $antn_netlist]] $names]
        puts [format "crosscheck:   ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach name $names {
            puts [format "crosscheck:   %-26s %10.6g" $name [dict get $leakage_figures $name]]
        }

        # Run the hold deck
        puts "crosscheck: running bench/crosscheck_antp_hold.sp at tt in build/crosscheck/antp_hold"
        set start [clock milliseconds]
        set hold_figures [run_hold $ant_netlist $hold]
        puts [format "crosscheck:   ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach name $HoldFigures {
            puts [format "crosscheck:   %-26s %10.6g %s" $name [dict get $hold_figures $name] \
                [expr {[string match *_delay $name] ? "ns" : "V"}]]
        }

        # Run the pulse-width deck
        puts "crosscheck: running bench/crosscheck_antn_pulse.sp at tt in build/crosscheck/antn_pulse"
        set start [clock milliseconds]
        set pulse_figures [run_pulse $antn_netlist $pulse]
        puts [format "crosscheck:   ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach name $PulseFigures {
            puts [format "crosscheck:   %-26s %10.6g V" $name [dict get $pulse_figures $name]]
        }
        set halvings [list [hold_comparison $hold_figures [dict get $hold hold]] \
            [pulse_comparison $pulse_figures [dict get $pulse width]]]

        # Read the Liberty
        puts "crosscheck: reading $Cell from $liberty at slew $Slew ns, load $Load pF"
        set table [read_liberty $liberty]
        puts "crosscheck: reading $AntCell pin CLK fall_power from $liberty at slew $ClosingSlew ns"
        set closing [read_closing_energy $liberty]
        puts "crosscheck: reading the leakage of [join [lsort -unique [dict values $LeakageStates]] {, }] from $liberty"
        set leakage [read_leakage $liberty]
    } on error {message} {
        puts "crosscheck: error: [regsub {^crosscheck: } $message {}]"
        puts "CROSSCHECK FAIL"
        return 1
    }

    # Compare
    set failed 0
    set comparisons {}
    foreach name $Figures {
        lappend comparisons [list [compare $name [dict get $table $name] [dict get $figures $name] $TimingLimit] ns]
    }
    foreach name {capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $table pin_A_$name]} {
            lappend comparisons [list [compare pin_A_$name [dict get $table pin_A_$name] $capacitance $CapacitanceLimit] pF]
        }
    }
    lappend comparisons [list [compare "$AntCell CLK fall_power" $closing [dict get $ant closing_energy] $ClosingLimit] pJ]
    foreach comparison [leakage_comparisons $leakage_figures $leakage] {
        lappend comparisons [list $comparison pW]
    }
    foreach item $comparisons {
        lassign $item comparison unit
        puts [line $comparison $unit]
        if {[lindex $comparison end] ne "PASS"} {
            incr failed
        }
    }
    foreach comparison $halvings {
        foreach text [halving_lines $comparison] {
            puts $text
        }
        if {[dict get $comparison verdict] ne "PASS"} {
            incr failed
        }
    }
    puts [format "%-26s hand    %9.6f pJ  cross-check %9.6f pJ  ratio %.2f  not judged" \
        "$AntCell C_AP VDD^2 / 2" $estimate [dict get $ant closing_energy] \
        [expr {$estimate / [dict get $ant closing_energy]}]]
    foreach note [leakage_notes $leakage_figures $leakage] {
        puts $note
    }
    if {$failed} {
        puts "CROSSCHECK FAIL"
        return 1
    }
    puts "CROSSCHECK PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::crosscheck::main $::argv} code]} {
        puts stderr $::errorInfo
        puts "crosscheck: error: internal: $code"
        puts "CROSSCHECK FAIL"
        exit 1
    }
    exit $code
}
