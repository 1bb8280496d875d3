// Self-checking testbench of refresh_controller around the ascgaincellbuffer model
`timescale 1ns / 1ps
module refresh_tb;

    localparam int ROWS = 16;
    localparam int MAX_WAIT = 3;
    localparam int LONGEST_INTERVAL = 62;
    localparam int SPEC_RETENTION_CYCLES = 1000;
    localparam realtime PERIOD = 20.0;
    localparam realtime SE_WIDTH = 3.0;
    localparam int STALL_LIMIT = 8;
    localparam int CYCLE_LIMIT = 2_000_000;
    localparam int RANDOM_REQUESTS = 20_000;
    localparam int BURST_CYCLES = 1_500;
    localparam int FOLLOW_WRITES = 300;
    localparam int REPORT_LIMIT = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] refresh_interval;

    logic request_valid = 1'b0;
    logic request_write = 1'b0;
    logic [3:0] request_row = 4'd0;
    logic [15:0] request_data = 16'd0;
    logic read_ready;
    logic write_ready;
    logic response_valid;
    logic [15:0] response_data;

    logic [3:0] A;
    logic RE;
    logic WE;
    logic [15:0] D;
    logic [15:0] Q;
    logic SE = 1'b0;
    real vdd = 0.0;
    real vwh = 0.0;
    real vdum = 0.0;
    real vss = 0.0;

    refresh_controller controller (
        .clk, .rst_n, .refresh_interval,
        .request_valid, .request_write, .request_row, .request_data,
        .read_ready, .write_ready, .response_valid, .response_data,
        .A, .RE, .WE, .D, .Q
    );

    ascgaincellbuffer dut (
        .CLK(clk), .A, .RE, .WE, .D, .Q, .SE,
        .VDUM(vdum), .VWH(vwh), .VDD(vdd), .VSS(vss)
    );

    // Scoreboard
    logic [15:0] expected [ROWS];
    bit written [ROWS];
    logic [19:0] read_queue [$];
    logic [19:0] write_queue [$];

    // Row ages
    bit tracked [ROWS];
    realtime last_touch [ROWS];
    realtime retention = 0.0;
    realtime spec_retention = SPEC_RETENTION_CYCLES * PERIOD;
    realtime age_bound = 0.0;
    realtime longest_age = 0.0;
    int bound_cycles = 0;

    int wrong_reads = 0;
    int over_age = 0;
    int over_spec_retention = 0;
    int late_refreshes = 0;
    int unreached_bound = 0;
    int unknown_outputs = 0;
    int lost_writes = 0;
    int stalled_requests = 0;
    int reads_checked = 0;
    int writes_checked = 0;
    int macro_reads = 0;
    int reads_accepted = 0;
    int cycles = 0;
    int reports = 0;
    int seed = 1;

    realtime se_delay = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // Sense enable
    always @(posedge clk) begin
        #(se_delay) SE = 1'b1;
        #(SE_WIDTH) SE = 1'b0;
    end

    // Cycle limit
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("ERROR refresh_tb: cycle limit of %0d exceeded", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    function automatic void report(input string message);
        if (reports < REPORT_LIMIT)
            $display("%t refresh_tb: %s", $realtime, message);
        reports++;
    endfunction

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Worst row age in cycles
    // Codes above LONGEST_INTERVAL act as it and 0 acts as 1. After a row's refresh the next one
    // can take interval + MAX_WAIT cycles and the other 15 come a spacing apart. The spacing is
    // the interval, except below MAX_WAIT + 1, where a request merges with the one still waiting
    // and forced refreshes come at the first multiple of the interval above MAX_WAIT (4, 4 and 6
    // cycles at 1, 2 and 3).
    function automatic int worst_age(input int interval);
        int applied;
        int spacing;
        applied = (interval < 1) ? 1 : (interval > LONGEST_INTERVAL) ? LONGEST_INTERVAL : interval;
        spacing = applied;
        while (spacing <= MAX_WAIT)
            spacing += applied;
        return (ROWS - 1) * spacing + applied + MAX_WAIT;
    endfunction

    // Row age at every macro cycle that reads, writes back or writes the row
    // Ages are held to the model's retention, to the specified 1000 cycles and, most tightly, to
    // the worst age at the interval.
    function automatic void touch(input logic [3:0] row, input realtime when);
        realtime age;
        if (tracked[row]) begin
            age = when - last_touch[row];
            if (age > longest_age) longest_age = age;
            if (age > retention) begin
                over_age++;
                report($sformatf("row %0d went %.2f us without refresh, beyond the model's retention", row, age / 1000.0));
            end else if (age > spec_retention) begin
                over_spec_retention++;
                report($sformatf("row %0d went %.2f us without refresh, beyond the specified retention", row, age / 1000.0));
            end else if (age > age_bound) begin
                late_refreshes++;
                report($sformatf("row %0d went %.2f us without refresh, beyond the controller's bound", row, age / 1000.0));
            end
        end
        last_touch[row] = when;
    endfunction

    // Monitors
    // Every output is registered, so each is sampled at the falling edge.
    always @(negedge clk) begin
        if (rst_n) begin
            if ((^{read_ready, write_ready, response_valid, A, RE, WE, D}) === 1'bx) begin
                unknown_outputs++;
                report("unknown controller output");
            end

            if (response_valid === 1'b1) begin
                if (read_queue.size() == 0) begin
                    wrong_reads++;
                    report("read response without a read");
                end else begin
                    logic [19:0] entry;
                    entry = read_queue.pop_front();
                    reads_checked++;
                    if (response_data !== entry[15:0]) begin
                        wrong_reads++;
                        report($sformatf("row %0d read %h, expected %h", entry[19:16], response_data, entry[15:0]));
                    end
                end
            end

            if (WE === 1'b1) begin
                if (write_queue.size() == 0) begin
                    lost_writes++;
                    report("macro write without a client write");
                end else begin
                    logic [19:0] entry;
                    entry = write_queue.pop_front();
                    writes_checked++;
                    if ({A, D} !== entry) begin
                        lost_writes++;
                        report($sformatf("macro wrote %h to row %0d, expected %h to row %0d", D, A, entry[15:0], entry[19:16]));
                    end
                end
                touch(A, $realtime);
                tracked[A] = 1'b1;
            end else if (RE === 1'b1) begin
                macro_reads++;
                touch(A, $realtime);
            end
        end
    end

    // Client requests
    // A request is driven at a falling edge and taken at the next rising edge if its ready is
    // high. Ready depends on the controller's state alone, so it is settled here. The request stays
    // driven until the next falling edge, so every caller must start at a falling edge.
    task automatic drive(input bit write, input logic [3:0] row, input logic [15:0] data);
        int stalls;
        stalls = 0;
        request_valid = 1'b1;
        request_write = write;
        request_row = row;
        request_data = data;
        while ((write ? write_ready : read_ready) !== 1'b1) begin
            if (stalls == STALL_LIMIT) begin
                stalled_requests++;
                report($sformatf("%s of row %0d stalled for %0d cycles", write ? "write" : "read", row, stalls));
                request_valid = 1'b0;
                return;
            end
            stalls++;
            @(negedge clk);
        end
        if (write) begin
            expected[row] = data;
            written[row] = 1'b1;
            write_queue.push_back({row, data});
        end else begin
            if (!written[row])
                $fatal(1, "refresh_tb: sequence reads row %0d before writing it", row);
            read_queue.push_back({row, expected[row]});
            reads_accepted++;
        end
    endtask

    task automatic present(input bit write, input logic [3:0] row, input logic [15:0] data);
        @(negedge clk);
        drive(write, row, data);
    endtask

    task automatic write_row(input logic [3:0] row, input logic [15:0] data);
        present(1'b1, row, data);
    endtask

    task automatic read_row(input logic [3:0] row);
        present(1'b0, row, 16'd0);
    endtask

    task automatic idle(input int count);
        repeat (count) begin
            @(negedge clk);
            request_valid = 1'b0;
        end
    endtask

    task automatic read_all();
        for (int row = 0; row < ROWS; row++)
            read_row(row);
    endtask

    // Random traffic on rows first to last, with a gap of up to max_gap cycles before a share of
    // the requests, until the given number of requests or cycles is reached
    task automatic traffic(input int requests, input int duration, input int first, input int last,
                           input int write_percent, input int max_gap);
        int start;
        int count;
        start = cycles;
        count = 0;
        while ((requests == 0 || count < requests) && (duration == 0 || cycles - start < duration)) begin
            if (max_gap > 0 && below(2) == 0)
                idle(1 + below(max_gap));
            if (below(100) < write_percent)
                write_row(first + below(last - first + 1), $random(seed));
            else
                read_row(first + below(last - first + 1));
            count++;
        end
    endtask

    // Writes to the row that is due, behind lead writes to other rows
    // The first write is driven in the cycle that sees the request pending, because an idle
    // cycle would let the refresh go at once. With 0 to 2 lead writes the first due-row write
    // counts as the refresh, with 3 the refresh is forced into that slot and the write is held,
    // and with 4 the refresh has gone first.
    task automatic due_row_writes(input int lead);
        logic [3:0] due;
        @(negedge clk);
        request_valid = 1'b0;
        while (!controller.refresh_pending || controller.wait_count != 0) begin
            @(negedge clk);
            request_valid = 1'b0;
        end
        due = controller.refresh_row;
        for (int step = 0; step < lead + 6; step++) begin
            if (step > 0)
                @(negedge clk);
            drive(1'b1, (step < lead) ? due + 4'd8 : due, $random(seed));
        end
    endtask

    // Reads that keep off the due row
    // The first read takes the due row in the first cycle of a request. Every later read goes to
    // one of two other rows, whichever is not due, so each refresh waits as long as it can and the
    // first row comes round at exactly the worst age. A cycle with read_ready low is left idle,
    // because a read held over a forced refresh could meet the next due row.
    task automatic avoid_due_row(input int duration);
        logic [3:0] first;
        logic [3:0] spare;
        logic [3:0] other;
        idle(10);
        while (!controller.refresh_pending || controller.wait_count != 0)
            idle(1);
        first = controller.refresh_row;
        spare = first ^ 4'd8;
        other = first ^ 4'd4;
        drive(1'b0, first, 16'd0);
        repeat (duration) begin
            @(negedge clk);
            request_valid = 1'b0;
            if (read_ready === 1'b1)
                drive(1'b0, (controller.refresh_row == spare) ? other : spare, 16'd0);
        end
    endtask

    // Writes that follow the row counter
    task automatic follow_writes(input int count);
        repeat (count) begin
            @(negedge clk);
            drive(1'b1, controller.refresh_row, $random(seed));
        end
    endtask

    int interval_value;
    int random_requests = RANDOM_REQUESTS;
    int stretch_cycles;

    initial begin
        // Interval and model parameters
        if ($test$plusargs("longest"))
            interval_value = controller.LONGEST_INTERVAL;
        else if (!$value$plusargs("interval=%d", interval_value))
            $fatal(1, "refresh_tb: give +interval=N or +longest");
        if (interval_value < 0 || interval_value > 63)
            $fatal(1, "refresh_tb: interval %0d is outside 0 to 63", interval_value);
        refresh_interval = interval_value;
        void'($value$plusargs("requests=%d", random_requests));
        if (random_requests < 1)
            $fatal(1, "refresh_tb: %0d random requests", random_requests);

        #1;
        vdd = dut.vdd_v;
        vwh = dut.vwh_v;
        vdum = dut.vdum_v;
        se_delay = dut.t_rwl_ns + dut.se_after_rwl_ns;
        retention = dut.retention_us * 1000.0;
        if (!(retention > 0.0) || !(se_delay > 0.0) || se_delay + SE_WIDTH >= PERIOD)
            $fatal(1, "refresh_tb: model parameters out of range: retention %f us, SE at %f ns",
                   dut.retention_us, se_delay);

        bound_cycles = worst_age(interval_value);
        age_bound = bound_cycles * PERIOD;
        stretch_cycles = int'(3.0 * retention / PERIOD);
        if (stretch_cycles > CYCLE_LIMIT * 3 / 4)
            $fatal(1, "refresh_tb: a retention of %.1f us needs a longer cycle limit", dut.retention_us);

        // Reset
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        idle(20);

        // March C-
        for (int row = 0; row < ROWS; row++)
            write_row(row, 16'h0000);
        for (int row = 0; row < ROWS; row++) begin
            read_row(row);
            write_row(row, 16'hFFFF);
        end
        for (int row = 0; row < ROWS; row++) begin
            read_row(row);
            write_row(row, 16'h0000);
        end
        for (int row = ROWS - 1; row >= 0; row--) begin
            read_row(row);
            write_row(row, 16'hFFFF);
        end
        for (int row = ROWS - 1; row >= 0; row--) begin
            read_row(row);
            write_row(row, 16'h0000);
        end
        read_all();
        idle(10);

        // Random traffic
        traffic(random_requests, 0, 0, ROWS - 1, 40, 8);
        read_all();
        idle(10);

        // Bursts of reads and of writes
        // Both stay on rows 0 to 7, so only refresh cycles keep rows 8 to 15.
        traffic(0, BURST_CYCLES, 0, 7, 0, 0);
        read_all();
        traffic(0, BURST_CYCLES, 0, 7, 100, 0);
        read_all();
        idle(10);

        // Writes to the due row
        for (int turn = 0; turn < 20; turn++)
            due_row_writes(turn % 5);
        follow_writes(FOLLOW_WRITES);
        read_all();
        idle(10);

        // Worst age
        avoid_due_row(bound_cycles + 2 * ROWS);
        read_all();
        idle(10);

        // Rows left to the refresh
        // Rows 8 to 15 see no client access for three retentions.
        traffic(0, stretch_cycles, 0, 7, 30, 40);
        read_all();
        idle(10);

        // Final checks
        if (read_queue.size() != 0) begin
            wrong_reads += read_queue.size();
            report($sformatf("%0d reads without a response", read_queue.size()));
        end
        if (write_queue.size() != 0) begin
            lost_writes += write_queue.size();
            report($sformatf("%0d writes never reached the macro", write_queue.size()));
        end
        for (int row = 0; row < ROWS; row++)
            if (tracked[row]) touch(row, $realtime);

        // A run that never reaches the bound could not show that it is the worst case.
        if (longest_age < age_bound) begin
            unreached_bound++;
            report($sformatf("longest row age %.2f us falls short of the bound of %.2f us", longest_age / 1000.0, age_bound / 1000.0));
        end

        $display("RESULT failures %0d", wrong_reads + over_age + over_spec_retention + late_refreshes + unreached_bound
                                        + unknown_outputs + lost_writes + stalled_requests);
        $display("RESULT wrong_reads %0d", wrong_reads);
        $display("RESULT over_age %0d", over_age);
        $display("RESULT over_spec_retention %0d", over_spec_retention);
        $display("RESULT late_refreshes %0d", late_refreshes);
        $display("RESULT unreached_bound %0d", unreached_bound);
        $display("RESULT unknown_outputs %0d", unknown_outputs);
        $display("RESULT lost_writes %0d", lost_writes);
        $display("RESULT stalled_requests %0d", stalled_requests);
        $display("RESULT reads_checked %0d", reads_checked);
        $display("RESULT writes_checked %0d", writes_checked);
        $display("RESULT refresh_cycles %0d", macro_reads - reads_accepted);
        $display("RESULT longest_row_age_us %.3f", longest_age / 1000.0);
        $display("RESULT row_age_bound_us %.3f", age_bound / 1000.0);
        $display("RESULT longest_row_age_cycles %0d", int'(longest_age / PERIOD));
        $display("RESULT row_age_bound_cycles %0d", bound_cycles);
        $display("RESULT retention_us %.3f", retention / 1000.0);
        $display("RESULT interval %0d", interval_value);
        $display("RESULT stretch_us %.3f", stretch_cycles * PERIOD / 1000.0);
        $display("RESULT cycles %0d", cycles);
        $finish;
    end

endmodule
