`timescale 1ns / 1fs

// the model and the decoder RTL, clocked at 256 MHz
module cowrie_model_bench;

    localparam real CLOCK_HALF_NS = 1.953125;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        mod;
    logic [12:0] code;
    logic        valid;
    logic        over;

    cowrie_model model (.mod);
    cowrie_decoder decoder (.clk, .rst_n, .mod, .code, .valid, .over);

    always #(CLOCK_HALF_NS) clk = ~clk;

    real    stop_s, release_s;
    integer codes, edges;
    string  codes_path, edges_path;

    initial begin
        if (!$value$plusargs("stop_s=%f", stop_s)) $fatal(1, "cowrie_model_bench: no +stop_s=TIME");
        if (!$value$plusargs("release_s=%f", release_s)) release_s = 1e-6;
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "model_codes.txt";
        if (!$value$plusargs("edges=%s", edges_path)) edges_path = "model_edges.txt";
        codes = $fopen(codes_path, "w");
        edges = $fopen(edges_path, "w");
        if (codes == 0 || edges == 0) $fatal(1, "cowrie_model_bench: cannot write its logs");

        #(release_s * 1e9) rst_n = 1'b1;
        #((stop_s - release_s) * 1e9);
        $fclose(codes);
        $fclose(edges);
        $finish;
    end

    // every code with its time, and every edge of mod
    always @(posedge clk)
        if (valid) $fdisplay(codes, "%0.3f %0d %0d", $realtime, code, over);

    always @(mod)
        if (!$isunknown(mod)) $fdisplay(edges, "%0.6f %0d", $realtime, mod);

endmodule
