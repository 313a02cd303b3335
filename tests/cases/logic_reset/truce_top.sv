// Stand-in top with d and post2 left unknown
`timescale 1ns / 1ps

module truce_top (
    input  logic        ckpar,
    input  logic        reset,
    input  logic        cmp_done,
    input  logic        cmp_out,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,
    input  logic [31:0] user_word,
    output logic        word_take,
    output logic        rst,
    output logic        short_mode,
    output logic        bias_en,
    output logic [11:0] pre,
    output logic [11:0] main,
    output logic [11:0] post,
    output logic [11:0] post2,
    output logic [11:0] sign,
    output logic [69:0] trim,
    output logic [6:0]  sense,
    output logic        trim_en,
    output logic        cmp_ck,
    output logic [1:0]  ref_offset,
    output logic [15:0] d
);

    assign reg_read_data = 16'h0008;
    assign {word_take, rst, short_mode, bias_en, trim_en, cmp_ck} = 6'd0;
    assign {pre, main, post, sign} = 48'd0;
    assign trim = 70'd0;
    assign sense = 7'd0;
    assign ref_offset = 2'd0;

    // Leave post2 undriven and d without reset, so neither becomes known
    always_ff @(posedge ckpar)
        d <= d + 16'd1;

endmodule
