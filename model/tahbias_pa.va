// tahbias behavioural model: 5.8 GHz driver with adaptive bias
`include "constants.vams"
`include "disciplines.vams"

module tahbias_pa(rfin, rfout, en, vdd, vss);
    inout rfin, rfout, en, vdd, vss;
    electrical rfin, rfout, en, vdd, vss;

    // internal states, each a node of 1 S to ground
    electrical env2;    // mean square of the input, V^2
    electrical fast;    // output-pair reference current through the first pole, mA
    electrical slow;    // its share through the second pole, mA
    electrical waking;  // first of the two wake poles
    electrical awake;   // rail, driver bias and precharge released, 0 to 1

    // carrier and ports
    parameter real f0 = 5.8e9 from (0:inf);
    parameter real r0 = 50.0 from (0:inf);
    parameter real en_threshold = 0.6;

    // small-signal gain against bias, u = ln(bias / 1 mA)
    parameter real g0 = 15.0;
    parameter real g1 = 0.0;
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real theta1 = 0.0;
    parameter real theta2 = 0.0;
    parameter real bias_min = 0.05 from (0:inf);
    parameter real bias_max = 3.0 from (0:inf);

    // polynomial terms, fitted at the bias of Pc
    parameter real a2 = 0.0;
    parameter real a3 = 0.0;
    parameter real a4 = 0.0;
    parameter real a5 = 0.0;

    // am-pm at fixed bias, radians
    parameter real p2 = 0.0;
    parameter real p4 = 0.0;

    // driver collector amplitude seen by the detector, a Rapp curve
    parameter real s1 = 5.0 from (0:inf);
    parameter real s_sat = 0.5 from (0:inf);
    parameter real s_smooth = 1.0 from (0:inf);

    // detector law, mA against sense amplitude in V
    parameter real l0 = 0.25;
    parameter real l1 = 0.0;
    parameter real l2 = 0.0;
    parameter real l3 = 0.0;
    parameter real l4 = 0.0;
    parameter real sense_max = 0.5 from (0:inf);

    // time constants
    parameter real tau_ave = 3e-9 from (0:inf);
    parameter real tau_slow = 10e-9 from (0:inf);
    parameter real slow_share = 0.0 from [-1:2];
    parameter real tau_env = 0.5e-9 from (0:inf);
    parameter real tau_wake = 10e-9 from (0:inf);
    parameter real tau_sleep = 1e-9 from (0:inf);

    // supply current: d0 + d1 bias + d2 amplitude^2
    parameter real d0 = 3e-3;
    parameter real d1 = 13.0;
    parameter real d2 = 0.0;

    real x, dx, amplitude, drive, sense, law, enable, tau, state, u, gain, theta, y, target, bias;

    analog begin
        x = V(rfin, vss);
        dx = ddt(x) / (2.0 * `M_PI * f0);

        // envelope
        I(env2) <+ V(env2) - 2.0 * x * x;
        I(env2) <+ tau_env * ddt(V(env2));
        amplitude = sqrt(max(V(env2), 0.0) + 1e-12);

        // detector law through the averaging pole and a slower one, the loop through the driver
        // branch of the mirror; in power-down node A holds its precharge
        drive = s1 * amplitude;
        sense = min(drive / pow(1.0 + pow(drive / s_sat, 2.0 * s_smooth), 0.5 / s_smooth), sense_max);
        law = l0 + sense * (l1 + sense * (l2 + sense * (l3 + sense * l4)));
        enable = 0.5 * (1.0 + tanh((V(en, vss) - en_threshold) / 0.05));
        target = enable * law + (1.0 - enable) * l0;
        I(fast) <+ V(fast) - (1.0 - slow_share) * target;
        I(fast) <+ tau_ave * ddt(V(fast));
        I(slow) <+ V(slow) - slow_share * target;
        I(slow) <+ tau_slow * ddt(V(slow));
        bias = V(fast) + V(slow);

        // two poles give the wake its delay before the rise; the rail falls at once with EN
        tau = tau_sleep + (tau_wake - tau_sleep) * enable;
        I(waking) <+ 1e-9 * ddt(V(waking));
        I(waking) <+ 1e-9 * (V(waking) - enable) / tau;
        I(awake) <+ 1e-9 * ddt(V(awake));
        I(awake) <+ 1e-9 * (V(awake) - V(waking)) / tau;
        state = max(V(awake), 0.0);

        // bias-dependent linear term with its quadrature part
        u = ln(min(max(bias, bias_min), bias_max));
        gain = pow(10.0, (g0 + g1 * u + g2 * u * u + g3 * u * u * u) / 20.0);
        theta = theta1 * u + theta2 * u * u + amplitude * amplitude * (p2 + p4 * amplitude * amplitude);
        y = gain * (cos(theta) * x + sin(theta) * dx)
            + x * x * (a2 + x * (a3 + x * (a4 + x * a5)));

        // 50 ohm ports
        I(rfin, vss) <+ V(rfin, vss) / r0;
        I(rfout, vss) <+ (V(rfout, vss) - 2.0 * state * y) / r0;
        I(vdd, vss) <+ state * (d0 + d1 * 1e-3 * max(bias, 0.0) + d2 * amplitude * amplitude);
    end
endmodule
