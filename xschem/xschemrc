# vicsize xschem setup

# Set the kit before the kit's own file reads it, because the machine
# default of PDK names another kit.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's schematics and symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
