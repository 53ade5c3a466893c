`timescale 1ns / 1ps

// Reset test of the wake-up sequencer: RST and READY known from the first PD assertion on
module seq_reset_tb;

    localparam real period_ns = 200.0;
    localparam real phi1_rise_ns = 10.5;

    // PD and PHI1 start unknown, as during the supply ramp, until the bench drives them
    logic phi1;
    logic pd;
    logic clocks_running = 1'b0;
    wire rst;
    wire ready;

    logic armed = 1'b0;
    integer checks = 0;
    integer unknowns = 0;

    seq dut (
        .PHI1 (phi1),
        .PD   (pd),
        .RST  (rst),
        .READY(ready)
    );

    // clock
    initial begin
        #(phi1_rise_ns);
        forever begin
            if (clocks_running) phi1 = 1'b1;
            #95 phi1 = 1'b0;
            #105;
        end
    end

    task automatic sample();
        checks = checks + 1;
        if ($isunknown(rst) || $isunknown(ready)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 10) $display("unknown at %.1f ns: RST=%b READY=%b PD=%b PHI1=%b", $realtime, rst, ready, pd, phi1);
        end
    endtask

    // Every output change and a 1 ns strobe are sampled, so an output that stays unknown is counted too.
    always @(rst or ready) if (armed) sample();

    initial begin
        wait (armed);
        forever begin
            #1;
            sample();
        end
    end

    task automatic to_phase(input real offset_ns);
        real now_ns, periods, target_ns;
        now_ns = $realtime;
        periods = $ceil((now_ns - phi1_rise_ns - offset_ns) / period_ns);
        target_ns = phi1_rise_ns + offset_ns + periods * period_ns;
        if (target_ns <= now_ns) target_ns = target_ns + period_ns;
        #(target_ns - now_ns);
    endtask

    initial begin
        // first PD assertion, with PHI1 still unknown
        #5 pd = 1'b1;
        armed = 1'b1;
        #15 phi1 = 1'b0;
        clocks_running = 1'b1;

        // wake-up, then PD rising in PHI1 high, in the gap and in PHI2 high
        to_phase(140.0);
        pd = 1'b0;
        #1800;
        to_phase(40.0);
        pd = 1'b1;
        #400;
        to_phase(1.0);
        pd = 1'b0;
        #1800;
        to_phase(97.0);
        pd = 1'b1;
        #400;
        to_phase(199.0);
        pd = 1'b0;
        #1800;
        to_phase(150.0);
        pd = 1'b1;
        #400;
        to_phase(60.0);
        pd = 1'b0;
        #1800;

        // 20 ns pulses, between edges and across PHI1's rising edge
        to_phase(150.0);
        pd = 1'b1;
        #20 pd = 1'b0;
        #1800;
        to_phase(190.0);
        pd = 1'b1;
        #20 pd = 1'b0;
        #1800;

        // clocks stopped while PD is high, and while the sequencer is awake
        to_phase(150.0);
        pd = 1'b1;
        clocks_running = 1'b0;
        #1000;
        clocks_running = 1'b1;
        to_phase(60.0);
        pd = 1'b0;
        #1800;
        clocks_running = 1'b0;
        #1000;
        clocks_running = 1'b1;
        #400;

        $display("reset test: %0d unknown outputs in %0d checks", unknowns, checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("reset test finished");
        $finish;
    end

endmodule
