# ASTEL netgen setup: the kit's own sky130 setup, then ignore the extracted
# parasitic capacitors (class c) so only devices and connectivity are compared.
# Placeholder @KIT_SETUP@ is filled in by astel/netlist/extract.py.
source @KIT_SETUP@
ignore class c
