// Model bench sequence: read access and retention of the real-number model
`timescale 1ns / 1ps

module model_tb;

    logic CLK = 1'b0;
    logic SE = 1'b0;
    logic RE = 1'b0;
    logic WE = 1'b0;
    logic [3:0] A = '0;
    logic [15:0] D = '0;
    wire [15:0] Q;
    real vdd = 0.0, vwh = 0.0, vdum = 0.0, vss = 0.0;

    ascgaincellbuffer dut (.CLK(CLK), .A(A), .RE(RE), .WE(WE), .D(D), .Q(Q), .SE(SE),
                           .VDUM(vdum), .VWH(vwh), .VDD(vdd), .VSS(vss));

    localparam int COARSE_STEPS = 2000;
    // the datasheet's SE placement after the macro's RWL 50%
    localparam real SE_AFTER_RWL = 5.0;

    // SE after the rising CLK edge in run_cycle
    real se_delay = 0.0;

    realtime edge_time = 0.0;
    realtime q_change = 0.0;
    always @(Q[0]) q_change = $realtime;

    // one 20 ns cycle, SE se_delay after the rising edge
    task automatic run_cycle(input logic read, input logic write, input logic [3:0] row,
                             input logic [15:0] word);
        RE = read;
        WE = write;
        A = row;
        D = word;
        #5.0;
        CLK = 1'b1;
        edge_time = $realtime;
        fork
            begin
                #(se_delay);
                SE = 1'b1;
                #3.0;
                SE = 1'b0;
            end
        join_none
        #10.0;
        CLK = 1'b0;
        #5.0;
        RE = 1'b0;
        WE = 1'b0;
    endtask

    // write '1' and '0', hold with the clock stopped, read both back
    task automatic check_hold(input real hold_us, output logic passed);
        logic [15:0] one, zero;
        run_cycle(1'b0, 1'b1, 4'd2, 16'hffff);
        run_cycle(1'b0, 1'b1, 4'd3, 16'h0000);
        #(hold_us * 1000.0);
        run_cycle(1'b1, 1'b0, 4'd2, 16'h0000);
        one = Q;
        run_cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        zero = Q;
        passed = (one === 16'hffff) && (zero === 16'h0000);
    endtask

    int errors = 0;
    real access = 0.0;
    real worst_access = 0.0;
    real retention = 0.0;
    logic ended = 1'b1;
    logic [15:0] expected;
    logic passed = 1'b1;
    int timed_errors = 0;
    int timed_reads = 0;
    logic [15:0] words[4] = '{16'hffff, 16'h0000, 16'ha5a5, 16'h5a5a};

    initial begin
        #0.001;
        vdd = dut.vdd_v;
        vwh = dut.vwh_v;
        vdum = dut.vdum_v;
        se_delay = dut.t_rwl_ns + dut.se_after_rwl_ns;
        repeat (2) run_cycle(1'b0, 1'b0, 4'd0, 16'h0000);

        // access: '1' in row 0 and '0' in row 1, read alternately so that Q changes
        run_cycle(1'b0, 1'b1, 4'd0, 16'hffff);
        run_cycle(1'b0, 1'b1, 4'd1, 16'h0000);
        for (int i = 0; i < 4; i++) begin
            expected = (i % 2 == 0) ? 16'hffff : 16'h0000;
            run_cycle(1'b1, 1'b0, i % 2, 16'h0000);
            if (Q !== expected)
                errors++;
            if (i > 0) begin
                if (q_change <= edge_time)
                    errors++;
                access = q_change - (edge_time + dut.t_rwl_ns);
                if (access > worst_access)
                    worst_access = access;
            end
        end

        // reads timed as the datasheet asks, SE 5.0 ns after the macro's RWL: every bit that is
        // X or wrong counts
        se_delay = dut.t_rwl_ns + SE_AFTER_RWL;
        for (int i = 0; i < 4; i++)
            run_cycle(1'b0, 1'b1, 4'd4 + i, words[i]);
        for (int pass = 0; pass < 2; pass++)
            for (int i = 0; i < 4; i++) begin
                run_cycle(1'b1, 1'b0, 4'd4 + i, 16'h0000);
                for (int b = 0; b < 16; b++)
                    if (Q[b] !== words[i][b])
                        timed_errors++;
                timed_reads += 16;
            end
        se_delay = dut.t_rwl_ns + dut.se_after_rwl_ns;

        // retention: write both values, stop the clock for the hold, read both back;
        // 1 us steps to the first failure, then 0.1 us steps from the last pass
        for (int step = 0; step <= COARSE_STEPS; step++) begin
            check_hold(step * 1.0, passed);
            if (!passed)
                break;
            retention = step * 1.0;
        end
        if (!passed) begin
            ended = 1'b0;
            for (int step = 1; step < 10; step++) begin
                check_hold(retention + 0.1, passed);
                if (!passed)
                    break;
                retention = retention + 0.1;
            end
        end

        $display("RESULT access_ns %0.4f", worst_access);
        $display("RESULT fresh_read_errors %0d", errors);
        $display("RESULT timed_read_errors %0d", timed_errors);
        $display("RESULT timed_reads %0d", timed_reads);
        $display("RESULT retention_us %0.2f", retention);
        $display("RESULT hold_limit_us %0.2f", dut.retention_us);
        $display("RESULT sweep_ended_without_failure %0d", ended);
        $finish;
    end

endmodule
