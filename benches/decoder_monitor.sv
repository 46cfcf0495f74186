`timescale 1ns / 1ps

module cowrie_decoder_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic mod,
    output logic idle
);

    logic [12:0] code;
    logic        valid;
    logic        over;
    integer      file;
    integer      windows;

    cowrie_decoder decoder (.clk, .rst_n, .mod, .code, .valid, .over);

    // The codes go to a file instead of ngspice event nodes. An output event of d_cosim lets
    // ngspice back up behind the time that Icarus has reached ("time reversal" in the shim).
    assign idle = 1'b0;

    // windows in the order that their codes leave the decoder
    // The decoder emits a code once the next window has closed, so the queue stays one entry
    // ahead of the codes. A time-out enters with zero counts and its tick as both ends.
    real open_tick_queue[$], close_tick_queue[$], opened_queue[$], closed_queue[$];
    int  high_queue[$], total_queue[$];
    real last_tick, open_tick, opened, boundary_tick;

    initial begin
        file      = $fopen("decoder_codes.txt", "w");
        windows   = $fopen("decoder_windows.txt", "w");
        last_tick = 0.0;
        open_tick = 0.0;
        opened    = 0.0;
    end

    // An edge in the same clock as a tick takes that tick, and if an older tick was still
    // armed the same clock also gives a time-out.
    always @(posedge clk) begin
        if (decoder.timeout) begin
            open_tick_queue.push_back($realtime);
            close_tick_queue.push_back($realtime);
            opened_queue.push_back($realtime);
            closed_queue.push_back($realtime);
            high_queue.push_back(0);
            total_queue.push_back(0);
        end

        if (decoder.boundary) begin
            boundary_tick = decoder.tick ? $realtime : last_tick;
            if (decoder.closing) begin
                open_tick_queue.push_back(open_tick);
                close_tick_queue.push_back(boundary_tick);
                opened_queue.push_back(opened);
                closed_queue.push_back($realtime);
                high_queue.push_back(decoder.count_high);
                total_queue.push_back(decoder.count_total);
                // each window also as it closes, a frame before its code, for benches that
                // score the counted duty and not the code
                $fdisplay(windows, "%0.3f %0.3f %0.3f %0.3f %0d %0d", open_tick, boundary_tick,
                          opened, $realtime, decoder.count_high, decoder.count_total);
                $fflush(windows);
            end
            open_tick = boundary_tick;
            opened    = $realtime;
        end

        if (decoder.tick) last_tick = $realtime;

        if (valid) begin
            $fdisplay(file, "%0.3f %0d %0d %0.3f %0.3f %0.3f %0.3f %0d %0d", $realtime, code, over,
                      open_tick_queue.pop_front(), close_tick_queue.pop_front(),
                      opened_queue.pop_front(), closed_queue.pop_front(),
                      high_queue.pop_front(), total_queue.pop_front());
            $fflush(file);
        end
    end

endmodule
