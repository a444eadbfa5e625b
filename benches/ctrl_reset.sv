`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 20.0;
    localparam int STEP_TIME = 32 + 1 + 256;
    localparam int LISTED = 40;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sdi;
    logic       sen;
    logic       sdo;
    logic [7:0] pd, oe, te, inj, step;
    bit         running = 1'b1;

    ruftia_ctrl dut (.*);

    always #(PERIOD / 2.0) if (running) clk = ~clk;

    // unknown outputs, counted from the first assertion of rst_n
    int    unknowns = 0;
    int    checks = 0;
    bit    armed = 1'b0;
    string phase = "power-up";

    function automatic void report(input string name, input logic [7:0] value, input string when);
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= LISTED) $display("controller: %s: %s is %b %s", phase, name, value, when);
        end
    endfunction

    function automatic void check(input string when);
        checks++;
        if ($isunknown(sdo)) begin
            unknowns++;
            if (unknowns <= LISTED) $display("controller: %s: sdo is %b %s", phase, sdo, when);
        end
        report("pd", pd, when);
        report("oe", oe, when);
        report("te", te, when);
        report("inj", inj, when);
        report("step", step, when);
    endfunction

    always @(sdo or pd or oe or te or inj or step) if (armed) check($sformatf("on a change at %0.3f ns", $realtime));
    always @(negedge clk) if (armed) check($sformatf("at the falling clock edge at %0.3f ns", $realtime));

    task automatic assert_reset();
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        check("right after rst_n falls");
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        #0.001;
        check("right after rst_n rises");
    endtask

    // shift a word from a falling edge; stop after a number of bits
    task automatic shift(input logic [15:0] value, input int bits);
        @(negedge clk);
        sen = 1'b1;
        for (int i = 15; i >= 16 - bits; i--) begin
            sdi = value[i];
            @(negedge clk);
        end
        if (bits == 16) begin
            sen = 1'b0;
            sdi = 1'b0;
            @(posedge clk);
        end
    endtask

    // a reset some clocks after an apply edge, a quarter period after the edge
    task automatic reset_during(input string name, input logic [15:0] value, input int clocks);
        phase = name;
        shift(value, 16);
        #(clocks * PERIOD + PERIOD / 4.0);
        $display("controller: %s: pd %08b oe %08b te %08b inj %08b step %08b before the reset", name, pd, oe, te, inj,
                 step);
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (10) @(negedge clk);
    endtask

    initial begin
        // power-up with every input unknown, rst_n asserted before the first clock edge
        rst_n = 1'bx;
        sdi = 1'bx;
        sen = 1'bx;
        #5;
        assert_reset();
        repeat (5) @(negedge clk);

        // sen driven at the release, sdi left unknown until the first word
        phase = "release";
        sen = 1'b0;
        release_reset();
        repeat (10) @(negedge clk);
        phase = "first word";
        shift(16'h0001, 16);
        repeat (40) @(negedge clk);

        // reset with the clock stopped, released before it runs again
        phase = "stopped clock";
        running = 1'b0;
        #(PERIOD);
        assert_reset();
        #(2 * PERIOD);
        release_reset();
        #(2 * PERIOD);
        running = 1'b1;
        repeat (10) @(negedge clk);

        // in the middle of a word's sequence
        reset_during("waiting for the break", 16'h1a00, 10);
        reset_during("one clock after the break", 16'h1a00, 33);
        reset_during("during STEP_DELAY", 16'h1a00, 150);
        reset_during("with the step high", 16'h1a00, STEP_TIME + 5);

        // a new word over a high step, reset before its break
        phase = "new word over a high step";
        shift(16'h1a00, 16);
        repeat (STEP_TIME + 5) @(negedge clk);
        reset_during("new word over a high step", 16'h1b00, 10);

        // while shifting
        phase = "while shifting";
        shift(16'h1fff, 7);
        assert_reset();
        sen = 1'b0;
        sdi = 1'b0;
        repeat (3) @(negedge clk);
        release_reset();
        repeat (10) @(negedge clk);

        // on a rising edge, and released on one
        phase = "on a rising edge";
        shift(16'h1b00, 16);
        repeat (40) @(posedge clk);
        assert_reset();
        repeat (3) @(posedge clk);
        release_reset();
        repeat (10) @(negedge clk);

        // a pulse shorter than a clock period
        phase = "short pulse";
        shift(16'h1c00, 16);
        repeat (300) @(negedge clk);
        #3;
        assert_reset();
        #3;
        release_reset();
        repeat (10) @(negedge clk);

        phase = "end";
        if (unknowns > LISTED) $display("controller: %0d more unknown outputs not listed", unknowns - LISTED);
        $display("controller: %0d checks of the six outputs", checks);
        $display("controller.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
