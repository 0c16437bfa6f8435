// Transimpedance, bandwidth and input noise of the TGC channel against VC.

`include "constants.vams"
`include "disciplines.vams"

module tgc(in, out, vc, vss);
    inout in, out, vc, vss;
    electrical in, out, vc, vss;
    electrical filtered;

    // GAIN LAW
    parameter real z0 = 2.2e4 from (0:inf);        // transimpedance at y = 0, ohm
    parameter real a = 4.0 / 7.0 from (0:1);       // TIA, Cout/Cin 3/11 to 11/3
    parameter real b = 0.5 from (0:1);             // CA, mirror ratio 2/6 to 6/2

    // LADDER REFERENCES
    parameter real vref1 = 0.45;
    parameter real vref2 = 0.74;
    parameter real vref3 = 1.0;
    parameter real vref4 = 1.29;

    // TIA TRANSITIONS
    parameter real tia_offset1 = 0.0;
    parameter real tia_offset2 = 0.0;
    parameter real tia_offset3 = 0.0;
    parameter real tia_offset4 = 0.0;
    parameter real tia_width1 = 0.2 from (0:inf);
    parameter real tia_width2 = 0.2 from (0:inf);
    parameter real tia_width3 = 0.2 from (0:inf);
    parameter real tia_width4 = 0.2 from (0:inf);
    parameter real tia_cubic1 = 0.0 from [0:inf);
    parameter real tia_cubic2 = 0.0 from [0:inf);
    parameter real tia_cubic3 = 0.0 from [0:inf);
    parameter real tia_cubic4 = 0.0 from [0:inf);
    parameter real tia_base1 = 0.0 from (-1:1);
    parameter real tia_base2 = 0.0 from (-1:1);
    parameter real tia_base3 = 0.0 from (-1:1);
    parameter real tia_base4 = 0.0 from (-1:1);

    // CA TRANSITIONS
    parameter real ca_offset1 = 0.0;
    parameter real ca_offset2 = 0.0;
    parameter real ca_offset3 = 0.0;
    parameter real ca_offset4 = 0.0;
    parameter real ca_width1 = 0.2 from (0:inf);
    parameter real ca_width2 = 0.2 from (0:inf);
    parameter real ca_width3 = 0.2 from (0:inf);
    parameter real ca_width4 = 0.2 from (0:inf);
    parameter real ca_cubic1 = 0.0 from [0:inf);
    parameter real ca_cubic2 = 0.0 from [0:inf);
    parameter real ca_cubic3 = 0.0 from [0:inf);
    parameter real ca_cubic4 = 0.0 from [0:inf);
    parameter real ca_base1 = 0.0 from (-1:1);
    parameter real ca_base2 = 0.0 from (-1:1);
    parameter real ca_base3 = 0.0 from (-1:1);
    parameter real ca_base4 = 0.0 from (-1:1);

    // BANDWIDTH AND NOISE AT THE GAIN ENDS
    parameter real bw_low = 1e8 from (0:inf);      // -3 dB pole at y = -1, Hz
    parameter real bw_high = 3e7 from (0:inf);     // -3 dB pole at y = +1, Hz
    parameter real noise_low = 1e-11 from (0:inf); // input current noise at y = -1, A/rtHz
    parameter real noise_high = 2e-12 from (0:inf);

    // PORT LEVELS
    parameter real vin = 1.6;                      // DC level held at the input
    parameter real rin = 1.0 from (0:inf);         // input resistance, ohm
    parameter real vout = 0.8;                     // DC level of the output

    real control, y_tia, y_ca, mix, gain, pole, noise, sensed;

    analog function real step;
        input x, centre, width, cubic, base;
        real x, centre, width, cubic, base, u;
        begin
            u = (x - centre) / width;
            step = base + (1.0 - base) * 0.5 * (1.0 + tanh(u + cubic * u * u * u));
        end
    endfunction

    analog begin
        control = V(vc, vss);

        // INTERPOLATION
        y_tia = -1.0 + 0.5 * (step(control, vref1 + tia_offset1, tia_width1, tia_cubic1, tia_base1)
                            + step(control, vref2 + tia_offset2, tia_width2, tia_cubic2, tia_base2)
                            + step(control, vref3 + tia_offset3, tia_width3, tia_cubic3, tia_base3)
                            + step(control, vref4 + tia_offset4, tia_width4, tia_cubic4, tia_base4));
        y_ca = -1.0 + 0.5 * (step(control, vref1 + ca_offset1, ca_width1, ca_cubic1, ca_base1)
                           + step(control, vref2 + ca_offset2, ca_width2, ca_cubic2, ca_base2)
                           + step(control, vref3 + ca_offset3, ca_width3, ca_cubic3, ca_base3)
                           + step(control, vref4 + ca_offset4, ca_width4, ca_cubic4, ca_base4));

        // GAIN, POLE AND NOISE
        gain = z0 * (1.0 + a * y_tia) / (1.0 - a * y_tia) * (1.0 + b * y_ca) / (1.0 - b * y_ca);
        mix = min(max(0.5 * (y_tia + 1.0), 0.0), 1.0);
        pole = bw_low * pow(bw_high / bw_low, mix);
        noise = noise_low * pow(noise_high / noise_low, mix);

        // INPUT
        sensed = (V(in, vss) - vin) / rin;
        I(in, vss) <+ sensed;
        I(in, vss) <+ white_noise(noise * noise, "input");

        // OUTPUT
        I(filtered) <+ V(filtered) - gain * sensed;
        I(filtered) <+ ddt(V(filtered)) / (2.0 * `M_PI * pole);
        V(out, vss) <+ vout + V(filtered);
    end
endmodule
