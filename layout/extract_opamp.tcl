# ==============================================================================
# extract_opamp.tcl : Magic extraction of the drawn opamp, fingers merged
# ==============================================================================
crashbackups stop
drc off
gds read olavex_opamp.gds
load olavex_opamp
select top cell
expand

# Flat, as the sign-off extracts it: extracted through the hierarchy of
# finger cells, Magic counts a net's diffusion area many times over.
flatten olavex_opamp_flat
load olavex_opamp_flat
select top cell

# capacitance only, every coupling kept
extract do local
extract no resistance
extract do aliases
extract all

# every finger, for the junction areas, then the fingers of one size merged
# into one device with m
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o olavex_opamp.fingers.spice
ext2spice merge conservative
ext2spice -o olavex_opamp.merged.spice
quit -noprompt
