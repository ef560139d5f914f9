// Rielna LNA channel model

`include "constants.vams"
`include "disciplines.vams"

module rielna_lna(rf_in, rf_out);
    inout rf_in, rf_out;
    electrical rf_in, rf_out;
    electrical tank, coil;

    (* type="instance" *) parameter real r0 = 50.0 from (0:inf);
    (* type="instance" *) parameter real a1 = 1.0;
    (* type="instance" *) parameter real a3 = 0.0;
    (* type="instance" *) parameter real f0 = 60e9 from (0:inf);
    (* type="instance" *) parameter real q = 1.0 from (0:inf);
    (* type="instance" *) parameter real noise_factor = 1.0 from [1:inf);

    // The noise factor is defined for a source at 290 K, whatever the
    // simulation temperature.
    parameter real t0 = 290.0 from (0:inf);

    real incident;
    real drive;
    real w0;

    analog begin
        w0 = 2.0*`M_PI*f0;

        // The input is exactly r0, so the node voltage is the incident wave
        incident = V(rf_in);
        drive = a1*incident + a3*incident*incident*incident;

        // Noiseless input termination
        I(rf_in) <+ V(rf_in)/r0;

        // Input noise current
        // With the source's r0 across the termination, a current density of
        // 4 k t0 (F - 1)/r0 adds F - 1 times the source's own noise at the
        // input node.
        I(rf_in) <+ white_noise(4.0*`P_K*t0*(noise_factor - 1.0)/r0, "input");

        // Band-pass tank
        // A parallel RLC of 1 ohm driven by the nonlinearity, so V(tank)
        // equals the drive at f0. V(coil) carries the inductor current.
        I(tank) <+ V(tank) + q/w0*ddt(V(tank)) + V(coil) - drive;
        I(coil) <+ ddt(V(coil))/(w0*q) - V(tank);

        // Output wave through a noiseless r0
        // An EMF of twice the outgoing wave behind r0 sends exactly that
        // wave into any load.
        I(rf_out) <+ (V(rf_out) - 2.0*V(tank))/r0;
    end
endmodule
