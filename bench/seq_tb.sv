`timescale 1ns / 1ps

// Self-checking bench of the wake-up sequencer inside the macro's real-number model
module seq_tb;

    localparam real period_ns = 200.0;
    localparam real phi1_rise_ns = 10.5;
    localparam integer wake_edges = 8;
    localparam real wake_min_ns = 1400.0;
    localparam real wake_max_ns = 1600.0;
    localparam real response_ns = 5.0;
    localparam real ready_error_v = 1e-3;
    localparam real wake_input_v = 0.125;
    localparam real step_input_v = 0.0875;
    localparam real gain = 4.0;
    localparam real step_tolerance = 0.02;

    real vcm_v = 0.9;
    real vin_v = 0.9 + wake_input_v;
    real vout_v;
    logic phi1;
    logic phi2;
    logic pd = 1'b1;
    logic ready;
    logic clocks_running = 1'b1;

    integer failures = 0;
    integer ready_rises = 0;
    integer rst_falls = 0;
    integer gated_edges_in_pd = 0;
    integer phi1_edges = 0;
    integer phi1_edges_at_ready = 0;
    real phi1_rise_at_ns = 0.0;
    real ready_after_phi1_ns = 0.0;
    real ready_rise_ns = 0.0;
    real rst_fall_ns = 0.0;
    real vout_at_ready_v = 0.0;

    bhima_model dut (
        .VIN  (vin_v),
        .VCM  (vcm_v),
        .PHI1 (phi1),
        .PHI2 (phi2),
        .PD   (pd),
        .VOUT (vout_v),
        .READY(ready)
    );

    // clocks, which skip whole phases while stopped
    bhima_clocks clocks (.running(clocks_running), .phi1(phi1), .phi2(phi2));

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endtask

    // input and output edges
    always @(posedge phi1) begin
        phi1_edges = phi1_edges + 1;
        phi1_rise_at_ns = $realtime;
    end

    always @(posedge ready) begin
        ready_rises = ready_rises + 1;
        ready_rise_ns = $realtime;
        phi1_edges_at_ready = phi1_edges;
        ready_after_phi1_ns = $realtime - phi1_rise_at_ns;
        vout_at_ready_v = vout_v;
    end

    always @(negedge dut.rst) begin
        rst_falls = rst_falls + 1;
        rst_fall_ns = $realtime;
    end

    // READY is never high while the integrator is still in reset
    always @(ready or dut.rst)
        if (ready === 1'b1 && dut.rst !== 1'b0) check(1'b0, "READY high while RST is not low");

    // The gated clock must stay still while PD is high, which also keeps its flops from toggling.
    always @(posedge dut.sequencer.clock)
        if (pd === 1'b1 || dut.pd_sequencer === 1'b1) gated_edges_in_pd = gated_edges_in_pd + 1;

    // Wait for the given time after PHI1's rising edge, in the next period that still has it ahead
    task automatic to_phase(input real offset_ns);
        real now_ns, periods, target_ns;
        now_ns = $realtime;
        periods = $ceil((now_ns - phi1_rise_ns - offset_ns) / period_ns);
        target_ns = phi1_rise_ns + offset_ns + periods * period_ns;
        if (target_ns <= now_ns) target_ns = target_ns + period_ns;
        #(target_ns - now_ns);
    endtask

    // PD rising: RST high and READY low within the response time, without a clock
    task automatic power_down(input string label);
        check(ready === 1'b1 && dut.rst === 1'b0, {label, ": sequencer not awake before PD rises"});
        pd = 1'b1;
        vin_v = vcm_v + wake_input_v;
        #(response_ns);
        check(dut.rst === 1'b1, {label, ": RST not high within 5 ns of PD rising"});
        check(ready === 1'b0, {label, ": READY not low within 5 ns of PD rising"});
    endtask

    // PD falling: one RST fall, then READY one period later, on the eighth PHI1 edge and within the wake-up
    // window, with VOUT at VCM. The two synchroniser flops take the first two edges and the count the other six.
    task automatic wake_up(input string label);
        real fall_ns, waited_ns, step_v, start_v;
        integer rises_before, falls_before, edges_before;

        check(dut.rst === 1'b1 && ready === 1'b0, {label, ": RST not high or READY not low before PD falls"});
        rises_before = ready_rises;
        falls_before = rst_falls;
        edges_before = phi1_edges;
        pd = 1'b0;
        fall_ns = $realtime;

        waited_ns = 0.0;
        while (ready !== 1'b1 && waited_ns < 2.0 * wake_max_ns) begin
            #1;
            waited_ns = waited_ns + 1.0;
        end
        if (ready !== 1'b1) begin
            check(1'b0, {label, ": READY never rose"});
            return;
        end

        check(ready_rise_ns - fall_ns >= wake_min_ns && ready_rise_ns - fall_ns <= wake_max_ns,
              $sformatf("%s: READY %.1f ns after PD fell, outside 1400 ns to 1600 ns", label, ready_rise_ns - fall_ns));
        check(phi1_edges_at_ready - edges_before == wake_edges && ready_after_phi1_ns < 1.0,
              $sformatf("%s: READY rose %.1f ns after PHI1 rising edge %0d since PD fell, not at edge 8", label,
                        ready_after_phi1_ns, phi1_edges_at_ready - edges_before));
        check(rst_falls == falls_before + 1 && ready_rises == rises_before + 1,
              $sformatf("%s: RST fell %0d times and READY rose %0d times", label, rst_falls - falls_before,
                        ready_rises - rises_before));
        check(ready_rise_ns - rst_fall_ns > period_ns - 1.0 && ready_rise_ns - rst_fall_ns < period_ns + 1.0,
              $sformatf("%s: RST fell %.1f ns before READY rose, not one period", label, ready_rise_ns - rst_fall_ns));
        check(vout_at_ready_v - vcm_v <= ready_error_v && vcm_v - vout_at_ready_v <= ready_error_v,
              $sformatf("%s: VOUT %.4f V from VCM when READY rose", label, vout_at_ready_v - vcm_v));

        // The first integration after READY must take the step that VIN sets in this phi1.
        vin_v = vcm_v + step_input_v;
        start_v = vout_v;
        @(posedge phi2);
        #1 vin_v = vcm_v;
        to_phase(90.0);
        step_v = vout_v - start_v;
        check(step_v > gain * step_input_v * (1.0 - step_tolerance) && step_v < gain * step_input_v * (1.0 + step_tolerance),
              $sformatf("%s: the first integration after READY moved VOUT by %.4f V", label, step_v));
        check(ready === 1'b1 && dut.rst === 1'b0 && ready_rises == rises_before + 1,
              {label, ": READY or RST moved after the wake-up"});
    endtask

    initial begin
        // PD high from time zero, as during the supply ramp
        #300;
        check(dut.rst === 1'b1 && ready === 1'b0, "RST not high or READY not low while PD is high from power-up");

        // wake-up at both ends of the PHI1 period
        to_phase(140.0);
        wake_up("wake-up from power-up");
        to_phase(40.0);
        power_down("PD rising in PHI1 high");
        #600;
        to_phase(1.0);
        wake_up("PD falling just after PHI1 rises");
        to_phase(97.0);
        power_down("PD rising in the gap after PHI1");
        #600;
        to_phase(199.0);
        wake_up("PD falling just before PHI1 rises");
        to_phase(150.0);
        power_down("PD rising in PHI2 high");
        #600;
        to_phase(60.0);
        wake_up("PD falling in PHI1 high");

        // 20 ns pulses, between edges and across PHI1's rising edge
        to_phase(150.0);
        power_down("20 ns PD pulse in PHI2 high");
        #(20.0 - response_ns);
        wake_up("wake-up after the pulse in PHI2 high");
        to_phase(190.0);
        power_down("20 ns PD pulse across PHI1 rising");
        #(20.0 - response_ns);
        wake_up("wake-up after the pulse across PHI1 rising");

        // clocks stopped and restarted while PD is high
        to_phase(150.0);
        power_down("PD rising before the clocks stop");
        to_phase(160.0);
        clocks_running = 1'b0;
        #1000;
        to_phase(150.0);
        check(dut.rst === 1'b1 && ready === 1'b0, "RST or READY moved while the clocks were stopped");
        clocks_running = 1'b1;
        #400;
        to_phase(60.0);
        wake_up("wake-up after the clocks restart");

        check(gated_edges_in_pd == 0, $sformatf("%0d gated clock edges while PD was high", gated_edges_in_pd));
        $display("failures = %0d", failures);
        $display("sequencer bench finished");
        $finish;
    end

endmodule
