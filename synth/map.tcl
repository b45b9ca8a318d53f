# Map a small design around the macro with a written library; the macro must stay one cell.
# yosys -c synth/map.tcl -- MACRO_LIB CELL_LIB DESIGN
yosys -import

if {[llength $argv] != 3} {
    error "usage: yosys -c synth/map.tcl -- MACRO_LIB CELL_LIB DESIGN"
}
lassign $argv macro_lib cell_lib design
foreach file [list $macro_lib $cell_lib $design] {
    if {![file readable $file]} {
        error "cannot read $file"
    }
}

read_liberty -lib $macro_lib
read_liberty -lib $cell_lib
read_verilog $design
synth -top macro_user
dfflibmap -liberty $cell_lib
abc -liberty $cell_lib
opt_clean
check -assert
select -assert-count 1 t:sky130_sram_1kbyte_1rw1r_8x1024_8
select -assert-none t:\$_*
stat -liberty $cell_lib
