# Cases for the PMOS model names that the handover bench switches

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::pmos_models_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. benches pmos_models.tcl]
    variable cases [file join $here cases]
}

test pmos-models-listed {the PMOS devices' models, lower case and sorted, and no NMOS or unused model} -body {
    exec tclsh $::pmos_models_test::script [file join $::pmos_models_test::cases pmos_listing.txt]
} -result "xcore.x12:sg13g2_lv_pmos_psp\nxcore.x5:sg13g2_lv_pmos_psp"

test pmos-models-no-listing {a listing that ngspice did not write fails} -body {
    catch {exec tclsh $::pmos_models_test::script [file join $::pmos_models_test::cases pmos_absent.txt]}
} -result 1

cleanupTests
