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

    cowrie_decoder decoder (.clk, .rst_n, .mod, .code, .valid, .over);

    // The codes go to a file instead of ngspice event nodes. An output event of d_cosim lets
    // ngspice back up behind the time that Icarus has reached ("time reversal" in the shim).
    assign idle = 1'b0;

    initial file = $fopen("decoder_codes.txt", "w");

    always @(posedge clk)
        if (valid) begin
            $fdisplay(file, "%0.3f %0d %0d", $realtime, code, over);
            $fflush(file);
        end

endmodule
