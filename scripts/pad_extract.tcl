set cell $env(CELL)
gds readonly true
gds read flat.gds
load $cell
select top cell

# capacitance to any size and no resistance, one flat subcircuit with the layout's port names
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0

# Two ports that the layout joins are written as a zero-volt source between them, so that the port check
# can name the short.
ext2spice short voltage
ext2spice -o $cell.spice
quit -noprompt
