# ==============================================================================
# mim_unit.tcl  One MIM device drawn alone and extracted
# ==============================================================================
# Size and folder come from MIM_W, MIM_L and MIM_DIR, because Magic's own
# options sit in $argv. The device is flattened into its own top cell, so the
# extraction sees its plates as in the flattened core.

units internal
snap internal
set folder $env(MIM_DIR)
file mkdir $folder
cd $folder

load mim_parent
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $env(MIM_W) l $env(MIM_L)]
box values 0 0 0 0
getcell $cell child 0 0 parent 0 0
select top cell
expand
flatten mim_unit
load mim_unit

# Extraction as for the core: capacitance only, no threshold
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o mim_unit.spice
quit -noprompt
