# Flat extraction of one cell for ngspice; the device order of the .sim and .spice files is the same.
gds read $env(NAVAP_GDS)
load $env(NAVAP_CELL)
select top cell
extract all
ext2sim labels on
ext2sim
if {$env(NAVAP_RC)} {
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $env(NAVAP_SPICE)
quit -noprompt
