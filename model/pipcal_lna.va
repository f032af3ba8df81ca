// Small-signal, noise and third-order model of the amplifier between the balun secondary and the mixer input.

`include "disciplines.vams"
`include "constants.vams"

module pipcal_lna(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical input_node;                        // behind the series noise voltage
    electrical load_node;                         // AC ground of the load branches

    branch (inp, input_node) noise_branch;
    branch (outp, load_node) load_p;
    branch (outn, load_node) load_n;

    // INPUT ADMITTANCE (Y11, Y12)
    parameter real input_conductance = 0.02;
    parameter real input_capacitance = 0.0;
    parameter real reverse_conductance = 0.0;
    parameter real reverse_capacitance = 0.0;

    // TRANSFER (Y21) AND THIRD-ORDER TERM
    parameter real transconductance = 0.05;
    parameter real transcapacitance = 0.0;
    parameter real cubic = 0.0;                   // 1/V^2, i = gm (v - cubic v^3)

    // OUTPUT (Y22): floating G and C beside two series R-L load branches
    parameter real output_conductance = 0.0;
    parameter real output_capacitance = 0.0;
    parameter real load_resistance = 10.0;        // per side
    parameter real load_inductance = 0.42e-9;     // per side
    parameter real output_bias = 1.3;             // DC at outp and outn

    // INPUT-REFERRED NOISE
    parameter real noise_voltage = 1e-18;         // V^2/Hz, series
    parameter real noise_current = 1e-24;         // A^2/Hz, shunt, uncorrelated part
    parameter real correlation_conductance = 0.0; // correlated shunt current per volt of series noise
    parameter real correlation_capacitance = 0.0;

    real input_voltage, output_voltage;

    analog begin
        input_voltage = V(input_node, inn);
        output_voltage = V(outp, outn);

        // NOISE SOURCES
        // The correlated part of the shunt current follows the series
        // voltage, which is zero outside noise analysis.
        V(noise_branch) <+ white_noise(noise_voltage, "series");
        I(input_node, inn) <+ white_noise(noise_current, "shunt");
        I(input_node, inn) <+ correlation_conductance * V(noise_branch)
                            + correlation_capacitance * ddt(V(noise_branch));

        // INPUT
        I(input_node, inn) <+ input_conductance * input_voltage
                            + input_capacitance * ddt(input_voltage)
                            + reverse_conductance * output_voltage
                            + reverse_capacitance * ddt(output_voltage);

        // TRANSFER
        I(outp, outn) <+ transconductance * (input_voltage - cubic * pow(input_voltage, 3))
                       + transcapacitance * ddt(input_voltage);

        // OUTPUT AND LOAD
        I(outp, outn) <+ output_conductance * output_voltage
                       + output_capacitance * ddt(output_voltage);
        V(load_node, vss) <+ output_bias;
        V(load_p) <+ load_resistance * I(load_p) + load_inductance * ddt(I(load_p));
        V(load_n) <+ load_resistance * I(load_n) + load_inductance * ddt(I(load_n));
    end
endmodule
