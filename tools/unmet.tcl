#!/usr/bin/env tclsh
# Print the unmet list (spec/shortfalls.txt): a count per kind, then one entry a line.
#   tclsh tools/unmet.tcl
source [file join [file dirname [file normalize [info script]]] pv.tcl]
pv::print_unmet
