# Kit set-up, then our own cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Netlist a leaf as a .subckt
set top_is_subckt 1
set netlist_type spice
