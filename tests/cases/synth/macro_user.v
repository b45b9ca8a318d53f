// Registered address and data around one macro, read back through a parity bit.
module macro_user (
    input        clk,
    input        enable,
    input        write,
    input  [9:0] address,
    input  [7:0] data,
    output reg   parity
);
    reg  [9:0] address_q;
    reg  [7:0] data_q;
    wire [7:0] word;
    wire [7:0] unused;

    always @(posedge clk) begin
        address_q <= address;
        data_q    <= data;
        parity    <= ^word;
    end

    sky130_sram_1kbyte_1rw1r_8x1024_8 memory (
        .clk0(clk), .csb0(!enable), .web0(!write), .wmask0(1'b1), .addr0(address_q), .din0(data_q), .dout0(word),
        .clk1(clk), .csb1(1'b1), .addr1(10'b0), .dout1(unused)
    );
endmodule
