`timescale 1ns / 1ns

// tester sequence of the typ bench, times in us from t = 0
//
//   time    event                                   channel 0 lines
//   0       rst_n low                               pd0 0, oe0 1, te0 0, inj0 0, step0 0
//   1.000   rst_n high, released inside at 1.030
//   1.500   word 16'h0000 shifted in, sen low 1.820
//   1.830   word applied                            no change
//   2.470   power-down bits and switches updated    no change
//
// Channel 0 stays in normal mode from then on, so the echo burst can go anywhere after
// 3 us. The clock runs at 50 MHz with rising edges at 10 ns + k * 20 ns. Every change
// of the lines is printed as it happens.

module tester_typ (
    output logic [4:0] lines
);

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sdi = 1'b0;
    logic       sen = 1'b0;
    logic       sdo;
    logic [7:0] pd, oe, te, inj, step;

    ruftia_ctrl dut (.*);

    assign lines = {pd[0], oe[0], te[0], inj[0], step[0]};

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
        $display("tester_typ: word 16'h%04h shifted from %0.3f us, applied at %0.3f us",
                 value, start / 1000.0, $realtime / 1000.0);
    endtask

    initial begin
        rst_n = 1'b0;
        wait_until(1.0);
        rst_n = 1'b1;
        $display("tester_typ: rst_n rises at %0.3f us", $realtime / 1000.0);
        wait_until(1.5);
        send(16'h0000);
    end

    // edges of the channel 0 lines
    function automatic string line_name(input int index);
        case (index)
            4: return "pd0";
            3: return "oe0";
            2: return "te0";
            1: return "inj0";
            default: return "step0";
        endcase
    endfunction

    // d_cosim outputs start low
    logic [4:0] last = 5'b00000;

    always @(lines) begin
        for (int i = 4; i >= 0; i--)
            if (!$isunknown(lines[i]) && lines[i] !== last[i]) begin
                $display("tester_typ: %s %s at %0.3f us", line_name(i), lines[i] ? "rises" : "falls",
                         $realtime / 1000.0);
                last[i] = lines[i];
            end
    end

endmodule
