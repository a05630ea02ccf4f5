// ----------------------------------------------------------------------------
// chop_clock_reset_tb.sv  chopper clock logic reset from unknown inputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module chop_clock_reset_tb;

    localparam real PERIOD = 625.0;
    localparam int  HALF   = 8;

    logic       clk;
    logic       rst_n;
    logic [1:0] hold;
    logic       servo_off_in;
    logic       chop;
    logic       servo_off;

    int unknowns = 0;
    int checks   = 0;

    chop_clock dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .hold         (hold),
        .servo_off_in (servo_off_in),
        .chop         (chop),
        .servo_off    (servo_off)
    );

    task automatic check(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected) begin
            unknowns++;
            $display("FAIL %0t: %s is %b, expected %b", $realtime, what, got, expected);
        end
    endtask

    task automatic check_both(input string what);
        check({"chop ", what}, chop, 1'b0);
        check({"servo_off ", what}, servo_off, 1'b0);
    endtask

    task automatic cycle();
        #(PERIOD / 2) clk = 1'b1;
        #1;
    endtask

    task automatic low();
        #(PERIOD / 2 - 1) clk = 1'b0;
    endtask

    // Each output that is unknown or wrong at a check counts once. Checked are
    // both outputs in reset (clock unknown, then toggling), after release with
    // no clock edge, after a second reset from unknown registers, and chop's
    // sequence from reset while hold[0] and servo_off_in stay unknown.
    // servo_off is checked only at the first edge, because later it carries
    // the unknown servo_off_in. An unknown hold[1] is not tried, because
    // Icarus takes the else branch of if (x) and hides it.
    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Every input unknown, then reset
        clk          = 1'bx;
        rst_n        = 1'bx;
        hold         = 2'bxx;
        servo_off_in = 1'bx;
        #10;
        rst_n = 1'b0;
        #1;
        check_both("in reset, clock unknown");

        // Clock edges through unknown and known levels in reset
        #10 clk = 1'b1;
        #1 check_both("in reset, clock from x to 1");
        #10 clk = 1'bx;
        #1 check_both("in reset, clock from 1 to x");
        #10 clk = 1'b0;
        #1 check_both("in reset, clock from x to 0");
        for (int i = 0; i < 4; i++) begin
            cycle();
            check_both("in reset, clocked");
            low();
        end

        // Release with the clock low
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 8) check_both("after release, no clock edge");

        // Divider runs with hold[0] and servo_off_in unknown
        #(PERIOD / 8) hold = 2'b0x;
        low();
        cycle();
        check("chop at the first edge after release", chop, 1'b0);
        check("servo_off at the first edge after release", servo_off, 1'b0);
        low();
        for (int period = 0; period < 2; period++) begin
            for (int i = (period == 0) ? 2 : 1; i <= 2 * HALF; i++) begin
                cycle();
                check($sformatf("chop at edge %0d of period %0d", i, period), chop, i < HALF ? 1'b0 : i < 2 * HALF ? 1'b1 : 1'b0);
                low();
            end
        end

        // Reset again from unknown registers
        hold = 2'b1x;
        for (int i = 0; i < 3; i++) begin
            cycle();
            low();
        end
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_both("in a second reset, no clock edge");
        cycle();
        check_both("in a second reset, clocked");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
