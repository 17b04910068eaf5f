// Self-checking testbench for sar_ctrl with behavioural window and comparator
`timescale 1ns / 1ps

module tb_sar_ctrl;

    `include "model_law.svh"

    localparam real PERIOD = 31.25;
    localparam real STOP_EXCESS = 1.2;
    localparam int WARM_EDGES = 2;
    localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;
    localparam logic [1:0] MEASURE = 2'd0;
    localparam logic [1:0] ZERO = 2'd1;
    localparam logic [1:0] FULL = 2'd2;

    int failures = 0;
    int unknown_outputs = 0;
    int conversions = 0;

    // stimulus
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start;
    logic [1:0] mode;
    logic       event_in = 1'b0;
    logic       stop_broken = 1'b0;

    // window and comparator
    logic opened, closed, clk_late;
    logic comp = 1'b0;
    real  charge = 0.0;
    real  charge_wanted = 0.0;
    real  window_wanted = 0.0;
    real  t_open = 0.0;
    real  window = 0.0;
    int   strobes = 0;

    // outputs
    logic       arm, sel_clk, stop_en, win_rst, cmp_en;
    logic [9:0] bot, code;
    logic       done, no_event, saturated;

    wire [27:0] all_outputs = {arm, sel_clk, stop_en, win_rst, cmp_en, bot, code, done, no_event, saturated};

    sar_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .mode     (mode),
        .comp     (comp),
        .closed   (closed),
        .arm      (arm),
        .sel_clk  (sel_clk),
        .stop_en  (stop_en),
        .win_rst  (win_rst),
        .cmp_en   (cmp_en),
        .bot      (bot),
        .code     (code),
        .done     (done),
        .no_event (no_event),
        .saturated(saturated)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Window: the start latch is a flip-flop that takes arm on every selected
    // edge, as the transistor window does, and the stop latch, enabled by the
    // start latch, is set by the clock through the slower stop path. The
    // window's clock runs only while win_rst is low and the window has not
    // closed. An event within the stop-path excess after a clock edge opens a
    // window that this same edge closes.
    wire clk_gated = clk && (win_rst === 1'b0) && (closed !== 1'b1);
    wire start_source = sel_clk ? clk_gated : event_in;
    assign #(STOP_EXCESS) clk_late = clk_gated;

    always @(posedge start_source or posedge win_rst)
        if (win_rst) opened <= 1'b0;
        else opened <= arm;

    always @(posedge clk_late or posedge win_rst)
        if (win_rst) closed <= 1'b0;
        else if (stop_en && opened && !stop_broken) closed <= 1'b1;

    always @(posedge opened) t_open = $realtime;

    // The window's charge follows the model's law from its width. The
    // difference from the intended window is rounded to whole codes, so a
    // window that lands a picosecond off cannot flip the expected code.
    always @(posedge closed) begin
        window = $realtime - t_open;
        charge = charge_wanted + $rtoi(law_charge(window) - law_charge(window_wanted) + 0.5);
    end

    // The comparator says 1 when the charge with the register's plates at
    // VREFP lifts the top plate past VCM, with the model's bit weights.
    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            strobes = strobes + 1;
            if (closed !== 1'b1 || win_rst !== 1'b0)
                fail("comparator strobed while the window is not closed");
            comp <= (charge + model_dac(bot) - MODEL_START > MODEL_THRESHOLD);
        end
    end

    // Unknown outputs are counted on every change and at both clock edges.
    logic watch_unknown = 1'b0;

    always @(all_outputs)
        if (watch_unknown && $isunknown(all_outputs)) count_unknown();

    always @(clk)
        if (watch_unknown) #0.5 if ($isunknown(all_outputs)) count_unknown();

    // The monitor expects done on the tenth decision edge of a search, with the
    // window and array back in reset as it rises.
    int   edge_count = 0;
    int   search_edge = -1;
    int   warm_edges = 0;

    // The stop path must run for WARM_EDGES clock edges before arm rises.
    always @(posedge clk)
        if (win_rst !== 1'b0) warm_edges = 0;
        else if (arm !== 1'b1) warm_edges = warm_edges + 1;

    always @(posedge arm)
        if (rst_n === 1'b1 && warm_edges < WARM_EDGES)
            fail($sformatf("arm rose after %0d clock edges with the window running", warm_edges));
    logic cmp_en_before = 1'b0;
    logic done_before = 1'b0;

    always @(negedge clk) begin
        #1;
        edge_count = edge_count + 1;
        if (rst_n !== 1'b1) begin
            search_edge = -1;
        end else begin
            if (cmp_en === 1'b1 && cmp_en_before !== 1'b1)
                search_edge = edge_count;
            if (cmp_en === 1'b1 && arm !== 1'b1)
                fail("arm low during the search, so a later edge would reopen the array reset");
            if (done === 1'b1 && done_before !== 1'b1) begin
                if (no_event !== 1'b1 && edge_count != search_edge + 10)
                    fail($sformatf("done %0d edges after the search began", edge_count - search_edge));
                if (win_rst !== 1'b1 || arm !== 1'b0 || cmp_en !== 1'b0 || stop_en !== 1'b0 || bot !== MID_SCALE)
                    fail("window and array not back in reset as done rose");
            end
        end
        cmp_en_before = cmp_en;
        done_before = done;
    end

    function automatic real model_dac(input logic [9:0] register);
        real total = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (register[9 - bit_index]) total += model_weights[bit_index];
        return total;
    endfunction

    // the model's search, as the transistors run it from mid-scale
    function automatic int expected_code(input real q);
        logic [9:0] register = MID_SCALE;
        logic [9:0] result;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            if (q + model_dac(register) - MODEL_START > MODEL_THRESHOLD) register[bit_index] = 1'b0;
            if (bit_index > 0) register[bit_index - 1] = 1'b1;
        end
        result = ~register;
        return int'(result);
    endfunction

    // net window charge against the window's width, linear between the model's points
    function automatic real law_charge(input real width);
        if (width <= model_law_ns[0]) return model_law_charges[0];
        for (int index = 1; index < MODEL_LAW_POINTS; index++)
            if (width <= model_law_ns[index])
                return model_law_charges[index - 1] + (model_law_charges[index] - model_law_charges[index - 1])
                       * (width - model_law_ns[index - 1]) / (model_law_ns[index] - model_law_ns[index - 1]);
        return model_law_charges[MODEL_LAW_POINTS - 1];
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic count_unknown();
        unknown_outputs = unknown_outputs + 1;
        $display("FAIL at %0.3f ns: unknown output %b", $realtime, all_outputs);
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic wanted);
        if (actual !== wanted) fail($sformatf("%s is %b, expected %b", name, actual, wanted));
    endtask

    task automatic expect_int(input string name, input int actual, input int wanted);
        if (actual != wanted) fail($sformatf("%s is %0d, expected %0d", name, actual, wanted));
    endtask

    task automatic expect_window(input real wanted);
        if (window < wanted - 0.002 || window > wanted + 0.002)
            fail($sformatf("window %0.3f ns, expected %0.3f ns", window, wanted));
    endtask

    task automatic expect_idle();
        expect_bit("win_rst", win_rst, 1'b1);
        expect_bit("arm", arm, 1'b0);
        expect_bit("stop_en", stop_en, 1'b0);
        expect_bit("cmp_en", cmp_en, 1'b0);
        if (bot !== MID_SCALE) fail($sformatf("bot is %b in idle", bot));
    endtask

    task automatic expect_result(input real q);
        int wanted;
        wanted = expected_code(q);
        conversions = conversions + 1;
        expect_bit("done", done, 1'b1);
        expect_bit("no_event", no_event, 1'b0);
        expect_int("code", int'(code), wanted);
        expect_bit("saturated", saturated, wanted == 0 || wanted == 1023);
        expect_int("strobes", strobes, 10);
    endtask

    task automatic expect_no_event(input logic [9:0] previous_code);
        conversions = conversions + 1;
        expect_bit("done", done, 1'b1);
        expect_bit("no_event", no_event, 1'b1);
        expect_bit("saturated", saturated, 1'b0);
        expect_int("strobes", strobes, 0);
        if (code !== previous_code) fail("code changed in a conversion with no event");
    endtask

    // Counts falling edges until done rises (sampled 1 ns after each edge).
    task automatic wait_done(output int edges);
        edges = -1;
        for (int index = 1; index <= 40; index++) begin
            @(negedge clk);
            #1;
            if (done === 1'b1) begin
                edges = index;
                break;
            end
        end
        if (edges < 0) fail("done never rose");
    endtask

    // Sets the mode one edge ahead of start, then returns just after the
    // arming edge, WARM_EDGES periods after start is taken, with start still high.
    task automatic arm_conversion(input logic [1:0] conversion_mode);
        @(negedge clk);
        #2;
        mode = conversion_mode;
        @(negedge clk);
        #2;
        strobes = 0;
        start = 1'b1;
        @(negedge clk);
        #1;
        expect_bit("done", done, 1'b0);
        expect_bit("no_event", no_event, 1'b0);
        expect_bit("saturated", saturated, 1'b0);
        expect_bit("win_rst", win_rst, 1'b0);
        expect_bit("arm (warming up)", arm, 1'b0);
        expect_bit("stop_en (warming up)", stop_en, 1'b0);
        repeat (WARM_EDGES) @(negedge clk);
        #1;
        expect_bit("arm", arm, 1'b1);
        expect_bit("sel_clk", sel_clk, conversion_mode != MEASURE);
        expect_bit("stop_en", stop_en, !conversion_mode[1]);
    endtask

    task automatic clocked_conversion(input logic [1:0] conversion_mode, input real q);
        real  duration;
        int   edges;
        logic [9:0] result;
        duration = conversion_mode[1] ? PERIOD + STOP_EXCESS : STOP_EXCESS;
        charge_wanted = q;
        window_wanted = duration;
        arm_conversion(conversion_mode);
        start = 1'b0;
        wait_done(edges);
        expect_int("edges from arming to done", edges, conversion_mode[1] ? 12 : 11);
        expect_window(duration);
        expect_result(q);
        expect_idle();

        // result holds while idle
        result = code;
        repeat (3) @(negedge clk);
        #1;
        expect_bit("done (held)", done, 1'b1);
        if (code !== result) fail("code changed while idle");
    endtask

    function automatic real measure_window(input real phase);
        return (phase < STOP_EXCESS) ? STOP_EXCESS - phase : PERIOD - phase + STOP_EXCESS;
    endfunction

    // The event comes `listen` periods after r0, `phase` ns after a rising edge.
    task automatic measure_conversion(input real q, input int listen, input real phase);
        int edges;
        charge_wanted = q;
        window_wanted = measure_window(phase);
        arm_conversion(MEASURE);
        repeat (listen + 1) @(posedge clk);
        #(phase);
        event_in = 1'b1;
        #3;
        event_in = 1'b0;
        @(posedge clk);
        #2;
        start = 1'b0;
        wait_done(edges);
        expect_window(measure_window(phase));
        expect_result(q);
        expect_idle();
    endtask

    // Start is released `listen` periods after r0, with an optional event at
    // `event_time` ns after that release (negative for none).
    task automatic measure_release(input int listen, input real event_time, output int edges);
        arm_conversion(MEASURE);
        repeat (listen + 1) @(posedge clk);
        #2;
        start = 1'b0;
        if (event_time >= 0.0) begin
            #(event_time);
            event_in = 1'b1;
            #3;
            event_in = 1'b0;
        end
        wait_done(edges);
    endtask

    // charges around the model's ends of range, its mid-scale and its codes
    // of an interval, filled in once the ends are found
    real q_sweep[24];
    real low_end, high_end;

    initial begin
        int edges;
        logic [9:0] previous;

        // the search here against the model's own, charge by charge
        for (int index = 0; index < MODEL_CHECKS; index++)
            expect_int($sformatf("model code of %0.2f", model_check_charges[index]),
                       expected_code(model_check_charges[index]), model_check_codes[index]);
        low_end = -200.0;
        while (expected_code(low_end + 1.0) == 0 && low_end < 1200.0) low_end += 1.0;
        high_end = low_end;
        while (expected_code(high_end) != 1023 && high_end < 1200.0) high_end += 1.0;
        q_sweep = '{low_end - 30.0, low_end - 1.0, low_end, low_end + 1.0, 0.0, 1.0, 9.0, 10.0,
                    100.0, 255.0, 422.0, 490.0, MODEL_THRESHOLD - MODEL_START + 511.0,
                    MODEL_THRESHOLD - MODEL_START + 512.0, 511.0, 512.0, 513.0, 700.0, 900.0,
                    high_end - 30.0, high_end - 1.0, high_end, high_end + 1.0, high_end + 90.0};

        // reset, with unknown inputs while it is held
        start = 1'bx;
        mode = 2'bxx;
        #1;
        rst_n = 1'b0;
        #0.5;
        watch_unknown = 1'b1;
        if ($isunknown(all_outputs)) count_unknown();
        expect_idle();
        expect_int("code after reset", int'(code), 0);
        expect_bit("done after reset", done, 1'b0);
        expect_bit("no_event after reset", no_event, 1'b0);
        expect_bit("saturated after reset", saturated, 1'b0);
        repeat (2) @(negedge clk);
        #2;
        start = 1'b0;
        mode = ZERO;
        #5;
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1;
        expect_idle();
        expect_bit("done while idle", done, 1'b0);

        // zero, full and mode 3 over the charge sweep
        foreach (q_sweep[index]) clocked_conversion(ZERO, q_sweep[index]);
        foreach (q_sweep[index]) clocked_conversion(FULL, q_sweep[index]);
        clocked_conversion(2'd3, 500);

        // measure mode, event after several periods at assorted phases
        foreach (q_sweep[index])
            measure_conversion(q_sweep[index], index % 6, 1.0 + 29.0 * ((index * 7) % 24) / 23.0);
        measure_conversion(432, 40, 15.0);

        // measure mode, the interval to code law of the model alone
        for (int index = 0; index < 12; index++)
            measure_conversion(law_charge(measure_window(1.0 + 2.5 * index)), index % 3, 1.0 + 2.5 * index);

        // events inside the stop-path excess, closed by the edge just before them
        measure_conversion(20, 0, 0.05);
        measure_conversion(12, 1, 0.6);
        measure_conversion(3, 2, 1.15);
        measure_conversion(700, 3, STOP_EXCESS + 0.05);

        // measure mode, start released with no event
        previous = code;
        measure_release(4, -1.0, edges);
        expect_int("edges from release to no_event", edges, 2);
        expect_no_event(previous);
        expect_idle();

        // event in the last armed half-period still converts
        charge_wanted = 300;
        window_wanted = PERIOD - 10.0 + STOP_EXCESS;
        measure_release(3, 8.0, edges);
        expect_window(PERIOD - 10.0 + STOP_EXCESS);
        expect_result(300);

        // event after arm has dropped is ignored
        previous = code;
        measure_release(3, 20.0, edges);
        expect_no_event(previous);

        // event before arm, wholly in idle
        @(negedge clk);
        #5;
        event_in = 1'b1;
        #3;
        event_in = 1'b0;
        previous = code;
        measure_release(3, -1.0, edges);
        expect_no_event(previous);

        // event rising before the arming edge and still high after it
        @(negedge clk);
        #2;
        mode = MEASURE;
        @(negedge clk);
        #2;
        strobes = 0;
        start = 1'b1;
        #20;
        event_in = 1'b1;
        @(negedge clk);
        #5;
        event_in = 1'b0;
        repeat (3) @(posedge clk);
        #2;
        start = 1'b0;
        wait_done(edges);
        expect_no_event(previous);

        // event before arm, then a real one
        @(negedge clk);
        #5;
        event_in = 1'b1;
        #3;
        event_in = 1'b0;
        measure_conversion(600, 2, 12.5);

        // zero and full with a stop latch that never sets
        stop_broken = 1'b1;
        previous = code;
        arm_conversion(ZERO);
        start = 1'b0;
        wait_done(edges);
        expect_int("edges from arming to no_event (zero)", edges, 3);
        expect_no_event(previous);
        expect_idle();
        arm_conversion(FULL);
        start = 1'b0;
        wait_done(edges);
        expect_int("edges from arming to no_event (full)", edges, 3);
        expect_no_event(previous);
        stop_broken = 1'b0;

        // asynchronous reset in the middle of a search
        charge_wanted = 0;
        window_wanted = STOP_EXCESS;
        arm_conversion(ZERO);
        start = 1'b0;
        repeat (5) @(posedge clk);
        #5;
        rst_n = 1'b0;
        #0.5;
        expect_idle();
        expect_int("code after reset", int'(code), 0);
        expect_bit("done after reset", done, 1'b0);
        repeat (2) @(negedge clk);
        #2;
        rst_n = 1'b1;
        clocked_conversion(ZERO, 77);

        #100;
        $display("conversions checked = %0d", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "sar_ctrl testbench failed");
        $finish;
    end

endmodule
