// Reset bench of the lane logic
`timescale 1ns / 1ps

module truce_top_reset;

    logic        ckpar = 1'b0;
    logic        reset = 1'b0;
    logic        cmp_done = 1'b0;
    logic        cmp_out = 1'b0;
    logic [4:0]  reg_address = 5'd0;
    logic [15:0] reg_write_data = 16'd0;
    logic        reg_write = 1'b0;
    logic [31:0] user_word = 32'h0;

    wire  [15:0] reg_read_data;
    wire         word_take, rst, short_mode, bias_en, trim_en, cmp_ck;
    wire  [11:0] pre, main, post, post2, sign;
    wire  [69:0] trim;
    wire  [6:0]  sense;
    wire  [1:0]  ref_offset;
    wire  [15:0] d;

    truce_top dut (
        .ckpar, .reset, .cmp_done, .cmp_out,
        .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .user_word, .word_take,
        .rst, .short_mode, .bias_en, .pre, .main, .post, .post2, .sign, .trim, .sense, .trim_en, .cmp_ck,
        .ref_offset, .d
    );

    localparam int OUTPUTS = 16;
    logic [OUTPUTS-1:0] unknown = '0;
    string names [OUTPUTS] = '{"reg_read_data", "word_take", "rst", "short_mode", "bias_en", "pre", "main",
                               "post", "post2", "sign", "trim", "sense", "trim_en", "cmp_ck", "ref_offset", "d"};

    // 187.5 MHz
    always #2.667 ckpar = !ckpar;

    // Mark every output that has an unknown bit
    task automatic check();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(d), $isunknown(ref_offset), $isunknown(cmp_ck), $isunknown(trim_en),
               $isunknown(sense), $isunknown(trim), $isunknown(sign), $isunknown(post2), $isunknown(post),
               $isunknown(main), $isunknown(pre), $isunknown(bias_en), $isunknown(short_mode), $isunknown(rst),
               $isunknown(word_take), $isunknown(reg_read_data)};
        for (int n = 0; n < OUTPUTS; n++)
            if (now[n] && !unknown[n])
                $display("reset bench: %s unknown at %0t", names[n], $time);
        unknown = unknown | now;
    endtask

    int cycles;

    initial begin
        // Reset asserted before any ckpar edge
        #0.5 reset = 1'b1;
        #0.5 check();
        repeat (8) begin
            @(posedge ckpar);
            #1 check();
        end

        // Release and run through bring-up with cmp_done low, so every decision times out
        $display("reset bench: reset released");
        reset = 1'b0;
        cycles = 0;
        while (rst !== 1'b0 && cycles < 20000) begin
            @(posedge ckpar);
            #1 check();
            cycles++;
        end
        $display("reset bench: rst released after %0d cycles", cycles);

        // Read the status register through the bus
        reg_address = 5'h17;
        repeat (64) begin
            @(posedge ckpar);
            #1 check();
        end
        if (reg_read_data[3] !== 1'b1 || rst !== 1'b0)
            $fatal(1, "reset bench: mission data not reached");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
