// Analog controls of lanca_ctrl through one cycle and into the next step, for the idle-step bench.
`timescale 1ns / 1ps

module idle_step_trace;

    localparam real CLK_NS = 97.65625;     // 10.24 MHz bench clock
    localparam real RELEASE_NS = 20.0e6;
    localparam real TAU_NS = 2.5e6;        // redox decay after each step
    localparam real REDOX = 0.5e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real i_redox = 0.0;
    real last_step_ns = -1.0;

    logic [10:0] code;
    logic code_valid, over_range, cal_done;
    logic [5:0] trim;

    // The model closes the converter's loop, so every frame ends as it would on the bench.
    lanca_model u_model (
        .clk(clk), .rst_n(rst_n), .entry(2'd3), .run(1'b1), .cal(1'b0), .short_conv(1'b0),
        .range(1'b0), .electrode_on(1'b1), .v_source_1(0.65), .v_source_2(0.85),
        .i_redox(i_redox), .i_bench(0.0), .code(code), .code_valid(code_valid),
        .over_range(over_range), .trim(trim), .cal_done(cal_done)
    );

    always #(CLK_NS / 2) clk = ~clk;

    // CONTROLS
    // Order as the ports of lanca_channel, trim from t5 down to t0.
    wire [19:0] controls = {u_model.sel, u_model.track, u_model.byp, u_model.keep, u_model.amp_step,
                            u_model.amp_hold, u_model.conv_step, u_model.rng, u_model.inten,
                            u_model.rst_int, u_model.ref_pos, u_model.ref_neg, u_model.adc_en,
                            u_model.bias_en, trim};

    always @(controls) begin
        #0.001;
        $display("controls %0.3f %b", $realtime, controls);
    end

    // REDOX CURRENT FROM EACH STEP
    always @(u_model.sel) last_step_ns = $realtime;

    always #1000 i_redox = (last_step_ns < 0.0) ? 0.0 : REDOX * $exp(-($realtime - last_step_ns) / TAU_NS);

    // RUN
    // Reset holds the step entry's tracking state for 20 ms, so that the idle bias brings the cell
    // to V1 wherever the operating point left it, and its release starts a step. The trace ends
    // 4 ms after the second step.
    initial begin
        #(RELEASE_NS);
        rst_n = 1'b1;
        @(u_model.sel);
        @(u_model.sel);
        #4.0e6;
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
