# pMOS gate ending exactly 0.18 um below the hvtp band

source [file join [file dirname [file normalize [info script]]] .. .. .. .. layout procs.tcl]
namespace eval layout {
begin probe 3
diffusion pdiff 0.20 1.485 0.92 2.16
gate 0.56 1.355 2.29 0.15
finish
}
