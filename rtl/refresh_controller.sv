// Refresh controller for ascgaincellbuffer. Every refresh_interval cycles it requests a read with
// writeback of the row that its row counter points at, walking rows 0 to 15. Client reads and line
// writes go first, but a refresh waits behind them for at most MAX_WAIT cycles, and a client access
// to the due row counts as its refresh. A write that meets a refresh cycle waits in a one-entry
// holding register, and a read that cannot go is stalled through read_ready. An interval above the
// longest one that keeps every row within the retention is clamped to it.
`timescale 1ns / 1ps

module refresh_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  refresh_interval,

    input  logic        request_valid,
    input  logic        request_write,
    input  logic [3:0]  request_row,
    input  logic [15:0] request_data,
    output logic        read_ready,
    output logic        write_ready,
    output logic        response_valid,
    output logic [15:0] response_data,

    output logic [3:0]  A,
    output logic        RE,
    output logic        WE,
    output logic [15:0] D,
    input  logic [15:0] Q
);

    localparam int ROWS = 16;
    localparam int MAX_WAIT = 3;
    localparam int WAIT_BITS = $clog2(MAX_WAIT + 1);

    // Longest interval
    // The interval counter runs on while a refresh waits, so waits never add up. A row comes round
    // again after at most ROWS requests, and its refresh can slip by MAX_WAIT cycles, so
    // ROWS x interval + MAX_WAIT must stay within the 1000 cycles of the 20 us retention at 50 MHz.
    // That gives 62 (995 cycles, 19.9 us). At 63, the all-ones code, a row would wait 1011 cycles,
    // so larger codes are clamped to the longest interval.
    localparam int RETENTION_CYCLES = 1000;
    localparam int LONGEST_INTERVAL = (RETENTION_CYCLES - MAX_WAIT) / ROWS;

    logic [5:0]  applied_interval;
    logic [5:0]  interval_count;
    logic        refresh_pending;
    logic [WAIT_BITS - 1:0] wait_count;
    logic [3:0]  refresh_row;
    logic        hold_valid;
    logic [3:0]  hold_row;
    logic [15:0] hold_data;
    logic        read_launched;
    logic        read_in_macro;

    logic interval_done;
    logic refresh_forced;
    logic issue_refresh;
    logic issue_hold;
    logic issue_request;
    logic due_row_hit;
    logic refresh_done;
    logic accept_write;

    function automatic logic [3:0] next_row(input logic [3:0] row);
        return (row == 4'(ROWS - 1)) ? 4'd0 : row + 4'd1;
    endfunction

    // Readiness from state only
    assign refresh_forced = refresh_pending && (wait_count == WAIT_BITS'(MAX_WAIT));
    assign read_ready = !hold_valid && !refresh_forced;
    assign write_ready = !(hold_valid && refresh_forced);

    // Slot choice
    // A held write goes before new requests, so reads and writes reach the macro in the order
    // that the client gave them. A new request gets here only while both readies are high.
    always_comb begin
        issue_refresh = 1'b0;
        issue_hold = 1'b0;
        issue_request = 1'b0;
        if (refresh_forced)
            issue_refresh = 1'b1;
        else if (hold_valid)
            issue_hold = 1'b1;
        else if (request_valid)
            issue_request = 1'b1;
        else if (refresh_pending)
            issue_refresh = 1'b1;
    end

    assign due_row_hit = (issue_hold && hold_row == refresh_row)
                      || (issue_request && request_row == refresh_row);
    assign refresh_done = issue_refresh || due_row_hit;
    assign accept_write = request_valid && request_write && write_ready;

    // Interval clamp
    // Code 0 passes unclamped and acts as 1, since the compare below is then true in every cycle.
    assign applied_interval = (refresh_interval > 6'(LONGEST_INTERVAL)) ? 6'(LONGEST_INTERVAL) : refresh_interval;
    assign interval_done = ({1'b0, interval_count} + 7'd1) >= {1'b0, applied_interval};

    // Interval counter and refresh request
    // Below MAX_WAIT + 1 a request can come while the one before still waits, and the two merge
    // into one refresh. Under steady traffic a refresh then goes every 4 cycles at intervals 1 and
    // 2 and every 6 at 3, and a row can wait 64, 65 and 96 cycles, more than ROWS x interval +
    // MAX_WAIT.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            interval_count <= '0;
            refresh_pending <= 1'b0;
            wait_count <= '0;
            refresh_row <= '0;
        end else begin
            interval_count <= interval_done ? 6'd0 : interval_count + 6'd1;
            refresh_pending <= interval_done || (refresh_pending && !refresh_done);
            if (!refresh_pending || refresh_done)
                wait_count <= '0;
            else
                wait_count <= wait_count + 1'b1;
            if (refresh_done)
                refresh_row <= next_row(refresh_row);
        end
    end

    // Holding register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_valid <= 1'b0;
            hold_row <= '0;
            hold_data <= '0;
        end else begin
            hold_valid <= (hold_valid && !issue_hold) || (accept_write && !issue_request);
            if (accept_write && !issue_request) begin
                hold_row <= request_row;
                hold_data <= request_data;
            end
        end
    end

    // Macro command
    // A and D keep their last value in idle cycles to save toggling.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            A <= '0;
            RE <= 1'b0;
            WE <= 1'b0;
            D <= '0;
        end else begin
            RE <= issue_refresh || (issue_request && !request_write);
            WE <= issue_hold || (issue_request && request_write);
            if (issue_refresh)
                A <= refresh_row;
            else if (issue_hold) begin
                A <= hold_row;
                D <= hold_data;
            end else if (issue_request) begin
                A <= request_row;
                if (request_write)
                    D <= request_data;
            end
        end
    end

    // Read response
    // The macro registers the command one edge after we do and drives Q before the edge after
    // that, so Q is captured two edges after the read was launched.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_launched <= 1'b0;
            read_in_macro <= 1'b0;
            response_valid <= 1'b0;
            response_data <= '0;
        end else begin
            read_launched <= issue_request && !request_write;
            read_in_macro <= read_launched;
            response_valid <= read_in_macro;
            if (read_in_macro)
                response_data <= Q;
        end
    end

endmodule
