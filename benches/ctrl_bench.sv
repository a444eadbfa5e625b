`timescale 1ns / 1ps

module ctrl_bench;

    // controller timing
    localparam int SWITCH_DELAY = 32;
    localparam int STEP_DELAY = 256;
    localparam int STEP_TIME = SWITCH_DELAY + 1 + STEP_DELAY;
    localparam real PERIOD = 20.0;

    // channel model, passed to every instance
    localparam real RF = 100.0e3;
    localparam real CF = 71.5e-15;
    localparam real CM = 4.9e-15;
    localparam real CTOT = 2.3e-12;
    localparam real A0 = 2000.0;
    localparam real FT = 2.5e9;
    localparam real OUT_DC = 0.85;
    localparam real OUT_DOWN = 0.0;
    localparam real CINJ = 5.0e-15;
    localparam real STEP_V = 3.3;

    // 0.5 ns keeps the pulse peak within 3 % of the continuous loop at a quarter of the run time of 0.1 ns
    localparam real DT = 0.5e-9;

    // expected pulse
    localparam real PI = 3.141592653589793;
    localparam real WT = 2.0 * PI * FT;
    localparam real K = A0 / (1.0 + A0);
    localparam real B1 = K * (1.0 / WT + RF * (CF + CM + CTOT / A0));
    localparam real B2 = K * RF * CTOT / WT;
    localparam real AREA = K * RF * CINJ * STEP_V * 1.0e9;

    // tolerances
    localparam real AREA_TOLERANCE = 0.10;
    localparam real PEAK_TOLERANCE = 0.10;
    localparam real QUIET = 0.10;
    localparam real LEVEL_TOLERANCE = 0.02;

    // measurement windows in samples of 1 ns
    localparam int WINDOW = 200;
    localparam int RING = 256;

    localparam int WATCHDOG_NS = 2_000_000;
    localparam int RANDOM_WORDS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sdi = 1'b0;
    logic       sen = 1'b0;
    logic       sdo;
    logic [7:0] pd, oe, te, inj, step;

    ruftia_ctrl dut (.*);

    // the tester may stop the clock, low, once a word has taken effect
    bit clock_running = 1'b1;

    always #(PERIOD / 2.0) clk = clock_running ? ~clk : 1'b0;

    // failures
    int  failures = 0;
    bit  verbose = 1'b0;

    function automatic void fail(input string text);
        failures++;
        $display("controller: fail at %0.3f us: %s", $realtime / 1000.0, text);
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // channels, each at its own input level
    real current [8];
    real level [8];
    real out [8];
    real tbus [8];
    real peak_expected;

    initial begin
        for (int c = 0; c < 8; c++) begin
            current[c] = (c - 3.5) * 0.5e-6;
            level[c] = OUT_DC - K * RF * current[c];
        end
    end

    for (genvar c = 0; c < 8; c++) begin : channel
        ruftia_model #(
            .RF(RF), .CF(CF), .CM(CM), .CTOT(CTOT), .A0(A0), .FT(FT), .OUT_DC(OUT_DC), .OUT_DOWN(OUT_DOWN),
            .CINJ(CINJ), .STEP_V(STEP_V), .DT(DT), .SEED(c + 1)
        ) model (
            .in(current[c]), .out(out[c]), .tbus(tbus[c]), .iref(10.0e-6),
            .pd(pd[c]), .oe(oe[c]), .te(te[c]), .inj(inj[c]), .step(step[c]),
            .vddd(1.2), .vdda(3.3), .vssa(0.0)
        );

        always @(tbus[c]) resolve_bus();
        always @(pd[c]) #(DT * 1.0e9) check_silent(c);
    end

    // peak of the closed loop's impulse response
    initial begin
        real alpha, omega, peak_time, p1, p2;
        alpha = B1 / (2.0 * B2);
        if (alpha * alpha < 1.0 / B2) begin
            omega = $sqrt(1.0 / B2 - alpha * alpha);
            peak_time = $atan(omega / alpha) / omega;
            peak_expected = K * RF * CINJ * STEP_V / B2 * $exp(-alpha * peak_time) * $sin(omega * peak_time) / omega;
        end else begin
            p1 = alpha - $sqrt(alpha * alpha - 1.0 / B2);
            p2 = alpha + $sqrt(alpha * alpha - 1.0 / B2);
            peak_time = $ln(p2 / p1) / (p2 - p1);
            peak_expected = K * RF * CINJ * STEP_V / B2 * ($exp(-p1 * peak_time) - $exp(-p2 * peak_time)) / (p2 - p1);
        end
    end

    // expected outputs, from the tester word
    logic [7:0]  expect_pd = '0;
    logic [7:0]  expect_oe = '1;
    logic [7:0]  expect_te = '0;
    logic [7:0]  expect_inj = '0;
    logic [7:0]  expect_step = '0;
    logic [15:0] shifted = '0;
    logic [15:0] applied = '0;
    logic        sen_before = 1'b0;
    int          since = -1;
    int          words = 0;
    realtime     apply_time;

    int cover_pd [8];
    int cover_te [8];
    int cover_inj [8];
    int cover_step [8];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expect_pd = '0;
            expect_oe = '1;
            expect_te = '0;
            expect_inj = '0;
            expect_step = '0;
            shifted = '0;
            sen_before = 1'b0;
            since = -1;
        end else begin
            if (sen_before && !sen) begin
                applied = shifted;
                since = 0;
                words++;
                apply_time = $realtime;
                expect_step = '0;
            end else if (since >= 0) begin
                since++;
                if (since == SWITCH_DELAY) begin
                    expect_pd = applied[7:0];
                    expect_oe = ~applied[7:0];
                    expect_te = '0;
                    expect_inj = '0;
                    for (int c = 0; c < 8; c++) cover_pd[c] += applied[c];
                end
                if (since == SWITCH_DELAY + 1) begin
                    expect_te = applied[11] ? (8'b1 << applied[10:8]) & ~applied[7:0] : '0;
                    expect_inj = applied[12] ? 8'b1 << applied[10:8] : '0;
                    for (int c = 0; c < 8; c++) begin
                        cover_te[c] += expect_te[c];
                        cover_inj[c] += expect_inj[c];
                    end
                end
                if (since == STEP_TIME) begin
                    expect_step = applied[12] ? 8'b1 << applied[10:8] : '0;
                    for (int c = 0; c < 8; c++) cover_step[c] += expect_step[c];
                    since = -1;
                end
            end
            sen_before = sen;
            if (sen) shifted = {shifted[14:0], sdi};
        end
    end

    // outputs against the expected ones, one report per word and line
    int reported [5] = '{-1, -1, -1, -1, -1};

    function automatic void compare(input int index, input string name, input logic [7:0] value,
                                    input logic [7:0] expected);
        if (value !== expected && reported[index] != words) begin
            reported[index] = words;
            if (words == 0)
                fail($sformatf("before the first word: %s is %08b, expected %08b", name, value, expected));
            else
                fail($sformatf("word 16'h%04h, %0d clocks after its apply edge: %s is %08b, expected %08b",
                               applied, $rtoi(($realtime - apply_time) / PERIOD), name, value, expected));
        end
    endfunction

    always @(negedge clk) begin
        compare(0, "pd", pd, expect_pd);
        compare(1, "oe", oe, expect_oe);
        compare(2, "te", te, expect_te);
        compare(3, "inj", inj, expect_inj);
        compare(4, "step", step, expect_step);
    end

    // order of the switches, whatever the word
    logic [7:0] te_before = '0;
    logic [7:0] inj_before = '0;
    logic [7:0] pd_before = '0;
    logic [7:0] oe_before = '1;
    logic [7:0] step_before = '0;
    int         inj_closed [8];
    int         step_quiet = 0;
    int         overlap_reported = -1;

    always @(negedge clk) begin
        if (rst_n) begin
            if ((te & ~te_before) != 0 && (te_before != 0 || inj_before != 0))
                fail($sformatf("te goes from %08b to %08b with inj at %08b, without a clock of break",
                               te_before, te, inj_before));
            if ((inj & ~inj_before) != 0 && (te_before != 0 || inj_before != 0))
                fail($sformatf("inj goes from %08b to %08b with te at %08b, without a clock of break",
                               inj_before, inj, te_before));
            if ((te != te_before || inj != inj_before || pd != pd_before || oe != oe_before)
                && step_quiet < SWITCH_DELAY)
                fail($sformatf("switches change %0d clocks after the step was last high", step_quiet));
            for (int c = 0; c < 8; c++)
                if (step[c] === 1'b1 && step_before[c] === 1'b0 && inj_closed[c] < STEP_DELAY)
                    fail($sformatf("step of channel %0d rises %0d clocks after its inj closed",
                                   c, inj_closed[c]));
        end
        if ($countones(te) > 1 && overlap_reported != words) begin
            overlap_reported = words;
            fail($sformatf("te %08b closes two bus switches at a clock", te));
        end

        for (int c = 0; c < 8; c++) inj_closed[c] = inj[c] === 1'b1 ? inj_closed[c] + 1 : 0;
        step_quiet = step === '0 ? step_quiet + 1 : 0;
        te_before = te;
        inj_before = inj;
        pd_before = pd;
        oe_before = oe;
        step_before = step;
    end

    always @(te) if ($countones(te) > 1) fail($sformatf("te %08b closes two bus switches", te));

    // outputs move on rising clock edges only, or on reset
    realtime last_rise = 0.0;

    always @(posedge clk) last_rise = $realtime;

    always @(pd or oe or te or inj or step or sdo)
        if (rst_n && $realtime != last_rise)
            fail($sformatf("controller outputs change %0.1f ns after a rising clock edge", $realtime - last_rise));

    // bus resolution
    real        bus;
    int         drivers = 0;
    logic [7:0] driving = '0;
    bit         contention = 1'b0;
    int         bus_reported [8] = '{-1, -1, -1, -1, -1, -1, -1, -1};

    function automatic void resolve_bus();
        real sum;
        sum = 0.0;
        drivers = 0;
        driving = '0;
        for (int c = 0; c < 8; c++)
            if (!is_nan(tbus[c])) begin
                drivers++;
                driving[c] = 1'b1;
                sum += tbus[c];
                if (pd[c] === 1'b1 && bus_reported[c] != words) begin
                    bus_reported[c] = words;
                    fail($sformatf("channel %0d drives the bus while powered down", c));
                end
            end
        bus = drivers > 0 ? sum / drivers : $bitstoreal(64'h7ff8000000000000);
        if (drivers > 1 && !contention) fail($sformatf("channels %08b drive the bus together", driving));
        contention = drivers > 1;
    endfunction

    always @(negedge clk) begin
        if (rst_n && driving !== (te & ~pd))
            fail($sformatf("bus drivers %08b, te %08b and pd %08b", driving, te, pd));
        for (int c = 0; c < 8; c++) check_silent(c);
    end

    // powered-down channels
    int silent_reported [8] = '{-1, -1, -1, -1, -1, -1, -1, -1};

    function automatic void check_silent(input int c);
        if (pd[c] === 1'b1 && out[c] != OUT_DOWN && silent_reported[c] != words) begin
            silent_reported[c] = words;
            fail($sformatf("channel %0d is powered down and its out is at %0.4f V", c, out[c]));
        end
    endfunction

    // running integrals of each out and of the bus, sampled every 1 ns around the pulse windows
    bit  sampling = 1'b0;
    real integral [9];
    real history [9][RING];
    int  driven = 0;
    int  driven_history [RING];
    real low [9];
    real high [9];
    int  samples = 0;
    int  session = 0;

    initial begin
        real value;
        for (int s = 0; s < 9; s++) integral[s] = 0.0;
        forever begin
            #1;
            if (!sampling) begin
                session = 0;
                wait (sampling);
            end
            for (int s = 0; s < 9; s++) begin
                value = s < 8 ? out[s] : bus;
                if (!is_nan(value)) begin
                    integral[s] += value;
                    if (value < low[s]) low[s] = value;
                    if (value > high[s]) high[s] = value;
                end
            end
            if (!is_nan(bus)) driven++;
            samples++;
            session++;
            for (int s = 0; s < 9; s++) history[s][samples % RING] = integral[s];
            driven_history[samples % RING] = driven;
            for (int c = 0; c < 8; c++) check_silent(c);
        end
    end

    // one pulse window: baseline over the 200 ns before, area and extreme over the 200 ns after
    real base [9];
    real area [9];
    real peak [9];
    int  driven_base;
    int  driven_window;
    int  window_samples;

    task automatic measure();
        int  first;
        int  driven_first;
        real start [9];
        if (session < WINDOW) fail($sformatf("baseline of %0d samples, short of %0d", session, WINDOW));
        first = samples;
        driven_first = driven;
        driven_base = driven - driven_history[(first - WINDOW) % RING];
        for (int s = 0; s < 9; s++) begin
            if (s < 8) base[s] = (integral[s] - history[s][(first - WINDOW) % RING]) / WINDOW;
            else if (driven_base > 0) base[s] = (integral[s] - history[s][(first - WINDOW) % RING]) / driven_base;
            else base[s] = 0.0;
            start[s] = integral[s];
            low[s] = 1.0e9;
            high[s] = -1.0e9;
        end
        #(WINDOW);
        window_samples = samples - first;
        driven_window = driven - driven_first;
        for (int s = 0; s < 9; s++) begin
            area[s] = integral[s] - start[s] - base[s] * (s < 8 ? window_samples : driven_window);
            if (high[s] < low[s]) peak[s] = 0.0;
            else if (base[s] - low[s] > high[s] - base[s]) peak[s] = low[s] - base[s];
            else peak[s] = high[s] - base[s];
        end
    endtask

    // measured pulse against the expected one, sign +1 for a rising step, -1 for a return, 0 for none
    function automatic bit judge(input int s, input int sign, input string what);
        string name;
        if (s < 8) name = $sformatf("out of channel %0d", s);
        else name = "the bus";
        if (verbose)
            $display("controller: %s, %s: base %0.4f V, area %0.4f V.ns, peak %0.4f V", what, name, base[s],
                     area[s], peak[s]);
        if (sign == 0) begin
            if (magnitude(area[s]) > QUIET * AREA || magnitude(peak[s]) > QUIET * peak_expected) begin
                fail($sformatf("%s: pulse on %s of %0.3f V.ns, peak %0.3f V, where none is expected", what, name,
                               area[s], peak[s]));
                return 1'b0;
            end
        end else begin
            if (magnitude(area[s] + sign * AREA) > AREA_TOLERANCE * AREA
                || magnitude(peak[s] + sign * peak_expected) > PEAK_TOLERANCE * peak_expected) begin
                fail($sformatf("%s: pulse on %s of %0.3f V.ns, peak %0.3f V, expected %0.3f V.ns, peak %0.3f V",
                               what, name, area[s], peak[s], -sign * AREA, -sign * peak_expected));
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    // every channel and the bus over one window
    int cover_bus_pulse [8];
    int cover_return = 0;
    int cover_wake = 0;

    function automatic void judge_window(input logic [7:0] pulses, input int sign, input logic [7:0] powered_down,
                                         input logic [7:0] bus_channel, input string what);
        int driver;
        driver = -1;
        for (int c = 0; c < 8; c++) begin
            void'(judge(c, pulses[c] ? sign : 0, what));
            if (!powered_down[c] && magnitude(base[c] - level[c]) > LEVEL_TOLERANCE)
                fail($sformatf("%s: out of channel %0d rests at %0.3f V, its level is %0.3f V", what, c, base[c],
                               level[c]));
            if (bus_channel[c]) driver = c;
        end

        if (driver < 0) begin
            if (driven_base != 0 || driven_window != 0)
                fail($sformatf("%s: the bus is driven where no channel should drive it", what));
        end else if (driven_base < WINDOW || driven_window < window_samples) begin
            fail($sformatf("%s: the bus is left undriven while channel %0d should drive it", what, driver));
        end else begin
            if (magnitude(base[8] - level[driver]) > LEVEL_TOLERANCE)
                fail($sformatf("%s: the bus rests at %0.3f V, channel %0d is at %0.3f V", what, base[8], driver,
                               level[driver]));
            if (judge(8, pulses[driver] ? sign : 0, what) && pulses[driver]) begin
                if (sign > 0) cover_bus_pulse[driver]++;
                else cover_return++;
            end
        end
    endfunction

    // tester word, shifted from a falling edge; sdo returns the word before
    logic [15:0] last_word = '0;
    int          returned_words = 0;
    int          cover_spare [2][3];

    task automatic send(input logic [15:0] value);
        logic [15:0] returned;
        @(negedge clk);
        sen = 1'b1;
        for (int i = 15; i >= 0; i--) begin
            returned[i] = sdo;
            sdi = value[i];
            @(negedge clk);
        end
        sen = 1'b0;
        sdi = 1'b0;
        if (returned !== last_word)
            fail($sformatf("sdo returns 16'h%04h while 16'h%04h is shifted in, expected 16'h%04h", returned, value,
                           last_word));
        else begin
            returned_words++;
            for (int b = 0; b < 3; b++) cover_spare[returned[13 + b]][b]++;
        end
        last_word = value;
        @(posedge clk);
    endtask

    // one word from shifting to the end of its pulse window
    task automatic run_word(input logic [15:0] value);
        logic [7:0] pulses;
        logic [7:0] selected;
        realtime    applied_at;
        selected = 8'b1 << value[10:8];

        // a step still high returns on the apply edge
        pulses = expect_step & expect_inj & ~expect_pd;
        if (value[12] && expect_pd[value[10:8]] && !value[value[10:8]]) cover_wake++;
        sampling = 1'b1;
        send(value);
        applied_at = $realtime;
        measure();
        sampling = 1'b0;
        judge_window(pulses, -1, expect_pd, expect_te & ~expect_pd,
                     $sformatf("word 16'h%04h, apply edge", value));

        // step of the selected channel
        #(applied_at + STEP_TIME * PERIOD - WINDOW - 2 * PERIOD - $realtime);
        sampling = 1'b1;
        #(applied_at + STEP_TIME * PERIOD - $realtime);
        measure();
        sampling = 1'b0;
        pulses = value[12] ? selected & ~value[7:0] : '0;
        judge_window(pulses, 1, value[7:0], value[11] ? selected & ~value[7:0] : '0,
                     $sformatf("word 16'h%04h, step edge", value));
        repeat (2) @(posedge clk);
    endtask

    // reset in the middle of a word, with the outputs checked at once
    int cover_reset [3];

    task automatic reset_after(input logic [15:0] value, input int clocks, input int phase);
        send(value);
        #(clocks * PERIOD + PERIOD / 4.0);
        if (phase == 2 && step == '0) fail($sformatf("reset case %0d finds the step low", phase));
        rst_n = 1'b0;
        #1;
        if (pd !== '0 || oe !== '1 || te !== '0 || inj !== '0 || step !== '0 || sdo !== 1'b0)
            fail($sformatf("reset %0d clocks after word 16'h%04h leaves pd %08b oe %08b te %08b inj %08b step %08b sdo %b",
                           clocks, value, pd, oe, te, inj, step, sdo));
        else cover_reset[phase]++;
        last_word = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);
    endtask

    // a word with every field set, then the clock stopped from its last step edge; every output must hold
    localparam int STOP_CLOCKS = 290;
    localparam int STOP_NS = 20_000;
    int cover_stop = 0;

    task automatic hold_stopped(input logic [15:0] value);
        logic [7:0] selected;
        logic [40:0] held;
        int         changes;
        selected = 8'b1 << value[10:8];

        // the apply edge is the first rising edge after sen falls
        send(value);
        repeat (STOP_CLOCKS - 1) @(posedge clk);
        clock_running = 1'b0;
        @(negedge clk);

        if (pd !== value[7:0] || oe !== ~value[7:0] || te !== (value[11] ? selected & ~value[7:0] : '0)
            || inj !== (value[12] ? selected : '0) || step !== (value[12] ? selected : '0))
            fail($sformatf("word 16'h%04h, clock stopped %0d clocks after sen fell: pd %08b oe %08b te %08b inj %08b step %08b",
                           value, STOP_CLOCKS, pd, oe, te, inj, step));
        held = {pd, oe, te, inj, step, sdo};

        changes = 0;
        for (int t = 0; t < STOP_NS / 100; t++) begin
            #100;
            if (clk !== 1'b0) fail("the clock moves while it is stopped");
            if ({pd, oe, te, inj, step, sdo} !== held)
                changes++;
        end
        if (changes != 0)
            fail($sformatf("word 16'h%04h: outputs left their values at %0d of %0d checks with the clock stopped",
                           value, changes, STOP_NS / 100));
        else cover_stop++;

        // restart on a rising edge, with the word still in force
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
    endtask

    // words
    localparam int FIXED_WORDS = 31;
    logic [15:0] fixed [FIXED_WORDS] = '{
        16'h0000,
        16'h0001, 16'h0002, 16'h0004, 16'h0008, 16'h0010, 16'h0020, 16'h0040, 16'h0080,
        16'h00ff,
        16'h1800, 16'h1900, 16'h1a00, 16'h1b00, 16'h1c00, 16'h1d00, 16'h1e00, 16'h1f00,
        16'h1b00,
        16'h1c10, 16'h1c00,
        16'h0a00, 16'h0b00, 16'h1600,
        16'h2000, 16'h4000, 16'h8000, 16'ha9a5, 16'h5e5a, 16'hffff,
        16'h0000
    };

    initial begin
        int seed;
        seed = 31;
        verbose = $test$plusargs("verbose");

        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(negedge clk);

        foreach (fixed[i]) run_word(fixed[i]);
        repeat (RANDOM_WORDS) run_word(16'($random(seed)));

        // reset while waiting for the break, during STEP_DELAY and with the step high
        reset_after(16'h1a00, 10, 0);
        reset_after(16'h1a00, 100, 1);
        reset_after(16'h1a00, STEP_TIME + 5, 2);
        run_word(16'h1a00);

        // clock stopped after a word with every field set, then a word to leave the step high
        hold_stopped(16'hff7f);
        run_word(16'h0000);

        // coverage
        for (int c = 0; c < 8; c++) begin
            if (cover_pd[c] == 0) fail($sformatf("no word powered down channel %0d", c));
            if (cover_te[c] == 0) fail($sformatf("no word closed te of channel %0d", c));
            if (cover_inj[c] == 0) fail($sformatf("no word closed inj of channel %0d", c));
            if (cover_step[c] == 0) fail($sformatf("no word raised the step of channel %0d", c));
            if (cover_bus_pulse[c] == 0) fail($sformatf("no pulse of channel %0d was seen on the bus", c));
        end
        for (int b = 0; b < 3; b++)
            if (cover_spare[0][b] == 0 || cover_spare[1][b] == 0)
                fail($sformatf("spare bit %0d did not come back on sdo as 0 and as 1", 13 + b));
        if (cover_return == 0) fail("no returning step was seen on the bus");
        if (cover_wake == 0) fail("no word woke a channel and injected into it");
        for (int p = 0; p < 3; p++) if (cover_reset[p] == 0) fail($sformatf("reset case %0d was not checked", p));
        if (returned_words == 0) fail("no word came back on sdo");
        if (cover_stop == 0) fail("no word was held with the clock stopped");

        $display("controller: %0d words, %0d returned on sdo, peak expected %0.4f V, area %0.4f V.ns", words,
                 returned_words, peak_expected, AREA);
        $display("controller.failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        fail("the bench did not finish in its simulated time");
        $display("controller.failures = %0d", failures);
        $finish;
    end

endmodule
