// Test-mode frequency counter and amplitude flag of frolc.

module frolc_counter (
    input  logic        tclk,
    input  logic        trst_n,
    input  logic        tshort,
    input  logic        div16,
    input  logic        amp_low,
    output logic [12:0] count,
    output logic        done,
    output logic        amplow
);

    // RESET SYNCHRONISERS
    logic [1:0] tclk_reset_sync;
    logic [1:0] div_reset_sync;
    logic       tclk_rst_n;
    logic       div_rst_n;

    always_ff @(posedge tclk or negedge trst_n)
        if (!trst_n) tclk_reset_sync <= 2'b00;
        else         tclk_reset_sync <= {tclk_reset_sync[0], 1'b1};

    always_ff @(posedge div16 or negedge trst_n)
        if (!trst_n) div_reset_sync <= 2'b00;
        else         div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign tclk_rst_n = tclk_reset_sync[1];
    assign div_rst_n  = div_reset_sync[1];

    // WINDOW LENGTH
    // TSHORT is loaded on TCLK only while TRST_N is low. TRST_N releases
    // with TSHORT already in the register, so the select never changes as
    // the enable drops and the asynchronous release cannot upset it.
    logic short_mode;

    always_ff @(posedge tclk)
        if (!trst_n) short_mode <= tshort;

    // WINDOW TIMER
    logic       started;
    logic       window;
    logic [9:0] timer;
    logic [9:0] last_cycle;
    logic       finished;

    assign last_cycle = short_mode ? 10'd1 : 10'd1023;
    assign finished   = started & ~window;

    always_ff @(posedge tclk or negedge tclk_rst_n)
        if (!tclk_rst_n) begin
            started <= 1'b0;
            window  <= 1'b0;
            timer   <= '0;
        end else if (!started) begin
            started <= 1'b1;
            window  <= 1'b1;
        end else if (window) begin
            timer <= timer + 10'd1;
            if (timer == last_cycle) window <= 1'b0;
        end

    // WINDOW INTO DIV16
    logic [1:0] window_sync;              // [1] gates the counter

    always_ff @(posedge div16 or negedge div_rst_n)
        if (!div_rst_n) window_sync <= 2'b00;
        else            window_sync <= {window_sync[0], window};

    // EDGE COUNTER
    always_ff @(posedge div16 or negedge div_rst_n)
        if (!div_rst_n)          count <= '0;
        else if (window_sync[1]) count <= count + 13'd1;

    // WINDOW BACK INTO TCLK
    logic [1:0] window_back;
    logic       window_seen;

    always_ff @(posedge tclk or negedge tclk_rst_n)
        if (!tclk_rst_n) window_back <= 2'b00;
        else             window_back <= {window_back[0], window_sync[1]};

    // DONE waits until the window has been seen open and then closed on the
    // way back, because the short window can end before its opening returns.
    always_ff @(posedge tclk or negedge tclk_rst_n)
        if (!tclk_rst_n) begin
            window_seen <= 1'b0;
            done        <= 1'b0;
        end else begin
            window_seen <= window_seen | window_back[1];
            done        <= done | (finished & window_seen & ~window_back[1]);
        end

    // AMPLITUDE FLAG
    // The comparator decides on the rising edge of TCLK, so its latch is
    // read on the falling edge, half a period clear of the decision.
    logic decision_low;

    always_ff @(negedge tclk or negedge tclk_rst_n)
        if (!tclk_rst_n) decision_low <= 1'b0;
        else             decision_low <= amp_low & window;

    always_ff @(posedge tclk or negedge tclk_rst_n)
        if (!tclk_rst_n) amplow <= 1'b0;
        else             amplow <= amplow | decision_low;

endmodule
