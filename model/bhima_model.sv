`timescale 1ns / 1ps

// Timed real-number model of the integrator macro bhima, with the wake-up sequencer's own RTL inside.
// In phi1 the input is sampled. Once S3 closes after PHI2 rises, C1's charge kicks VOUT away from its
// new final value, the booster injects its share of C1*(VIN - VCM) as a delayed exponential until its
// outputs turn off, and the OTA drives the effective load with a tanh law that slews at its slew current
// and settles with its closed-loop time constant. VOUT is stepped every step_s, holds while PD is high,
// and goes to VCM while RST is high.
module bhima_model #(
    // capacitors
    parameter real c1_f = 1.989e-12,             // C1, eight MIM units
    parameter real ci_f = 0.4973e-12,            // CI, two MIM units
    parameter real cx_f = 0.482e-12,             // x to ground besides C1: OTA input, switches, wiring
    parameter real cload_f = 1.207e-12,          // VOUT to ground: 0.5 pF load, OTA and booster outputs

    // OTA
    parameter real gm_rise_s = 1.961e-3,         // transconductance of the linear settling, rising steps
    parameter real gm_fall_s = 2.279e-3,         // the same, falling steps
    parameter real islew_rise_a = 83.1e-6,       // largest output current, VOUT rising
    parameter real islew_fall_a = 97.2e-6,       // largest output current, VOUT falling
    parameter real ota_gain = 29000.0,           // DC gain at mid-range, V/V

    // clock drivers
    parameter real phase_delay_s = 2.21e-9,      // PHI2 rising to S3 closing, when C1 starts to discharge

    // booster
    parameter real boost_fraction_rise = 0.986,  // charge into VOUT over C1*(VIN - VCM), rising step
    parameter real boost_fraction_fall = 0.957,  // the same, falling step
    parameter real boost_idle_c = -1.0e-15,      // charge into VOUT in a phi2 with VIN at VCM
    parameter real boost_delay_s = 3.12e-9,      // PHI2 rising to the start of the booster's charge
    parameter real tau_boost_s = 5.34e-9,        // time constant of the booster's charge
    parameter real boost_on_s = 12.28e-9,        // PHI2 rising to the booster's outputs turning off

    // wake-up
    parameter real wake_s = 224e-9,              // PD falling to a working bias
    parameter real pd_delay_s = 0.1e-9,          // PD pin to the sequencer's clear

    // stepping
    parameter real step_s = 0.1e-9,
    parameter real linear_step_s = 0.1e-9,       // step once the OTA is linear and the booster off
    parameter real linear_share = 0.01,          // largest share of the slew current counted as linear
    parameter real settled_v = 1e-12             // error below which stepping stops
) (
    input  real  VIN,
    input  real  VCM,
    input  logic PHI1,
    input  logic PHI2,
    input  logic PD,
    output real  VOUT,
    output logic READY
);

    localparam real beta = ci_f / (ci_f + c1_f + cx_f);
    localparam real cl_eff_f = cload_f + ci_f * (1.0 - beta);
    localparam real step_ns = step_s * 1e9;

    // C1's charge is shared between x and VOUT through CI before the OTA responds
    localparam real kick_per_v = c1_f * ci_f / ((ci_f + cload_f) * (c1_f + cx_f) + cload_f * ci_f);

    // CI shorted, the OTA in unity gain
    localparam real cl_reset_f = cload_f + cx_f;

    logic rst;
    logic pd_sequencer;
    logic biased = 1'b0;
    integer wake_number = 0;
    logic quiet = 1'b1;
    logic boosting = 1'b0;
    real sample_v = 0.0;
    real target_v = 0.0;
    real out_v = 0.0;
    real phase_start_ns = 0.0;
    real boost_charge_c = 0.0;
    real boost_idle_a = 0.0;
    real boost_delivered_c = 0.0;
    real gm_s = gm_rise_s;
    real last_update_ns = 0.0;
    logic linear = 1'b0;
    event disturbed;

    // sequencer
    // The clear reaches the flops through a short delay, so a PD that is high from time zero still gives
    // them a rising edge.
    assign #(pd_delay_s * 1e9) pd_sequencer = PD;

    seq sequencer (
        .PHI1 (PHI1),
        .PD   (pd_sequencer),
        .RST  (rst),
        .READY(READY)
    );

    // bias restart
    // Each change of PD starts a new wait, and a wait that a later change has overtaken does nothing.
    task automatic wake_after(input integer number);
        #(wake_s * 1e9);
        if (number == wake_number) begin
            catch_up();
            biased = 1'b1;
            quiet = 1'b0;
        end
    endtask

    always @(PD) begin
        catch_up();
        wake_number = wake_number + 1;
        biased = 1'b0;
        if (!PD) fork
            wake_after(wake_number);
        join_none
    end

    // sampling on C1 and C2
    always @(negedge PHI1) sample_v = VIN - VCM;

    // reset to VCM
    always @(rst or VCM) begin
        if (rst) begin
            catch_up();
            target_v = VCM;
            boosting = 1'b0;
            quiet = 1'b0;
            -> disturbed;
        end
    end

    // integration
    // The booster's times count from PHI2's edge, and C1's charge arrives once the delayed phase closes S3.
    always @(posedge PHI2) begin
        if (READY && !PD && !rst) begin
            catch_up();
            phase_start_ns = $realtime;
            boost_charge_c = (sample_v >= 0.0 ? boost_fraction_rise : boost_fraction_fall) * c1_f * sample_v;
            boost_idle_a = boost_idle_c / (boost_on_s - boost_delay_s);
            boost_delivered_c = 0.0;
            gm_s = sample_v >= 0.0 ? gm_rise_s : gm_fall_s;
            boosting = 1'b1;
            quiet = 1'b0;
            -> disturbed;

            #(phase_delay_s * 1e9);
            catch_up();
            target_v = integrated(target_v, sample_v);
            out_v = out_v - kick_per_v * sample_v;
            VOUT = out_v;
            quiet = 1'b0;
            -> disturbed;
        end
    end

    // Settled VOUT after one integration, from the charge on x with x at -(VOUT - VCM)/ota_gain at the end of
    // each phase. The finite gain costs a little of each step and leaks a little of the held output.
    function automatic real integrated(input real before_v, input real input_v);
        real held_v;
        held_v = before_v - VCM;
        return VCM + (c1_f * input_v + held_v * (ci_f + (cx_f + ci_f) / ota_gain))
                     / (ci_f + (c1_f + cx_f + ci_f) / ota_gain);
    endfunction

    // Signal and idle charge delivered by the booster from PHI2 rising until time_s
    function automatic real boost_charge(input real time_s);
        real active_s;
        active_s = (time_s < boost_on_s ? time_s : boost_on_s) - boost_delay_s;
        if (active_s <= 0.0) return 0.0;
        return boost_charge_c * (1.0 - $exp(-active_s / tau_boost_s))
               / (1.0 - $exp(-(boost_on_s - boost_delay_s) / tau_boost_s))
               + boost_idle_a * active_s;
    endfunction

    // OTA output current for an error at VOUT, into a load whose feedback factor is loop_beta
    function automatic real ota_current(input real error_v, input real loop_beta);
        real slew_a;
        slew_a = error_v >= 0.0 ? islew_rise_a : islew_fall_a;
        return slew_a * $tanh(gm_s * loop_beta * error_v / slew_a);
    endfunction

    // VOUT over the interval since the last update. While the booster runs or the OTA slews, the midpoint rule
    // is used with the booster's charge over the interval taken exactly. Once the error is in the OTA's linear
    // range, the update is the exact exponential, so the interval may be as long as linear_step_s.
    task automatic advance(input real interval_s);
        real load_f, loop_beta, elapsed_s, charge_c, midpoint_v, error_v, slew_a;
        if (rst) begin
            load_f = cl_reset_f;
            loop_beta = 1.0;
            charge_c = 0.0;
        end else begin
            load_f = cl_eff_f;
            loop_beta = beta;
            elapsed_s = ($realtime - phase_start_ns) * 1e-9;
            charge_c = boosting ? boost_charge(elapsed_s) - boost_delivered_c : 0.0;
            boost_delivered_c = boost_delivered_c + charge_c;
            if (elapsed_s >= boost_on_s) boosting = 1'b0;
        end

        error_v = target_v - out_v;
        slew_a = error_v >= 0.0 ? islew_rise_a : islew_fall_a;
        linear = !boosting && charge_c == 0.0 && gm_s * loop_beta * (error_v >= 0.0 ? error_v : -error_v) < linear_share * slew_a;
        if (linear)
            out_v = target_v - error_v * $exp(-interval_s * gm_s * loop_beta / load_f);
        else begin
            midpoint_v = out_v + (0.5 * interval_s * ota_current(error_v, loop_beta) + 0.5 * charge_c) / load_f;
            out_v = out_v + (interval_s * ota_current(target_v - midpoint_v, loop_beta) + charge_c) / load_f;
        end

        if (!boosting && (target_v - out_v < settled_v) && (out_v - target_v < settled_v)) begin
            out_v = target_v;
            quiet = 1'b1;
        end
        VOUT = out_v;
    endtask

    // Bring VOUT up to the present before anything that it depends on changes
    task automatic catch_up();
        if (!quiet && biased && $realtime > last_update_ns) advance(($realtime - last_update_ns) * 1e-9);
        last_update_ns = $realtime;
    endtask

    // stepping
    // Steps run only while the output moves, so a long record costs little in the settled part of each phase.
    // A change of phase, reset or power ends a long linear step early.
    always begin
        wait (!quiet && biased && !PD);
        fork
            #((linear ? linear_step_s : step_s) * 1e9);
            @(disturbed);
        join_any
        disable fork;
        catch_up();
    end

    initial VOUT = 0.0;

endmodule
