// Self-checking controller testbench around the real-number model of the channel.
`timescale 1ns / 1ps

module tb_lanca_ctrl;

    localparam real CLK_NS = 97.65625;     // 10.24 MHz bench clock

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] entry = 2'd1;
    logic run = 1'b0, cal = 1'b0, short_conv = 1'b1, range_in = 1'b0;
    logic electrode_on = 1'b0;
    real i_bench = 0.0;

    logic [10:0] code;
    logic code_valid, over_range, cal_done;
    logic [5:0] trim;

    // The electrode stays open, so the bench current into WE is the input and the model takes
    // microsecond steps except where a control moves.
    lanca_model u_model (
        .clk(clk), .rst_n(rst_n), .entry(entry), .run(run), .cal(cal), .short_conv(short_conv),
        .range(range_in), .electrode_on(electrode_on), .v_source_1(0.65), .v_source_2(0.85),
        .i_redox(0.0), .i_bench(i_bench), .code(code), .code_valid(code_valid),
        .over_range(over_range), .trim(trim), .cal_done(cal_done)
    );

    always #(CLK_NS / 2) clk = ~clk;

    // CONTROLLER OUTPUTS INSIDE THE MODEL
    wire sel = u_model.sel, track = u_model.track, byp = u_model.byp, keep = u_model.keep;
    wire amp_step = u_model.amp_step, amp_hold = u_model.amp_hold, conv_step = u_model.conv_step;
    wire rng = u_model.rng, inten = u_model.inten, rst_int = u_model.rst_int;
    wire ref_pos = u_model.ref_pos, ref_neg = u_model.ref_neg;
    wire adc_en = u_model.adc_en, bias_en = u_model.bias_en;
    wire gclk = u_model.u_ctrl.gclk;

    // PARAMETER CASES
    // The files in the cases folder are written for this testbench, not taken from block runs.
    // nominal.txt holds every parameter at its nominal value and each other case sets only the
    // three offset currents. The offsets case puts -6.2 nA ahead of the mirror, 4.3 nA behind it
    // on the 0.5 uA range and 5.6 nA on the 2 uA range, so the search must end at code 34
    // (0.1 nA left) and the 2 uA range keeps 4.55 nA, 37.3 quarter counts. The two cases beyond
    // reach put 40 nA of either sign ahead of the mirror, against 32 nA of trim.
    string cases;

    task automatic load_case(input string name);
        u_model.load({cases, "/", name, ".txt"});
    endtask

    // CHECKS
    integer failures = 0;
    integer reset_unknowns = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0.1f us: %s", $realtime / 1e3, what);
        end
    endtask

    task automatic count_unknowns(input string when);
        logic [33:0] outputs;
        outputs = {code, code_valid, over_range, trim, cal_done, sel, track, byp, keep, amp_step,
                   amp_hold, conv_step, rng, inten, rst_int, ref_pos, ref_neg, adc_en, bias_en};
        for (int i = 0; i < 34; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                reset_unknowns++;
                $display("FAIL %0.1f us: output bit %0d unknown %s", $realtime / 1e3, i, when);
            end
    endtask

    task automatic start(input logic [1:0] strap);
        rst_n = 1'b0;
        entry = strap;
        #(5 * CLK_NS);
        count_unknowns($sformatf("in reset, entry %0d", strap));
        check(trim == 6'd32 && !cal_done && !code_valid && !over_range,
              $sformatf("entry %0d: reset values of trim and status", strap));
        @(negedge clk) rst_n = 1'b1;
        #(4 * CLK_NS);
        count_unknowns($sformatf("after reset, entry %0d", strap));
    endtask

    task automatic next_code(output integer value);
        @(posedge code_valid);
        #1;
        value = $signed(code);
    endtask

    // The first code after a change of input is mixed, so the second one is judged.
    task automatic expect_code(input real current, input integer expected, input integer tolerance,
                               input string what);
        integer value;
        i_bench = current;
        next_code(value);
        next_code(value);
        check(value >= expected - tolerance && value <= expected + tolerance,
              $sformatf("%s: code %0d, expected %0d", what, value, expected));
        $display("%s: code %0d", what, value);
    endtask

    // Gated clock edges over a number of bench clock periods
    // The window runs from one falling edge of the clock to another, so that no rising edge of the
    // gated clock races its end.
    task automatic count_gated(input integer periods, output integer edges);
        edges = 0;
        @(negedge clk);
        fork
            repeat (periods) @(negedge clk);
            forever @(posedge gclk) edges++;
        join_any
        disable fork;
    endtask

    task automatic idle_controls(input string what);
        check(byp && !adc_en && !amp_step && !amp_hold && track && !conv_step && keep && bias_en
              && rst_int && !inten && !ref_pos && !ref_neg, {what, ": idle controls"});
    endtask

    task automatic idle_gate(input string what);
        integer edges;
        count_gated(2560, edges);
        check(edges >= 9 && edges <= 11, $sformatf("%s: %0d gated edges in 2560 clocks, expected 10",
                                                   what, edges));
        check(gclk === 1'b0 || gclk === 1'b1, {what, ": gated clock known"});
    endtask

    real step_start, since_step;
    integer edges, value;

    initial begin
        // every case is read once at the start, so that a bad file stops the run at once
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "no +cases folder");
        load_case("offsets");
        load_case("beyond_top");
        load_case("beyond_bottom");
        load_case("nominal");

        // CONVERT ENTRY, SHORT MODE
        start(2'd1);
        check(amp_hold && !amp_step && !conv_step && !track && !byp && adc_en && keep && bias_en,
              "convert entry controls");
        check(!rng, "convert entry on the 0.5 uA range");
        count_gated(256, edges);
        check(edges == 256, $sformatf("clock gate open while converting: %0d edges in 256", edges));
        short_conv = 1'b1;
        expect_code(0.25e-6, 32, 1, "short 0.25 uA");
        expect_code(-0.25e-6, -32, 1, "short -0.25 uA");
        expect_code(0.0, 0, 1, "short zero");
        expect_code(0.5e-6, 64, 1, "short full scale");

        // LONG MODE AND CLAMP
        // 0.6 uA runs the deintegration out without a flip, while 0.51 uA flips after 1044
        // counts, so both clamp paths are taken at each end.
        short_conv = 1'b0;
        expect_code(0.25e-6, 512, 1, "long 0.25 uA");
        expect_code(-0.1e-6, -205, 1, "long -0.1 uA");
        expect_code(0.6e-6, 1023, 0, "long over range");
        check(over_range, "over_range set above full scale");
        expect_code(-0.6e-6, -1023, 0, "long under range");
        check(over_range, "over_range set below full scale");
        expect_code(0.4e-6, 819, 1, "long 0.4 uA");
        check(!over_range, "over_range clears");

        // RANGE CHANGE WHILE CONVERTING
        @(posedge inten);
        #(50_000);
        range_in = 1'b1;
        #(CLK_NS * 8);
        check(!rng, "range ignored while converting");
        expect_code(0.51e-6, 1023, 0, "long 0.51 uA, range changed");
        check(over_range, "over_range set after a flip beyond full scale");
        expect_code(-0.51e-6, -1023, 0, "long -0.51 uA, range changed");
        check(over_range, "over_range set after a flip below full scale");
        check(!rng, "range ignored until idle");

        // IDLE AFTER 24 CONVERSIONS
        wait (!adc_en);
        check(!rng, "range not taken before the first idle edge");
        #(30_000);
        check(rng, "range taken in idle");
        idle_controls("after 24 conversions");
        check(!sel, "no step without run");
        idle_gate("idle after conversions");

        // STEP ENTRY
        range_in = 1'b0;
        run = 1'b1;
        i_bench = 0.25e-6;
        start(2'd3);
        step_start = $realtime - 4 * CLK_NS;
        check(conv_step && amp_step && track && byp && sel && adc_en, "step controls");
        check(!rng, "step entry on the 0.5 uA range");
        #(240_000);
        check(conv_step, "step sink on at 240 us");
        #(20_000);
        check(!conv_step && amp_step, "step sink off at 260 us");
        #(300_000);
        check(!amp_step && amp_hold, "hold bias at 560 us");
        check(track, "tracking at 560 us");
        #(150_000);
        check(!track && byp, "sampled at 710 us, bypass closed");
        #(100_000);
        check(!byp, "released at 810 us");
        check(!inten && rst_int, "no integration before 1.1 ms");
        @(posedge inten);
        since_step = $realtime - step_start;
        check(since_step > 1.1e6 && since_step < 1.11e6,
              $sformatf("first integration %0.0f ns after the step", since_step));
        next_code(value);
        check(value >= 511 && value <= 513, $sformatf("first code after the step %0d, expected 512", value));

        // RANGE IN RESET
        rst_n = 1'b0;
        range_in = 1'b1;
        #(2 * CLK_NS);
        check(rng, "range preset during reset");
        range_in = 1'b0;
        #(2 * CLK_NS);
        check(!rng, "range follows in reset");

        // IDLE ENTRY
        run = 1'b0;
        start(2'd2);
        idle_controls("idle entry");
        check(!rng, "idle entry on the 0.5 uA range");
        range_in = 1'b1;
        #(30_000);
        check(rng, "range taken in idle");
        idle_gate("idle entry");

        // START-UP ENTRY WITHOUT CALIBRATION
        range_in = 1'b0;
        run = 1'b1;
        start(2'd0);
        check(conv_step && amp_step && track && byp && sel && adc_en, "start-up with run begins a step");
        check(!cal_done && trim == 6'd32, "start-up without cal leaves the trim at 32");
        run = 1'b0;
        start(2'd0);
        idle_controls("start-up without run");
        check(!sel, "start-up without run takes no step");

        // CALIBRATION WITH KNOWN OFFSETS
        // short_conv is set to show that the search and the average still run full conversions.
        load_case("offsets");
        i_bench = 0.0;
        range_in = 1'b1;
        short_conv = 1'b1;
        cal = 1'b1;
        run = 1'b1;
        start(2'd0);
        check(amp_step && track && !byp && adc_en && !conv_step, "calibration controls");
        check(!rng, "search on the 0.5 uA range");
        wait (u_model.inten);
        #(CLK_NS * 4);
        check(!u_model.u_ctrl.frame_short, "full conversions in the search");
        @(posedge rng);
        check(trim == 6'd34, $sformatf("search with known offsets found %0d, expected 34", trim));
        check(!cal_done, "2 uA range averaged after the search");
        wait (u_model.inten);
        #(CLK_NS * 4);
        check(!u_model.u_ctrl.frame_short, "full conversions in the average");
        wait (cal_done);
        step_start = $realtime;
        #1;
        $display("search found %0d, 2 uA range keeps %0d quarter counts", trim, u_model.u_ctrl.wide_offset);
        check(rng, "2 uA range after calibration");
        check(trim == 6'd34, "trim kept after the average");
        // Without noise every zero-input conversion reads the same whole count, so the mean can sit
        // up to one count (4 quarters) from the 37.3 quarters of the case.
        check(u_model.u_ctrl.wide_offset >= 14'sd33 && u_model.u_ctrl.wide_offset <= 14'sd41,
              $sformatf("stored 2 uA offset %0d quarter counts, expected 37", u_model.u_ctrl.wide_offset));
        check(conv_step && amp_step && track && sel, "cycle steps after calibration");

        // 2 UA RANGE AFTER CALIBRATION
        short_conv = 1'b0;
        expect_code(0.0, 0, 1, "2 uA range zero");
        expect_code(1.5e-6, 768, 1, "2 uA range 1.5 uA");
        expect_code(-1.0e-6, -512, 1, "2 uA range -1 uA");
        expect_code(2.2e-6, 1023, 0, "2 uA range over range");
        check(over_range, "over_range on the 2 uA range");
        expect_code(-2.2e-6, -1023, 0, "2 uA range under range");
        check(over_range, "over_range below the 2 uA range");
        short_conv = 1'b1;
        expect_code(1.5e-6, 48, 1, "2 uA range short 1.5 uA");
        expect_code(0.0, 0, 1, "2 uA range short zero");
        short_conv = 1'b0;

        // BACK TO THE 0.5 UA RANGE OVER IDLE
        // The next cycle comes from the gated clock, so it also shows that idle keeps 100 ms.
        @(posedge inten);
        #(50_000);
        range_in = 1'b0;
        expect_code(1.5e-6, 768, 1, "2 uA range kept while converting");
        check(rng, "range ignored until idle");
        wait (!adc_en);
        #(30_000);
        check(!rng, "0.5 uA range taken in idle");
        idle_controls("idle after calibration");
        idle_gate("idle after calibration");
        @(posedge conv_step);
        since_step = $realtime - step_start;
        $display("next step %0.4f ms after the first", since_step / 1e6);
        check(since_step > 99.95e6 && since_step < 100.05e6,
              $sformatf("next step %0.0f ns after the first, expected 100 ms", since_step));
        check(!sel, "second step goes to V1");
        check(amp_step && track && byp, "second step controls");
        @(posedge inten);
        expect_code(0.0, 0, 1, "0.5 uA range zero after calibration");
        expect_code(0.25e-6, 512, 1, "0.5 uA range 0.25 uA after calibration");
        check(trim == 6'd34 && cal_done, "calibration kept over the cycle");

        // SEARCHES BEYOND REACH
        run = 1'b0;
        range_in = 1'b0;
        i_bench = 0.0;
        load_case("beyond_top");
        start(2'd0);
        @(posedge rng);
        check(trim == 6'd63, $sformatf("search beyond the top end found %0d, expected 63", trim));
        load_case("beyond_bottom");
        start(2'd0);
        @(posedge rng);
        check(trim == 6'd0, $sformatf("search beyond the bottom end found %0d, expected 0", trim));

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    // The bound is simulated time, about three times what the sequence needs.
    initial begin
        #(1_000_000_000);
        $display("FAIL: time-out");
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
