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
    output logic [10:0] code,
    output logic        code_valid,
    output logic        over_range,
    output logic [5:0]  trim,
    output logic        cal_done
);

    // PARAMETERS
    // Nominal values; a model bench overrides them from block runs at its corner and sample.
    real dt_ns        = 10.0;        // integration step while the converter runs
    real idle_dt_ns   = 1000.0;      // and while it is off
    real rs           = 100.0;       // solution resistance, ohm
    real cdl          = 100e-9;      // double layer, F
    real c_open       = 2e-12;       // pad capacitance with the electrode open, F
    real gm_step      = 20e-3;       // control amp transconductance per bias, S
    real gm_hold      = 1.26e-3;
    real gm_idle      = 0.05e-3;
    real i_amp_max    = 300e-6;      // class-AB output limit, A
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
    real comp_offset  = 0.0;         // comparator offset referred to the integrator output, V
    real comp_delay_ns = 40.0;
    real noise_long   = 0.0;         // input noise through the 200 us window, A rms
    real noise_short  = 0.0;         // through the 12.5 us window of the short mode
    integer seed      = 1;

    // CONTROLLER
    logic comp;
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
    real i_trim, i_input, i_adc, i_noise = 0.0;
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
        i_noise = gauss() * (short_conv ? noise_short : noise_long);

    real dt;

    always begin
        dt = (adc_en === 1'b0) ? idle_dt_ns : dt_ns;
        #(dt);

        // CONTROL LOOP
        // The held setpoint rides on WE through Chold, less the share of the stray on vhold.
        v_hold = track ? (sel ? v_source_2 : v_source_1) : held + v_we / (1.0 + stray_frac);
        gm = amp_step ? gm_step : (amp_hold ? gm_hold : gm_idle);
        if (electrode_on) begin
            i_cell = gm * (v_hold - v_we - v_dl) / (1.0 + gm * rs);
            if (i_cell > i_amp_max) i_cell = i_amp_max;
            if (i_cell < -i_amp_max) i_cell = -i_amp_max;
            v_dl = v_dl + (i_cell - i_redox) * dt * 1e-9 / cdl;
        end else begin
            i_cell = 0.0;
        end

        // WORKING ELECTRODE AND CONVEYOR
        // With the bypass closed the cell current leaves through the dump follower.
        i_conveyor = byp ? 0.0 : i_conveyor + (i_cell - i_conveyor) * dt * 1e-9 / tau_in;
        v_we = byp ? i_cell * z_bypass : i_conveyor * zin;

        i_trim = -trim_fixed;
        for (int k = 0; k < 6; k++)
            if (trim[k]) i_trim = i_trim + trim_weight[k];
        i_input = i_conveyor + i_trim + offset_in + i_noise;
        i_adc = rng ? i_input * gain_wide + offset_wide : i_input * gain_narrow + offset_narrow;

        // INTEGRATOR
        // Current drawn from the summing node raises the output.
        if (rst_int || !adc_en) v_int = 0.0;
        else begin
            if (inten)   v_int = v_int + i_adc * dt * 1e-9 / cint;
            if (ref_pos) v_int = v_int - iref_pos * dt * 1e-9 / cint;
            if (ref_neg) v_int = v_int + iref_neg * dt * 1e-9 / cint;
        end
    end

    // COMPARATOR
    always @(v_int) comp <= #(comp_delay_ns) (v_int > comp_offset);

    // SETTLED HOLD STATE
    // Benches that enter in convert start from the loop settled on the redox current.
    task automatic preset_hold(input real setpoint);
        i_conveyor = i_redox;
        v_we = i_redox * zin;
        held = setpoint - v_we;
        v_dl = held + v_we / (1.0 + stray_frac) - v_we - i_redox * (1.0 / gm_hold + rs);
    endtask

    // INPUT OFFSET
    // Input current that a long conversion reads as zero on the range in use, with the trim in
    // place and the stored correction of the 2 uA range applied; the comparator offset counts as
    // the charge it leaves on Cint over the integration.
    function automatic real input_offset(input logic wide, input logic corrected);
        real at_adc, gain;
        at_adc = (wide ? offset_wide : offset_narrow) + comp_offset * cint / 200e-6;
        gain = wide ? gain_wide : gain_narrow;
        i_trim = -trim_fixed;
        for (int k = 0; k < 6; k++)
            if (trim[k]) i_trim = i_trim + trim_weight[k];
        input_offset = i_trim + offset_in + at_adc / gain;
        if (wide && corrected)
            input_offset = input_offset - real'(u_ctrl.wide_offset) / 4.0 * iref_pos / 1024.0 / gain;
    endfunction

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
                    "i_amp_max": i_amp_max = value;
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
                    "comp_offset": comp_offset = value;
                    "comp_delay_ns": comp_delay_ns = value;
                    "noise_long": noise_long = value;
                    "noise_short": noise_short = value;
                    "seed": seed = $rtoi(value);
                    default: $fatal(1, "unknown model parameter %0s", name);
                endcase
            end else if (n > 0 || !$feof(fd)) begin
                $fatal(1, "unreadable line in %s", path);
            end
        end
        $fclose(fd);
    endtask

endmodule
