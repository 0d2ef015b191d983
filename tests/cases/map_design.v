// Mapping test design

module map_design (
    input  wire clk,
    input  wire reset_n,
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire select,
    output reg  mux_q,
    output reg  xor_q,
    output reg  nand_q
);

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mux_q  <= 1'b0;
            xor_q  <= 1'b0;
            nand_q <= 1'b0;
        end else begin
            mux_q  <= select ? b : a;
            xor_q  <= a ^ b;
            nand_q <= ~(a & b & c);
        end
    end

endmodule
