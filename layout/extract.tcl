# Capacitance-only extraction of CELL (from the environment), one device a finger, for merge_fingers.py
set cell $env(CELL)
gds read ../layout/$cell.gds
load $cell
select top cell
expand

# Flattened first: extracted with its generated devices as subcells, a block's nets carried up to half as
# much junction area again as was drawn.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
load $cell
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.raw.spice
quit -noprompt
