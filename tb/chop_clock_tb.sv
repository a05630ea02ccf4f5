// ----------------------------------------------------------------------------
// chop_clock_tb.sv  self-checking testbench of the chopper clock logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module chop_clock_tb;

    localparam real PERIOD  = 625.0;
    localparam int  HALF    = 8;
    localparam int  TIMEOUT = 2_000_000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] hold = 2'b00;
    logic       servo_off_in = 1'b0;
    logic       chop;
    logic       servo_off;

    int failures = 0;
    int checks   = 0;

    chop_clock dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .hold         (hold),
        .servo_off_in (servo_off_in),
        .chop         (chop),
        .servo_off    (servo_off)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Registered outputs
    // An output may only move at a rising clock edge or at reset.
    realtime last_edge = 0;
    always @(posedge clk) last_edge = $realtime;

    always @(chop or servo_off) begin
        if ($realtime > 0 && rst_n === 1'b1 && $realtime != last_edge) begin
            failures++;
            $display("FAIL %0t: output moved between clock edges (chop %b, servo_off %b)",
                     $realtime, chop, servo_off);
        end
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic check(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $realtime, what, got, expected);
        end
    endtask

    // Inputs change at the falling edge, outputs are read just after the rising one
    task automatic rise(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic fall();
        @(negedge clk);
    endtask

    // Clocks until chop leaves its present value, at most a limit
    task automatic run_length(output int length, input int limit);
        logic start;
        start  = chop;
        length = 0;
        while (chop === start && length < limit) begin
            rise();
            length++;
        end
    endtask

    // Clocks until chop next rises or falls to a level
    task automatic wait_for(input logic level);
        int length;
        if (chop === level)
            run_length(length, 4 * HALF);
        run_length(length, 4 * HALF);
        checks++;
        if (chop !== level) begin
            failures++;
            $display("FAIL %0t: chop never reached %b", $realtime, level);
        end
    endtask

    task automatic check_run(input string what, input logic level, input int expected);
        int length;
        check({what, " level"}, chop, level);
        run_length(length, 4 * HALF);
        checks++;
        if (length != expected) begin
            failures++;
            $display("FAIL %0t: %s lasted %0d clocks, expected %0d", $realtime, what, length, expected);
        end
    endtask

    // Free-running halves from the present state, each exactly HALF clocks
    task automatic check_halves(input string what, input int count);
        logic level;
        for (int i = 0; i < count; i++) begin
            level = chop;
            check_run($sformatf("%s, half period %0d", what, i), level, HALF);
        end
    endtask

    // Hold at a value, entered a few clocks into a half period at a given level
    task automatic check_hold(input logic entry, input logic value);
        string name;
        name = $sformatf("hold at %b from chop %b", value, entry);

        wait_for(entry);
        rise(3);
        fall();
        hold = {1'b1, value};
        check({name, ", before the next edge"}, chop, entry);
        rise();
        check({name, ", first edge"}, chop, value);
        for (int i = 0; i < 3 * HALF; i++) begin
            rise();
            check({name, ", held"}, chop, value);
        end

        check_release(name, value);
        check_halves(name, 4);
    endtask

    // Release from hold, with hold[0] moved to show that it no longer counts
    task automatic check_release(input string name, input logic value);
        int length;
        fall();
        hold = {1'b0, ~value};
        rise();
        check({name, ", hold[0] ignored after release"}, chop, value);
        run_length(length, 4 * HALF);
        checks++;
        if (length + 1 != HALF) begin
            failures++;
            $display("FAIL %0t: %s, first half period after release lasted %0d clocks, expected %0d",
                     $realtime, name, length + 1, HALF);
        end
        check({name, ", first edge after the first half period"}, chop, ~value);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        realtime rising;

        $timeformat(-9, 1, " ns", 12);

        // Reset dominates every input
        rst_n        = 1'b0;
        hold         = 2'b11;
        servo_off_in = 1'b1;
        #1;
        check("chop in reset", chop, 1'b0);
        check("servo_off in reset", servo_off, 1'b0);
        for (int i = 0; i < 4; i++) begin
            rise();
            check("chop in reset, clocked", chop, 1'b0);
            check("servo_off in reset, clocked", servo_off, 1'b0);
        end

        // Release from reset
        fall();
        hold         = 2'b00;
        servo_off_in = 1'b0;
        rst_n        = 1'b1;
        for (int i = 1; i <= HALF; i++) begin
            rise();
            check($sformatf("chop at edge %0d after reset", i), chop, i == HALF);
            check($sformatf("servo_off at edge %0d after reset", i), servo_off, 1'b0);
        end
        check_halves("free running", 20);

        // Period in time
        wait_for(1'b1);
        rising = $realtime;
        wait_for(1'b0);
        wait_for(1'b1);
        checks++;
        if ($realtime - rising != 2 * HALF * PERIOD) begin
            failures++;
            $display("FAIL %0t: chop period %0.1f ns, expected %0.1f ns",
                     $realtime, $realtime - rising, 2 * HALF * PERIOD);
        end

        // Hold in every combination of entry level and held value
        check_hold(1'b0, 1'b0);
        check_hold(1'b0, 1'b1);
        check_hold(1'b1, 1'b0);
        check_hold(1'b1, 1'b1);

        // Held value follows hold[0] while hold[1] stays high
        fall();
        hold = 2'b10;
        rise();
        check("hold moved to 0", chop, 1'b0);
        fall();
        hold = 2'b11;
        rise();
        check("hold moved to 1", chop, 1'b1);
        check_release("release after a moved hold", 1'b1);
        check_halves("after a moved hold", 2);

        // servo_off rises two clocks after servo_off_in
        fall();
        servo_off_in = 1'b1;
        check("servo_off before the first edge", servo_off, 1'b0);
        rise();
        check("servo_off one edge after its request", servo_off, 1'b0);
        rise();
        check("servo_off two edges after its request", servo_off, 1'b1);
        rise(5);
        check("servo_off held", servo_off, 1'b1);

        // and falls two clocks after servo_off_in
        fall();
        servo_off_in = 1'b0;
        rise();
        check("servo_off one edge after its release", servo_off, 1'b1);
        rise();
        check("servo_off two edges after its release", servo_off, 1'b0);

        // A one-clock request passes as one clock
        fall();
        servo_off_in = 1'b1;
        rise();
        check("short request, first edge", servo_off, 1'b0);
        fall();
        servo_off_in = 1'b0;
        rise();
        check("short request, second edge", servo_off, 1'b1);
        rise();
        check("short request, third edge", servo_off, 1'b0);

        // Asynchronous reset with both outputs high
        wait_for(1'b1);
        fall();
        servo_off_in = 1'b1;
        rise(3);
        check("chop before reset", chop, 1'b1);
        check("servo_off before reset", servo_off, 1'b1);
        #100;
        rst_n = 1'b0;
        #1;
        check("chop reset without a clock", chop, 1'b0);
        check("servo_off reset without a clock", servo_off, 1'b0);
        fall();
        servo_off_in = 1'b0;
        rst_n        = 1'b1;
        check_run("first half period after a second reset", 1'b0, HALF);
        check_halves("after a second reset", 2);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops short prints no figure
    initial begin
        #(TIMEOUT * 1ns);
        $display("error: bench did not reach its end after %0d ns", TIMEOUT);
        $fatal(1);
    end

endmodule
