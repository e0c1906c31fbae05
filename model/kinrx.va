// Behavioural model of the kinrx receive front end, with the ports of the transistor-level kinrx.

`include "constants.vams"
`include "disciplines.vams"

// Nodes that carry a current hold it in milliamps, so their voltages sit near those of the others.
`define MA 1e3

module kinrx(ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, rate, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss);
    inout ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, rate, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical ant_p, ant_n, lo_0, lo_90, lo_180, lo_270, range, en, rate, bbi_p, bbi_n, bbq_p, bbq_n, vdd, vss;
    electrical primary, antenna, coupling; // antenna port: primary current and RF branch current (mA), series capacitor voltage
    electrical coupled;             // port voltage below the transformer's baseband corner
    electrical ready;               // start-up state, 0 off to 1 running
    electrical mi, mq;              // IF nodes between mixer and TIA, differential volts
    electrical ai, aq;              // inner node of the damped input branch
    electrical ci, cq;              // voltage on the input capacitance
    electrical l1i, l1q, l3i, l3q;  // inductor currents of the TIA input network (mA)
    electrical gi, gq;              // current into the virtual grounds (mA)
    electrical vi, vq;              // slopes of the TIA outputs over 2 pi f_tia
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
    parameter real f_tia = 1.541e6 from (0:inf);        // its second-order roll-off: natural frequency, Hz
    parameter real q_tia = 0.447 from (0:inf);          // and quality factor
    parameter real zt_fast = 14.63e3 from (0:inf);      // the same with RATE high, part of Cf switched out
    parameter real f_tia_fast = 1.789e6 from (0:inf);
    parameter real q_tia_fast = 0.785 from (0:inf);
    parameter real swing = 1.178 from (0:inf);          // differential output limit at DC, V
    parameter real load_tau = 119.9e-9 from [0:inf);    // output stage's load, current over DC current is |1 + j w tau|
    // The slopes in the load current stop at 20 MHz, so the LO ripple that the ideal mixer leaves on y does not load the stage.
    parameter real f_slope = 20e6 from (0:inf);
    parameter real vcm = 464.6e-3 from [0:inf);         // output common mode, V
    parameter real noise_white = 27.01e-18 from [0:inf); // added noise referred to the port, V^2/Hz
    parameter real noise_corner = 5.995e3 from [0:inf); // its 1/f corner, Hz
    parameter real noise_white_low = 548.2e-18 from [0:inf); // the same, low range
    parameter real noise_corner_low = 6.965e3 from [0:inf);
    parameter real r_ant_high = 66.76 from (0:inf);     // antenna port at f_ant, differential, high range: resistance
    parameter real x_ant_high = 20.01;                  // and reactance
    parameter real r_ant_low = 20 from (0:inf);         // the same, low range
    parameter real x_ant_low = 10;
    parameter real r_ant_off = 69.43 from (0:inf);      // the same, EN low
    parameter real x_ant_off = 6.305;
    parameter real f_ant = 2.45e9 from (0:inf);         // frequency at which the port was fitted, Hz
    parameter real r_source = 100 from (0:inf);         // antenna source to which the gain and noise are referred
    parameter real tau_xfmr = 0.48e-9 from (0:inf);     // the transformer's coupling, port to mixer, is a high-pass of this time constant
    parameter real r_primary = 3.2 from (0:inf);        // antenna port at DC, the transformer's primary
    parameter real c_lo = 100e-15 from [0:inf);         // load on each LO pin
    parameter real lo_level = 1.2 from (0:inf);         // LO high level at which gm was fitted, V
    parameter real lo_knee = 0.5 from (0:inf);          // each switch conducts tanh(V(lo) / lo_knee) of its share
    parameter real t_start = 3e-6 from (0:inf);         // start-up time after EN rises
    parameter real rout = 295 from (0:inf);             // each output, enabled
    parameter real rout_off = 60e3 from (0:inf);        // each output, EN low
    parameter real vdd_on = 0.7 from [0:inf);           // supply below which the model draws nothing
    parameter real idd = 729.6e-6 from [0:inf);         // supply current with EN high
    parameter real mixing = 0.4502 from (0:1];          // IF share of the LO wave, sqrt(2)/pi for an ideal 25% LO

    // The port is the primary's resistance below 100 kHz and a series R, L and C at the LO. The fixed L
    // lets the C carry a reactance of either sign.
    parameter real l_primary = 1e-6 from (0:inf);
    parameter real l_ant = 5e-9 from (0:inf);
    // The transformer leaves the antenna pins floating; a gigaohm to VSS only gives a floating source a reference.
    parameter real r_float = 1e9 from (0:inf);

    real supply, powered, enabled, running, low, fast, transimpedance, natural, quality, gm, r_mix, c_mix, gain, white, corner, lo_i, lo_q, lo_scale, port, rf;
    real r_ant, x_ant, c_ant, omega, g_re, g_im, z_re, z_im, share, rise, in_i, in_q, out_i, out_q;

    analog begin
        // CONTROLS
        supply = max(V(vdd, vss), 0.1);
        powered = 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / 0.05));
        enabled = powered * 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / 0.02));
        low = 0.5 * (1 - tanh((V(range, vss) - 0.5 * supply) / 0.02));
        fast = 0.5 * (1 + tanh((V(rate, vss) - 0.5 * supply) / 0.02));
        transimpedance = zt + fast * (zt_fast - zt);
        natural = 2 * `M_PI * (f_tia + fast * (f_tia_fast - f_tia));
        quality = q_tia + fast * (q_tia_fast - q_tia);
        running = enabled * 0.5 * (1 + tanh((V(ready) - 0.995) / 0.001));
        gm = running * (gm_high + low * (gm_low - gm_high));
        r_mix = r_mix_high + low * (r_mix_low - r_mix_high);
        c_mix = c_mix_high + low * (c_mix_low - c_mix_high);
        white = noise_white + low * (noise_white_low - noise_white);
        corner = noise_corner + low * (noise_corner_low - noise_corner);

        // START-UP
        // The state ramps over t_start after EN rises and falls a hundred times faster.
        rise = enabled - V(ready);
        I(ready) <+ t_start * ddt(V(ready)) - (rise > 0 ? 1 : 100) * tanh(rise / 0.001);

        // ANTENNA PORT
        port = V(ant_p, ant_n);
        r_ant = r_ant_off + running * (r_ant_high + low * (r_ant_low - r_ant_high) - r_ant_off);
        x_ant = x_ant_off + running * (x_ant_high + low * (x_ant_low - x_ant_high) - x_ant_off);
        c_ant = 1 / (2 * `M_PI * f_ant * max(2 * `M_PI * f_ant * l_ant - x_ant, 1));

        // Half the EMF to output at DC, by which the added noise is referred: the port with the primary
        // beside the RF branch at f_ant, the transformer's coupling, the mixer, the division and the TIA.
        omega = 2 * `M_PI * f_ant;
        g_re = r_ant / (r_ant * r_ant + x_ant * x_ant) + r_primary / (r_primary * r_primary + pow(omega * l_primary, 2));
        g_im = -x_ant / (r_ant * r_ant + x_ant * x_ant) - omega * l_primary / (r_primary * r_primary + pow(omega * l_primary, 2));
        z_re = g_re / (g_re * g_re + g_im * g_im);
        z_im = -g_im / (g_re * g_re + g_im * g_im);
        share = 2 * sqrt((z_re * z_re + z_im * z_im) / (pow(z_re + r_source, 2) + z_im * z_im))
            * omega * tau_xfmr / sqrt(1 + pow(omega * tau_xfmr, 2));
        gain = share * gm * transimpedance * r_mix / (r_mix + zin_r1 * zin_r3 / (zin_r1 + zin_r3));
        I(ant_p, ant_n) <+ V(primary) / `MA + V(antenna) / `MA;
        I(primary) <+ (r_primary * V(primary) + l_primary * ddt(V(primary))) / `MA - port;
        I(antenna) <+ (r_ant * V(antenna) + l_ant * ddt(V(antenna))) / `MA + V(coupling) - port;
        I(coupling) <+ c_ant * ddt(V(coupling)) - V(antenna) / `MA;
        I(ant_p, vss) <+ V(ant_p, vss) / r_float;
        I(ant_n, vss) <+ V(ant_n, vss) / r_float;

        // MIXER
        // The transformer passes the port to the mixer above its baseband corner only, so a static LO passes nothing.
        I(coupled) <+ V(coupled) - port + tau_xfmr * ddt(V(coupled));
        rf = port - V(coupled);
        // Each LO pair gives a three-level wave; divided by its IF share, a port tone gives gm at the IF.
        // A switch's share follows its gate as a tanh, set to one at the fitted LO level.
        lo_scale = 1 / tanh(lo_level / lo_knee);
        lo_i = lo_scale * (tanh(V(lo_0, vss) / lo_knee) - tanh(V(lo_180, vss) / lo_knee));
        lo_q = lo_scale * (tanh(V(lo_90, vss) / lo_knee) - tanh(V(lo_270, vss) / lo_knee));
        I(mi) <+ -gm * rf * lo_i / mixing + V(mi) / r_mix + c_mix * ddt(V(mi));
        I(mq) <+ -gm * rf * lo_q / mixing + V(mq) / r_mix + c_mix * ddt(V(mq));
        I(lo_0, vss) <+ c_lo * ddt(V(lo_0, vss));
        I(lo_90, vss) <+ c_lo * ddt(V(lo_90, vss));
        I(lo_180, vss) <+ c_lo * ddt(V(lo_180, vss));
        I(lo_270, vss) <+ c_lo * ddt(V(lo_270, vss));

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
        I(yi) <+ ddt(V(yi)) / natural - V(vi);
        I(yq) <+ ddt(V(yq)) / natural - V(vq);
        I(vi) <+ ddt(V(vi)) / natural + V(vi) / quality + V(yi) + transimpedance * V(gi) / `MA;
        I(vq) <+ ddt(V(vq)) / natural + V(vq) / quality + V(yq) + transimpedance * V(gq) / `MA;
        I(vi) <+ white_noise(gain * gain * white, "white");
        I(vi) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");
        I(vq) <+ white_noise(gain * gain * white, "white");
        I(vq) <+ flicker_noise(gain * gain * white * corner, 1, "flicker");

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
        I(bbi_p, vss) <+ running * (V(bbi_p, vss) - vcm - out_i / 2) / rout + (1 - running) * V(bbi_p, vss) / rout_off;
        I(bbi_n, vss) <+ running * (V(bbi_n, vss) - vcm + out_i / 2) / rout + (1 - running) * V(bbi_n, vss) / rout_off;
        I(bbq_p, vss) <+ running * (V(bbq_p, vss) - vcm - out_q / 2) / rout + (1 - running) * V(bbq_p, vss) / rout_off;
        I(bbq_n, vss) <+ running * (V(bbq_n, vss) - vcm + out_q / 2) / rout + (1 - running) * V(bbq_n, vss) / rout_off;
        I(vdd, vss) <+ enabled * idd * V(vdd, vss) / supply;
    end
endmodule
