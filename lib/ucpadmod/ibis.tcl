# IBIS writer, reader and checks

package require Tcl 8.6
package provide ucpadmod::ibis 1.0

namespace eval ::ucpadmod::ibis {
    namespace export write read quality peer compare agree format_number parse_number

    # Scale suffixes of IBIS and their decades
    variable suffixes {T 12 G 9 M 6 k 3 {} 0 m -3 u -6 n -9 p -12 f -15}

    # Significant digits of every number, raised per table where needed
    variable digits 7

    # IBIS's limit of rows in an I-V table
    variable row_limit 100

    # Longest line and name that IBIS allows
    variable line_limit 120
    variable name_limit 40
    variable pin_limit 5

    # Width of the first column, which holds the keywords
    variable first_width 20

    # Order and keyword of the I-V tables
    variable iv_tables {pulldown Pulldown pullup Pullup gnd_clamp {GND Clamp} power_clamp {POWER Clamp}}

    # Model types of IBIS 5.0 that this writer accepts
    variable model_types {Input Output I/O 3-state Open_drain I/O_open_drain Open_sink
        I/O_open_sink Open_source I/O_open_source Terminator}

    # Tables each model type needs, and the types that receive or drive
    variable needed_tables {
        Output {pulldown pullup} I/O {pulldown pullup} 3-state {pulldown pullup}
        Open_drain pulldown I/O_open_drain pulldown Open_sink pulldown I/O_open_sink pulldown
        Open_source pullup I/O_open_source pullup Input {} Terminator {}
    }
    variable receivers {Input I/O I/O_open_drain I/O_open_sink I/O_open_source}
    variable drivers {Output I/O 3-state Open_drain I/O_open_drain Open_sink I/O_open_sink
        Open_source I/O_open_source}

    # Keys of the data dict
    variable file_keys {file_name file_rev source notes disclaimer date component manufacturer
        package pins selector models ibis_ver}
    variable required_file_keys {file_name file_rev source notes component manufacturer
        package pins selector models}
    variable model_keys {name model_type polarity enable vinl vinh vmeas vref cref rref c_comp
        temperature voltage pulldown pullup gnd_clamp power_clamp ramp}
    variable scalar_keys {vinl vinh vmeas vref cref rref}
    variable scalar_names {vinl Vinl vinh Vinh vmeas Vmeas vref Vref cref Cref rref Rref}

    # Checks of the IBIS Quality Specification that quality applies.  The
    # header checks, the timing test load and the presence of Vinl and Vinh
    # are numbered as in IQ 1.0, whose levels 0 and 1 hold them and which
    # IQ 2.0 and 3.0 no longer list as checks of their own.  Every other
    # check is numbered as in IQ 3.0.
    variable checks {
        {1.0 2.7}    {LEVEL 0} {[Source] is complete}
        {1.0 2.8}    {LEVEL 0} {[Notes] is complete}
        {1.0 4.1.13} {LEVEL 1} {[Model] timing test load subparameters complete}
        {1.0 4.2.1}  {LEVEL 0} {[Model] Vinl and Vinh complete}
        {3.0 2.1}    {LEVEL 1} {IBIS file passes IBISCHK}
        {3.0 3.1.1}  {LEVEL 2} {[Package] must have typ/min/max values}
        {3.0 3.1.2}  {LEVEL 2} {[Package] model values must be reasonable}
        {3.0 4.1}    {LEVEL 2} {[Model Selector] entries have reasonable descriptions}
        {3.0 4.2}    {LEVEL 2} {Default [Model Selector] entries are consistent}
        {3.0 5.1.1}  {LEVEL 2} {[Model] parameters have correct typ/min/max order}
        {3.0 5.1.2}  {LEVEL 2} {[Model] C_comp is reasonable}
        {3.0 5.1.3}  {LEVEL 2} {[Temperature Range] is reasonable}
        {3.0 5.1.4}  {LEVEL 2} {[Voltage Range] or [* Reference] is reasonable}
        {3.0 5.2.1}  {LEVEL 3} {[Model] Vinl and Vinh reasonable}
        {3.0 5.3.1}  {LEVEL 2} {I-V tables have correct typ/min/max order}
        {3.0 5.3.2}  {LEVEL 2} {[Pullup] voltage sweep range is correct}
        {3.0 5.3.3}  {LEVEL 2} {[Pulldown] voltage sweep range is correct}
        {3.0 5.3.4}  {LEVEL 2} {[POWER Clamp] voltage sweep range is correct}
        {3.0 5.3.5}  {LEVEL 2} {[GND Clamp] voltage sweep range is correct}
        {3.0 5.3.6}  {LEVEL 2} {I-V tables do not exhibit stair-stepping}
        {3.0 5.6.2}  {LEVEL 3} {Vref consistent for Open-drain, Open-source, and ECL Model_types}
    }

    # Limits of IQ 3.0 3.1.2 (signal pins) and 5.1.2
    variable package_limits {r 10.0 l 100e-9 c 100e-12}
    variable c_comp_limit 20e-12

    # Peer: the Python of the environment that .ci/install makes, and the script
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable peer_python [file join $root build pyibis bin python]
    variable peer_script [file join $root lib ucpadmod ibis_peer.py]

    # Relative agreement of the own reader and the peer
    variable agreement 1e-9
}

# Format a number with IBIS's scale suffixes
#
# The mantissa lies in [1, 1000) and keeps the given number of significant
# digits, less trailing zeros.  Magnitudes outside the suffixes' range take
# an exponent instead.
proc ::ucpadmod::ibis::format_number {value {count {}}} {
    variable digits
    variable suffixes
    if {$count eq ""} {
        set count $digits
    }
    if {![string is integer -strict $count] || $count < 1 || $count > 17} {
        error "digits: '$count' is not a count of 1 to 17"
    }
    Finite $value number

    # Round first, so that 999.9995m at six digits becomes 1
    if {$value == 0} {
        return 0
    }
    set sign [expr {$value < 0 ? "-" : ""}]
    set rounded [format %.*e [expr {$count - 1}] [expr {abs($value)}]]
    regexp {^([0-9])\.?([0-9]*)e([-+][0-9]+)$} $rounded -> lead rest exponent
    set mantissa $lead$rest
    scan $exponent %d exponent

    # Use an exponent outside T to f
    if {$exponent > 14 || $exponent < -15} {
        set fraction [string trimright $rest 0]
        set text $lead
        if {$fraction ne ""} {
            append text . $fraction
        }
        return "$sign${text}e$exponent"
    }

    # Split the digits at the decade of the suffix
    set decade [expr {$exponent >= 12 ? 12 : 3 * int(floor($exponent / 3.0))}]
    set whole [expr {$exponent - $decade + 1}]
    while {[string length $mantissa] < $whole} {
        append mantissa 0
    }
    set integer [string range $mantissa 0 [expr {$whole - 1}]]
    set fraction [string trimright [string range $mantissa $whole end] 0]
    set text $integer
    if {$fraction ne ""} {
        append text . $fraction
    }
    foreach {suffix power} $suffixes {
        if {$power == $decade} {
            return "$sign$text$suffix"
        }
    }
    error "no suffix for decade $decade"
}

# Read a number written with an IBIS scale suffix or an exponent
proc ::ucpadmod::ibis::parse_number {text} {
    variable suffixes
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+)(?:([eE][-+]?[0-9]+)|([TGMkmunpf]))?$} $text \
            -> mantissa exponent suffix]} {
        error "cannot read number '$text'"
    }
    if {$suffix ne ""} {
        set exponent e[dict get $suffixes $suffix]
    }
    return [expr {double("$mantissa$exponent")}]
}

# Fail unless a value is a finite number
proc ::ucpadmod::ibis::Finite {value what} {
    if {![string is double -strict $value] || [catch {expr {$value - $value}} zero]
            || $zero != 0} {
        error "$what: '$value' is not a finite number"
    }
    return $value
}

# Fail unless a value is three finite numbers
proc ::ucpadmod::ibis::Triple {value what} {
    if {[catch {llength $value} count] || $count != 3} {
        error "$what: '$value' is not three numbers (typ min max)"
    }
    foreach number $value column {typ min max} {
        Finite $number "$what $column"
    }
    return $value
}

# Load the writer, the reader, the quality checks and the peer comparison
source [file join [file dirname [info script]] ibis_write.tcl]
source [file join [file dirname [info script]] ibis_read.tcl]
source [file join [file dirname [info script]] ibis_quality.tcl]
source [file join [file dirname [info script]] ibis_peer.tcl]
