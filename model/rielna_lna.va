// Rielna LNA channel model

`include "constants.vams"
`include "disciplines.vams"

module rielna_lna(rf_in, rf_out);
    inout rf_in, rf_out;
    electrical rf_in, rf_out;

    (* type="instance" *) parameter real r0 = 50.0 from (0:inf);
    (* type="instance" *) parameter real a1 = 1.0;
    (* type="instance" *) parameter real a3 = 0.0;
    (* type="instance" *) parameter real noise_factor = 1.0 from [1:inf);

    // The noise factor is defined for a source at 290 K, whatever the
    // simulation temperature.
    parameter real t0 = 290.0 from (0:inf);

    real incident;
    real outgoing;

    analog begin
        // The input is exactly r0, so the node voltage is the incident wave
        incident = V(rf_in);
        outgoing = a1*incident + a3*incident*incident*incident;

        // Noiseless input termination
        I(rf_in) <+ V(rf_in)/r0;

        // Input noise current
        // With the source's r0 across the termination, a current density of
        // 4 k t0 (F - 1)/r0 adds F - 1 times the source's own noise at the
        // input node.
        I(rf_in) <+ white_noise(4.0*`P_K*t0*(noise_factor - 1.0)/r0, "input");

        // Output wave through a noiseless r0
        // An EMF of twice the outgoing wave behind r0 sends exactly that
        // wave into any load.
        I(rf_out) <+ (V(rf_out) - 2.0*outgoing)/r0;
    end
endmodule
