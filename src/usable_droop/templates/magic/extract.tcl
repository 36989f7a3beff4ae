# Extract one cell's netlist from a read-only copy of its layout in a scratch folder.
# Capacitances only (no resistance extraction). `ext2spice lvs off` resets cthresh, so cthresh is set
# after it (kit and tool facts, "Magic: a cell's netlist from its layout").
load ${cell}
select top cell
extract all
ext2spice lvs off
ext2spice cthresh 0
ext2spice -o ${output}
quit -noprompt
