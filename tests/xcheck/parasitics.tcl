# tests/xcheck's own extraction of the layouts (not flow/pex.tcl): Magic's
# extractor on each GDS, with the kit's nominal extraction style and the
# capacitance it extracts (area/perimeter to substrate, coupling) named here
# rather than taken from defaults.  No ext2spice: tests/xcheck/parasitics.py
# reads the CELL.ext files this writes into the current folder.
# Environment: XCHECK_LAYOUTS = "CELL GDS CELL GDS ..." (one Magic run for all).
if {[catch {
    extract style ngspice()
    extract do capacitance
    extract do coupling
    foreach {cell gds} $env(XCHECK_LAYOUTS) {
        gds read $gds
        load $cell
        select top cell
        extract all
    }
} msg]} {
    puts "xcheck extraction error: $msg"
    exit 1
}
quit -noprompt
