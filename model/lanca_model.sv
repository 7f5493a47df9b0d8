// Real-number model of the LANCA channel around its controller RTL.
`timescale 1ns / 1ps

module lanca_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  entry,
    input  logic        run,
    input  logic        cal,
    input  logic        short_conv,
    input  logic        range,
    input  logic        electrode_on,     // bench electrode connected
    input  real         v_source_1,       // bench setpoints V1 and V2
    input  real         v_source_2,
    input  real         i_redox,          // redox branch current of the bench electrode
    input  real         i_bench,          // bench current into WE, used with the electrode open
    output logic [10:0] code,
    output logic        code_valid,
    output logic        over_range,
    output logic [5:0]  trim,
    output logic        cal_done
);

    // PARAMETERS
    // Nominal values; a model bench overrides them from block runs at its corner and sample.
    real dt_ns        = 10.0;        // step while the cell or a deintegration moves
    real idle_dt_ns   = 1000.0;      // step otherwise
    real rs           = 100.0;       // solution resistance, ohm
    real cdl          = 100e-9;      // double layer, F
    real gm_step      = 20e-3;       // control amp transconductance per bias, S
    real gm_hold      = 1.26e-3;
    real gm_idle      = 0.05e-3;
    real i_amp_source = 300e-6;      // class-AB output limits, A
    real i_amp_sink   = 300e-6;
    real chold        = 50e-12;
    real stray_frac   = 0.02;        // stray on vhold over Chold
    real pedestal_v   = 10e-6;       // sample pedestal on Chold, V
    real temp_k       = 300.15;
    real zin          = 2e3;         // conveyor input impedance at low frequency, ohm
    real tau_in       = 1e-6;        // conveyor input pole, s
    real z_bypass     = 200.0;       // WE to the dump follower with the bypass closed, ohm
    real gain_narrow  = 1.0;         // conveyor and mirror gain, 0.5 uA range
    real gain_wide    = 0.25;        // 2 uA range
    real offset_in    = 0.0;         // input offset current ahead of the mirror, A (bias sink)
    real offset_narrow = 0.0;        // offset at the converter behind the mirror, A, per range
    real offset_wide  = 0.0;
    real trim_fixed   = 32e-9;       // fixed centring current of the trim array, A
    real trim_weight [6] = '{1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 32e-9};
    real cint         = 200e-12;
    real iref_pos     = 0.5e-6;      // deintegration currents, A
    real iref_neg     = 0.5e-6;
    real int_offset   = 0.0;         // integrator output at the end of reset, from vcm, V
    real comp_offset  = 0.0;         // comparator trip point at the integrator output, from vcm, V
    real comp_rise_ns = 40.0;        // comparator delay on the deintegration ramp, each direction
    real comp_fall_ns = 40.0;
    real noise_long   = 0.0;         // input noise through the 200 us window, A rms
    real noise_short  = 0.0;         // through the 12.5 us window of the short mode
    real noise_open   = 0.0;         // through the 200 us window with the electrode open
    integer seed      = 1;

    // CONTROLLER
    logic comp = 1'b0;
    logic sel, track, byp, keep, amp_step, amp_hold, conv_step, rng, inten, rst_int;
    logic ref_pos, ref_neg, adc_en, bias_en;

    lanca_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .entry(entry), .run(run), .cal(cal), .short_conv(short_conv),
        .range(range), .comp(comp), .code(code), .code_valid(code_valid), .over_range(over_range),
        .trim(trim), .cal_done(cal_done), .sel(sel), .track(track), .byp(byp), .keep(keep),
        .amp_step(amp_step), .amp_hold(amp_hold), .conv_step(conv_step), .rng(rng),
        .inten(inten), .rst_int(rst_int), .ref_pos(ref_pos), .ref_neg(ref_neg),
        .adc_en(adc_en), .bias_en(bias_en)
    );

    // ANALOG STATE
    real v_dl = 0.0;            // across the double layer, x to WE
    real v_hold = 0.0;          // held setpoint, relative to WE once sampled
    real held = 0.0;            // setpoint minus WE at the sample
    real v_we = 0.0;            // move of WE from its quiescent level
    real i_cell = 0.0;          // from RE through Rs
    real i_conveyor = 0.0;      // reaching the conveyor, after its input pole
    real i_trim = 0.0;          // into WE from the trim array
    real i_input, i_adc, i_noise = 0.0;
    real v_int = 0.0;           // integrator output from vcm
    real gm;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // setpoint during tracking, held with its pedestal and kT/C at the sample
    logic tracked = 1'b0;
    always @(posedge track) tracked = 1'b1;
    always @(negedge track)
        if (tracked) begin
            held = (sel ? v_source_2 : v_source_1) - v_we + pedestal_v
                   + gauss() * $sqrt(1.380649e-23 * temp_k / chold);
            tracked = 1'b0;
        end

    // a fresh noise draw for each conversion, taken when the last code is stored
    // The decoded integration window is not used as the event, because it can glitch in
    // zero time while the frame counter moves.
    always @(posedge code_valid or posedge rst_n)
        i_noise = gauss() * (!electrode_on ? noise_open : short_conv ? noise_short : noise_long);

    // TRIM ARRAY
    function automatic real trim_current(input logic [5:0] code);
        trim_current = -trim_fixed;
        for (int k = 0; k < 6; k++)
            if (code[k]) trim_current = trim_current + trim_weight[k];
    endfunction

    always @(trim) i_trim = trim_current(trim);

    // CONTROLS OVER A STEP
    // Each step is worked out with the controls taken when it began. A long step ends when a
    // control moves, and the controls are then taken 1 ps later, once the controller's decodes have
    // settled, because a decode can glitch in zero time while the frame counter moves. A short step
    // takes them at its end.
    logic track_now, sel_now, step_now, hold_now, byp_now, rng_now;
    logic rst_int_now, adc_en_now, inten_now, ref_pos_now, ref_neg_now;
    real i_trim_now;
    logic [17:0] taken;

    function automatic logic [17:0] controls();
        return {track, sel, amp_step, amp_hold, byp, rng, rst_int, adc_en, inten, ref_pos, ref_neg, trim,
                electrode_on};
    endfunction

    task take_controls();
        track_now = track;
        sel_now = sel;
        step_now = amp_step;
        hold_now = amp_hold;
        byp_now = byp;
        rng_now = rng;
        rst_int_now = rst_int;
        adc_en_now = adc_en;
        inten_now = inten;
        ref_pos_now = ref_pos;
        ref_neg_now = ref_neg;
        i_trim_now = i_trim;
    endtask

    real dt, step_ns, to_trip, last_ns = 0.0;
    logic fine;

    always begin
        // With the electrode open only the integrator moves, and in deintegration it moves on a
        // straight line, so the step then ends just past the comparator's trip point.
        fine = adc_en_now === 1'b1 && electrode_on;
        step_ns = fine ? dt_ns : idle_dt_ns;
        if (!fine && adc_en_now === 1'b1 && (ref_pos_now || ref_neg_now)) begin
            to_trip = (comp_offset - v_int) * cint / (ref_pos_now ? -iref_pos : iref_neg) * 1e9;
            if (to_trip >= 0.0 && to_trip < idle_dt_ns) step_ns = to_trip + 0.001;
        end

        if (!fine) begin
            fork
                #(step_ns);
                forever begin
                    @(track, sel, amp_step, amp_hold, byp, rng, rst_int, adc_en, inten, ref_pos, ref_neg, trim,
                      electrode_on);
                    #0.001;
                    if (controls() !== taken) break;
                end
            join_any
            disable fork;
        end else begin
            #(step_ns);
        end
        dt = $realtime - last_ns;
        last_ns = $realtime;

        // CONTROL LOOP
        // The held setpoint rides on WE through Chold, less the share of the stray on vhold.
        v_hold = track_now ? (sel_now ? v_source_2 : v_source_1) : held + v_we / (1.0 + stray_frac);
        gm = step_now ? gm_step : (hold_now ? gm_hold : gm_idle);
        if (electrode_on) begin
            i_cell = gm * (v_hold - v_we - v_dl) / (1.0 + gm * rs);
            if (i_cell > i_amp_source) i_cell = i_amp_source;
            if (i_cell < -i_amp_sink) i_cell = -i_amp_sink;
            v_dl = v_dl + (i_cell - i_redox) * dt * 1e-9 / cdl;
        end else begin
            i_cell = 0.0;
        end

        // WORKING ELECTRODE AND CONVEYOR
        // With the bypass closed the cell current leaves through the dump follower.
        if (byp_now) i_conveyor = 0.0;
        else         i_conveyor = i_cell + i_bench + (i_conveyor - i_cell - i_bench) * $exp(-dt * 1e-9 / tau_in);
        v_we = byp_now ? i_cell * z_bypass : i_conveyor * zin;

        i_input = i_conveyor + i_trim_now + offset_in + i_noise;
        i_adc = rng_now ? i_input * gain_wide + offset_wide : i_input * gain_narrow + offset_narrow;

        // INTEGRATOR
        // Current drawn from the summing node raises the output.
        if (rst_int_now || !adc_en_now) v_int = int_offset;
        else begin
            if (inten_now)   v_int = v_int + i_adc * dt * 1e-9 / cint;
            if (ref_pos_now) v_int = v_int - iref_pos * dt * 1e-9 / cint;
            if (ref_neg_now) v_int = v_int + iref_neg * dt * 1e-9 / cint;
        end

        if (!fine) #0.001;
        take_controls();
        if (!fine) taken = controls();
    end

    // COMPARATOR
    // The output follows the decision after its delay in each direction, and a decision that turns
    // back within the delay is not passed on.
    logic decision = 1'b0;
    always @(v_int, comp_offset) decision = v_int > comp_offset;
    always @(posedge decision) begin
        #(comp_rise_ns);
        if (decision) comp = 1'b1;
    end
    always @(negedge decision) begin
        #(comp_fall_ns);
        if (!decision) comp = 1'b0;
    end

    // SETTLED HOLD STATE
    // Benches that enter in convert start from the loop settled on the redox current.
    task automatic preset_hold(input real setpoint);
        i_conveyor = i_redox;
        v_we = i_redox * zin;
        held = setpoint - v_we;
        v_dl = held + v_we / (1.0 + stray_frac) - v_we - i_redox * (1.0 / gm_hold + rs);
    endtask

    // PARAMETER FILE
    // Lines of "name value"; an unknown name stops the run.
    task automatic load(input string path);
        integer fd, n;
        reg [8*32-1:0] name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters %s not found", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", name, value);
            if (n == 2) begin
                case (name)
                    "dt_ns": dt_ns = value;
                    "idle_dt_ns": idle_dt_ns = value;
                    "rs": rs = value;
                    "cdl": cdl = value;
                    "gm_step": gm_step = value;
                    "gm_hold": gm_hold = value;
                    "gm_idle": gm_idle = value;
                    "i_amp_source": i_amp_source = value;
                    "i_amp_sink": i_amp_sink = value;
                    "chold": chold = value;
                    "stray_frac": stray_frac = value;
                    "pedestal_v": pedestal_v = value;
                    "temp_k": temp_k = value;
                    "zin": zin = value;
                    "tau_in": tau_in = value;
                    "z_bypass": z_bypass = value;
                    "gain_narrow": gain_narrow = value;
                    "gain_wide": gain_wide = value;
                    "offset_in": offset_in = value;
                    "offset_narrow": offset_narrow = value;
                    "offset_wide": offset_wide = value;
                    "trim_fixed": trim_fixed = value;
                    "trim_weight0": trim_weight[0] = value;
                    "trim_weight1": trim_weight[1] = value;
                    "trim_weight2": trim_weight[2] = value;
                    "trim_weight3": trim_weight[3] = value;
                    "trim_weight4": trim_weight[4] = value;
                    "trim_weight5": trim_weight[5] = value;
                    "cint": cint = value;
                    "iref_pos": iref_pos = value;
                    "iref_neg": iref_neg = value;
                    "int_offset": int_offset = value;
                    "comp_offset": comp_offset = value;
                    "comp_rise_ns": comp_rise_ns = value;
                    "comp_fall_ns": comp_fall_ns = value;
                    "noise_long": noise_long = value;
                    "noise_short": noise_short = value;
                    "noise_open": noise_open = value;
                    "seed": seed = $rtoi(value);
                    default: $fatal(1, "unknown model parameter %0s", name);
                endcase
            end else if (n > 0 || !$feof(fd)) begin
                $fatal(1, "unreadable line in %s", path);
            end
        end
        $fclose(fd);
        i_trim = trim_current(trim);
        decision = v_int > comp_offset;
        comp = decision;
    endtask

endmodule
