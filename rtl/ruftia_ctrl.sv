`timescale 1ns / 1ns

module ruftia_ctrl #(
    parameter int SWITCH_DELAY = 32,
    parameter int STEP_DELAY = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       sen,
    output logic       sdo,
    output logic [7:0] pd,
    output logic [7:0] oe,
    output logic [7:0] te,
    output logic [7:0] inj,
    output logic [7:0] step
);

    localparam int STEP_TIME = SWITCH_DELAY + 1 + STEP_DELAY;
    localparam int COUNT_WIDTH = $clog2(STEP_TIME + 1);

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // tester word
    logic [15:0] shift;
    logic [12:0] word;
    logic        sen_last;
    logic        apply;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shift    <= '0;
            sen_last <= 1'b0;
        end else begin
            sen_last <= sen;
            if (sen) shift <= {shift[14:0], sdi};
        end
    end

    assign apply = sen_last && !sen;
    assign sdo = shift[15];

    logic [7:0] power_down;
    logic [2:0] channel;
    logic       bus_enable;
    logic       inject;
    logic [7:0] selected;

    assign power_down = word[7:0];
    assign channel    = word[10:8];
    assign bus_enable = word[11];
    assign inject     = word[12];
    assign selected   = 8'b1 << channel;

    // sequence of a new word
    logic                   busy;
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word  <= '0;
            busy  <= 1'b0;
            count <= '0;
        end else if (apply) begin
            word  <= shift[12:0];
            busy  <= 1'b1;
            count <= '0;
        end else if (busy) begin
            count <= count + 1'b1;
            if (count == COUNT_WIDTH'(STEP_TIME - 1)) busy <= 1'b0;
        end
    end

    // outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd   <= '0;
            oe   <= '1;
            te   <= '0;
            inj  <= '0;
            step <= '0;
        end else if (apply) begin
            step <= '0;
        end else if (busy) begin
            if (count == COUNT_WIDTH'(SWITCH_DELAY - 1)) begin
                pd  <= power_down;
                oe  <= ~power_down;
                te  <= '0;
                inj <= '0;
            end
            if (count == COUNT_WIDTH'(SWITCH_DELAY)) begin
                te  <= bus_enable ? selected & ~power_down : '0;
                inj <= inject ? selected : '0;
            end
            if (count == COUNT_WIDTH'(STEP_TIME - 1) && inject) step <= selected;
        end
    end

endmodule
