// Model benches of the LANCA channel: convert, offset, dynrange and records.
`timescale 1ns / 1ps

module tb_model;

    localparam real CLK_NS = 97.65625;     // 10.24 MHz bench clock
    localparam real LSB_LONG = 0.5e-6 / 1024.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [1:0] entry = 2'd1;
    logic run = 1'b0, cal = 1'b0, short_conv = 1'b1, range_in = 1'b0;
    logic electrode_on = 1'b1;
    real v_source_1 = 0.65, v_source_2 = 0.85;
    real i_redox = 0.0;
    real i_bench = 0.0;

    logic [10:0] code;
    logic code_valid, over_range, cal_done;
    logic [5:0] trim;

    lanca_model u_model (
        .clk(clk), .rst_n(rst_n), .entry(entry), .run(run), .cal(cal), .short_conv(short_conv),
        .range(range_in), .electrode_on(electrode_on), .v_source_1(v_source_1),
        .v_source_2(v_source_2), .i_redox(i_redox), .i_bench(i_bench), .code(code),
        .code_valid(code_valid), .over_range(over_range), .trim(trim), .cal_done(cal_done)
    );

    always #(CLK_NS / 2) clk = ~clk;

    string params;
    reg [8*16-1:0] bench;
    real current;
    integer value;

    task automatic release_reset();
        #(3 * CLK_NS);
        @(negedge clk) rst_n = 1'b1;
    endtask

    task automatic next_code(output integer result);
        @(posedge code_valid);
        #1;
        result = $signed(code);
    endtask

    // ZERO-INPUT CURRENT
    // Bisection of the bench current at WE, one conversion a step, for the edges of code 0 on the
    // range in use. The centre of code 0 is the input that reads zero. The upper edge is searched
    // within 512 steps of the range either side of zero and the lower one within four steps below
    // it, which takes 24 conversions, one cycle's worth. It runs without the noise draws.
    localparam int HALVINGS_UPPER = 14;
    localparam int HALVINGS_LOWER = 10;

    task automatic find_edge(input integer threshold, input real low_start, input real high_start,
                             input integer halvings, output real edge_current);
        real low, high, middle;
        integer result;
        low = low_start;
        high = high_start;
        repeat (halvings) begin
            middle = (low + high) / 2.0;
            i_bench = middle;
            next_code(result);
            if (result >= threshold) high = middle;
            else low = middle;
        end
        if (low == low_start || high == high_start)
            $fatal(1, "the edge of code %0d lies outside %0.1f to %0.1f nA", threshold,
                   low_start * 1e9, high_start * 1e9);
        edge_current = (low + high) / 2.0;
    endtask

    task automatic zero_input(input real step, output real centre);
        real upper, lower;
        find_edge(1, -512.0 * step, 512.0 * step, HALVINGS_UPPER, upper);
        find_edge(0, upper - 4.0 * step, upper, HALVINGS_LOWER, lower);
        centre = (upper + lower) / 2.0;
        i_bench = 0.0;
    endtask

    real noise_open, centre;

    task automatic quiet();
        u_model.noise_open = 0.0;
        u_model.i_noise = 0.0;
    endtask

    // REDOX PULSES
    // After each step the redox branch gives i = (a Q_T / t0) exp(-t / t0), alternating in sign
    // with the step direction.
    real redox_peak = 0.0, redox_t0 = 2.5e-3, step_time = 0.0;
    real redox_sign = 1.0;
    always @(u_model.sel) begin
        step_time = $realtime;
        redox_sign = u_model.sel ? 1.0 : -1.0;
    end
    always #(1000.0) if (bench == "records")
        i_redox = redox_sign * redox_peak * $exp(-($realtime - step_time) * 1e-9 / redox_t0);

    localparam int PULSES = 10;
    integer pulse, sample;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params file");
        if (!$value$plusargs("bench=%s", bench)) $fatal(1, "no +bench");
        u_model.load(params);
        #1 rst_n = 1'b0;

        case (bench)
            // one short conversion from the settled hold state, as the transistor bench does, or a long one
            "convert": begin
                if (!$value$plusargs("current=%f", current)) current = 0.25e-6;
                if (!$value$plusargs("range=%d", value)) value = 0;
                range_in = value[0];
                entry = 2'd1;
                short_conv = !$test$plusargs("long");
                i_redox = current;
                #(2 * CLK_NS);
                u_model.preset_hold(v_source_1);
                release_reset();
                next_code(value);
                $display("model_code = %0d", value);
            end

            // input offset of each range before the trim, then the start-up calibration with the
            // electrode open and the residual on each range
            "offset": begin
                electrode_on = 1'b0;
                short_conv = 1'b0;
                noise_open = u_model.noise_open;

                // before the trim, from the convert entry with the reset trim code
                entry = 2'd1;
                for (int wide = 0; wide < 2; wide++) begin
                    rst_n = 1'b0;
                    range_in = wide[0];
                    quiet();
                    #(2 * CLK_NS);
                    release_reset();
                    zero_input(wide ? 4.0 * LSB_LONG : LSB_LONG, centre);
                    $display("pretrim_%0s_na = %0.4f", wide ? "wide" : "narrow", -centre * 1e9);
                end

                // calibration with its noise, then the cycle's conversions on each range in turn
                rst_n = 1'b0;
                range_in = 1'b0;
                entry = 2'd0;
                cal = 1'b1;
                run = 1'b1;
                u_model.noise_open = noise_open;
                #(2 * CLK_NS);
                release_reset();
                wait (cal_done);
                #1;
                quiet();
                $display("trim = %0d", trim);
                $display("wide_offset_quarters = %0d", u_model.u_ctrl.wide_offset);
                zero_input(LSB_LONG, centre);
                $display("residual_narrow_na = %0.4f", -centre * 1e9);
                range_in = 1'b1;
                zero_input(4.0 * LSB_LONG, centre);
                $display("residual_wide_na = %0.4f", -centre * 1e9);
            end

            // full conversions of a steady input on the 0.5 uA range, spread of the codes
            "dynrange": begin
                if (!$value$plusargs("current=%f", current)) current = 0.25e-6;
                entry = 2'd1;
                short_conv = 1'b0;
                i_redox = current;
                // four starts of 24 conversions each, since the cycle idles after 24
                for (int start = 0; start < 4; start++) begin
                    rst_n = 1'b0;
                    #(2 * CLK_NS);
                    u_model.preset_hold(v_source_1);
                    release_reset();
                    for (int n = 0; n < 24; n++) begin
                        next_code(value);
                        $display("code %0d", value);
                    end
                end
            end

            // start-up calibration with the electrode open, then 1 s of pulses with the cycle running
            // The first step goes from V1 to V2.
            "records": begin
                if (!$value$plusargs("peak=%f", redox_peak)) redox_peak = 0.4e-6;
                entry = 2'd0;
                run = 1'b1;
                cal = 1'b1;
                short_conv = 1'b0;
                electrode_on = 1'b0;
                u_model.preset_hold(v_source_1);
                release_reset();
                wait (cal_done);
                electrode_on = 1'b1;
                $display("trim = %0d", trim);
                for (pulse = 0; pulse < PULSES; pulse++)
                    for (sample = 0; sample < 24; sample++) begin
                        next_code(value);
                        $display("pulse %0d sample %0d code %0d", pulse, sample, value);
                    end
            end

            default: $fatal(1, "unknown bench %0s", bench);
        endcase
        $finish;
    end

    initial begin
        #(1.5e9);
        $fatal(1, "model bench %0s timed out", bench);
    end

endmodule
