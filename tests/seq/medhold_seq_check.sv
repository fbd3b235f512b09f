`timescale 1ns / 1ps

module medhold_seq_check;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pk = 1'b0;
    logic        stop = 1'b0;
    logic        test = 1'b0;
    logic [15:0] count = 16'd0;
    logic        gate, hold, reset;
    int          failures = 0;
    int          checks = 0;

    medhold_seq dut (.*);

    always #50 clk = ~clk;

    task automatic expect_equal(string name, int measured, int expected);
        checks++;
        if (measured != expected) begin
            failures++;
            $display("FAIL %s: %0d clocks, expected %0d", name, measured, expected);
        end
    endtask

    // clock periods from entering the given outputs to leaving them
    task automatic state_length(input logic [2:0] outputs, output int clocks);
        realtime start;
        wait ({reset, gate, hold} == outputs);
        start = $realtime;
        wait ({reset, gate, hold} != outputs);
        clocks = $rtoi(($realtime - start) / 100.0 + 0.5);
    endtask

    task automatic wait_for_track;
        wait (gate && !reset);
    endtask

    task automatic raise_pk_after(int clocks);
        repeat (clocks) @(posedge clk);
        #20 pk = 1'b1;
        wait (hold || (reset && !gate));
        #20 pk = 1'b0;
    endtask

    // pk raised N clocks into TRACK reaches the synchroniser output two clocks later
    task automatic discard(input int clocks, input logic expected);
        wait_for_track();
        raise_pk_after(clocks);
        checks++;
        if (hold == expected) begin
            failures++;
            $display("FAIL discard after %0d clocks: hold %b", clocks, hold);
        end
    endtask

    task automatic hold_length(input logic test_mode, input int hold_count, input string name, input int expected);
        int length;
        test = test_mode;
        count = 16'(hold_count);
        wait_for_track();
        raise_pk_after(30);
        state_length(3'b001, length);
        expect_equal(name, length, expected);
    endtask

    initial begin
        int      length;
        realtime start;

        // power-up values while rst_n is low
        @(posedge clk);
        #1;
        checks++;
        if ({reset, gate, hold} !== 3'b100) begin
            failures++;
            $display("FAIL reset values: reset %b gate %b hold %b", reset, gate, hold);
        end
        #300 rst_n = 1'b1;

        // normal cycle
        hold_length(1'b0, 0, "hold", 100);
        state_length(3'b100, length);
        expect_equal("clear", length, 10);
        state_length(3'b110, length);
        expect_equal("settle", length, 30);

        // pk inside the discard window, then just past it
        discard(17, 1'b1);
        discard(18, 1'b0);

        // stop timeout without pk, two clocks of it in the synchroniser
        wait_for_track();
        @(posedge clk);
        #20 stop = 1'b1;
        start = $realtime;
        wait (reset);
        stop = 1'b0;
        expect_equal("stop timeout", $rtoi(($realtime - start) / 100.0 + 0.5), 102);

        // tester mode
        hold_length(1'b1, 300, "tester hold 300", 300);
        hold_length(1'b1, 0, "tester hold 0", 100);
        hold_length(1'b1, 1, "tester hold 1", 100);
        hold_length(1'b1, 65535, "tester hold 65535", 65535);
        hold_length(1'b0, 300, "normal hold, count 300", 100);

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "sequencer check failed");
        $finish;
    end

    // a wait that never ends is a failure, not a hang
    initial begin
        #20ms;
        $fatal(1, "sequencer check timed out");
    end

endmodule
