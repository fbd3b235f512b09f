`timescale 1ns / 1ps

module activity_bench;

    localparam real PERIOD  = 100.0;
    localparam real RELEASE = 3000.0;
    localparam real WINDOW  = 10.0e6;

    // mean gap between events, for 30 kHz
    localparam int GAP = 33333;

    // stop leads pk by the comparator and latch delay, and falls once SETTLE has the loop tracking again
    localparam real STOP_LEAD = 1000.0;
    localparam real STOP_FALL = 200.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pk = 1'b0;
    logic        stop = 1'b0;
    logic        test = 1'b0;
    logic [15:0] count = 16'd0;
    wire         gate, hold, reset;

    int seed = 1;
    int events = 0;
    int captured = 0;
    int holds = 0;

    medhold_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .pk    (pk),
        .stop  (stop),
        .test  (test),
        .count (count),
        .gate  (gate),
        .hold  (hold),
        .reset (reset)
    );

    always #(PERIOD / 2) clk = ~clk;

    // arrivals
    event capture;

    initial begin
        #(RELEASE);
        forever begin
            #($dist_exponential(seed, GAP));
            events++;

            // a pulse is seen only while the sequencer tracks, the rest fall in its dead time
            if (gate === 1'b1 && reset === 1'b0 && !stop) begin
                captured++;
                -> capture;
            end
        end
    end

    // channel's comparator and latch
    always @(capture) begin
        stop = 1'b1;
        #(STOP_LEAD) pk = 1'b1;
    end

    // the latch holds pk until reset clears it
    always @(posedge reset)
        pk = 1'b0;

    always @(posedge gate)
        if (stop)
            #(STOP_FALL) stop = 1'b0;

    always @(posedge hold)
        holds++;

    always @(gate, hold, reset)
        if (rst_n && ^{gate, hold, reset} === 1'bx)
            $fatal(1, "activity_bench: unknown output at %0t", $realtime);

    // run
    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "activity_bench: no +vcd=FILE");

        #(RELEASE) rst_n = 1'b1;
        $dumpfile(vcd);
        $dumpvars(0, sequencer);

        #(WINDOW);
        $display("window_us = %0.1f", WINDOW / 1000.0);
        $display("events = %0d", events);
        $display("captured = %0d", captured);
        $display("holds = %0d", holds);
        if (holds == 0)
            $fatal(1, "activity_bench: no hold in the window");
        $finish;
    end

endmodule
