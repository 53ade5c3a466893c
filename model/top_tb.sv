`timescale 1ns / 1ps

// The top bench's sequence on the model: wake-up from PD falling, then the same input levels
module bhima_model_top_tb;

    localparam real vdd_v = 1.8;
    localparam real row_ns = 0.1;
    localparam real stop_ns = 3220.0;

    real vin_v = 1.025;
    real vcm_v = 0.9;
    real vout_v;
    logic phi1;
    logic phi2;
    logic pd = 1'b1;
    logic ready;
    integer table_file;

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

    // Voltage of a 1 ns edge at the pin, for the table
    function automatic real edge_v(input real now_ns, input real rise_ns, input logic rising);
        real share;
        share = now_ns - rise_ns + 0.5;
        share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
        return vdd_v * (rising ? share : 1.0 - share);
    endfunction

    // Each clock toggles at the 50% point of its source's edge, 10.5 ns and 110.5 ns into each 200 ns period
    function automatic real clock_v(input real now_ns, input real offset_ns);
        real phase_ns;
        phase_ns = now_ns - 200.0 * $floor((now_ns - offset_ns + 50.0) / 200.0) - offset_ns;
        if (phase_ns < 47.5) return edge_v(phase_ns, 0.0, 1'b1);
        return edge_v(phase_ns, 95.0, 1'b0);
    endfunction

    // clocks
    bhima_clocks clocks (.running(1'b1), .phi1(phi1), .phi2(phi2));

    // PD and the input levels
    initial begin
        #350.5 pd = 1'b0;
        #1460 vin_v = 0.8125;
        #200 vin_v = 1.025;
        #200 vin_v = 0.775;
        #200 vin_v = 0.95;
        #200 vin_v = 1.025;
        #200 vin_v = 0.775;
        #200 vin_v = 0.9;
    end

    // table in the columns of the transistor bench
    // Each row is written 1 ps after its time and labelled with that time, so that it holds the model's step
    // at the same moment whatever order the two processes run in.
    initial begin
        real row_time_ns;
        table_file = $fopen("model.dat", "w");
        $fdisplay(table_file, "time phi2 pd ready vout vcm en");
        #0.001;
        for (row_time_ns = 0.0; row_time_ns <= stop_ns + 0.01; row_time_ns = row_time_ns + row_ns) begin
            $fdisplay(table_file, "%.6e %.6f %.6f %.6f %.9f %.6f %.6f", row_time_ns * 1e-9,
                      clock_v(row_time_ns, 110.5), row_time_ns < 350.5 ? vdd_v : 0.0, ready ? vdd_v : 0.0,
                      vout_v, vcm_v, dut.boosting ? vdd_v : 0.0);
            #(row_ns);
        end
        $fclose(table_file);
        $finish;
    end

endmodule
