# etile-serdes netgen setup: the kit's setup first, then our additions.
#
# Called by etile/lvs_netgen.py as the setup argument of "netgen -batch lvs".
# The kit file is found through PDK_ROOT and PDK (etile.kit.env() sets both),
# at the path named in specification process.netgen_setup.
#
# What the kit's setup does not do and we need:
#  - It deletes Nx and Ny of npn13G2, so an npn13G2 with the wrong number of
#    emitters passes. Here Nx is put back as an integer property that must be
#    equal, for both circuits.
#  - It looks device names up with their case (npn13G2), while Magic writes
#    npn13g2. Here the names are matched without regard to case.
# Nothing the kit sets is loosened: no tolerance is added or widened.

set etile_kit_setup [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen ihp-sg13g2_setup.tcl]
if {![file readable $etile_kit_setup]} {
    puts stderr "ETILE-SETUP-ERROR: kit netgen setup not found: $etile_kit_setup"
    exit 2
}
source $etile_kit_setup

set etile_hbts {npn13g2}
foreach etile_c {1 2} {
    foreach etile_cell [cells list -all -circuit$etile_c] {
        if {[lsearch -exact -nocase $etile_hbts $etile_cell] < 0} { continue }
        # delete whatever Nx the kit left (none, or Magic's), then add it back
        # as an integer compared exactly
        catch {property "-circuit$etile_c $etile_cell" delete Nx}
        property "-circuit$etile_c $etile_cell" add {Nx integer 0}
        puts stdout "ETILE-SETUP: Nx of $etile_cell (circuit$etile_c) is an exact integer property"
    }
}
