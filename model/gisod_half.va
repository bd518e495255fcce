// Behavioural model of one GISOD half, written as its equations and continuous in time.

`include "constants.vams"
`include "disciplines.vams"

// Smooth ramp, about max(z, 0) with a rounded knee of width scale
`define SOFTPLUS(z, scale) ((z) > 0 ? (z) + (scale)*ln(1 + exp(-(z)/(scale))) : (scale)*ln(1 + exp((z)/(scale))))

module gisod_half(VDD, VDDH, VSS, IN, XREF, IREF, EN, RST, SW);
    inout VDD, VDDH, VSS, IN, XREF, IREF, EN, RST, SW;
    electrical VDD, VDDH, VSS, IN, XREF, IREF, EN, RST, SW;
    electrical x, y, p, opamp_state, comp_state;

    // Defaults are the model bench's figures at tt

    // FILTER-DIVIDER
    parameter real rf1 = 73.77e3 from (0:inf);         // SW to the pole node
    parameter real rf2 = 73.77e3 from (0:inf);         // pole node to the virtual ground X
    parameter real rin = 29.34e3 from (0:inf);         // IN to X
    parameter real cpole = 12.40e-12 from (0:inf);     // pole node to VSS
    parameter real cint = 2.471e-12 from (0:inf);      // X to Y

    // OP-AMP
    parameter real gain_db = 65.23 from (0:inf);       // DC gain
    parameter real gbw = 131.0e6 from (0:inf);         // gain-bandwidth product, Hz
    parameter real out_margin = 0.1 from [0:inf);      // output swing limit from each rail

    // COMPARATOR, DRIVER AND BRIDGE
    parameter real comp_scale = 1e-3 from (0:inf);     // tanh input scale, V
    parameter real delay = 10.22e-9 from (0:inf);      // effective loop delay, the delay pole's time constant
    parameter real ron_high = 3.06 from (0:inf);       // high-side on-resistance
    parameter real ron_low = 3.21 from (0:inf);        // low-side on-resistance
    parameter real diode_on = 0.7 from (0:inf);        // bridge body diodes, knee voltage
    parameter real diode_r = 1.0 from (0:inf);         // and resistance beyond the knee
    parameter real switch_step = 2e-9 from (0:inf);    // longest time step with the bridge enabled

    // KEEPER
    parameter real keep_top = 39.69e3 from (0:inf);    // SW to VDDH, resistor and switch
    parameter real keep_bottom = 46.17e3 from (0:inf); // SW to VSS, resistor and switch

    // BENCH CURRENT
    parameter real iref_nominal = 10e-6 from (0:inf);  // bench current
    parameter real iref_v = 0.666 from (0:inf);        // IREF's voltage at that current
    parameter real iref_slope = 0.05 from (0:inf);     // IREF's voltage per e-fold of current
    parameter real bias_drop = 0.1 from (0:inf);       // half biased this far below iref_v
    parameter real bias_scale = 0.02 from (0:inf);     // tanh width of that threshold, V

    // CONTROL
    parameter real control_scale = 0.02 from (0:inf);  // tanh width of the EN and RST thresholds, V
    parameter real rst_ron = 10e3 from (0:inf);        // RST path from the op-amp's output to X
    parameter real rst_offset = 25e-3 from [0:inf);    // output above X during RST, V

    real a0, tau, g_norm, g_clamp, top, bottom, drive, saturation;
    real bias, enable, reset, high_share, keep;

    analog begin
        a0 = pow(10, gain_db/20);
        tau = a0/(`M_TWO_PI*gbw);
        g_norm = 1e-3;
        g_clamp = 1e7*g_norm;
        top = V(VDD, VSS) - out_margin;
        bottom = out_margin;

        // BENCH CURRENT
        // IREF loads its source as a diode, and the half is biased once the current flows
        saturation = iref_nominal/(exp(iref_v/iref_slope) - 1);
        I(IREF, VSS) <+ saturation*(limexp(V(IREF, VSS)/iref_slope) - 1);
        bias = 0.5*(1 + tanh((V(IREF, VSS) - iref_v + bias_drop)/bias_scale));

        // FILTER-DIVIDER
        I(SW, p) <+ V(SW, p)/rf1;
        I(p, VSS) <+ cpole*ddt(V(p, VSS));
        I(p, x) <+ V(p, x)/rf2;
        I(IN, x) <+ V(IN, x)/rin;
        I(x, y) <+ cint*ddt(V(x, y));

        // OP-AMP
        // One pole, its state in volts above VSS. The clamp conductance is 1e7 times the state's own,
        // so a wound-up state stays within millivolts of the rail and recovers at once. Without the
        // bench current the output lets go of Y, so the filter drifts to the DAC's level through
        // Rf and Rin; a leak of 1 nS keeps Y defined.
        drive = V(XREF, VSS) + a0*V(XREF, x);
        I(opamp_state, VSS) <+ g_norm*(V(opamp_state, VSS) - drive);
        I(opamp_state, VSS) <+ g_norm*tau*ddt(V(opamp_state, VSS));
        I(opamp_state, VSS) <+ g_clamp*(`SOFTPLUS(V(opamp_state, VSS) - top, 0.01)
                                        - `SOFTPLUS(bottom - V(opamp_state, VSS), 0.01));
        I(y, VSS) <+ bias*(V(y, VSS) - V(opamp_state, VSS))/10.0;
        I(y, VSS) <+ 1e-9*V(y, VSS);

        // RST
        // The path's sink runs from the bench current, so the offset goes with it
        reset = 0.5*(1 + tanh((V(RST, VSS) - 0.5*V(VDD, VSS))/control_scale));
        I(x, y) <+ reset*(V(x, y) + bias*rst_offset)/rst_ron;

        // COMPARATOR AND DELAY POLE
        I(comp_state, VSS) <+ g_norm*(V(comp_state, VSS) - tanh(V(y, XREF)/comp_scale));
        I(comp_state, VSS) <+ g_norm*delay*ddt(V(comp_state, VSS));

        // BRIDGE
        // EN low or no bench current takes both conductances to zero, so SW is high impedance
        enable = 0.5*(1 + tanh((V(EN, VSS) - 0.5*V(VDD, VSS))/control_scale));
        high_share = 0.5*(1 + V(comp_state, VSS));
        I(VDDH, SW) <+ bias*enable*high_share*V(VDDH, SW)/ron_high;
        I(SW, VSS) <+ bias*enable*(1 - high_share)*V(SW, VSS)/ron_low;

        // TIME STEP
        // Bounded only while the bridge can switch, so that a long run with EN low or without
        // bench current takes long steps
        $bound_step(switch_step/(bias*enable + 0.04));

        // KEEPER
        // With EN low and the bench current on, SW sees the keeper's Thevenin source near VDDH/2
        keep = bias*(1 - enable);
        I(VDDH, SW) <+ keep*V(VDDH, SW)/keep_top;
        I(SW, VSS) <+ keep*V(SW, VSS)/keep_bottom;

        // BODY DIODES
        // The inductor current keeps flowing when EN falls, so SW clamps a diode above VDDH or
        // below VSS as in the transistor bridge
        I(SW, VDDH) <+ `SOFTPLUS(V(SW, VDDH) - diode_on, 0.025)/diode_r;
        I(VSS, SW) <+ `SOFTPLUS(V(VSS, SW) - diode_on, 0.025)/diode_r;
    end
endmodule
