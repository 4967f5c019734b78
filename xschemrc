# ------------------------------------------------------------------------------
# xschemrc               kit set-up plus the project's leaf cells
# ------------------------------------------------------------------------------

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
