// Runs rtl/qbpf_cal.v against one vector of dowlq/cal/model.py and its tank, cycle by cycle.
`timescale 1ps / 1ps
module qbpf_cal_tb;
    localparam integer PERIOD = 25000;   // REF, 40 MHz
    localparam integer NEVER = 16;

    reg        ref_clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    reg        div = 1'b0;
    reg  [9:0] target;
    wire [3:0] cap;
    wire [3:0] tail;
    wire       cal_en;
    wire       done;
    wire       fail;

    qbpf_cal dut (.ref_clk(ref_clk), .rst_n(rst_n), .start(start), .div(div), .target(target),
                  .cap(cap), .tail(tail), .cal_en(cal_en), .done(done), .fail(fail));

    // THE VECTOR
    integer file, got, n, k, cycles, startup, quiet_from, mismatches;
    integer glitch_at, glitch_edges, line_end;
    integer thresholds [0:15];
    integer edges [0:15];
    integer want_rst [0:511];
    integer want_start [0:511];
    integer want_cap [0:511];
    integer want_tail [0:511];
    integer want_cal [0:511];
    integer want_done [0:511];
    integer want_fail [0:511];
    reg [1023:0] path;

    // THE TANK: as Tank.cycle of dowlq/cal/model.py
    integer age, wait_cycles, emit, threshold, value;

    initial begin
        if (!$value$plusargs("vector=%s", path)) begin
            $display("ERROR no +vector=");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR can't open %0s", path);
            $finish;
        end
        // Icarus reads x, z and ? as numbers, and %d runs on past the end of a line, so the header
        // must give six numbers that are not x and then end
        got = $fscanf(file, "%d %d %d %d %d %d", value, startup, quiet_from, cycles, glitch_at,
                      glitch_edges);
        line_end = $fgetc(file);
        while (line_end == " ") line_end = $fgetc(file);
        if (got != 6 || line_end != "\n" ||
            ^{value, startup, quiet_from, cycles, glitch_at, glitch_edges} === 1'bx ||
            cycles > 512 || glitch_at < -1 || glitch_edges < 0) begin
            $display("ERROR %0s: a header of target, start-up, quiet cycle, cycles, glitch cycle and glitch edges",
                     path);
            $finish;
        end
        target = value[9:0];
        for (k = 0; k < 16; k = k + 1) got = $fscanf(file, "%d", thresholds[k]);
        for (k = 0; k < 16; k = k + 1) got = $fscanf(file, "%d", edges[k]);
        for (n = 0; n < cycles; n = n + 1) begin
            got = $fscanf(file, "%d %d %d %d %d %d %d", want_rst[n], want_start[n], want_cap[n],
                          want_tail[n], want_cal[n], want_done[n], want_fail[n]);
            if (got != 7) begin
                $display("ERROR %0s: cycle %0d unread", path, n);
                $finish;
            end
        end
        $fclose(file);

        mismatches = 0;
        age = 0;
        for (n = 0; n < cycles; n = n + 1) begin
            // Inputs half a cycle before the rising edge
            rst_n = want_rst[n][0];
            start = want_start[n][0];
            #(PERIOD / 2);
            ref_clk = 1'b1;
            #1000;
            if (cap !== want_cap[n][3:0] || tail !== want_tail[n][3:0] || cal_en !== want_cal[n][0] ||
                done !== want_done[n][0] || fail !== want_fail[n][0]) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("MISMATCH cycle %0d: cap %0d tail %0d cal_en %0d done %0d fail %0d, model %0d %0d %0d %0d %0d",
                             n, cap, tail, cal_en, done, fail, want_cap[n], want_tail[n],
                             want_cal[n], want_done[n], want_fail[n]);
            end
            // The tank's edges in the first half of the cycle
            if (rst_n == 1'b0) age = 0;
            threshold = thresholds[cap];
            if (threshold != NEVER && tail >= threshold && !(quiet_from >= 0 && n >= quiet_from))
                age = age + 1;
            else
                age = 0;
            emit = 0;
            if (age > 0) begin
                wait_cycles = (startup + (tail - threshold + 1) - 1) / (tail - threshold + 1);
                if (age > wait_cycles) emit = edges[cap];
            end
            if (n == glitch_at) emit = emit + glitch_edges;
            for (k = 0; k < emit; k = k + 1) begin
                #(10000 / emit);
                div = ~div;
            end
            #(PERIOD / 2 - 1000 - emit * (10000 / (emit > 0 ? emit : 1)));
            ref_clk = 1'b0;
        end
        if (mismatches == 0) $display("PASS %0s, %0d cycles, final cap %0d tail %0d done %0d fail %0d",
                                      path, cycles, cap, tail, done, fail);
        else $display("FAIL %0s, %0d cycles of %0d differ", path, mismatches, cycles);
        $finish;
    end
endmodule
