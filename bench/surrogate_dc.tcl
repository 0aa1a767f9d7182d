#!/usr/bin/env tclsh
# Surrogate DC bench

source [file join [file dirname [file normalize [info script]]] surrogate.tcl]
bench::main surrogate_dc {surrogate::main dc}
