`timescale 1ns / 1ps

// PHI1 and PHI2 as the transistor benches drive them, for the model's testbenches
module bhima_clocks (
    input  logic running,
    output logic phi1,
    output logic phi2
);

    // Each phase toggles at the 50% point of a 1 ns source edge, so PHI1 rises 10.5 ns into each period and
    // PHI2 100 ns later. A stopped clock skips whole phases, so it restarts on the same grid.
    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
        #10.5;
        forever begin
            if (running) phi1 = 1'b1;
            #95 phi1 = 1'b0;
            #5 if (running) phi2 = 1'b1;
            #95 phi2 = 1'b0;
            #5;
        end
    end

endmodule
