// Behavioural model of the kinrx receive front end, with the ports of the transistor-level kinrx.

`include "constants.vams"
`include "disciplines.vams"

module kinrx(ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss);
    inout ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical yi, yq; // channel outputs before the swing limit, in volts on a unit conductance

    // PARAMETERS
    // Defaults are the model bench's fit at typ; the bench fits a card at every corner.
    parameter real gain_high = 7.72 from (0:inf);       // port amplitude to differential output, high range
    parameter real gain_low = 2.11 from (0:inf);        // the same, low range
    parameter real pole_high = 668e3 from (0:inf);      // channel filter, high range, Hz
    parameter real pole_low = 627e3 from (0:inf);       // the same, low range
    parameter real swing = 1.18 from (0:inf);           // differential output limit of the tanh, V
    parameter real vcm = 0.465 from [0:inf);            // output common mode, V
    parameter real noise_white = 5.47e-17 from [0:inf); // added noise referred to the port, V^2/Hz
    parameter real noise_corner = 5.4e3 from [0:inf);   // its 1/f corner, Hz
    parameter real noise_white_low = 1.07e-15 from [0:inf); // the same, low range
    parameter real noise_corner_low = 6.2e3 from [0:inf);
    parameter real rin = 100 from (0:inf);              // antenna port, differential
    parameter real rout = 295 from (0:inf);             // each output, enabled
    parameter real rout_off = 60e3 from (0:inf);        // each output, EN low
    parameter real vdd_on = 0.7 from [0:inf);           // supply below which the model draws nothing
    parameter real idd = 0.729e-3 from [0:inf);         // supply current with EN high
    parameter real mixing = 0.4502 from (0:1];          // IF share of a 25% LO, sqrt(2)/pi

    real supply, powered, enabled, low, gain, pole, white, corner, lo_i, lo_q, port, out_i, out_q;

    analog begin
        // CONTROLS
        supply = max(V(vdd, vss), 0.1);
        powered = 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / 0.05));
        enabled = powered * 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / 0.02));
        low = 0.5 * (1 - tanh((V(range, vss) - 0.5 * supply) / 0.02));
        gain = enabled * (gain_high + low * (gain_low - gain_high));
        pole = pole_high + low * (pole_low - pole_high);
        white = noise_white + low * (noise_white_low - noise_white);
        corner = noise_corner + low * (noise_corner_low - noise_corner);

        // MIXER
        // Each LO pair gives a three-level wave; divided by its IF share, a port tone converts at unit gain.
        lo_i = (V(lo_0, vss) - V(lo_180, vss)) / supply;
        lo_q = (V(lo_90, vss) - V(lo_270, vss)) / supply;
        port = V(ant_p, ant_n);
        I(ant_p, ant_n) <+ port / rin;

        // CHANNEL FILTER AND ADDED NOISE
        // The TIAs invert, so the outputs carry the converted tone with a minus sign.
        I(yi) <+ V(yi) + gain * port * lo_i / mixing + ddt(V(yi)) / (2 * `M_PI * pole);
        I(yq) <+ V(yq) + gain * port * lo_q / mixing + ddt(V(yq)) / (2 * `M_PI * pole);
        I(yi) <+ white_noise(gain * gain * white, "white");
        I(yi) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");
        I(yq) <+ white_noise(gain * gain * white, "white");
        I(yq) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");

        // OUTPUTS
        out_i = swing * tanh(V(yi) / swing);
        out_q = swing * tanh(V(yq) / swing);
        // With EN low the outputs float on leakage, about 60 kohm to VSS.
        I(bbi_p, vss) <+ enabled * (V(bbi_p, vss) - vcm - out_i / 2) / rout + (1 - enabled) * V(bbi_p, vss) / rout_off;
        I(bbi_n, vss) <+ enabled * (V(bbi_n, vss) - vcm + out_i / 2) / rout + (1 - enabled) * V(bbi_n, vss) / rout_off;
        I(bbq_p, vss) <+ enabled * (V(bbq_p, vss) - vcm - out_q / 2) / rout + (1 - enabled) * V(bbq_p, vss) / rout_off;
        I(bbq_n, vss) <+ enabled * (V(bbq_n, vss) - vcm + out_q / 2) / rout + (1 - enabled) * V(bbq_n, vss) / rout_off;
        I(vdd, vss) <+ enabled * idd * V(vdd, vss) / supply;
    end
endmodule
