// Behavioural model of the kinrx receive front end, with the ports of the transistor-level kinrx.

`include "constants.vams"
`include "disciplines.vams"

// Nodes that carry a current hold it in milliamps, so their voltages sit near those of the others.
`define MA 1e3

module kinrx(ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss);
    inout ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical primary, coupling;   // antenna port: primary current (mA), coupling capacitor voltage
    electrical mi, mq;              // IF nodes between mixer and TIA, differential volts
    electrical ai, aq;              // inner node of the damped input branch
    electrical ci, cq;              // voltage on the input capacitance
    electrical l1i, l1q, l3i, l3q;  // inductor currents of the TIA input network (mA)
    electrical gi, gq;              // current into the virtual grounds (mA)
    electrical yi, yq;              // TIA outputs before the output stage
    electrical ui, uq;              // TIA outputs after it
    electrical dyi, dyq, dui, duq;  // load_tau times the band-limited slopes of y and u

    // PARAMETERS
    // Defaults are the model bench's fit at typ (model/cards/typ.mod).
    parameter real gm_high = 750.5e-6 from (0:inf);     // IF current per volt at the port, high range, A/V
    parameter real gm_low = 201.1e-6 from (0:inf);      // the same, low range
    parameter real r_mix_high = 1.409e3 from (0:inf);   // mixer output resistance at baseband, differential
    parameter real r_mix_low = 1.373e3 from (0:inf);
    parameter real c_mix_high = 8.787e-12 from [0:inf); // mixer output capacitance at baseband, differential
    parameter real c_mix_low = 7.645e-12 from [0:inf);
    parameter real zin_r1 = 547.1 from (0:inf);         // TIA input, differential: r3 + l3 across r4 + c1 and r1 + (l1 || r2)
    parameter real zin_l1 = 9.539e-6 from (0:inf);
    parameter real zin_r2 = 295.6 from (0:inf);
    parameter real zin_c1 = 16.13e-12 from [0:inf);
    parameter real zin_r3 = 72.4 from (0:inf);
    parameter real zin_l3 = 117e-6 from (0:inf);
    parameter real zin_r4 = 139.7 from (0:inf);
    parameter real zt = 14.97e3 from (0:inf);           // TIA transimpedance at DC, differential
    parameter real pole = 813.1e3 from (0:inf);         // its pole, Hz
    parameter real swing = 1.178 from (0:inf);          // differential output limit at DC, V
    parameter real load_tau = 119.9e-9 from [0:inf);    // output stage's load, current over DC current is |1 + j w tau|
    // The slopes in the load current stop at 20 MHz, so the LO ripple that the ideal mixer leaves on y does not load the stage.
    parameter real f_slope = 20e6 from (0:inf);
    parameter real vcm = 464.6e-3 from [0:inf);         // output common mode, V
    parameter real noise_white = 27.01e-18 from [0:inf); // added noise referred to the port, V^2/Hz
    parameter real noise_corner = 5.995e3 from [0:inf); // its 1/f corner, Hz
    parameter real noise_white_low = 548.2e-18 from [0:inf); // the same, low range
    parameter real noise_corner_low = 6.965e3 from [0:inf);
    parameter real rin = 100 from (0:inf);              // antenna port at RF, differential
    parameter real r_primary = 3.2 from (0:inf);        // antenna port at DC, the transformer's primary
    parameter real rout = 295 from (0:inf);             // each output, enabled
    parameter real rout_off = 60e3 from (0:inf);        // each output, EN low
    parameter real vdd_on = 0.7 from [0:inf);           // supply below which the model draws nothing
    parameter real idd = 729.6e-6 from [0:inf);         // supply current with EN high
    parameter real mixing = 0.4502 from (0:1];          // IF share of a 25% LO, sqrt(2)/pi

    // The port is the primary's resistance below 100 kHz and rin at the LO.
    parameter real l_primary = 1e-6 from (0:inf);
    parameter real c_coupling = 1e-9 from (0:inf);
    // The transformer leaves the antenna pins floating; a gigaohm to VSS only gives a floating source a reference.
    parameter real r_float = 1e9 from (0:inf);

    real supply, powered, enabled, low, gm, r_mix, c_mix, gain, white, corner, lo_i, lo_q, port, in_i, in_q, out_i, out_q;

    analog begin
        // CONTROLS
        supply = max(V(vdd, vss), 0.1);
        powered = 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / 0.05));
        enabled = powered * 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / 0.02));
        low = 0.5 * (1 - tanh((V(range, vss) - 0.5 * supply) / 0.02));
        gm = enabled * (gm_high + low * (gm_low - gm_high));
        r_mix = r_mix_high + low * (r_mix_low - r_mix_high);
        c_mix = c_mix_high + low * (c_mix_low - c_mix_high);
        white = noise_white + low * (noise_white_low - noise_white);
        corner = noise_corner + low * (noise_corner_low - noise_corner);
        // port to output at DC, by which the added noise is referred
        gain = gm * zt * r_mix / (r_mix + zin_r1 * zin_r3 / (zin_r1 + zin_r3));

        // ANTENNA PORT
        port = V(ant_p, ant_n);
        I(ant_p, ant_n) <+ V(primary) / `MA + (port - V(coupling)) / rin;
        I(primary) <+ (r_primary * V(primary) + l_primary * ddt(V(primary))) / `MA - port;
        I(coupling) <+ c_coupling * ddt(V(coupling)) - (port - V(coupling)) / rin;
        I(ant_p, vss) <+ V(ant_p, vss) / r_float;
        I(ant_n, vss) <+ V(ant_n, vss) / r_float;

        // MIXER
        // Each LO pair gives a three-level wave; divided by its IF share, a port tone gives gm at the IF.
        lo_i = (V(lo_0, vss) - V(lo_180, vss)) / supply;
        lo_q = (V(lo_90, vss) - V(lo_270, vss)) / supply;
        I(mi) <+ -gm * port * lo_i / mixing + V(mi) / r_mix + c_mix * ddt(V(mi));
        I(mq) <+ -gm * port * lo_q / mixing + V(mq) / r_mix + c_mix * ddt(V(mq));

        // TIA INPUT NETWORK
        // It takes less of the mixer's current as its impedance rises towards the 10 MHz offset.
        in_i = V(mi, ci) / zin_r4 + V(l3i) / `MA + V(mi, ai) / zin_r1;
        in_q = V(mq, cq) / zin_r4 + V(l3q) / `MA + V(mq, aq) / zin_r1;
        I(mi) <+ in_i;
        I(mq) <+ in_q;
        I(ci) <+ zin_c1 * ddt(V(ci)) - V(mi, ci) / zin_r4;
        I(cq) <+ zin_c1 * ddt(V(cq)) - V(mq, cq) / zin_r4;
        I(ai) <+ V(ai) / zin_r2 + V(l1i) / `MA - V(mi, ai) / zin_r1;
        I(aq) <+ V(aq) / zin_r2 + V(l1q) / `MA - V(mq, aq) / zin_r1;
        I(l1i) <+ zin_l1 * ddt(V(l1i)) / `MA - V(ai);
        I(l1q) <+ zin_l1 * ddt(V(l1q)) / `MA - V(aq);
        I(l3i) <+ (zin_r3 * V(l3i) + zin_l3 * ddt(V(l3i))) / `MA - V(mi);
        I(l3q) <+ (zin_r3 * V(l3q) + zin_l3 * ddt(V(l3q))) / `MA - V(mq);
        I(gi) <+ V(gi) - `MA * in_i;
        I(gq) <+ V(gq) - `MA * in_q;

        // TIA AND ADDED NOISE
        // The TIAs invert.
        I(yi) <+ V(yi) + zt * V(gi) / `MA + ddt(V(yi)) / (2 * `M_PI * pole);
        I(yq) <+ V(yq) + zt * V(gq) / `MA + ddt(V(yq)) / (2 * `M_PI * pole);
        I(yi) <+ white_noise(gain * gain * white, "white");
        I(yi) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");
        I(yq) <+ white_noise(gain * gain * white, "white");
        I(yq) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");

        // OUTPUT STAGE
        // The limit acts on the stage's current into its load, y + tau dy/dt in volts of DC swing, and the
        // output is that current back through the load. At DC it is a tanh of the swing; Cf's current brings it in earlier at higher tones.
        I(dyi) <+ V(dyi) + ddt(V(dyi)) / (2 * `M_PI * f_slope) - load_tau * ddt(V(yi));
        I(dyq) <+ V(dyq) + ddt(V(dyq)) / (2 * `M_PI * f_slope) - load_tau * ddt(V(yq));
        I(dui) <+ V(dui) + ddt(V(dui)) / (2 * `M_PI * f_slope) - load_tau * ddt(V(ui));
        I(duq) <+ V(duq) + ddt(V(duq)) / (2 * `M_PI * f_slope) - load_tau * ddt(V(uq));
        I(ui) <+ V(ui) + V(dui) - swing * tanh((V(yi) + V(dyi)) / swing);
        I(uq) <+ V(uq) + V(duq) - swing * tanh((V(yq) + V(dyq)) / swing);
        out_i = V(ui);
        out_q = V(uq);

        // OUTPUTS
        // With EN low the outputs float on leakage, about 60 kohm to VSS.
        I(bbi_p, vss) <+ enabled * (V(bbi_p, vss) - vcm - out_i / 2) / rout + (1 - enabled) * V(bbi_p, vss) / rout_off;
        I(bbi_n, vss) <+ enabled * (V(bbi_n, vss) - vcm + out_i / 2) / rout + (1 - enabled) * V(bbi_n, vss) / rout_off;
        I(bbq_p, vss) <+ enabled * (V(bbq_p, vss) - vcm - out_q / 2) / rout + (1 - enabled) * V(bbq_p, vss) / rout_off;
        I(bbq_n, vss) <+ enabled * (V(bbq_n, vss) - vcm + out_q / 2) / rout + (1 - enabled) * V(bbq_n, vss) / rout_off;
        I(vdd, vss) <+ enabled * idd * V(vdd, vss) / supply;
    end
endmodule
