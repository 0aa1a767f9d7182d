#!/usr/bin/env tclsh
# Surrogate transient bench

source [file join [file dirname [file normalize [info script]]] surrogate.tcl]
bench::main surrogate_tr {surrogate::main tr}
