// Real-number model of the ascgaincellbuffer macro at one corner
//
// Every cell holds a real storage-node level. A write or a writeback sets it to the fresh
// level of its bit when the write window closes, and in hold it moves as the corner's leakage
// moves it (a '1' droops, a '0' creeps), with WBL taken at the opposite level throughout.
// A read maps the held level to the bit line at SE through the column's read points, which
// carry the lift that RWL gives a '1', and returns the bit while the bit line clears the
// dummy line by the amplifier's decision band, X inside it. Q follows SE by the SE-to-SEN
// delay and the sense time of the value. The parameters come from the model bench's runs of
// the macro, the column and the blocks (benches/model.tcl).
`timescale 1ns / 1ps

module ascgaincellbuffer (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        RE,
    input  logic        WE,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SE,
    input  real         VDUM,
    input  real         VWH,
    input  real         VDD,
    input  real         VSS
);

    localparam int ROWS = 16;
    localparam int BITS = 16;
    localparam int MAX_POINTS = 16;

    // corner parameters
    string corner = "";
    real vdd_v, vwh_v, vdum_v;
    real t_rwl_ns, se_after_rwl_ns, t_se_sen_ns, t_sense_one_ns, t_sense_zero_ns, t_write_ns;
    real sn_one_v, sn_zero_v;
    real one_slope_v, one_knee_us, zero_slope_v, zero_knee_us;
    real rbld_v, band_v;
    real point_sn[MAX_POINTS];
    real point_rbl[MAX_POINTS];
    int points = 0;

    // derived at start-up
    real retention_us;

    // cells: written bit, level at its last write or writeback, and when
    logic cell_bit[ROWS][BITS];
    real  cell_level[ROWS][BITS];
    realtime row_time[ROWS];

    // operation in progress
    logic [3:0] row = '0;
    logic [15:0] sensed = 'x;
    logic       sense_pending = 1'b0;
    realtime    cycle_start = 0.0;

    // parameter file
    function automatic void fail(input string message);
        $display("ascgaincellbuffer model: %s", message);
        $fatal(1);
    endfunction

    function automatic void read_parameters(input string path);
        int handle, count, found;
        string line, name, text;
        real first, second;
        handle = $fopen(path, "r");
        if (handle == 0)
            fail($sformatf("cannot open parameter file '%s'", path));
        found = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            name = "";
            first = 0.0;
            second = 0.0;
            count = $sscanf(line, "%s %f %f", name, first, second);
            if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (name == "corner") begin
                void'($sscanf(line, "%s %s", name, text));
                corner = text;
                continue;
            end
            if (name == "read_point") begin
                if (count != 3)
                    fail($sformatf("garbled line: %s", line));
                if (points == MAX_POINTS)
                    fail("too many read points");
                point_sn[points] = first;
                point_rbl[points] = second;
                points++;
                continue;
            end
            if (count != 2)
                fail($sformatf("garbled line: %s", line));
            found++;
            if (name == "vdd_v") vdd_v = first;
            else if (name == "vwh_v") vwh_v = first;
            else if (name == "vdum_v") vdum_v = first;
            else if (name == "t_rwl_ns") t_rwl_ns = first;
            else if (name == "se_after_rwl_ns") se_after_rwl_ns = first;
            else if (name == "t_se_sen_ns") t_se_sen_ns = first;
            else if (name == "t_sense_one_ns") t_sense_one_ns = first;
            else if (name == "t_sense_zero_ns") t_sense_zero_ns = first;
            else if (name == "t_write_ns") t_write_ns = first;
            else if (name == "sn_one_v") sn_one_v = first;
            else if (name == "sn_zero_v") sn_zero_v = first;
            else if (name == "one_slope_v") one_slope_v = first;
            else if (name == "one_knee_us") one_knee_us = first;
            else if (name == "zero_slope_v") zero_slope_v = first;
            else if (name == "zero_knee_us") zero_knee_us = first;
            else if (name == "rbld_v") rbld_v = first;
            else if (name == "band_v") band_v = first;
            else fail($sformatf("unknown parameter '%s'", name));
        end
        $fclose(handle);
        if (found != 17)
            fail($sformatf("parameter file '%s' sets %0d of the 17 parameters", path, found));
        if (points < 2)
            fail("fewer than two read points");
        if (one_knee_us <= 0.0 || zero_knee_us <= 0.0)
            fail("a droop knee is not positive");
        for (int i = 1; i < points; i++)
            if (point_sn[i] <= point_sn[i - 1])
                fail("read points are not in rising storage level");
    endfunction

    // hold: the storage gate's tunnelling slows as the level falls, so the droop is logarithmic
    function automatic real held_level(input logic bit_value, input real level, input real hold_us);
        if (bit_value)
            return level - one_slope_v * $ln(1.0 + hold_us / one_knee_us);
        return level - zero_slope_v * $ln(1.0 + hold_us / zero_knee_us);
    endfunction

    // read: RBL at SE against the storage level, linear between the column's points
    function automatic real bit_line(input real level);
        if (level <= point_sn[0])
            return point_rbl[0];
        for (int i = 1; i < points; i++)
            if (level <= point_sn[i])
                return point_rbl[i - 1] + (point_rbl[i] - point_rbl[i - 1])
                    * (level - point_sn[i - 1]) / (point_sn[i] - point_sn[i - 1]);
        return point_rbl[points - 1];
    endfunction

    function automatic logic decide(input real level);
        real difference;
        difference = bit_line(level) - rbld_v;
        if (difference >= band_v)
            return 1'b1;
        if (difference <= -band_v)
            return 1'b0;
        return 1'bx;
    endfunction

    // longest hold that both fresh values survive, in 0.1 us steps
    function automatic real hold_limit();
        for (int step = 1; step <= 100000; step++) begin
            if (decide(held_level(1'b1, sn_one_v, 0.1 * step)) !== 1'b1
                    || decide(held_level(1'b0, sn_zero_v, 0.1 * step)) !== 1'b0)
                return 0.1 * (step - 1);
        end
        return 10000.0;
    endfunction

    function automatic logic supplies_good();
        return (VDD - vdd_v < 0.02) && (vdd_v - VDD < 0.02)
            && (VWH - vwh_v < 0.05) && (vwh_v - VWH < 0.05)
            && (VDUM - vdum_v < 0.01) && (vdum_v - VDUM < 0.01)
            && (VSS < 0.01) && (VSS > -0.01);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            fail("no +params=FILE");
        read_parameters(path);
        retention_us = hold_limit();
        for (int r = 0; r < ROWS; r++) begin
            row_time[r] = 0.0;
            for (int b = 0; b < BITS; b++) begin
                cell_bit[r][b] = 1'bx;
                cell_level[r][b] = 0.0;
            end
        end
        Q = 'x;
    end

    // cycle start: A, RE and WE registered
    always @(posedge CLK) begin
        cycle_start = $realtime;
        row = A;
        sense_pending = RE && !WE;
        if ((RE || WE) && (^{A, RE, WE} === 1'bx))
            $display("ascgaincellbuffer model: unknown control at %0t", $realtime);
    end

    // sense at SE, which must come no earlier than the corner's SE placement
    real level;
    logic early;
    always @(posedge SE) begin
        if (sense_pending) begin
            early = $realtime - cycle_start < t_rwl_ns + se_after_rwl_ns - 0.5;
            sense_pending = 1'b0;
            for (int b = 0; b < BITS; b++) begin
                level = held_level(cell_bit[row][b], cell_level[row][b],
                                   ($realtime - row_time[row]) / 1000.0);
                if (early || !supplies_good() || (cell_bit[row][b] !== 1'b0 && cell_bit[row][b] !== 1'b1))
                    sensed[b] = 1'bx;
                else
                    sensed[b] = decide(level);
            end
            for (int b = 0; b < BITS; b++)
                Q[b] <= #(t_se_sen_ns + ((sensed[b] === 1'b0) ? t_sense_zero_ns : t_sense_one_ns)) sensed[b];
        end
    end

    // write window end: the row takes D (write) or what was sensed (writeback)
    // The block waits inside the cycle, which is safe because the window closes
    // before the next rising edge at 50 MHz.
    logic [3:0] write_row;
    logic write_cycle, read_cycle, value;
    logic [15:0] write_data;
    always @(posedge CLK) begin
        write_row = A;
        write_cycle = WE;
        read_cycle = RE && !WE;
        write_data = D;
        if (write_cycle || read_cycle) begin
            #(t_write_ns);
            if (read_cycle && sense_pending) begin
                sense_pending = 1'b0;
                sensed = 'x;
                Q <= 'x;
            end
            for (int b = 0; b < BITS; b++) begin
                value = write_cycle ? write_data[b] : sensed[b];
                if (!supplies_good())
                    value = 1'bx;
                cell_bit[write_row][b] = value;
                cell_level[write_row][b] = (value === 1'b1) ? sn_one_v : sn_zero_v;
            end
            row_time[write_row] = $realtime;
        end
    end

endmodule
