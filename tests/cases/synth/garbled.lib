library(garbled) {
    cell(sky130_sram_1kbyte_1rw1r_8x1024_8) {
        pin(clk0) { direction : input ;
