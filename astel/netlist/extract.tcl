# ASTEL layout extraction of one cell (Magic batch, fed on stdin).
# Placeholders @...@ are filled in by astel/netlist/extract.py.
drc off
crashbackups stop
load @MAG@
select top cell
extract path @WORKDIR@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p @WORKDIR@ -o @OUT@
quit -noprompt
