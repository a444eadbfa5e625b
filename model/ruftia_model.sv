`timescale 1ns / 1ps

// the defaults are the model bench's figures at tt; each corner's are in its ruftia_model.params
module ruftia_model #(
    parameter real RF = 99.08e3,         // ohm, feedback resistor
    parameter real CF = 69.1e-15,        // F, feedback capacitor
    parameter real CM = 4.9e-15,         // F, from the amplifier's output to in, beside Cf
    parameter real CTOT = 2.28e-12,      // F, everything at in with fb grounded, Cf counted
    parameter real A0 = 1170.0,          // open-loop dc gain of the core
    parameter real FT = 2.34e9,          // Hz, open-loop gain times frequency at the loop's crossover
    parameter real NOISE = 0.441e-12,    // A/rtHz, input-referred, white
    parameter real OUT_DC = 0.813,       // V, out at rest
    parameter real OUT_LOW = 0.002,      // V, follower's lowest out
    parameter real OUT_HIGH = 2.46,      // V, follower's highest out
    parameter real OUT_DOWN = 0.026,     // V, out with the channel powered down or its gate open
    parameter real CINJ = 5.01e-15,      // F, injector at the corner
    parameter real STEP_V = 3.3,         // V, swing of the injector's driven plate
    parameter real DT = 20.0e-12,        // s, time step
    parameter int  SEED = 1
) (
    input  real  in,          // A, into the pin
    output real  out,         // V
    output real  tbus,        // V, NaN while the channel leaves the bus
    input  real  iref,        // A
    input  logic pd,
    input  logic oe,
    input  logic te,
    input  logic inj,
    input  logic step,
    input  real  vddd,
    input  real  vdda,
    input  real  vssa
);

    // closed loop: Zt(s) = -Rf k / (1 + b1 s + b2 s^2)
    //   with A(s) = A0 / (1 + s A0 / wt), CTOT at in with fb grounded
    //   and CM in the feedback path beside CF
    localparam real PI = 3.141592653589793;
    localparam real WT = 2.0 * PI * FT;
    localparam real K = A0 / (1.0 + A0);
    localparam real B1 = K * (1.0 / WT + RF * (CF + CM + CTOT / A0));
    localparam real B2 = K * RF * CTOT / WT;
    localparam real NOISE_SIGMA = NOISE / $sqrt(2.0 * DT);

    real v;          // V, out against OUT_DC
    real dv;         // V/s
    real injected;   // C, waiting to enter the input
    real current;    // A, into the loop this step
    real fo;         // V, follower output
    int  seed = SEED;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // injector: Cinj Vstep into in on each step edge while connected
    initial injected = 0.0;

    always @(posedge step) if (inj) injected = injected + CINJ * STEP_V;
    always @(negedge step) if (inj) injected = injected - CINJ * STEP_V;

    // loop, semi-implicit Euler
    initial begin
        v = 0.0;
        dv = 0.0;
        forever begin
            #(DT * 1.0e9);
            if (pd) begin
                v = 0.0;
                dv = 0.0;
                injected = 0.0;
            end else begin
                current = in + injected / DT + NOISE_SIGMA * gauss();
                injected = 0.0;
                dv = dv + DT * (-K * RF * current - v - B1 * dv) / B2;
                v = v + DT * dv;

                // follower limits, the loop holds there until the input lets go
                if (OUT_DC + v > OUT_HIGH) begin
                    v = OUT_HIGH - OUT_DC;
                    dv = 0.0;
                end
                if (OUT_DC + v < OUT_LOW) begin
                    v = OUT_LOW - OUT_DC;
                    dv = 0.0;
                end
            end
        end
    end

    // outputs
    always @* begin
        fo = OUT_DC + v;
        out = (oe && !pd) ? fo : OUT_DOWN;
        tbus = (te && !pd) ? fo : $bitstoreal(64'h7ff8000000000000);
    end

endmodule
