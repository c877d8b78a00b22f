`timescale 1ns / 1ps

module frolc_counter_tb;

    localparam real TCLK_PERIOD = 31.25;
    localparam int  OPEN_EDGE   = 3;      // TCLK rising edge after release that opens the window
    localparam int  DONE_DELAY  = 3;      // TCLK edges from close to DONE
    localparam int  MAX_EDGES   = 1200;

    int seed   = 20260101;
    int trials = 60;

    logic        tclk = 1'b0;
    logic        trst_n = 1'bx;
    logic        tshort = 1'b0;
    logic        div16 = 1'b0;
    logic        amp_low = 1'b0;
    logic [12:0] count;
    logic        done;
    logic        amplow;

    frolc_counter dut (.*);

    // CLOCKS
    real div_half = 3.0;
    bit  div_run  = 1'b0;

    always #(TCLK_PERIOD / 2) tclk = ~tclk;

    always begin
        if (div_run) #(div_half) div16 = ~div16;
        else         @(div_run);
    end

    // STIMULUS STATE
    bit decision [0:MAX_EDGES];           // comparator answer taken at each rising edge after release
    real latch_delay = 2.0;

    // REFERENCE MODEL
    int  edge_index = 0;                  // TCLK rising edges since release
    bit  model_short = 1'b0;
    bit  model_window = 1'b0;
    bit  model_done = 1'b0;
    bit  model_amplow = 1'b0;
    int  model_count = 0;
    int  window_cycles;
    int  close_edge;

    always @(negedge trst_n) begin
        edge_index   = 0;
        model_window = 1'b0;
        model_done   = 1'b0;
        model_amplow = 1'b0;
        model_count  = 0;
    end

    always @(posedge trst_n) model_short = tshort;

    always @(posedge tclk) if (trst_n) begin
        edge_index    = edge_index + 1;
        window_cycles = model_short ? 2 : 1024;
        close_edge    = OPEN_EDGE + window_cycles;
        if (edge_index == OPEN_EDGE)               model_window = 1'b1;
        if (edge_index == close_edge)              model_window = 1'b0;
        if (edge_index == close_edge + DONE_DELAY) model_done = 1'b1;
        if (edge_index >= OPEN_EDGE && edge_index < close_edge && edge_index <= MAX_EDGES)
            model_amplow = model_amplow | decision[edge_index];
    end

    always @(posedge div16) if (trst_n && model_window) model_count = model_count + 1;

    // AMP_LOW DRIVER
    // The SR latch shows each decision a short time after the rising edge.
    always @(posedge tclk) begin
        if (trst_n && edge_index <= MAX_EDGES) begin
            #(latch_delay) amp_low = decision[edge_index];
        end
    end

    // CHECKS
    int failures = 0;
    int checks = 0;
    int trial = 0;
    int done_count = 0;
    bit done_seen = 1'b0;
    int error_sum = 0;
    int error_trials = 0;
    real reset_time = 0.0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 40)
            $display("FAIL trial %0d at %0.3f ns: %s", trial, $realtime, message);
    endtask

    always @(negedge tclk) begin
        checks = checks + 1;
        if (!trst_n && $realtime - reset_time > 1.0) begin
            if (count !== 13'd0 || done !== 1'b0 || amplow !== 1'b0)
                fail($sformatf("outputs not cleared in reset (count %0d done %b amplow %b)",
                               count, done, amplow));
        end else if (trst_n) begin
            if (done !== model_done)
                fail($sformatf("done %b, model %b at edge %0d", done, model_done, edge_index));
            if (model_done && done === 1'b1) begin
                if (amplow !== model_amplow)
                    fail($sformatf("amplow %b, model %b", amplow, model_amplow));
                if (count > model_count + 1 || count + 1 < model_count)
                    fail($sformatf("count %0d, model %0d", count, model_count));
                if (done_seen && count !== done_count)
                    fail($sformatf("count moved from %0d to %0d after done", done_count, count));
                if (!done_seen) begin
                    $display("trial %0d: %0s window, DIV16 %0.2f MHz, count %0d (model %0d), amplow %b (model %b)",
                             trial, model_short ? "short" : "long", 500.0 / div_half, count, model_count,
                             amplow, model_amplow);
                    error_sum    = error_sum + int'(count) - model_count;
                    error_trials = error_trials + 1;
                end
                done_seen  = 1'b1;
                done_count = count;
            end
        end
    end

    always @(negedge trst_n) begin
        done_seen  = 1'b0;
        reset_time = $realtime;
    end

    // RANDOM HELPERS
    function automatic real uniform(input real low, input real high);
        int unsigned r;
        r = $random(seed);
        return low + (high - low) * (r / 4294967296.0);
    endfunction

    function automatic int pick(input int low, input int high);
        int unsigned r;
        r = $random(seed);
        return low + int'(r % (high - low + 1));
    endfunction

    // TRIALS
    int  pattern;
    int  first;
    int  last;
    bit  abort;
    real frequency;
    real release_offset;
    real probability;
    int  completed = 0;
    int  aborted = 0;

    task automatic wait_edges(input int n);
        repeat (n) @(posedge tclk);
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("trials=%d", trials)) ;
        #0.5 trst_n = 1'b0;

        for (trial = 0; trial < trials; trial = trial + 1) begin

            // reset, with DIV16 still in some trials
            @(posedge tclk);
            #(uniform(1.0, 30.0));
            trst_n = 1'b0;
            if (pick(0, 3) == 0) div_run = 1'b0;
            amp_low = pick(0, 1);
            wait_edges(pick(2, 6));

            tshort    = (trial % 2 == 0);
            frequency = uniform(100.0, 200.0);
            div_half  = 500.0 / frequency;
            latch_delay = uniform(0.3, 8.0);
            abort     = (pick(0, 7) == 0);
            pattern   = (trial / 2) % 6;
            first     = OPEN_EDGE;
            last      = OPEN_EDGE + (tshort ? 2 : 1024) - 1;

            for (int k = 0; k <= MAX_EDGES; k++) decision[k] = 1'b0;
            case (pattern)
                1: decision[pick(first, last)] = 1'b1;
                2: decision[first - 1] = 1'b1;
                3: decision[last + 1] = 1'b1;
                4: begin
                    probability = tshort ? 0.3 : 0.002;
                    for (int k = 1; k <= MAX_EDGES; k++)
                        decision[k] = (uniform(0.0, 1.0) < probability);
                end
                5: begin
                    decision[first - 1] = 1'b1;
                    decision[last + 1]  = 1'b1;
                    decision[last + 2]  = 1'b1;
                end
                default: ;
            endcase

            // DIV16 restarts with a random phase before release
            if (!div_run) begin
                div16 = 1'b0;
                #(uniform(0.0, 2.0 * div_half));
                div_run = 1'b1;
            end else begin
                #(uniform(0.0, 2.0 * div_half));
            end

            // release away from the TCLK rising edge
            @(posedge tclk);
            release_offset = uniform(2.0, TCLK_PERIOD - 2.0);
            #(release_offset);
            trst_n = 1'b1;

            // TSHORT is ignored once released
            if (pick(0, 1) == 1) begin
                #(uniform(1.0, 200.0));
                tshort = ~tshort;
            end

            if (abort) begin
                wait_edges(OPEN_EDGE + pick(1, tshort ? 6 : 900));
                aborted = aborted + 1;
            end else begin
                wait (model_done === 1'b1);
                wait_edges(pick(2, 5));
                completed = completed + 1;
            end
        end

        @(posedge tclk);
        trst_n = 1'b0;
        wait_edges(2);

        // A count that is one edge off in every trial stays inside the
        // tolerance, so the mean error must also be near zero.
        if (completed == 0 || checks == 0) fail("no measurement completed");
        else if (error_sum * 2 > error_trials || -error_sum * 2 > error_trials)
            fail($sformatf("count biased by %0d edges over %0d trials", error_sum, error_trials));
        $display("trials %0d, completed %0d, aborted %0d, checks %0d, count error sum %0d",
                 trials, completed, aborted, checks, error_sum);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
