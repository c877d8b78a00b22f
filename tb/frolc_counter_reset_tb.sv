`timescale 1ns / 1ps

module frolc_counter_reset_tb;

    localparam real TCLK_PERIOD = 31.25;
    localparam real DIV_HALF    = 3.1;

    logic        tclk = 1'bx;
    logic        trst_n = 1'bx;
    logic        tshort = 1'bx;
    logic        div16 = 1'bx;
    logic        amp_low = 1'bx;
    logic [12:0] count;
    logic        done;
    logic        amplow;

    frolc_counter dut (.*);

    // CLOCKS
    bit tclk_run = 1'b0;
    bit div_run  = 1'b0;

    always begin
        if (tclk_run) #(TCLK_PERIOD / 2) tclk = ~tclk;
        else          @(tclk_run);
    end

    always begin
        if (div_run) #(DIV_HALF) div16 = ~div16;
        else         @(div_run);
    end

    // UNKNOWN OUTPUT WATCH
    // Every output bit is sampled each 0.25 ns from the first reset on.
    logic [14:0] outputs;
    logic [14:0] unknown = '0;
    bit          watching = 1'b0;
    int          samples = 0;

    assign outputs = {amplow, done, count};

    always #0.25 if (watching) begin
        samples = samples + 1;
        for (int b = 0; b < 15; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
                if (!unknown[b])
                    $display("unknown output bit %0d at %0.2f ns", b, $realtime);
                unknown[b] = 1'b1;
            end
    end

    task automatic measure(input logic short_window, input int cycles);
        trst_n = 1'b0;
        tshort = short_window;
        repeat (4) @(posedge tclk);
        #5 trst_n = 1'b1;
        repeat (cycles) @(posedge tclk);
    endtask

    int unknown_outputs;

    initial begin
        // power-up with every input unknown and DIV16 still
        #7 tclk = 1'b0;
        tclk_run = 1'b1;
        #40;

        trst_n = 1'b0;
        #0.1 watching = 1'b1;
        #1 tshort = 1'b1;
        repeat (3) @(posedge tclk);

        // DIV16 starts during reset, amp_low is still unknown
        div16 = 1'b0;
        div_run = 1'b1;
        #5 trst_n = 1'b1;
        repeat (2) @(posedge tclk);
        amp_low = 1'b1;
        repeat (10) @(posedge tclk);
        if (done !== 1'b1) $display("short window did not finish");

        // long window, then a reset half way through one
        amp_low = 1'b0;
        measure(1'b0, 1040);
        if (done !== 1'b1) $display("long window did not finish");
        measure(1'b0, 500);
        measure(1'b1, 12);

        // DIV16 stopped through a reset
        trst_n = 1'b0;
        div_run = 1'b0;
        repeat (3) @(posedge tclk);
        div_run = 1'b1;
        measure(1'b1, 12);

        watching = 1'b0;
        unknown_outputs = 0;
        for (int b = 0; b < 15; b++) unknown_outputs += unknown[b];
        $display("samples %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
