# pMOS gate ending 5 nm inside 0.18 um of the hvtp band

source [file join [file dirname [file normalize [info script]]] .. .. .. .. layout procs.tcl]
namespace eval layout {
begin probe 3
diffusion pdiff 0.20 1.485 0.92 2.165
gate 0.56 1.355 2.295 0.15
finish
}
