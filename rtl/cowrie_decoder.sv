`timescale 1ns / 1ps

module cowrie_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mod,
    output logic [12:0] code,
    output logic        valid,
    output logic        over
);

    localparam int FRAME = 32000;
    localparam logic [16:0] SPAN = 17'd128000;
    localparam logic [12:0] FULL = 13'd8191;
    localparam int STEPS = 15;

    typedef enum logic [3:0] {
        IDLE,
        DUTY_DIVIDE,
        PUSH,
        EVALUATE,
        MAGNITUDE,
        MULTIPLY,
        CORRECT_DIVIDE,
        APPLY,
        FINISH
    } state_t;

    // reset synchronizer
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // modulator synchronizer and edge detect
    // The pipe comes out of reset full of ones, so a modulator that is already high at the
    // release gives no rising edge; the first edge taken is a real one.
    logic mod_meta, mod_sync, mod_last;
    logic rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {mod_meta, mod_sync, mod_last} <= '1;
        else          {mod_meta, mod_sync, mod_last} <= {mod, mod_meta, mod_sync};

    assign rise = mod_sync & ~mod_last;

    // frame counter
    // It leaves reset on its last count, so the first tick comes on the first clock after the
    // release and the first window opens at the next rising edge: the first code follows the
    // release by two frames and not three.
    logic [14:0] frame_count;
    logic        tick;

    assign tick = frame_count == 15'(FRAME - 1);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)  frame_count <= 15'(FRAME - 1);
        else if (tick) frame_count <= '0;
        else           frame_count <= frame_count + 15'd1;

    // window boundaries
    // A tick arms the boundary, and the next rising edge takes it, closing the open
    // window and opening the next. An edge in the same clock as a tick takes that tick
    // with a delay of zero. A tick that finds an older tick still armed is a time-out,
    // even with an edge in the same clock, and the open window is dropped. The window
    // opened by the first edge after a time-out, in a later clock, is partial and
    // closes with OVER.
    logic armed, window_open, window_partial, stalled;
    logic boundary, closing, timeout;
    logic [16:0] count_total, count_high, count_delay;

    assign timeout  = tick & armed;
    assign boundary = rise & (armed | tick);
    assign closing  = boundary & window_open & ~timeout;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            armed          <= 1'b0;
            window_open    <= 1'b0;
            window_partial <= 1'b0;
            stalled        <= 1'b0;
            count_delay    <= '0;
        end else begin
            if (tick)      armed <= ~rise;
            else if (rise) armed <= 1'b0;

            if (boundary)     window_open <= 1'b1;
            else if (timeout) window_open <= 1'b0;

            if (boundary)     stalled <= 1'b0;
            else if (timeout) stalled <= 1'b1;

            if (boundary) window_partial <= stalled & ~tick;

            if (tick)       count_delay <= 17'd1;
            else if (armed) count_delay <= count_delay + 17'd1;
        end

    // window counters
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count_total <= '0;
            count_high  <= '0;
        end else if (boundary) begin
            count_total <= 17'd1;
            count_high  <= 17'd1;
        end else if (window_open) begin
            count_total <= count_total + 17'd1;
            count_high  <= count_high + 17'(mod_sync);
        end

    // last closed window
    logic [16:0] n_high, n_total, delay;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            n_high  <= '0;
            n_total <= '0;
            delay   <= '0;
        end else if (closing) begin
            n_high  <= count_high;
            n_total <= count_total;
            delay   <= armed ? count_delay : 17'd0;
        end

    // event waiting for the arithmetic
    // A late edge can be followed by a window of a few clocks, so a second event
    // may arrive while the first is still in the arithmetic. It waits here, and
    // the arithmetic copies n_high, n_total and delay when it takes an event. A
    // time-out is clamped by mod_last, the level held up to its clock, so that an edge
    // in the same clock does not count.
    logic   pending, pending_over, pending_clamp, pending_level;
    logic   take;
    state_t state;

    assign take = pending & (state == IDLE);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pending       <= 1'b0;
            pending_over  <= 1'b0;
            pending_clamp <= 1'b0;
            pending_level <= 1'b0;
        end else if (closing | timeout) begin
            pending       <= 1'b1;
            pending_over  <= timeout | window_partial;
            pending_clamp <= timeout;
            pending_level <= mod_last;
        end else if (take) begin
            pending <= 1'b0;
        end

    // divider
    // Both divisions return floor(2A/B) over 15 steps, and (q + 1) >> 1 then
    // rounds A/B half up. The correction is rounded on its magnitude, so its
    // halves go away from zero.
    logic [17:0] remainder;
    logic [14:0] quotient;
    logic [16:0] divisor;
    logic [18:0] difference;
    logic        quotient_bit;
    logic [14:0] rounded;
    logic [3:0]  step;

    assign difference   = {1'b0, remainder} - {2'b0, divisor};
    assign quotient_bit = ~difference[18];
    assign rounded      = (quotient + 15'd1) >> 1;

    // multiplier, least significant bit first
    logic [16:0] multiplicand;
    logic [16:0] product_high;
    logic [12:0] product_low;
    logic [17:0] partial;

    assign partial = {1'b0, product_high} + (product_low[0] ? {1'b0, multiplicand} : 18'd0);

    // last three results, oldest first
    logic        entry_over, entry_clamp;
    logic [16:0] entry_delay;
    logic [12:0] entry_duty;
    logic        older_valid, middle_valid, newer_valid;
    logic        older_over, middle_over, newer_over;
    logic [12:0] older_duty, middle_duty, newer_duty;
    logic [16:0] older_delay, middle_delay, newer_delay;

    // alignment correction
    logic        neighbours_counted;
    logic [13:0] slope_up;
    logic [12:0] slope_down, falling, correction;
    logic        slope_negative;
    logic [14:0] corrected;

    // no correction next to an OVER frame or after a reset
    assign neighbours_counted = older_valid & ~older_over & newer_valid & ~newer_over;
    assign slope_up   = {1'b0, newer_duty} - {1'b0, older_duty};
    assign slope_down = older_duty - newer_duty;
    assign corrected  = slope_negative ? {2'b0, middle_duty} + {2'b0, correction}
                                       : {2'b0, middle_duty} - {2'b0, correction};

    // sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state          <= IDLE;
            remainder      <= '0;
            quotient       <= '0;
            divisor        <= '0;
            step           <= '0;
            multiplicand   <= '0;
            product_high   <= '0;
            product_low    <= '0;
            slope_negative <= 1'b0;
            falling        <= '0;
            correction     <= '0;
            entry_over     <= 1'b0;
            entry_clamp    <= 1'b0;
            entry_delay    <= '0;
            entry_duty     <= '0;
            older_valid    <= 1'b0;
            middle_valid   <= 1'b0;
            newer_valid    <= 1'b0;
            older_over     <= 1'b0;
            middle_over    <= 1'b0;
            newer_over     <= 1'b0;
            older_duty     <= '0;
            middle_duty    <= '0;
            newer_duty     <= '0;
            older_delay    <= '0;
            middle_delay   <= '0;
            newer_delay    <= '0;
            code           <= '0;
            valid          <= 1'b0;
            over           <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (state)
                IDLE:
                    if (take) begin
                        entry_over  <= pending_over;
                        entry_clamp <= pending_clamp;
                        entry_delay <= delay;
                        entry_duty  <= pending_level ? FULL : 13'd0;
                        remainder   <= {1'b0, n_high};
                        quotient    <= '0;
                        divisor     <= n_total;
                        step        <= '0;
                        if (pending_clamp) state <= PUSH;
                        else               state <= DUTY_DIVIDE;
                    end

                DUTY_DIVIDE, CORRECT_DIVIDE: begin
                    remainder <= {(quotient_bit ? difference[16:0] : remainder[16:0]), quotient[14]};
                    quotient  <= {quotient[13:0], quotient_bit};
                    step      <= step + 4'd1;
                    if (step == 4'(STEPS - 1)) begin
                        if (state == DUTY_DIVIDE) state <= PUSH;
                        else                      state <= APPLY;
                    end
                end

                PUSH: begin
                    older_valid  <= middle_valid;
                    older_over   <= middle_over;
                    older_duty   <= middle_duty;
                    older_delay  <= middle_delay;
                    middle_valid <= newer_valid;
                    middle_over  <= newer_over;
                    middle_duty  <= newer_duty;
                    middle_delay <= newer_delay;
                    newer_valid  <= 1'b1;
                    newer_over   <= entry_over;
                    newer_delay  <= entry_delay;
                    if (entry_clamp)
                        newer_duty <= entry_duty;
                    else
                        newer_duty <= rounded[13] ? FULL : rounded[12:0];
                    state <= EVALUATE;
                end

                // the middle result leaves once its newer neighbour is known
                EVALUATE:
                    if (!middle_valid) begin
                        state <= IDLE;
                    end else if (middle_over || !neighbours_counted) begin
                        code  <= middle_duty;
                        over  <= middle_over;
                        valid <= 1'b1;
                        state <= IDLE;
                    end else begin
                        multiplicand   <= older_delay + middle_delay;
                        product_high   <= '0;
                        product_low    <= slope_up[12:0];
                        falling        <= slope_down;
                        slope_negative <= slope_up[13];
                        step           <= '0;
                        state          <= MAGNITUDE;
                    end

                MAGNITUDE: begin
                    if (slope_negative) product_low <= falling;
                    state <= MULTIPLY;
                end

                MULTIPLY: begin
                    product_high <= partial[17:1];
                    product_low  <= {partial[0], product_low[12:1]};
                    step         <= step + 4'd1;
                    // the divider takes twice the product, so its low bits enter shifted by one
                    if (step == 4'd12) begin
                        remainder <= {1'b0, partial[17:1]};
                        quotient  <= {partial[0], product_low[12:1], 2'b00};
                        divisor   <= SPAN;
                        step      <= '0;
                        state     <= CORRECT_DIVIDE;
                    end
                end

                APPLY: begin
                    correction <= rounded[12:0];
                    state      <= FINISH;
                end

                FINISH: begin
                    if (corrected[14])
                        code <= 13'd0;
                    else if (corrected[13])
                        code <= FULL;
                    else
                        code <= corrected[12:0];
                    over  <= 1'b0;
                    valid <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
