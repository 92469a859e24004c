`include "constants.vams"
`include "disciplines.vams"

module liavga_va(VDD, VSS, INP, INN, OUTP, OUTN, VOCM, IREF, G0, G1, G2, EN);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VOCM, IREF, G0, G1, G2, EN;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VOCM, IREF, G0, G1, G2, EN;
    electrical filtered;                                // differential output before the pins
    electrical awake;                                   // 1 when on, 0 in power-down

    // GAIN PER CODE
    parameter real gain0_db = 0;
    parameter real gain1_db = 3;
    parameter real gain2_db = 6;
    parameter real gain3_db = 9;
    parameter real gain4_db = 12;

    // RESPONSE
    parameter real pole_hz = 30e6 from (0:inf);
    parameter real a3 = 0;                              // input-referred cubic term, 1/V^2
    parameter real rref = 50e3 from (0:inf);            // IREF to VSS, the bias input's load

    // POWER-DOWN
    parameter real wake_us = 2 from (0:inf);            // time constant of wake-up and of sleep

    real threshold, gain_db, gain, vin, drive, tau, enabled, tau_wake;
    integer code;

    analog begin
        // CODE
        threshold = V(VDD, VSS) / 2;
        code = (V(G0, VSS) > threshold) + 2 * (V(G1, VSS) > threshold)
             + 4 * (V(G2, VSS) > threshold);
        case (code)
            0: gain_db = gain0_db;
            1: gain_db = gain1_db;
            2: gain_db = gain2_db;
            3: gain_db = gain3_db;
            default: gain_db = gain4_db;
        endcase
        gain = pow(10, gain_db / 20);

        // CUBIC INPUT AND ONE POLE
        // The filtered node has unit conductance, so its voltage is drive / (1 + s tau).
        vin = V(INP, INN);
        drive = gain * (vin - a3 * vin * vin * vin);
        tau = 1 / (2 * `M_PI * pole_hz);
        I(filtered, VSS) <+ V(filtered, VSS) - drive;
        I(filtered, VSS) <+ tau * ddt(V(filtered, VSS));

        // POWER-DOWN
        // The awake node has unit conductance, so its voltage is enabled / (1 + s tau_wake):
        // it moves from 0 to 1 when EN rises and from 1 to 0 when EN falls, first order.
        enabled = (V(EN, VSS) > threshold) ? 1 : 0;
        tau_wake = wake_us * 1e-6;
        I(awake, VSS) <+ V(awake, VSS) - enabled;
        I(awake, VSS) <+ tau_wake * ddt(V(awake, VSS));

        // OUTPUTS ABOUT VOCM
        // Both outputs go to VSS in power-down, scaled by the awake node.
        V(OUTP, VSS) <+ V(awake, VSS) * (V(VOCM, VSS) + V(filtered, VSS) / 2);
        V(OUTN, VSS) <+ V(awake, VSS) * (V(VOCM, VSS) - V(filtered, VSS) / 2);

        I(IREF, VSS) <+ V(IREF, VSS) / rref;
    end
endmodule
