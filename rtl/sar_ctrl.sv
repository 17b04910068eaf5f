// SAR control for the Rowtick fine-interval channel. A start request releases
// the window reset, which also lets the clock into the window, and two periods
// later we arm the window's start latch and wait for the stop latch to report
// that the charge window has closed. The ten bit decisions follow, one per
// clock, with the comparator strobed on the rising edge and its result taken on
// the falling edge. The result is the complement of the bottom-plate register,
// and the plates return to reset as done rises.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] mode,
    input  logic       comp,
    input  logic       closed,
    output logic       arm,
    output logic       sel_clk,
    output logic       stop_en,
    output logic       win_rst,
    output logic       cmp_en,
    output logic [9:0] bot,
    output logic [9:0] code,
    output logic       done,
    output logic       no_event,
    output logic       saturated
);

    localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;
    localparam logic [1:0] MEASURE = 2'd0;

    // The window's stop path holds some state from its last clock edge, so its
    // clock runs for this many edges before the first one that can close a window.
    localparam logic [1:0] WARM_EDGES = 2'd2;

    typedef enum logic [2:0] {
        IDLE,
        WARM,
        ARMED,
        LAST_LOOK,
        SEARCH
    } state_t;

    state_t     state;
    logic       measure;
    logic       full;
    logic [1:0] edges;
    logic [9:0] trial;
    logic [9:0] kept;

    // register after the decision on the trial bit
    always_comb kept = comp ? (bot & ~trial) : bot;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            measure   <= 1'b0;
            full      <= 1'b0;
            edges     <= 2'd0;
            trial     <= MID_SCALE;
            arm       <= 1'b0;
            sel_clk   <= 1'b0;
            stop_en   <= 1'b0;
            win_rst   <= 1'b1;
            cmp_en    <= 1'b0;
            bot       <= MID_SCALE;
            code      <= 10'd0;
            done      <= 1'b0;
            no_event  <= 1'b0;
            saturated <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // The window multiplexer follows the mode while the latches
                    // are still held in reset, so it has settled long before
                    // the arming edge and cannot make an edge of its own.
                    sel_clk <= (mode != MEASURE);

                    if (start) begin
                        state     <= WARM;
                        measure   <= (mode == MEASURE);
                        full      <= mode[1];
                        edges     <= 2'd0;
                        done      <= 1'b0;
                        no_event  <= 1'b0;
                        saturated <= 1'b0;
                        win_rst   <= 1'b0;
                    end
                end

                WARM: begin
                    edges <= edges + 2'd1;
                    if (edges == WARM_EDGES - 2'd1) begin
                        state   <= ARMED;
                        edges   <= 2'd0;
                        arm     <= 1'b1;
                        stop_en <= ~full;
                    end
                end

                ARMED: begin
                    edges <= edges + 2'd1;

                    // arm stays high through the search: the start latch is
                    // clocked again by every later clock or event edge, and
                    // would otherwise reopen the array's reset.
                    if (closed) begin
                        state  <= SEARCH;
                        cmp_en <= 1'b1;
                    end else if (measure) begin
                        // An event just before this edge may still have opened
                        // the window, so we give it one more period to close.
                        if (!start) begin
                            state <= LAST_LOOK;
                            arm   <= 1'b0;
                        end
                    end else begin
                        stop_en <= 1'b1;
                        if (edges == 2'd2) begin
                            state    <= IDLE;
                            arm      <= 1'b0;
                            stop_en  <= 1'b0;
                            win_rst  <= 1'b1;
                            done     <= 1'b1;
                            no_event <= 1'b1;
                        end
                    end
                end

                LAST_LOOK: begin
                    if (closed) begin
                        state  <= SEARCH;
                        arm    <= 1'b1;
                        cmp_en <= 1'b1;
                    end else begin
                        state    <= IDLE;
                        stop_en  <= 1'b0;
                        win_rst  <= 1'b1;
                        done     <= 1'b1;
                        no_event <= 1'b1;
                    end
                end

                SEARCH: begin
                    bot   <= kept | (trial >> 1);
                    trial <= trial >> 1;

                    if (trial[0]) begin
                        state     <= IDLE;
                        code      <= ~kept;
                        saturated <= (kept == 10'd0) || (&kept);
                        done      <= 1'b1;
                        cmp_en    <= 1'b0;
                        arm       <= 1'b0;
                        stop_en   <= 1'b0;
                        win_rst   <= 1'b1;
                        bot       <= MID_SCALE;
                        trial     <= MID_SCALE;
                    end
                end
            endcase
        end
    end

endmodule
