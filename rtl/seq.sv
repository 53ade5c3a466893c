// Wake-up sequencer of the integrator. PD clears every flop asynchronously, so RST rises and READY
// falls without waiting for a clock, and the clock-gating cell stops PHI1 so that nothing toggles in
// power-down. After PD falls, two flops synchronise the release to PHI1, then a count runs to 6 and
// holds. RST falls as the count reaches 5 and READY rises one PHI1 period later.
module seq (
    input  logic PHI1,
    input  logic PD,
    output logic RST,
    output logic READY
);

    logic clock;
    logic [1:0] awake;
    logic [3:0] count;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (PHI1),
        .GATE(!PD),
        .GCLK(clock)
    );

    always_ff @(posedge clock or posedge PD) begin
        if (PD) begin
            awake <= '0;
            count <= '0;
            RST   <= 1'b1;
            READY <= 1'b0;
        end else begin
            awake <= {awake[0], 1'b1};
            if (awake[1] && count != 4'd6)
                count <= count + 4'd1;
            RST   <= !(awake[1] && count >= 4'd4);
            READY <= awake[1] && count >= 4'd5;
        end
    end

endmodule
