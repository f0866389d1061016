// Calibration of the Q-enhanced bandpass core: tail threshold, cap search, threshold again, backoff.
module qbpf_cal #(
    parameter integer WD      = 5,   // detection window, REF cycles at the trial tail
    parameter integer W       = 4,   // count window, REF cycles of count
    parameter integer BACKOFF = 5,   // tail codes below the threshold at the end
    parameter integer MARGIN  = 2,   // tail codes above the threshold for the cap search
    parameter integer DETECT  = 16   // DIV edges in a detection window that count as oscillating
) (
    input  wire       ref_clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       div,
    input  wire [9:0] target,
    output reg  [3:0] cap,
    output reg  [3:0] tail,
    output reg        cal_en,
    output reg        done,
    output reg        fail
);

    // EDGE COUNT
    // DIV's edges are counted while count_en, taken half a REF cycle late; a window's count is
    // the sum at its end less the sum at its start, both read while the counters stand still.
    reg        count_en;
    wire [9:0] edges;
    div_count u_count (.ref_clk(ref_clk), .rst_n(rst_n), .count_en(count_en), .div(div),
                       .edges(edges));

    // STATES
    localparam [2:0] IDLE     = 3'd0,
                     QUENCH   = 3'd1,  // tail at 0 for one cycle before a detection window
                     DETECT_W = 3'd2,  // a threshold trial
                     STARTUP  = 3'd3,  // the tank must start at threshold + MARGIN
                     COUNT    = 3'd4,  // a cap trial
                     NEIGHBOUR = 3'd5; // the cap result's neighbour, or the result itself

    reg [2:0] state;
    reg       second;       // the threshold search at the kept cap code
    reg [1:0] bit_index;
    reg [2:0] timer;
    reg [9:0] mark;         // edges at the start of the window
    reg [3:0] sar;          // the search's result so far
    reg [3:0] trial;        // the code under trial
    reg [9:0] count_low;    // count of the kept cap code, when known
    reg       low_known;
    reg [9:0] count_high;   // count of the kept code + 1
    reg       last_kept;

    localparam [9:0] DETECT_EDGES = DETECT[9:0];
    localparam [4:0] MARGIN_CODES = MARGIN[4:0];
    localparam [4:0] BACKOFF_CODES = BACKOFF[4:0];

    wire [9:0] window = edges - mark;
    wire       oscillates = window >= DETECT_EDGES;
    wire       high_freq = window > target;

    // At a threshold search's last trial: the threshold is one above the highest quiet code
    wire [3:0] highest_quiet = oscillates ? sar : trial;
    wire [4:0] threshold = {1'b0, highest_quiet} + 5'd1;
    wire [4:0] raised = threshold + MARGIN_CODES;
    wire [3:0] lowered = threshold[3:0] - BACKOFF_CODES[3:0];

    // The counts of the result and its neighbour as the last window ends
    wire [9:0] low_now  = (!last_kept && !low_known) ? window : count_low;
    wire [9:0] high_now = (last_kept && sar != 4'd15) ? window : count_high;

    // Absolute distances from the target. A recount in the NEIGHBOUR window can land a count or
    // two past the target, where a plain difference wraps (a filter bench run at slow_hot,
    // 2026-12-26).
    wire [9:0] low_distance  = (low_now > target) ? low_now - target : target - low_now;
    wire [9:0] high_distance = (high_now > target) ? high_now - target : target - high_now;

    // A window that counts for the given number of REF cycles opens on this edge, in the given
    // state. The count starts and stops half a cycle late, so it is read one cycle after its last
    // cycle begins and the window takes cycles + 1. A detection window counts WD - 1 cycles, so
    // the trial tail holds for WD and no count spans a change of the codes.
    task automatic open_window(input [2:0] cycles, input [2:0] next);
        begin
            mark     <= edges;
            count_en <= 1'b1;
            timer    <= cycles;
            state    <= next;
        end
    endtask

    task automatic failed;
        begin
            tail   <= 4'd0;
            cal_en <= 1'b0;
            done   <= 1'b1;
            fail   <= 1'b1;
            state  <= IDLE;
        end
    endtask

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            second     <= 1'b0;
            bit_index  <= 2'd0;
            timer      <= 3'd0;
            count_en   <= 1'b0;
            mark       <= 10'd0;
            sar        <= 4'd0;
            trial      <= 4'd0;
            count_low  <= 10'd0;
            low_known  <= 1'b0;
            count_high <= 10'd0;
            last_kept  <= 1'b0;
            cap        <= 4'd8;
            tail       <= 4'd0;
            cal_en     <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else if (state != IDLE && state != QUENCH && timer != 3'd0) begin
            // A window runs to its end before its state acts; the count stops in its last cycle
            timer <= timer - 3'd1;
            if (timer == 3'd1) count_en <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start && !(cal_en)) begin
                    // Step 1: the threshold at cap 8, over the upper three bits. Tail 8 is taken as
                    // quiet there, so a tank that oscillates at 8 reads 9 and the cap search runs
                    // further above its threshold, never below it.
                    cap       <= 4'd8;
                    cal_en    <= 1'b1;
                    done      <= 1'b0;
                    fail      <= 1'b0;
                    second    <= 1'b0;
                    sar       <= 4'd8;
                    bit_index <= 2'd2;
                    tail      <= 4'd0;
                    state     <= QUENCH;
                end

                QUENCH: begin
                    trial <= sar | (4'd1 << bit_index);
                    tail  <= sar | (4'd1 << bit_index);
                    open_window(WD[2:0] - 3'd1, DETECT_W);
                end

                DETECT_W: begin
                    if (!oscillates) sar <= trial;
                    tail <= 4'd0;
                    if (bit_index != 2'd0) begin
                        bit_index <= bit_index - 2'd1;
                        state     <= QUENCH;
                    end else if (!oscillates && trial == 4'd15) begin
                        failed;
                    end else if (!second) begin
                        // Step 2: start-up at threshold + MARGIN, then the cap search
                        tail  <= (raised > 5'd15) ? 4'd15 : raised[3:0];
                        open_window(WD[2:0] - 3'd1, STARTUP);
                    end else begin
                        // Step 4: back off from the threshold at the kept cap code
                        if (threshold < BACKOFF_CODES) begin
                            failed;
                        end else begin
                            tail   <= lowered;
                            cal_en <= 1'b0;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end
                    end
                end

                STARTUP: if (!oscillates) begin
                    failed;
                end else begin
                    sar        <= 4'd0;
                    bit_index  <= 2'd3;
                    low_known  <= 1'b0;
                    cap        <= 4'd8;
                    trial      <= 4'd8;
                    open_window(W[2:0], COUNT);
                end

                COUNT: begin
                    // A count above target is a frequency too high: keep the capacitance
                    last_kept <= high_freq;
                    if (high_freq) begin
                        sar       <= trial;
                        count_low <= window;
                        low_known <= 1'b1;
                    end else if (bit_index == 2'd0) begin
                        count_high <= window;
                    end
                    open_window(W[2:0], (bit_index != 2'd0) ? COUNT : NEIGHBOUR);
                    if (bit_index != 2'd0) begin
                        bit_index <= bit_index - 2'd1;
                        trial     <= (high_freq ? trial : sar) | (4'd1 << (bit_index - 2'd1));
                        cap       <= (high_freq ? trial : sar) | (4'd1 << (bit_index - 2'd1));
                    end else begin
                        // Count whichever of the result and its neighbour is not known yet
                        if (high_freq) begin
                            trial <= (trial == 4'd15) ? 4'd15 : trial + 4'd1;
                            cap   <= (trial == 4'd15) ? 4'd15 : trial + 4'd1;
                        end else begin
                            trial <= sar;
                            cap   <= sar;
                        end
                    end
                end

                NEIGHBOUR: begin
                    // Keep the nearer of the result and its neighbour; a target beyond either end
                    // of the range ends there with fail
                    if (sar == 4'd15 && low_now > target) begin
                        cap <= 4'd15;
                        failed;
                    end else if (sar == 4'd0 && low_now < target) begin
                        cap <= 4'd0;
                        failed;
                    end else begin
                        cap       <= (high_distance < low_distance) ? sar + 4'd1 : sar;
                        // Step 3: the threshold again, at the kept cap code
                        second    <= 1'b1;
                        sar       <= 4'd0;
                        bit_index <= 2'd3;
                        tail      <= 4'd0;
                        state     <= QUENCH;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
