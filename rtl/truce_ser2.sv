// Word to half-word stage
`timescale 1ns / 1ps

module truce_ser2 (
    input  logic        ckpar,
    input  logic        areset,
    input  logic        run,
    input  logic [31:0] word,
    output logic        take,
    output logic [15:0] d
);

    logic        high_half;
    logic [15:0] upper;

    // Take a word on every other cycle, low half first
    assign take = run && !high_half;

    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            high_half <= 1'b0;
            upper     <= 16'h0000;
            d         <= 16'h0000;
        end else if (!run) begin
            high_half <= 1'b0;
            upper     <= 16'h0000;
            d         <= 16'h0000;
        end else if (take) begin
            high_half <= 1'b1;
            upper     <= word[31:16];
            d         <= word[15:0];
        end else begin
            high_half <= 1'b0;
            d         <= upper;
        end
    end

endmodule
