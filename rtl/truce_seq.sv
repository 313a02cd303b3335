// Bring-up and mode sequencer
`timescale 1ns / 1ps

module truce_seq #(
    // The driver bench at ss (signoff sim signoff/truce.toml driver --corner ss) settles the bias
    // 145 ns after enable, and r11_enable_step at ss settles every cell current within 56 ns of the taps
    // change. 256 cycles (1.37 us) keeps more than nine times the longer of the two. The r11 rows
    // of signoff/truce.toml take this value as their limit, and tests/r11/bias_wait.py holds them equal.
    parameter int BIAS_WAIT = 256
) (
    input  logic        ckpar,
    input  logic        areset,

    input  logic [13:0] enabled,        // cells on, reference cell, bias
    input  logic        on_change,      // a register write turns cells on or off
    input  logic        mode_short,
    input  logic        short_mode,
    input  logic        trim_done,

    output logic        rst,
    output logic        bias_en,
    output logic        trim_start,
    output logic        load_preset,
    output logic        apply,
    output logic        run,
    output logic        settled
);

    localparam int WAIT_BITS = $clog2(BIAS_WAIT + 1);

    typedef enum logic [2:0] {
        POWER, BIAS, TRIM, LOAD, APPLY, WAIT, MISSION, STOP
    } state_t;

    state_t                state;
    logic [13:0]           enabled_seen;
    logic [WAIT_BITS-1:0]  wait_count;
    logic                  changed, mode_change, waiting;

    assign changed = enabled != enabled_seen;
    assign mode_change = mode_short != short_mode;

    assign trim_start = state == TRIM;
    assign load_preset = state == LOAD;
    assign run = state == MISSION;
    assign apply = state == APPLY || (state == MISSION && !on_change && !mode_change);

    // Restart the bias wait on every change of the enabled set
    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            enabled_seen <= 14'd0;
            wait_count   <= '0;
        end else begin
            enabled_seen <= enabled;
            if (changed)
                wait_count <= WAIT_BITS'(BIAS_WAIT - 1);
            else if (wait_count != '0)
                wait_count <= wait_count - 1'b1;
        end
    end

    // Register settled to keep the enabled set off the trim loop's paths. It then lags a change
    // by a cycle, so every wait ignores it in its own first cycle.
    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            settled <= 1'b0;
            waiting <= 1'b0;
        end else begin
            settled <= !changed && wait_count == '0;
            waiting <= state == BIAS || state == WAIT;
        end
    end

    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            state   <= POWER;
            rst     <= 1'b1;
            bias_en <= 1'b0;
        end else begin
            // rst follows the state one cycle late, so it falls with the first data word
            rst <= state != MISSION;

            case (state)
                POWER: begin
                    bias_en <= 1'b1;
                    state   <= BIAS;
                end
                BIAS:
                    if (settled && waiting)
                        state <= TRIM;
                TRIM:
                    if (trim_done)
                        state <= LOAD;
                LOAD:
                    state <= APPLY;
                APPLY:
                    state <= WAIT;
                WAIT:
                    if (mode_change)
                        state <= LOAD;
                    else if (on_change)
                        state <= APPLY;
                    else if (settled && waiting)
                        state <= MISSION;
                MISSION:
                    if (mode_change || on_change)
                        state <= STOP;
                STOP:
                    if (mode_change)
                        state <= LOAD;
                    else
                        state <= APPLY;
                default:
                    state <= POWER;
            endcase
        end
    end

endmodule
