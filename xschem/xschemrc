# Repository rcfile: kit symbols, xschem's own devices and this folder, nothing from HOME
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {PDK_ROOT is not set}
  exit 3
}
if {[info exists env(PDK)] && $env(PDK) ne {}} {set PDK $env(PDK)} else {set PDK sky130A}
set PDK_ROOT $env(PDK_ROOT)
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $PDK_ROOT/$PDK/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
set netlist_dir [pwd]
