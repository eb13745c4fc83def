# Capacitance extraction of the drawn tx_outstage for the benches, with parallel fingers merged
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# Fingers of one size on the same nets become one instance with m, which ngspice evaluates once.
# Unmerged, the 116 transistors are 1318 instances and the lane costs half as much again.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $out
load tx_outstage
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o tx_outstage.spice
quit -noprompt
