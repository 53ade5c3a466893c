`timescale 1ns / 1ps

// Long record on the model alone: a seeded random input, then a sine
module bhima_model_record_tb;

    parameter integer random_cycles = 50000;
    parameter integer sine_cycles = 50000;
    parameter integer seed = 1;

    // The random record steps VOUT to a uniform level in its range each cycle. The sine's amplitude keeps
    // its running sum, which the integrator builds, inside the same range.
    parameter real lowest_v = 0.6;
    parameter real highest_v = 1.2;
    parameter real sine_amplitude_v = 0.007;
    parameter real sine_cycles_per_period = 64.3;

    localparam real vcm = 0.9;
    localparam real nominal_gain = 4.0;
    localparam real period_ns = 200.0;
    localparam real final_lead_ns = 2.0;
    localparam real half_step = 3.141592653589793 / sine_cycles_per_period;

    // The integrator's running sum of the sine swings about VCM from this level
    localparam real sine_start_v = vcm - nominal_gain * sine_amplitude_v * $cos(half_step) / (2.0 * $sin(half_step));

    real vin_v = 0.9;
    real vcm_v = 0.9;
    real vout_v;
    logic phi1;
    logic phi2;
    logic pd = 1'b1;
    logic ready;

`ifndef BHIMA_MODEL_PARAMETERS
`define BHIMA_MODEL_PARAMETERS
`endif

    bhima_model #(`BHIMA_MODEL_PARAMETERS) dut (
        .VIN  (vin_v),
        .VCM  (vcm_v),
        .PHI1 (phi1),
        .PHI2 (phi2),
        .PD   (pd),
        .VOUT (vout_v),
        .READY(ready)
    );

    // clocks as in the top bench
    bhima_clocks clocks (.running(1'b1), .phi1(phi1), .phi2(phi2));

    integer random_state;
    integer samples_file;
    integer summary_file;
    integer cycle;
    real pd_fall_ns, ready_ns;
    real level_v, sampled_v, previous_v, final_v, error_v, worst_error_v, square_error;
    real ideal_v, ideal_error_v, worst_ideal_error_v;
    real sum_input, sum_output, sum_input_square, sum_product;
    integer fits;

    initial begin
        random_state = seed;
        samples_file = $fopen("samples.dat", "w");
        summary_file = $fopen("summary.txt", "w");
        $fdisplay(samples_file, "cycle input_v vout_v settled_error_v ideal_error_v");

        // wake-up
        #350.5 pd = 1'b0;
        pd_fall_ns = $realtime;
        @(posedge ready);
        ready_ns = $realtime - pd_fall_ns;
        previous_v = vout_v;
        ideal_v = vout_v;
        worst_ideal_error_v = 0.0;

        // records
        // VIN changes at PHI1's rising edge, so each phi1 samples one level and the next phi2 integrates it.
        level_v = vcm;
        worst_error_v = 0.0;
        square_error = 0.0;
        sum_input = 0.0;
        sum_output = 0.0;
        sum_input_square = 0.0;
        sum_product = 0.0;
        fits = 0;
        for (cycle = 0; cycle < random_cycles + sine_cycles; cycle = cycle + 1) begin
            if (cycle < random_cycles - 1) begin
                sampled_v = lowest_v + (highest_v - lowest_v) * ($unsigned($random(random_state)) % 1000001) / 1.0e6;
                sampled_v = (sampled_v - level_v) / nominal_gain;
                level_v = level_v + nominal_gain * sampled_v;
            end else if (cycle == random_cycles - 1)
                sampled_v = (sine_start_v - level_v) / nominal_gain;
            else
                sampled_v = sine_amplitude_v * $sin(2.0 * 3.141592653589793 * (cycle - random_cycles)
                                                  / sine_cycles_per_period);
            @(posedge phi1);
            vin_v = vcm + sampled_v;

            @(posedge phi2);
            #(95.0 - final_lead_ns);

            // A long linear step of the model may end after this moment, so VOUT is brought up to it first
            dut.catch_up();
            final_v = vout_v;
            error_v = final_v - dut.target_v;
            ideal_v = ideal_v + nominal_gain * sampled_v;
            ideal_error_v = final_v - ideal_v;
            $fdisplay(samples_file, "%0d %.9f %.9f %.9e %.9e", cycle, sampled_v, final_v, error_v, ideal_error_v);
            if (ideal_error_v > worst_ideal_error_v) worst_ideal_error_v = ideal_error_v;
            if (-ideal_error_v > worst_ideal_error_v) worst_ideal_error_v = -ideal_error_v;

            if (error_v > worst_error_v) worst_error_v = error_v;
            if (-error_v > worst_error_v) worst_error_v = -error_v;
            square_error = square_error + error_v * error_v;
            sum_input = sum_input + sampled_v;
            sum_output = sum_output + (final_v - previous_v);
            sum_input_square = sum_input_square + sampled_v * sampled_v;
            sum_product = sum_product + sampled_v * (final_v - previous_v);
            previous_v = final_v;
            fits = fits + 1;
        end

        // summary
        $fdisplay(summary_file, "cycles = %0d", fits);
        $fdisplay(summary_file, "ready_latency_ns = %.3f", ready_ns);
        $fdisplay(summary_file, "gain = %.6f", (fits * sum_product - sum_input * sum_output)
                                               / (fits * sum_input_square - sum_input * sum_input));
        $fdisplay(summary_file, "gain_error_pct = %.4f", 100.0 * ((fits * sum_product - sum_input * sum_output)
                                               / (fits * sum_input_square - sum_input * sum_input) / nominal_gain - 1.0));
        $fdisplay(summary_file, "settled_error_worst_uv = %.4f", worst_error_v * 1e6);
        $fdisplay(summary_file, "settled_error_rms_uv = %.4f", $sqrt(square_error / fits) * 1e6);
        $fdisplay(summary_file, "ideal_error_worst_mv = %.4f", worst_ideal_error_v * 1e3);
        $fclose(samples_file);
        $fclose(summary_file);
        $finish;
    end

endmodule
