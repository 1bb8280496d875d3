// Reset test of refresh_controller: unknown output bits after reset
`timescale 1ns / 1ps
module refresh_reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int CHECK_CYCLES = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] refresh_interval = 6'd4;
    logic request_valid = 1'b0;
    logic request_write = 1'b0;
    logic [3:0] request_row = 4'd0;
    logic [15:0] request_data = 16'd0;
    logic [15:0] Q = 'x;

    logic read_ready;
    logic write_ready;
    logic response_valid;
    logic [15:0] response_data;
    logic [3:0] A;
    logic RE;
    logic WE;
    logic [15:0] D;

    // The macro's Q is unknown until its first read, and no client read is made here, so an
    // unknown output cannot come from Q.
    refresh_controller controller (
        .clk, .rst_n, .refresh_interval,
        .request_valid, .request_write, .request_row, .request_data,
        .read_ready, .write_ready, .response_valid, .response_data,
        .A, .RE, .WE, .D, .Q
    );

    always #10 clk = ~clk;

    wire [40:0] outputs = {read_ready, write_ready, response_valid, response_data, A, RE, WE, D};
    logic [40:0] unknown = '0;
    int refresh_reads = 0;

    always @(posedge clk)
        if (rst_n && RE === 1'b1) refresh_reads++;

    // Outputs in reset and after release
    // Reset is released away from a clock edge and checked at every falling edge, where the
    // registered outputs are settled. Refresh reads run in the window because the interval is short.
    initial begin
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
        end
        rst_n = 1'b1;
        repeat (CHECK_CYCLES) begin
            @(negedge clk);
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
        end
        $display("RESULT unknown_outputs %0d", $countones(unknown));
        $display("RESULT refresh_reads %0d", refresh_reads);
        $finish;
    end

endmodule
