// sar_ctrl with one input and one output vector for ngspice's d_cosim
`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic [6:0]  ins,
    output logic [27:0] outs
);

    // The co-simulator maps the first node of each list to the most
    // significant bit, so these orders match the node lists in sar_ctrl.spice.
    logic       clk, rst_n, start, comp, closed;
    logic [1:0] mode;
    logic       arm, sel_clk, stop_en, win_rst, cmp_en;
    logic       done, no_event, saturated;
    logic [9:0] bot, code;

    assign {clk, rst_n, start, mode, comp, closed} = ins;
    // win_rst leaves inverted and sar_ctrl.spice inverts it back, because the
    // co-simulator's outputs are low until its first step, which would leave
    // the window's latches unreset at the operating point.
    assign outs = {arm, sel_clk, stop_en, ~win_rst, cmp_en, bot, code, done, no_event, saturated};

    sar_ctrl logic_core (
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

endmodule
