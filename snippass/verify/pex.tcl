# Magic parasitic (C-only) extraction of one cell. Driven by pex.py, which sets:
#   gds, cdl, cell, out  (Tcl variables, passed with -rcfile then `source`)
# readspice before load fixes the port order to the CDL's (KIT-NOTES).
gds read $gds
readspice $cdl
load $cell
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $out
quit -noprompt
