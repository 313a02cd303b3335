// Unit trim loop
`timescale 1ns / 1ps

module truce_trim #(
    parameter int SETTLE_CYCLES = 16,
    parameter int DECISION_TIMEOUT = 64,
    parameter int LOOP_TIMEOUT = 16384
) (
    input  logic       ckpar,
    input  logic       areset,
    input  logic       start,
    input  logic       settled,
    input  logic       cmp_done,
    input  logic       cmp_out,

    output logic [6:0] sense,
    output logic       trim_en,
    output logic       cmp_ck,
    output logic [1:0] ref_offset,
    output logic       code_write,
    output logic [2:0] code_unit,
    output logic [3:0] code_value,

    output logic       done,
    output logic       decision_timeout,
    output logic       loop_timeout,
    output logic [6:0] failed,
    output logic [6:0] timeout_units,
    output logic [1:0] threshold,
    output logic [13:0] quarters,
    output logic       done_seen,
    output logic       out_seen
);

    localparam logic [3:0] RESET_CODE = 4'd5;
    localparam logic [3:0] TOP_CODE = 4'd10;
    localparam logic [2:0] LAST_UNIT = 3'd6;
    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam int TIMER_BITS = $clog2(DECISION_TIMEOUT + 1);
    localparam int LOOP_BITS = $clog2(LOOP_TIMEOUT + 1);

    typedef enum logic [3:0] {
        IDLE, UNIT, BIAS, SETTLE, WAIT_HIGH, HOLD, WAIT_LOW, FINISH, PREPARE, COUNT, SCORE, KEEP, PLACE, WRITE,
        DONE
    } state_t;

    typedef enum logic [1:0] { SEARCH, PLACE_FIRST, PLACE_SECOND } phase_t;

    typedef enum logic [1:0] { NONE, UP, DOWN } direction_t;

    typedef enum logic [1:0] { AGAIN, STEP, END } action_t;

    state_t                 state;
    direction_t             direction;
    action_t                action;
    logic [3:0]             code, target;
    logic [1:0]             votes, ones;
    logic [COUNT_BITS-1:0]  count;
    logic [TIMER_BITS-1:0]  timer;
    logic [LOOP_BITS-1:0]   loop_count;
    logic                   loop_expired;
    logic                   done_meta, out_meta;
    phase_t                 phase;
    logic [1:0]             answers, candidate;
    logic [27:0]            search_codes;
    logic [6:0]             placed;
    logic [27:0]            candidate_codes;
    logic [2:0]             scan_unit, scan_other, same, most, members, write_unit;
    logic [3:0]             low, high, spread_now, best_spread;
    logic [2:0]             away_now, best_away;

    // Two-flop synchronisers on the comparator
    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            done_meta <= 1'b0;
            done_seen <= 1'b0;
            out_meta  <= 1'b0;
            out_seen  <= 1'b0;
        end else begin
            done_meta <= cmp_done;
            done_seen <= done_meta;
            out_meta  <= cmp_out;
            out_seen  <= out_meta;
        end
    end

    // Decide at this code, by a majority of three at the start code and where the search would stop
    logic       continue_value, triple, result;
    logic [1:0] votes_next, ones_next;
    action_t    action_next;
    logic [3:0] target_next;

    always_comb begin
        continue_value = (direction == DOWN);
        triple = (direction == NONE) || (votes != 2'd0) || (out_seen != continue_value);
        votes_next = votes + 2'd1;
        ones_next = ones + {1'b0, out_seen};
        result = triple ? ones_next >= 2'd2 : out_seen;
        action_next = STEP;
        target_next = code;

        if (triple && votes_next != 2'd3) begin
            action_next = AGAIN;
        end else if (direction == NONE || direction == UP) begin
            // Below the reference: step up; above: keep the code below
            if (!result && code == TOP_CODE)
                action_next = END;
            else if (!result)
                target_next = code + 4'd1;
            else begin
                if (direction != NONE)
                    action_next = END;
                target_next = code - 4'd1;
            end
        end else begin
            // Above the reference: step down; below: keep this code
            if (result) begin
                target_next = code - 4'd1;
                if (code == 4'd1)
                    action_next = END;
            end else begin
                action_next = END;
            end
        end
    end

    // Codes at the candidate threshold, the pair of units being compared and the code to write.
    // A threshold k quarters up moves a unit one code up when its quarter is below k.
    logic [27:0] next_codes;
    logic [3:0]  scanned_code, other_code, written_code;
    logic        better;

    always_comb begin
        for (int u = 0; u < 7; u++)
            next_codes[4 * u +: 4] = search_codes[4 * u +: 4] + {3'd0, quarters[2 * u +: 2] < candidate};
        scanned_code = candidate_codes[4 * scan_unit +: 4];
        other_code = candidate_codes[4 * scan_other +: 4];
        written_code = candidate_codes[4 * write_unit +: 4];
        better = candidate == 2'd0 || {spread_now, away_now} < {best_spread, best_away};
    end

    // Count the placed units at each unit's code two cycles behind the scan, so that no cycle both
    // compares a pair and adds it up
    logic       match, match_valid, match_last, tally_valid;
    logic [2:0] tally;

    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            match       <= 1'b0;
            match_valid <= 1'b0;
            match_last  <= 1'b0;
            tally_valid <= 1'b0;
            tally       <= 3'd0;
            same        <= 3'd0;
            most        <= 3'd0;
        end else begin
            match       <= placed[scan_unit] && placed[scan_other] && other_code == scanned_code;
            match_valid <= state == COUNT;
            match_last  <= scan_other == LAST_UNIT;
            tally_valid <= match_valid && match_last;
            if (match_valid) begin
                tally <= same + {2'd0, match};
                same  <= match_last ? 3'd0 : same + {2'd0, match};
            end
            if (state == PREPARE)
                most <= 3'd0;
            else if (tally_valid && tally > most)
                most <= tally;
        end
    end

    always_ff @(posedge ckpar or posedge areset) begin
        if (areset) begin
            state            <= IDLE;
            direction        <= NONE;
            action           <= AGAIN;
            phase            <= SEARCH;
            code             <= RESET_CODE;
            target           <= RESET_CODE;
            votes            <= 2'd0;
            ones             <= 2'd0;
            answers          <= 2'd0;
            candidate        <= 2'd0;
            count            <= '0;
            timer            <= '0;
            loop_count       <= '0;
            loop_expired     <= 1'b0;
            sense            <= 7'd0;
            trim_en          <= 1'b0;
            cmp_ck           <= 1'b0;
            ref_offset       <= 2'b00;
            code_write       <= 1'b0;
            code_unit        <= 3'd0;
            code_value       <= RESET_CODE;
            search_codes     <= {7{RESET_CODE}};
            quarters         <= 14'd0;
            placed           <= 7'd0;
            candidate_codes  <= {7{RESET_CODE}};
            scan_unit        <= 3'd0;
            scan_other       <= 3'd0;
            members          <= 3'd0;
            low              <= 4'd0;
            high             <= 4'd0;
            spread_now       <= 4'd0;
            away_now         <= 3'd0;
            write_unit       <= 3'd0;
            threshold        <= 2'd0;
            best_spread      <= 4'd0;
            best_away        <= 3'd0;
            done             <= 1'b0;
            decision_timeout <= 1'b0;
            loop_timeout     <= 1'b0;
            failed           <= 7'd0;
            timeout_units    <= 7'd0;
        end else begin
            code_write <= 1'b0;
            if (state != IDLE && state != DONE)
                loop_count <= loop_count + 1'b1;

            // Flag the loop time-out a cycle ahead, to keep the counter's compare off the state's paths
            loop_expired <= state != IDLE && state != DONE && !loop_expired &&
                            loop_count == LOOP_BITS'(LOOP_TIMEOUT - 2);

            if (loop_expired && state != DONE) begin
                // Give up on the whole loop and leave the unit at its reset code
                loop_timeout <= 1'b1;
                sense        <= 7'd0;
                trim_en      <= 1'b0;
                cmp_ck       <= 1'b0;
                ref_offset   <= 2'b00;
                code         <= RESET_CODE;
                code_write   <= 1'b1;
                code_value   <= RESET_CODE;
                done         <= 1'b1;
                state        <= DONE;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            trim_en    <= 1'b1;
                            code_unit  <= 3'd0;
                            loop_count <= '0;
                            placed     <= 7'd0;
                            state      <= UNIT;
                        end
                    end

                    // Steer the unit into the sense resistor at the start code
                    UNIT: begin
                        sense      <= 7'd1 << code_unit;
                        code       <= RESET_CODE;
                        code_write <= 1'b1;
                        code_value <= RESET_CODE;
                        direction  <= NONE;
                        phase      <= SEARCH;
                        votes      <= 2'd0;
                        ones       <= 2'd0;
                        count      <= COUNT_BITS'(1);
                        state      <= BIAS;
                    end

                    // settled lags the new sense bit by a cycle, so skip the first cycle
                    BIAS: begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (settled) begin
                            count <= COUNT_BITS'(SETTLE_CYCLES - 1);
                            timer <= '0;
                            state <= SETTLE;
                        end
                    end

                    // Clock the comparator once the code has settled and cmp_done is low
                    SETTLE: begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (!done_seen) begin
                            cmp_ck <= 1'b1;
                            timer  <= '0;
                            state  <= WAIT_HIGH;
                        end else if (timer == TIMER_BITS'(DECISION_TIMEOUT - 1)) begin
                            state <= FINISH;
                            decision_timeout         <= 1'b1;
                            timeout_units[code_unit] <= 1'b1;
                            ref_offset <= 2'b00;
                            code       <= RESET_CODE;
                            code_write <= 1'b1;
                            code_value <= RESET_CODE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // cmp_out lags cmp_done, so read it two cycles after cmp_done is seen
                    WAIT_HIGH: begin
                        if (done_seen) begin
                            count <= COUNT_BITS'(1);
                            state <= HOLD;
                        end else if (timer == TIMER_BITS'(DECISION_TIMEOUT - 1)) begin
                            cmp_ck <= 1'b0;
                            state  <= FINISH;
                            decision_timeout         <= 1'b1;
                            timeout_units[code_unit] <= 1'b1;
                            ref_offset <= 2'b00;
                            code       <= RESET_CODE;
                            code_write <= 1'b1;
                            code_value <= RESET_CODE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    HOLD: begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (phase != SEARCH) begin
                            cmp_ck  <= 1'b0;
                            timer   <= '0;
                            answers <= {answers[0], out_seen};
                            state   <= WAIT_LOW;
                        end else begin
                            cmp_ck <= 1'b0;
                            timer  <= '0;
                            action <= action_next;
                            target <= target_next;
                            if (action_next == AGAIN) begin
                                votes <= votes_next;
                                ones  <= ones_next;
                            end else begin
                                votes <= 2'd0;
                                ones  <= 2'd0;
                            end
                            if (direction == NONE && action_next != AGAIN && result)
                                direction <= DOWN;
                            else if (direction == NONE && action_next != AGAIN)
                                direction <= UP;
                            state <= WAIT_LOW;
                        end
                    end

                    WAIT_LOW: begin
                        if (!done_seen) begin
                            timer <= '0;
                            if (phase == PLACE_FIRST) begin
                                // Above the reference plus 1 %: try 1.5 %, else 0.5 %
                                ref_offset <= answers[0] ? 2'b11 : 2'b01;
                                phase      <= PLACE_SECOND;
                                count      <= COUNT_BITS'(SETTLE_CYCLES - 1);
                                state      <= SETTLE;
                            end else if (phase == PLACE_SECOND) begin
                                // Keep the unit's quarter and put its search code back
                                ref_offset <= 2'b00;
                                quarters[2 * code_unit +: 2] <= answers;
                                placed[code_unit] <= 1'b1;
                                code       <= search_codes[4 * code_unit +: 4];
                                code_write <= 1'b1;
                                code_value <= search_codes[4 * code_unit +: 4];
                                state      <= FINISH;
                            end else if (action == AGAIN) begin
                                count <= '0;
                                state <= SETTLE;
                            end else if (action == STEP) begin
                                count      <= COUNT_BITS'(SETTLE_CYCLES - 1);
                                code       <= target;
                                code_write <= 1'b1;
                                code_value <= target;
                                state      <= SETTLE;
                            end else if (target == 4'd0 || target == TOP_CODE) begin
                                code       <= target;
                                code_write <= 1'b1;
                                code_value <= target;
                                failed[code_unit] <= 1'b1;
                                state      <= FINISH;
                            end else begin
                                // Place the unit: two decisions at the next code against a raised reference
                                search_codes[4 * code_unit +: 4] <= target;
                                code       <= target + 4'd1;
                                code_write <= 1'b1;
                                code_value <= target + 4'd1;
                                ref_offset <= 2'b10;
                                phase      <= PLACE_FIRST;
                                count      <= COUNT_BITS'(SETTLE_CYCLES - 1);
                                state      <= SETTLE;
                            end
                        end else if (timer == TIMER_BITS'(DECISION_TIMEOUT - 1)) begin
                            state <= FINISH;
                            decision_timeout         <= 1'b1;
                            timeout_units[code_unit] <= 1'b1;
                            ref_offset <= 2'b00;
                            code       <= RESET_CODE;
                            code_write <= 1'b1;
                            code_value <= RESET_CODE;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    FINISH: begin
                        phase <= SEARCH;
                        if (code_unit == LAST_UNIT) begin
                            sense     <= 7'd0;
                            trim_en   <= 1'b0;
                            candidate <= 2'd0;
                            state     <= PREPARE;
                        end else begin
                            code_unit <= code_unit + 3'd1;
                            state     <= UNIT;
                        end
                    end

                    // Take the codes of the next candidate threshold
                    PREPARE: begin
                        candidate_codes <= next_codes;
                        scan_unit       <= 3'd0;
                        scan_other      <= 3'd0;
                        members         <= 3'd0;
                        low             <= 4'd15;
                        high            <= 4'd0;
                        state           <= COUNT;
                    end

                    // Scan every pair of units, one a cycle, and the range of the placed units' codes
                    COUNT: begin
                        if (scan_other == 3'd0 && placed[scan_unit]) begin
                            members <= members + 3'd1;
                            if (scanned_code < low)
                                low <= scanned_code;
                            if (scanned_code > high)
                                high <= scanned_code;
                        end
                        if (scan_other == LAST_UNIT) begin
                            scan_other <= 3'd0;
                            if (scan_unit == LAST_UNIT)
                                state <= SCORE;
                            else
                                scan_unit <= scan_unit + 3'd1;
                        end else begin
                            scan_other <= scan_other + 3'd1;
                        end
                    end

                    // Wait for the last pairs to be counted
                    SCORE: begin
                        if (!match_valid && !tally_valid) begin
                            spread_now <= members == 3'd0 ? 4'd0 : high - low;
                            away_now   <= members - most;
                            state      <= KEEP;
                        end
                    end

                    // Keep the lowest threshold with the smallest spread, then the fewest units away
                    KEEP: begin
                        if (better) begin
                            best_spread <= spread_now;
                            best_away   <= away_now;
                            threshold   <= candidate;
                        end
                        if (candidate == 2'd3) begin
                            candidate <= better ? candidate : threshold;
                            state     <= PLACE;
                        end else begin
                            candidate <= candidate + 2'd1;
                            state     <= PREPARE;
                        end
                    end

                    // Take the codes of the kept threshold
                    PLACE: begin
                        candidate_codes <= next_codes;
                        write_unit      <= 3'd0;
                        state           <= WRITE;
                    end

                    // Write the placed codes; a unit placed at the top code has failed
                    WRITE: begin
                        code_unit <= write_unit;
                        if (placed[write_unit]) begin
                            code_write <= 1'b1;
                            code_value <= written_code;
                            if (written_code == TOP_CODE)
                                failed[write_unit] <= 1'b1;
                        end
                        if (write_unit == LAST_UNIT) begin
                            done  <= 1'b1;
                            state <= DONE;
                        end else begin
                            write_unit <= write_unit + 3'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
