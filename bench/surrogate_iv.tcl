#!/usr/bin/env tclsh
# Surrogate I-V bench

source [file join [file dirname [file normalize [info script]]] surrogate.tcl]
bench::main surrogate_iv {surrogate::main iv}
