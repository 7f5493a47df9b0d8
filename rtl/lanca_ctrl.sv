// Sequencer, dual-slope counter and trim search of the LANCA channel.
`timescale 1ns / 1ps

module lanca_ctrl (
    input  logic        clk,          // 10.24 MHz bench clock
    input  logic        rst_n,
    input  logic [1:0]  entry,
    input  logic        run,
    input  logic        cal,
    input  logic        short_conv,
    input  logic        range,
    input  logic        comp,
    output logic [10:0] code,
    output logic        code_valid,
    output logic        over_range,
    output logic [5:0]  trim,
    output logic        cal_done,
    output logic        sel,
    output logic        track,
    output logic        byp,
    output logic        keep,
    output logic        amp_step,
    output logic        amp_hold,
    output logic        conv_step,
    output logic        rng,          // follows range while in reset
    output logic        inten,
    output logic        rst_int,
    output logic        ref_pos,
    output logic        ref_neg,
    output logic        adc_en,
    output logic        bias_en
);

    // CYCLE TIMES IN 5.12 MHZ COUNTS
    localparam int T_SINK_OFF  = 1280;     // 250 us
    localparam int T_HOLD_BIAS = 2816;     // 550 us
    localparam int T_SAMPLE    = 3584;     // 700 us
    localparam int T_RELEASE   = 4096;     // 800 us
    localparam int T_CONVERT   = 5632;     // 1.1 ms
    localparam int FRAME       = 2112;
    localparam int CONVERSIONS = 24;
    localparam int T_IDLE      = T_CONVERT + CONVERSIONS * FRAME;
    localparam int T_CYCLE     = 512000;   // 100 ms
    localparam int IDLE_STEP   = 128;      // counts per gated clock edge in idle

    // CONVERSION FRAME
    localparam int RESET_LEN   = 16;
    localparam int SIGN_WAIT   = 16;
    localparam int DEINT_MAX   = 1056;
    localparam int DELAY_HALF  = 3;        // comparator delay and synchroniser, in half counts
    localparam int CAL_AVERAGE = 16;
    localparam int WIDE_SETTLE = 4;        // frames dropped after the range change
    localparam int WIDE_AVERAGE = 64;      // zero-input conversions averaged on the 2 uA range

    localparam logic [1:0] M_RESET = 2'd0, M_CAL = 2'd1, M_CYCLE = 2'd2;
    localparam logic [1:0] E_START = 2'd0, E_CONVERT = 2'd1, E_IDLE = 2'd2, E_STEP = 2'd3;

    logic [1:0]  mode;
    logic [18:0] t;
    logic [11:0] f;
    logic [4:0]  conversion;
    logic        half;
    logic [7:0]  prescale;
    logic        gate_open;
    logic        gclk;

    logic        comp_meta, comp_sync;
    logic        sign;
    logic        deint_done;
    logic        frame_short;
    logic        run_frames;

    logic        idle_phase;
    logic        tick;
    logic        rng_q;
    logic [10:0] integrate_len;
    logic [11:0] deint_start;

    // CLOCK GATE
    // The prescaler runs on the bench clock so that idle still advances the cycle timer.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) prescale <= '0;
        else        prescale <= prescale + 8'd1;

    assign idle_phase = (mode == M_CYCLE) && (t >= T_IDLE);
    assign gate_open  = !idle_phase || (prescale == 8'hff);

    lanca_ctrl_gate u_gate (.clk(clk), .enable(gate_open || !rst_n), .gclk(gclk));

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) half <= 1'b0;
        else        half <= ~half;

    assign tick = idle_phase ? 1'b1 : half;

    // COMPARATOR SYNCHRONISER
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {comp_meta, comp_sync} <= 2'b00;
        else        {comp_meta, comp_sync} <= {comp, comp_meta};

    // FRAME DECODE
    assign integrate_len = frame_short ? 11'd64 : 11'd1024;
    assign deint_start   = RESET_LEN + integrate_len + SIGN_WAIT;

    // TRIM SEARCH STATE
    logic [3:0]  cal_step;         // 0 to 5 decide bits 5 to 0; 6 to 8 try the result, one below, one above
    logic [4:0]  cal_count;
    logic signed [15:0] cal_sum;
    logic signed [15:0] sum_now;
    logic signed [15:0] best_sum;
    logic [5:0]  sar;
    logic [5:0]  best_trim;
    logic [5:0]  kept;
    logic signed [11:0] result;
    logic signed [11:0] result_now;

    // 2 UA RANGE CORRECTION
    // The mean zero-input code of that range is kept in quarter counts of a full conversion,
    // which are also 1/64 counts of a short one.
    logic               cal_wide;
    logic [6:0]         wide_count;
    logic signed [18:0] wide_sum;
    logic signed [18:0] wide_sum_now;
    logic signed [13:0] wide_offset;

    function automatic logic signed [15:0] magnitude(input logic signed [15:0] value);
        return value < 0 ? -value : value;
    endfunction

    // CONVERSION RESULT
    // Signed subtraction first, so a near-zero input can read -1 before the sign is applied.
    // The deintegration is timed in half counts and rounded to whole counts.
    logic [11:0]        deint_half;
    logic               deint_active;
    logic signed [13:0] half_corrected;
    logic signed [12:0] count_corrected;
    logic signed [12:0] signed_code;
    assign deint_active    = run_frames && (f >= deint_start) && !deint_done;
    assign half_corrected  = $signed({2'b00, deint_half}) + 14'sd2 - DELAY_HALF;
    assign count_corrected = half_corrected >>> 1;
    assign signed_code     = sign ? count_corrected : -count_corrected;

    logic               correct_wide;
    logic [2:0]         wide_shift;
    logic signed [19:0] wide_scaled;
    logic signed [19:0] wide_rounded;
    logic signed [12:0] final_code;
    assign correct_wide = (mode == M_CYCLE) && rng_q;
    assign wide_shift   = frame_short ? 3'd6 : 3'd2;
    assign wide_scaled  = (20'(signed_code) <<< wide_shift) - 20'(wide_offset);
    assign wide_rounded = (wide_scaled + (20'sd1 <<< (wide_shift - 3'd1))) >>> wide_shift;
    assign final_code   = correct_wide ? wide_rounded[12:0] : signed_code;

    // a frame that ends without a flip reads full scale in the same tick that stores it
    assign result_now = deint_done ? result : (sign ? 12'sd1023 : -12'sd1023);
    assign sum_now    = cal_sum + result_now;
    assign wide_sum_now = wide_sum + 19'(result_now);
    assign kept    = (sum_now > 0) ? trim & ~(6'b1 << (3'd5 - cal_step[2:0])) : trim;

    // SEQUENCER
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= M_RESET;
            t           <= '0;
            f           <= '0;
            conversion  <= '0;
            sel         <= 1'b0;
            rng_q       <= 1'b0;
            sign        <= 1'b0;
            frame_short <= 1'b0;
            run_frames  <= 1'b0;
            trim        <= 6'b100000;
            sar         <= 6'b100000;
            best_trim   <= 6'b100000;
            cal_done    <= 1'b0;
            cal_step    <= '0;
            cal_count   <= '0;
            cal_sum     <= '0;
            best_sum    <= 16'sh7fff;
            cal_wide    <= 1'b0;
            wide_count  <= '0;
            wide_sum    <= '0;
            wide_offset <= '0;
        end else if (mode == M_RESET) begin
            rng_q <= range;
            case (entry)
                E_CONVERT: begin
                    mode       <= M_CYCLE;
                    t          <= T_CONVERT;
                    run_frames <= 1'b1;
                    f          <= '0;
                end
                E_IDLE: begin
                    mode <= M_CYCLE;
                    t    <= T_IDLE;
                end
                E_STEP: begin
                    mode <= M_CYCLE;
                    t    <= '0;
                    sel  <= ~sel;
                end
                default: begin
                    if (cal) begin
                        mode       <= M_CAL;
                        trim       <= 6'b100000;
                        cal_step   <= '0;
                        cal_wide   <= 1'b0;
                        wide_count <= '0;
                        wide_sum   <= '0;
                        run_frames <= 1'b1;
                        f          <= '0;
                    end else begin
                        mode <= M_CYCLE;
                        t    <= run ? 19'd0 : T_IDLE;
                        sel  <= run;
                    end
                end
            endcase
        end else if (tick) begin
            // cycle timer
            if (mode == M_CYCLE) begin
                if (idle_phase) begin
                    rng_q <= range;
                    if (t + IDLE_STEP >= T_CYCLE) begin
                        if (run) begin
                            t   <= '0;
                            sel <= ~sel;
                        end else begin
                            t <= T_IDLE;
                        end
                    end else begin
                        t <= t + IDLE_STEP;
                    end
                end else begin
                    t <= t + 19'd1;
                    if (t + 19'd1 == T_CONVERT) begin
                        run_frames <= 1'b1;
                        f          <= '0;
                        conversion <= '0;
                    end
                end
            end

            // conversion frame
            if (run_frames) begin
                if (f == 12'd0)
                    frame_short <= short_conv && (mode == M_CYCLE);
                if (f == deint_start - 12'd1)
                    sign <= comp_sync;

                if (f == FRAME - 1) begin
                    f <= '0;
                    if (mode == M_CYCLE) begin
                        conversion <= conversion + 5'd1;
                        if (conversion == CONVERSIONS - 1) run_frames <= 1'b0;
                    end
                end else begin
                    f <= f + 12'd1;
                end
            end

            // 2 uA range average, after the trim search
            if (mode == M_CAL && cal_wide && f == FRAME - 1) begin
                wide_count <= wide_count + 7'd1;
                if (wide_count >= WIDE_SETTLE)
                    wide_sum <= wide_sum_now;
                if (wide_count == WIDE_SETTLE + WIDE_AVERAGE - 1) begin
                    wide_offset <= 14'((wide_sum_now + 19'sd8) >>> 4);
                    cal_done    <= 1'b1;
                    run_frames  <= 1'b0;
                    mode        <= M_CYCLE;
                    t           <= run ? 19'd0 : T_IDLE;
                    sel         <= run;
                end
            end

            // trim search on the 0.5 uA range, one decision per CAL_AVERAGE frames
            if (mode == M_CAL && !cal_wide && f == FRAME - 1) begin
                if (cal_count != CAL_AVERAGE - 1) begin
                    cal_count <= cal_count + 5'd1;
                    cal_sum   <= sum_now;
                end else begin
                    cal_count <= '0;
                    cal_sum   <= '0;
                    if (cal_step <= 4'd5) begin
                        // a positive sum means too much trim current
                        if (cal_step == 4'd5) begin
                            trim <= kept;
                            sar  <= kept;
                        end else begin
                            trim <= kept | (6'b1 << (3'd4 - cal_step[2:0]));
                        end
                        cal_step <= cal_step + 4'd1;
                    end else if (cal_step == 4'd6) begin
                        best_sum  <= sum_now;
                        best_trim <= trim;
                        trim      <= (sar == 6'd0) ? sar : sar - 6'd1;
                        cal_step  <= 4'd7;
                    end else if (cal_step == 4'd7) begin
                        if (magnitude(sum_now) < magnitude(best_sum)) begin
                            best_sum  <= sum_now;
                            best_trim <= trim;
                        end
                        trim     <= (sar == 6'd63) ? sar : sar + 6'd1;
                        cal_step <= 4'd8;
                    end else begin
                        trim       <= (magnitude(sum_now) < magnitude(best_sum)) ? trim : best_trim;
                        cal_wide   <= 1'b1;
                    end
                end
            end
        end
    end

    // DEINTEGRATION MEASUREMENT
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            deint_half <= '0;
            deint_done <= 1'b0;
            code       <= '0;
            code_valid <= 1'b0;
            over_range <= 1'b0;
            result     <= '0;
        end else if (run_frames) begin
            if (tick && f == 12'd0) begin
                deint_half <= '0;
                deint_done <= 1'b0;
                code_valid <= 1'b0;
            end else if (deint_active) begin
                if (comp_sync != sign || (tick && f == FRAME - 1)) begin
                    deint_done <= 1'b1;
                    code_valid <= 1'b1;
                    if (comp_sync == sign || final_code > 1023 || final_code < -1023) begin
                        over_range <= 1'b1;
                        code       <= (comp_sync == sign ? sign : !final_code[12]) ? 11'sd1023 : -11'sd1023;
                        result     <= (comp_sync == sign ? sign : !final_code[12]) ? 12'sd1023 : -12'sd1023;
                    end else begin
                        over_range <= 1'b0;
                        code       <= final_code[10:0];
                        result     <= final_code[11:0];
                    end
                end else begin
                    deint_half <= deint_half + 12'd1;
                end
            end
        end
    end

    // ANALOG CONTROLS
    logic in_reset;
    logic converting;
    assign in_reset   = (mode == M_RESET);
    assign rng        = in_reset ? range : (mode == M_CAL) ? cal_wide : rng_q;
    assign converting = run_frames;

    always_comb begin
        bias_en   = 1'b1;
        keep      = 1'b1;
        conv_step = 1'b0;
        amp_step  = 1'b0;
        amp_hold  = 1'b0;
        track     = 1'b0;
        byp       = 1'b1;
        adc_en    = 1'b0;
        inten     = 1'b0;
        rst_int   = 1'b1;
        ref_pos   = 1'b0;
        ref_neg   = 1'b0;

        if (in_reset) begin
            // the entry strap presets the phase so that a bench starts from its operating point
            case (entry)
                E_CONVERT: begin
                    amp_hold = 1'b1;
                    byp      = 1'b0;
                    adc_en   = 1'b1;
                end
                default: track = 1'b1;
            endcase
        end else if (mode == M_CAL) begin
            amp_step = 1'b1;
            track    = 1'b1;
            byp      = 1'b0;
            adc_en   = 1'b1;
        end else begin
            conv_step = t < T_SINK_OFF;
            amp_step  = t < T_HOLD_BIAS;
            amp_hold  = (t >= T_HOLD_BIAS) && !idle_phase;
            // In idle the setpoint drives vhold again. Held, the node would take the input pair's channel
            // charge when the tail drops to idle bias, and the cell would follow it for the whole idle.
            track     = (t < T_SAMPLE) || idle_phase;
            byp       = (t < T_RELEASE) || idle_phase;
            adc_en    = !idle_phase;
        end

        if (converting && !in_reset) begin
            rst_int = f < RESET_LEN;
            inten   = (f >= RESET_LEN) && (f < RESET_LEN + integrate_len);
            ref_pos = (f >= deint_start) && !deint_done && sign;
            ref_neg = (f >= deint_start) && !deint_done && !sign;
        end
    end

endmodule

// Latch-based clock gate; the latch is transparent while the clock is low.
module lanca_ctrl_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
endmodule
