# Model bench: the model's parameters from block runs, then its codes against the transistors'

namespace eval ::model_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable inputs {0125 0150 0175}
}
source [file join $::model_bench::root meas ramp_inl.tcl]

proc ::model_bench::fail {message} {
    return -code error -errorcode MODEL_BENCH [string map {\n " "} $message]
}

# The numbers printed as "name = number" under each of names in text
proc ::model_bench::figures {text names {source "the log"}} {
    set result {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {![llength $lines]} {
            fail "$source prints no $name"
        }
        set value [lindex $lines end]
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            fail "$source prints $name as \"$value\""
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# The five parameters from the block runs' figures
# C follows from the ramp current and the fitted slope, so it holds every capacitance that
# the ramp charges, the comparator's input included. td is the mean of the two delays.
proc ::model_bench::parameters {source ramp delay} {
    set current [dict get $source current_a]
    set slope [dict get $ramp slope_v_per_s]
    if {$current <= 0 || $slope <= 0} {
        fail "the ramp current ($current A) and slope ($slope V/s) must both be positive"
    }
    dict create \
        CURRENT $current \
        CAPACITANCE [expr {$current / $slope}] \
        ROUT [dict get $source rout_ohm] \
        DELAY [expr {([dict get $delay delay_0125_ns] + [dict get $delay delay_0175_ns]) * 0.5e-9}] \
        RELEASE [dict get $ramp release_v]
}

# Largest code difference between two dicts of codes
proc ::model_bench::difference {transistor model} {
    variable inputs
    set worst 0
    foreach input $inputs {
        set gap [expr {abs([dict get $model code_$input] - [dict get $transistor code_$input])}]
        if {$gap > $worst} {
            set worst $gap
        }
    }
    return $worst
}

# The subcircuits that the corner's netlist defines
# A cell listed for the bench is defined there, as its extraction where it is drawn, and its
# own file must not define it a second time.
proc ::model_bench::netlist_cells {} {
    global env
    variable netlist_cells
    if {![info exists netlist_cells]} {
        set in [open $env(SIGNOFF_NETLIST)]
        set netlist_cells [lmap {line name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $in]] {set name}]
        close $in
    }
    return $netlist_cells
}

# A project file's lines, with its includes of project files in place and $ROOT and $PDK_ROOT
# written out, since d_cosim takes its library path as it stands.
# ngspice lowercases the deck, d_cosim's path too, so each file that d_cosim loads gets a link
# in the working folder and the deck names the link.
proc ::model_bench::expand {file} {
    global env
    variable root
    set in [open [file join $root $file]]
    set lines [split [read $in] \n]
    close $in
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> inner]} {
            if {[regexp {^cells/(\w+)\.spice$} $inner -> cell] && $cell in [netlist_cells]} {
                lappend result "* $cell from the corner's netlist"
                continue
            }
            lappend result {*}[expand $inner]
            continue
        }
        if {[regexp {sim_args=\["\$ROOT/([^"]+)"\]} $line -> target]} {
            set link cosim_[string tolower [file tail $target]]
            file delete $link
            file link -symbolic $link [file join $root $target]
            set line [string map [list "\$ROOT/$target" ./$link] $line]
        }
        lappend result [string map [list {$ROOT} $root {$PDK_ROOT} $env(PDK_ROOT)] $line]
    }
    return $result
}

# Run a deck of the project with the corner's header and netlist ahead of its body
proc ::model_bench::simulate {name deck names} {
    global env
    set lines [expand $deck]
    set out [open $name.sp w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        fail "$deck failed at this corner: $message"
    }
    set in [open $name.log]
    set text [read $in]
    close $in
    return [figures $text $names $name.log]
}

# The model's codes for the conversion deck's inputs, built and run in the current folder
proc ::model_bench::convert {parameters} {
    variable root
    set options {}
    dict for {name value} $parameters {
        lappend options -Pmodel_conversion.$name=$value
    }
    if {[catch {
        exec iverilog -g2012 -o model.vvp {*}$options \
            [file join $root model adc_core_model.sv] [file join $root rtl ramp_ctrl.sv] \
            [file join $root benches model model_adc.sv] \
            [file join $root benches model model_conversion.sv] 2>@1
        exec vvp -n model.vvp > model.log 2>@1
    } message]} {
        fail "the model's conversion failed: $message"
    }
    set in [open model.log]
    set text [read $in]
    close $in
    return [figures $text {code_0125 code_0150 code_0175} model.log]
}

proc ::model_bench::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    cd $env(SIGNOFF_DIR)

    # Block runs
    # The ramp run starts from 0.09 V, where the switch's resistance and the coupling at
    # release are those at the conversion's 0.1 V within a few uV.
    set source [simulate source benches/model/source.sp {current_a rout_ohm}]
    simulate ramp benches/ramp_inl.sp {}
    set ramp [::ramp_inl::measure [::ramp_inl::read_data ramp.dat]]
    set delay [simulate delay benches/comparator_delay.sp {delay_0125_ns delay_0175_ns}]
    set parameters [parameters $source $ramp $delay]

    # Transistor conversion
    set transistor [simulate conversion benches/conversion.sp {code_0125 code_0150 code_0175}]

    # Model conversion
    set out [open parameters.txt w]
    dict for {name value} $parameters {
        puts $out "$name $value"
    }
    close $out
    set model [convert $parameters]

    # Figures
    dict with parameters {
        puts [format "current_na = %.5g" [expr {$CURRENT * 1e9}]]
        puts [format "capacitance_pf = %.5g" [expr {$CAPACITANCE * 1e12}]]
        puts [format "rout_gohm = %.4g" [expr {$ROUT * 1e-9}]]
        puts [format "delay_ns = %.4g" [expr {$DELAY * 1e9}]]
        puts [format "release_mv = %.4g" [expr {$RELEASE * 1e3}]]
    }
    dict for {name value} $transistor {
        puts [format "transistor_%s = %d" $name [expr {int($value)}]]
    }
    dict for {name value} $model {
        puts [format "model_%s = %d" $name [expr {int($value)}]]
    }
    puts "code_difference_lsb = [expr {int([difference $transistor $model])}]"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::model_bench::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
