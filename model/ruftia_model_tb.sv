`timescale 1ns / 1ps

module ruftia_model_tb #(
    parameter real RF = 99.08e3,
    parameter real CF = 69.1e-15,
    parameter real CM = 4.9e-15,
    parameter real CTOT = 2.28e-12,
    parameter real A0 = 1170.0,
    parameter real FT = 2.34e9,
    parameter real NOISE = 0.441e-12,
    parameter real OUT_DC = 0.813,
    parameter real OUT_LOW = 0.002,
    parameter real OUT_HIGH = 2.46,
    parameter real OUT_DOWN = 0.026,
    parameter real CINJ = 5.01e-15,
    parameter real STEP_V = 3.3,
    parameter real DT = 20.0e-12,
    parameter int  SEED = 1
);

    localparam real PI = 3.141592653589793;

    real  in = 0.0;
    real  out;
    real  tbus;
    logic pd = 1'b0;
    logic oe = 1'b1;
    logic te = 1'b0;
    logic inj = 1'b0;
    logic step = 1'b0;

    ruftia_model #(
        .RF(RF), .CF(CF), .CM(CM), .CTOT(CTOT), .A0(A0), .FT(FT), .NOISE(NOISE),
        .OUT_DC(OUT_DC), .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH), .OUT_DOWN(OUT_DOWN),
        .CINJ(CINJ), .STEP_V(STEP_V), .DT(DT), .SEED(SEED)
    ) dut (
        .in(in), .out(out), .tbus(tbus), .iref(10.0e-6),
        .pd(pd), .oe(oe), .te(te), .inj(inj), .step(step),
        .vddd(1.2), .vdda(3.3), .vssa(0.0)
    );

    // one tone a line: frequency (Hz), amplitude (A), settling and window (ns)
    string tones_path;
    string samples_path;
    int    tones;
    int    samples;
    int    every;
    int    index;
    int    count;
    real   frequency;
    real   amplitude;
    real   settle;
    real   window;
    real   start;
    real   elapsed;

    initial begin
        if (!$value$plusargs("tones=%s", tones_path) || !$value$plusargs("samples=%s", samples_path)
                || !$value$plusargs("every=%d", every) || every < 1)
            $fatal(1, "ruftia_model_tb needs +tones=FILE +samples=FILE +every=N");
        tones = $fopen(tones_path, "r");
        if (tones == 0) $fatal(1, "cannot read %s", tones_path);
        samples = $fopen(samples_path, "w");
        if (samples == 0) $fatal(1, "cannot write %s", samples_path);

        // drive and sample half a step away from the model's updates
        #(DT * 0.5e9);

        index = 0;
        while ($fscanf(tones, "%f %f %f %f\n", frequency, amplitude, settle, window) == 4) begin
            start = $realtime;
            count = 0;
            elapsed = 0.0;
            while (elapsed < settle + window) begin
                in = amplitude * $sin(2.0 * PI * frequency * elapsed * 1.0e-9);
                if (elapsed >= settle && count % every == 0)
                    $fdisplay(samples, "%0d %.6e %.12e", index, elapsed * 1.0e-9, out);
                count = count + 1;
                #(DT * 1.0e9);
                elapsed = $realtime - start;
            end
            index = index + 1;
        end
        $fdisplay(samples, "end %0d", index);
        $fclose(samples);
        $fclose(tones);
        $finish;
    end

endmodule
