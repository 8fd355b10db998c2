# Kit setup, then this library

# Resolve our own folder before the kit rc runs, because sourcing it changes [info script].
set primitive_symbol_dir [file dirname [file normalize [info script]]]

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$primitive_symbol_dir
