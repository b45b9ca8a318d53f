// Writes a word and reads it on both ports, then deselects both: dout0 shows the word while it is
// written, and dout holds the read word until a selected cycle or a new column.
`timescale 1ns/1ps

module deselect_tb;
    reg        clk = 0;
    reg        csb0 = 1, web0 = 1, mask = 1, csb1 = 1;
    reg  [9:0] addr0 = 0, addr1 = 0;
    reg  [7:0] din0 = 0;
    wire [7:0] dout0, dout1;
    integer    errors = 0;

    sky130_sram_1kbyte_1rw1r_8x1024_8 dut (
        .clk0(clk), .csb0(csb0), .web0(web0), .\wmask0[0] (mask), .addr0(addr0), .din0(din0), .dout0(dout0),
        .clk1(clk), .csb1(csb1), .addr1(addr1), .dout1(dout1));

    always #10 clk = ~clk;

    task expect_out(input [7:0] value, input [8*24-1:0] what);
        if (dout0 !== value || dout1 !== value) begin
            $display("FAIL %0s at %0t: dout0 %h dout1 %h, expected %h", what, $time, dout0, dout1, value);
            errors = errors + 1;
        end
    endtask

    // Inputs change on the falling edge, half a cycle before the rising edge that registers them
    initial begin
        @(negedge clk) csb0 = 0; web0 = 0; addr0 = 3; din0 = 8'ha5;
        @(negedge clk) web0 = 1; csb1 = 0; addr1 = 3;
        #5 if (dout0 !== 8'ha5) begin
            $display("FAIL write at %0t: dout0 %h, expected the written a5", $time, dout0);
            errors = errors + 1;
        end
        @(negedge clk) csb0 = 1; csb1 = 1;
        #5 expect_out(8'ha5, "read");
        repeat (3) @(negedge clk);
        #5 expect_out(8'ha5, "deselected");
        @(negedge clk) csb0 = 0; csb1 = 0; addr0 = 0; addr1 = 0;
        @(posedge clk) #5 expect_out(8'h00, "selected, high phase");
        @(negedge clk) #5 expect_out(8'h00, "read of 0");

        // masked write of 00 to word 3: the drivers stay off and dout0 shows the stored a5
        csb1 = 1; web0 = 0; mask = 0; addr0 = 3; din0 = 8'h00;
        @(negedge clk) web0 = 1; mask = 1; csb1 = 0; addr1 = 3;
        #5 if (dout0 !== 8'ha5) begin
            $display("FAIL masked write at %0t: dout0 %h, expected the stored a5", $time, dout0);
            errors = errors + 1;
        end
        @(negedge clk) csb0 = 1; csb1 = 1; addr0 = 2; addr1 = 2;
        #5 expect_out(8'ha5, "read after the masked write");

        // deselected with another column: dout is unknown
        @(negedge clk) #5 expect_out(8'hxx, "deselected, new column");
        if (errors == 0)
            $display("PASS");
        $finish;
    end
endmodule
