// Self-checking controller bench with a behavioural converter and trim array.
`timescale 1ns / 1ps

module tb_lanca_ctrl;

    // BENCH CLOCK AND STRAPS
    localparam real CLK_NS  = 97.65625;
    localparam real CINT    = 200e-12;
    localparam real IREF    = 0.5e-6;
    localparam real STEP_NS = 10.0;
    localparam real COMP_DELAY_NS = 40.0;   // transistor comparator on the short-mode ramp

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] entry = 2'd1;
    logic run = 1'b0, cal = 1'b0, short_conv = 1'b1, range_in = 1'b0;
    logic comp = 1'b0;

    logic [10:0] code;
    logic code_valid, over_range, cal_done;
    logic [5:0] trim;
    logic sel, track, byp, keep, amp_step, amp_hold, conv_step, rng, inten, rst_int;
    logic ref_pos, ref_neg, adc_en, bias_en;

    lanca_ctrl dut (
        .clk(clk), .rst_n(rst_n), .entry(entry), .run(run), .cal(cal), .short_conv(short_conv),
        .range(range_in), .comp(comp), .code(code), .code_valid(code_valid), .over_range(over_range),
        .trim(trim), .cal_done(cal_done), .sel(sel), .track(track), .byp(byp), .keep(keep),
        .amp_step(amp_step), .amp_hold(amp_hold), .conv_step(conv_step), .rng(rng), .inten(inten),
        .rst_int(rst_int), .ref_pos(ref_pos), .ref_neg(ref_neg), .adc_en(adc_en), .bias_en(bias_en)
    );

    always #(CLK_NS / 2) clk = ~clk;

    // BEHAVIOURAL CONVERTER
    // Positive input current is drawn from the summing node, so the integrator output rises.
    // i_offset sits at the conveyor input with the trim, i_adc_offset behind the 4:1 mirror.
    real i_cell = 0.0;
    real i_offset = 0.0;
    real i_adc_offset = 0.0;
    real v_int = 0.0;
    real i_total;

    always begin
        #(STEP_NS);
        i_total = (i_cell + i_offset + (real'(trim) - 32.0) * 1e-9) / (rng ? 4.0 : 1.0) + i_adc_offset;
        if (rst_int) v_int = 0.0;
        else begin
            if (inten)   v_int = v_int + i_total * STEP_NS * 1e-9 / CINT;
            if (ref_pos) v_int = v_int - IREF * STEP_NS * 1e-9 / CINT;
            if (ref_neg) v_int = v_int + IREF * STEP_NS * 1e-9 / CINT;
        end
    end

    always @(v_int) comp <= #(COMP_DELAY_NS) (v_int > 0.0);

    // CHECKS
    integer failures = 0;
    integer reset_unknowns = 0;
    real step_start;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic count_unknowns();
        logic [33:0] outputs;
        outputs = {code, code_valid, over_range, trim, cal_done, sel, track, byp, keep, amp_step,
                   amp_hold, conv_step, rng, inten, rst_int, ref_pos, ref_neg, adc_en, bias_en};
        for (int i = 0; i < 34; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) reset_unknowns++;
    endtask

    task automatic start(input logic [1:0] strap);
        rst_n = 1'b0;
        entry = strap;
        #(5 * CLK_NS);
        count_unknowns();
        @(negedge clk) rst_n = 1'b1;
        #(4 * CLK_NS);
        count_unknowns();
    endtask

    task automatic next_code(output integer value);
        @(posedge code_valid);
        #1;
        value = $signed(code);
    endtask

    task automatic expect_code(input real current, input integer expected, input integer tolerance,
                               input string what);
        integer value;
        i_cell = current;
        next_code(value);
        next_code(value);
        check(value >= expected - tolerance && value <= expected + tolerance,
              $sformatf("%s: code %0d, expected %0d", what, value, expected));
        $display("%s: code %0d", what, value);
    endtask

    initial begin
        // reset and entry presets
        start(2'd1);
        check(amp_hold && !track && !byp && adc_en, "convert entry controls");

        // short conversions
        short_conv = 1'b1;
        expect_code(0.25e-6, 32, 1, "short 0.25 uA");
        expect_code(-0.25e-6, -32, 1, "short -0.25 uA");
        expect_code(0.0, 0, 1, "short zero");
        expect_code(0.5e-6, 64, 1, "short full scale");

        // full conversions, clamp and sign
        short_conv = 1'b0;
        expect_code(0.25e-6, 512, 1, "full 0.25 uA");
        expect_code(-0.1e-6, -205, 1, "full -0.1 uA");
        expect_code(0.6e-6, 1023, 0, "full over range");
        check(over_range, "over_range set above full scale");
        expect_code(0.4e-6, 819, 1, "full 0.4 uA");
        check(!over_range, "over_range clears");

        // range is taken only in idle
        range_in = 1'b1;
        #(20_000);
        check(!rng, "range ignored while converting");

        // cycle from a step
        start(2'd3);
        step_start = $realtime - 4 * CLK_NS;
        check(conv_step && amp_step && track && byp && sel, "step controls");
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
        check(!inten, "no integration before 1.1 ms");
        @(posedge inten);
        check($realtime - step_start > 1.1e6 && $realtime - step_start < 1.11e6,
              $sformatf("first integration %0.0f ns after the step", $realtime - step_start));

        // range preset while in reset
        rst_n = 1'b0;
        range_in = 1'b1;
        #(2 * CLK_NS);
        check(rng, "range preset during reset");

        // idle entry, range taken, clock gated
        start(2'd2);
        check(byp && !adc_en && !amp_step && !amp_hold && keep && bias_en, "idle controls");
        #(200_000);
        check(rng, "range taken in idle");
        check(dut.gclk === 1'b0 || dut.gclk === 1'b1, "gated clock known");

        // trim search with the electrode open and an offset of 10.3 nA, then the 0.5 uA range
        range_in = 1'b0;
        i_cell = 0.0;
        i_offset = -10.3e-9;
        cal = 1'b1;
        run = 1'b1;
        short_conv = 1'b0;
        start(2'd0);
        @(posedge rng);
        check(trim == 6'd42, $sformatf("trim search found %0d, expected 42", trim));
        check(!cal_done, "2 uA range averaged after the search");
        wait (cal_done);
        #1;
        check(!rng, "0.5 uA range after calibration");
        expect_code(0.0, 0, 1, "0.5 uA range zero after calibration");
        expect_code(0.25e-6, 512, 1, "0.5 uA range 0.25 uA after calibration");

        // both ranges, with offsets ahead of and behind the mirror
        // The search runs on the 0.5 uA range and leaves 3.25 nA at the converter on the 2 uA
        // range (6.7 counts of a full conversion), which the stored mean removes.
        range_in = 1'b1;
        i_cell = 0.0;
        i_offset = -6.2e-9;
        i_adc_offset = 4.3e-9;
        start(2'd0);
        check(!rng, "search on the 0.5 uA range");
        @(posedge rng);
        check(trim == 6'd34, $sformatf("trim search on the 0.5 uA range found %0d, expected 34", trim));
        wait (cal_done);
        #1;
        check(rng, "2 uA range after calibration");
        check(dut.wide_offset >= 14'sd24 && dut.wide_offset <= 14'sd30,
              $sformatf("stored 2 uA offset %0d quarter counts, expected 27", dut.wide_offset));
        expect_code(0.0, 0, 1, "2 uA range zero after calibration");
        expect_code(1.5e-6, 768, 1, "2 uA range 1.5 uA");
        expect_code(-1.0e-6, -512, 1, "2 uA range -1 uA");
        expect_code(2.2e-6, 1023, 0, "2 uA range over range");
        check(over_range, "over_range on the 2 uA range");
        short_conv = 1'b1;
        expect_code(1.5e-6, 48, 1, "2 uA range short 1.5 uA");
        expect_code(0.0, 0, 1, "2 uA range short zero");
        short_conv = 1'b0;

        // searches that end at either end of the trim
        run = 1'b0;
        range_in = 1'b0;
        i_adc_offset = 0.0;
        i_offset = -40e-9;
        start(2'd0);
        wait (cal_done);
        check(trim == 6'd63, $sformatf("search beyond the top end found %0d, expected 63", trim));
        i_offset = 40e-9;
        start(2'd0);
        wait (cal_done);
        check(trim == 6'd0, $sformatf("search beyond the bottom end found %0d, expected 0", trim));

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(1_000_000_000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
