`include "constants.vams"
`include "disciplines.vams"

module gaurix_vco(vdd, vss, vtune, code3, code2, code1, code0, run, div_clk, f_ghz);
    inout vdd, vss, vtune, code3, code2, code1, code0, run, div_clk, f_ghz;
    electrical vdd, vss, vtune, code3, code2, code1, code0, run, div_clk, f_ghz;
    electrical phase;

    // logic levels
    parameter real vdig = 1.2 from (0:inf);
    parameter real vsmooth = 0.02 from (0:inf);
    parameter real sharpness = 5.0 from (0:inf);

    // coil
    parameter real l_coil = 5e-9 from (0:inf);
    parameter real r_coil = 1.15 from [0:inf);

    // tank capacitance at the rail of the parameter runs
    parameter real c_fixed = 5.8e-12 from (0:inf);
    parameter real c_bit0 = 0.18e-12 from [0:inf);
    parameter real c_bit1 = 0.36e-12 from [0:inf);
    parameter real c_bit2 = 0.72e-12 from [0:inf);
    parameter real c_bit3 = 1.44e-12 from [0:inf);
    parameter real c_pair_ls = 0.0;

    // varactor part against vtune, 0.1 V apart from 0.2 to 1.0 V
    parameter real c_var_0p2 = 0.0;
    parameter real c_var_0p3 = 0.0;
    parameter real c_var_0p4 = 0.0;
    parameter real c_var_0p5 = 0.0;
    parameter real c_var_0p6 = 0.0;
    parameter real c_var_0p7 = 0.0;
    parameter real c_var_0p8 = 0.0;
    parameter real c_var_0p9 = 0.0;
    parameter real c_var_1p0 = 0.0;

    // supply through the rail
    parameter real rail_3v3 = 1.2 from (0:inf);
    parameter real rail_line = 0.0;
    parameter real rail_ref = 1.2 from (0:inf);
    parameter real c_rail = 0.0;

    // phase integrator
    parameter real c_phase = 1e-9 from (0:inf);
    parameter real g_phase = 1e-12 from [0:inf);

    real bit0, bit1, bit2, bit3, enable;
    real tune, position, c_var, rail, c_tank, omega_sq, frequency;

    analog begin
        bit0 = 0.5 * (1.0 + tanh((V(code0, vss) - vdig / 2.0) / vsmooth));
        bit1 = 0.5 * (1.0 + tanh((V(code1, vss) - vdig / 2.0) / vsmooth));
        bit2 = 0.5 * (1.0 + tanh((V(code2, vss) - vdig / 2.0) / vsmooth));
        bit3 = 0.5 * (1.0 + tanh((V(code3, vss) - vdig / 2.0) / vsmooth));
        enable = 0.5 * (1.0 + tanh((V(run, vss) - vdig / 2.0) / vsmooth));

        // varactor table, held at its end values outside 0.2 to 1.0 V
        tune = V(vtune, vss);
        if (tune <= 0.2) begin
            c_var = c_var_0p2;
        end else if (tune < 0.3) begin
            position = (tune - 0.2) / 0.1;
            c_var = c_var_0p2 + position * (c_var_0p3 - c_var_0p2);
        end else if (tune < 0.4) begin
            position = (tune - 0.3) / 0.1;
            c_var = c_var_0p3 + position * (c_var_0p4 - c_var_0p3);
        end else if (tune < 0.5) begin
            position = (tune - 0.4) / 0.1;
            c_var = c_var_0p4 + position * (c_var_0p5 - c_var_0p4);
        end else if (tune < 0.6) begin
            position = (tune - 0.5) / 0.1;
            c_var = c_var_0p5 + position * (c_var_0p6 - c_var_0p5);
        end else if (tune < 0.7) begin
            position = (tune - 0.6) / 0.1;
            c_var = c_var_0p6 + position * (c_var_0p7 - c_var_0p6);
        end else if (tune < 0.8) begin
            position = (tune - 0.7) / 0.1;
            c_var = c_var_0p7 + position * (c_var_0p8 - c_var_0p7);
        end else if (tune < 0.9) begin
            position = (tune - 0.8) / 0.1;
            c_var = c_var_0p8 + position * (c_var_0p9 - c_var_0p8);
        end else if (tune < 1.0) begin
            position = (tune - 0.9) / 0.1;
            c_var = c_var_0p9 + position * (c_var_1p0 - c_var_0p9);
        end else begin
            c_var = c_var_1p0;
        end

        rail = rail_3v3 + rail_line * (V(vdd, vss) - 3.3);

        c_tank = c_fixed + bit0 * c_bit0 + bit1 * c_bit1 + bit2 * c_bit2 + bit3 * c_bit3
            + c_var + c_pair_ls + c_rail * (rail - rail_ref);

        // resonance of the coil with its series loss against the tank
        omega_sq = 1.0 / (l_coil * c_tank) - (r_coil / l_coil) * (r_coil / l_coil);
        frequency = sqrt(max(omega_sq, 0.0)) / (2.0 * `M_PI);

        // phase of the divided output in cycles
        I(phase) <+ c_phase * ddt(V(phase));
        I(phase) <+ -c_phase * enable * frequency / 2.0;
        I(phase) <+ g_phase * V(phase);

        V(div_clk, vss) <+ enable * vdig / 2.0 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * V(phase))));
        V(f_ghz, vss) <+ frequency * 1e-9;
    end
endmodule
