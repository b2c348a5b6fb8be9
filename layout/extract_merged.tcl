# Capacitance extraction of the output stage with parallel fingers merged (make merged)

set gdsfile [file normalize build/layout/output_stage.gds]
set outdir [file normalize build/merged]

crashbackups stop
drc off
file mkdir $outdir
cd $outdir

# flat copy of the drawn cell
gds read $gdsfile
if {[cellname list exists output_stage] eq 0} {
    puts "extract_merged: no cell output_stage in $gdsfile"
    quit -noprompt
}
load output_stage
select top cell
expand
flatten output_stage_flat
load output_stage_flat
select top cell

# capacitance only
extract do local
extract do aliases
extract no resistance
extract all

# netlist settings
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0

# Both netlists come from the same extraction. Magic gives a merged instance the junction areas of
# its first finger, so classe.extraction takes each finger's areas from the unmerged one.
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge conservative
ext2spice -o magic_merged.spice
quit -noprompt
