# guetrim's xschem set-up: the kit's rc (which reads $PDK), then this folder for the project's own
# symbols and leaves. Run from the project's root (make netlist does).
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[pwd]/xschem
set netlist_dir [pwd]/build/netlist
set undo_type memory
