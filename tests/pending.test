# Pending check tests

lappend auto_path [file join [file dirname [info script]] .. lib]
package require tcltest 2
namespace import ::tcltest::*

# Name each test as it passes
configure -verbose {body pass error} {*}$argv

# Work from the repository root
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require ucpadmod::flow
package require ucpadmod::model
package require ucpadmod::liberty
package require ucpadmod::libread

# Make a scratch folder
set scratch build/test-tmp/flow
file delete -force $scratch
file mkdir $scratch

# Check the pending list against the built benches
puts "flow: checking the pending list rule"
set config {[[bench]]
name = "kit"
command = "bin/ucpadmod kit"

[[bench]]
name = "padin"
command = "bin/ucpadmod padin"
}

test flow-6.1 {a built accuracy gate on the pending list fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:pad_to_in  missed by 1.2\n" $config
} -returnCodes error -match glob -result {*accuracy gate pad_to_in stands on the list*}

test flow-6.2 {an accuracy gate whose bench is not built may stand on the list} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:heldout_iv  not built yet\n" $config
} -result {}

test flow-6.9 {with the heldout bench built, its V-t rows may stand on the list and its I-V row may not} -body {
    set with_heldout "$config\n\[\[bench\]\]\nname = \"heldout\"\ncommand = \"bin/ucpadmod heldout\"\n"
    list [::ucpadmod::flow::CheckPending \
            "gpiov2:spec:heldout_vt_time  not built yet\ngpiov2:spec:heldout_vt_voltage  not built yet\n" \
            $with_heldout] \
        [catch {::ucpadmod::flow::CheckPending "gpiov2:spec:heldout_iv  missed\n" $with_heldout} message] \
        [string match {*accuracy gate heldout_iv stands on the list*} $message]
} -result {{} 1 1}

test flow-6.3 {the kit median on the list fails while the kit bench is built} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:kit_median  10.4 %\n" $config
} -returnCodes error -match glob -result {*kit_median*}

test flow-6.4 {a row without a reason fails} -body {
    ::ucpadmod::flow::CheckPending "ucpadmod:band:1v8\n" $config
} -returnCodes error -match glob -result {*needs a key and a reason*}

test flow-6.5 {a key without a check fails} -body {
    ::ucpadmod::flow::CheckPending "ucpadmod  not built yet\n" $config
} -returnCodes error -match glob -result {*neither NAME:CHECK*}

# Configuration with the outpad bench and its spec row at a given bound
proc outpad_config {bound} {
    return "$::config\n\[\[bench\]\]\nname = \"outpad\"\ncommand = \"bin/ucpadmod outpad\"\n\n\[\[spec\]\]\nname = \"out_to_pad\"\nfigure = \"outpad.error_ratio\"\nmax = $bound\n"
}

test flow-6.6 {a row on signoff's arcs run may stand while outpad stands in at 1} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.0]
} -result {}

test flow-6.10 {a row on signoff's arcs run fails without the outpad bench} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" $config
} -returnCodes error -match glob -result {*needs the outpad bench and the spec row out_to_pad*}

test flow-6.11 {a row on signoff's arcs run fails with out_to_pad just above 1} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.01]
} -returnCodes error -match glob -result {*spec row out_to_pad with max = 1.0*}

test flow-6.12 {a row on signoff's arcs run fails with a garbled bound} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:cell/tt/run  tool: did not finish\n" [outpad_config 1.0x]
} -returnCodes error -match glob -result {*spec row out_to_pad*}

test flow-6.13 {SpecMax reads the bound of the named row only} -body {
    list [::ucpadmod::flow::SpecMax [outpad_config 0.5] out_to_pad] \
        [::ucpadmod::flow::SpecMax [outpad_config 0.5] pad_to_in]
} -result {0.5 -1}

test flow-6.7 {a row on signoff's arcs check that names a table item fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs:*capacitance/PAD*  tool: reads low\n" $config
} -returnCodes error -match glob -result {*arcs row * names no run item*}

test flow-6.8 {a row on signoff's whole arcs check fails} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:arcs  tool: slow\n" $config
} -returnCodes error -match glob -result {*arcs row gpiov2:arcs names no run item*}

test flow-6.9 {the OUT to PAD gate on the list fails while its bench is built} -body {
    ::ucpadmod::flow::CheckPending "gpiov2:spec:out_to_pad  1.3\n" \
        "$config\n\[\[bench\]\]\nname = \"outpad\"\n"
} -returnCodes error -match glob -result {*accuracy gate out_to_pad stands on the list*}

# Remove the scratch folder
file delete -force $scratch
catch {file delete build/test-tmp}

# Left-out training jobs and their rows
test flow-6.14 {a left-out training job with its row passes} -body {
    ::ucpadmod::flow::CheckSkipped "ucpadmod:training:arcs_g1_c2_l1  did not converge\n" {skipped arcs_g1_c2_l1}
} -result {}

test flow-6.15 {a left-out training job without its row fails} -body {
    ::ucpadmod::flow::CheckSkipped "ucpadmod:training:arcs_g1_c0_l1  did not converge\n" {skipped arcs_g1_c2_l1}
} -returnCodes error -result {the training job arcs_g1_c2_l1 is left out of the committed data but has no row ucpadmod:training:arcs_g1_c2_l1}

test flow-6.16 {training data without a skipped header fail} -body {
    ::ucpadmod::flow::CheckSkipped "" {band 3v3}
} -returnCodes error -result {the training data name no skipped jobs, not even none}

test flow-6.17 {training data that leave out nothing pass an empty list} -body {
    ::ucpadmod::flow::CheckSkipped "" {skipped {}}
} -result {}

test pending-9.1 {every I-V table left out of the IBIS files needs its row} -body {
    set text "ucpadmod:ibis:gnd_clamp      left out: ratio 4.66\nucpadmod:ibis:power_clamp    left out\n"
    list [::ucpadmod::flow::CheckLeftOut $text {gnd_clamp power_clamp}] \
        [catch {::ucpadmod::flow::CheckLeftOut $text {gnd_clamp power_clamp pullup}} message] $message
} -result {{} 1 {the IBIS files leave out the pullup table, which has no row ucpadmod:ibis:pullup}}

test pending-9.2 {a row without a reason does not count} -body {
    ::ucpadmod::flow::CheckLeftOut "ucpadmod:ibis:gnd_clamp\n" {gnd_clamp}
} -returnCodes error -result {the IBIS files leave out the gnd_clamp table, which has no row ucpadmod:ibis:gnd_clamp}

test pending-9.3 {a refused interval whose row stands passes and one whose row is missing fails} -body {
    set text "ucpadmod:ibis:iv_cold      the I-V model misses from -40 C to 1.25 C\n"
    list [::ucpadmod::flow::CheckRefused $text {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold}}}] \
        [catch {::ucpadmod::flow::CheckRefused $text {3v3 {{-40 1.25 ucpadmod:ibis:iv_cool}}}} message] $message
} -result {{} 1 {the 3v3 band refuses the temperatures from -40 C to 1.25 C by the row ucpadmod:ibis:iv_cool, which the list does not hold}}

test pending-9.4 {a row without a reason does not hold a refused interval} -body {
    ::ucpadmod::flow::CheckRefused "ucpadmod:ibis:iv_cold\n" {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold}}}
} -returnCodes error -result {the 3v3 band refuses the temperatures from -40 C to 1.25 C by the row ucpadmod:ibis:iv_cold, which the list does not hold}

test pending-9.5 {a refused interval with a garbled row name fails} -body {
    ::ucpadmod::flow::CheckRefused "iv_cold  misses\n" {3v3 {{-40 1.25 iv_cold}}}
} -returnCodes error -result {refused interval 1 of the 3v3 band names the row 'iv_cold', which is no NAME:CHECK:ITEM key}

test pending-9.7 {pending -check fails on a refused interval whose row is missing and passes with it} -setup {
    set saved $::ucpadmod::band::refused
    set folder build/test-tmp/pending
    file mkdir $folder
    set list [file join $folder pending]
    set f [open $list w]
    puts $f "ucpadmod:ibis:iv_cold      the I-V model misses from -40 C to 1.25 C"
    close $f
} -body {
    puts "pending: running pending -check with a refused interval"
    set ::ucpadmod::band::refused {3v3 {{-40 1.25 ucpadmod:ibis:iv_cold}}}
    set standing [catch {::ucpadmod::flow::pending [list -check -list $list]} first]
    set ::ucpadmod::band::refused {3v3 {{-40 1.25 ucpadmod:ibis:iv_cool}}}
    set missing [catch {::ucpadmod::flow::pending [list -check -list $list]} second]
    list $standing $first $missing $second
} -cleanup {
    set ::ucpadmod::band::refused $saved
    file delete -force $folder
    catch {file delete build/test-tmp}
} -result {0 {} 1 {the 3v3 band refuses the temperatures from -40 C to 1.25 C by the row ucpadmod:ibis:iv_cool, which the list does not hold}}

test pending-9.6 {the committed list holds the row of every refused interval} -body {
    puts "pending: checking the refused intervals against signoff/pending"
    ::ucpadmod::flow::CheckRefused [::ucpadmod::flow::Read signoff/pending] $::ucpadmod::band::refused
} -result {}

cleanupTests
