`timescale 1ns / 1ns

// tester sequence of the eight-channel testmode bench, times in us from t = 0
//
//   time           event
//   0              rst_n low: every channel awake, out gates closed, bus and injectors open
//   0.200          rst_n high
//   0.5, 7.0       words for channel 0, then channel 7: that channel awake with its bus gate and
//                  injector, every other channel powered down; 16'h1800 | k << 8 | ~(1 << k)
//   + 0.330        applied, the step of the word before falls
//   + 0.970        pd and oe of every channel take the word's values
//   + 0.990        te and inj of the selected channel rise
//   + 6.110        step of the selected channel rises
//
// The clock runs at 50 MHz with rising edges at 10 ns + k * 20 ns. Each word is checked on the lines
// 10 ns after its step rises, and every change of a channel's lines is printed as it happens.

// two outputs of 20 lines each, channels 0 to 3 first, since d_cosim passes a port of more than 32
// bits so slowly that the array's transient stalls
module tester_testmode8 (
    output logic [19:0] low_lines,
    output logic [19:0] high_lines
);

    localparam real FIRST_US = 0.5;
    localparam real WORD_US = 6.5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sdi = 1'b0;
    logic       sen = 1'b0;
    logic       sdo;
    logic [7:0] pd, oe, te, inj, step;

    ruftia_ctrl dut (.*);

    // five lines a channel, channel 0 first
    logic [39:0] lines;

    for (genvar k = 0; k < 8; k++) begin : channel
        assign lines[39 - 5 * k -: 5] = {pd[k], oe[k], te[k], inj[k], step[k]};
    end

    assign {low_lines, high_lines} = lines;

    always #10 clk = ~clk;

    task automatic wait_until(input real us);
        #(us * 1000.0 - $realtime);
    endtask

    // start on a falling edge, and time the bits by delays so that none races the clock
    task automatic send(input logic [15:0] value);
        real start;
        start = $realtime;
        sen = 1'b1;
        for (int i = 15; i >= 0; i--) begin
            sdi = value[i];
            #20;
        end
        sen = 1'b0;
        sdi = 1'b0;
        @(posedge clk);
        $display("tester_testmode8: word 16'h%04h shifted from %0.3f us, applied at %0.3f us",
                 value, start / 1000.0, $realtime / 1000.0);
    endtask

    function automatic logic [15:0] word(input int k);
        logic [7:0] down;
        down = ~(8'b1 << k);
        return {3'b000, 2'b11, 3'(k), down};
    endfunction

    int misses = 0;

    task automatic check(input int k);
        logic [7:0] selected;
        selected = 8'b1 << k;
        if (pd !== ~selected || oe !== selected || te !== selected || inj !== selected || step !== selected) begin
            misses++;
            $display("tester_testmode8: word %0d lines pd %08b oe %08b te %08b inj %08b step %08b", k, pd, oe, te,
                     inj, step);
        end
    endtask

    initial begin
        rst_n = 1'b0;
        wait_until(0.2);
        rst_n = 1'b1;
        $display("tester_testmode8: rst_n rises at %0.3f us", $realtime / 1000.0);

        // the two ends of the bus
        for (int i = 0; i < 2; i++) begin
            wait_until(FIRST_US + WORD_US * i);
            send(word(7 * i));
            wait_until(FIRST_US + WORD_US * i + 6.12);
            check(7 * i);
        end
        $display("tester_testmode8: %0d of 2 words with lines other than expected", misses);
    end

    // edges of every channel's lines
    logic [39:0] last = '0;

    always @(lines) begin
        for (int i = 39; i >= 0; i--)
            if (!$isunknown(lines[i]) && lines[i] !== last[i]) begin
                $display("tester_testmode8: %s%0d %s at %0.3f us", i % 5 == 4 ? "pd" : i % 5 == 3 ? "oe" :
                         i % 5 == 2 ? "te" : i % 5 == 1 ? "inj" : "step", 7 - i / 5, lines[i] ? "rises" : "falls",
                         $realtime / 1000.0);
                last[i] = lines[i];
            end
    end

endmodule
