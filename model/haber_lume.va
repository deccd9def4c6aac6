// haber-lume receive chain as a small-signal model with a tanh slicer, for OpenVAF.
`include "constants.vams"
`include "disciplines.vams"

module haber_lume(inp, inn, code0, code1, code2, cal, trim_sign, trim0, trim1, trim2, trim3, trim4, trim5, trim6,
                  dout, vdd, vss);
    inout inp, inn, code0, code1, code2, cal, trim_sign, trim0, trim1, trim2, trim3, trim4, trim5, trim6;
    inout dout, vdd, vss;
    electrical inp, inn, code0, code1, code2, cal, trim_sign, trim0, trim1, trim2, trim3, trim4, trim5, trim6;
    electrical dout, vdd, vss;
    electrical ap, an, eqp, eqn, op, on, slice;          // ngspice names them INSTANCE#NODE
    electrical unitp, unitn;                             // one switched unit's capacitor voltage

    // INPUT
    parameter real offset = 0 from (-inf:inf);           // V, input-referred trip point

    // FOLLOWER
    parameter real follower_gain = 0.87 from (0:inf);
    parameter real follower_rout = 120 from (0:inf);     // ohm

    // GM-C LEAD
    parameter real gm1 = 48e-6;                          // input unit, at the follower's output level
    parameter real gm_unit = 48e-6 from (0:inf);         // one of the twelve load units
    parameter real ro = 5e6 from (0:inf);                // one unit's output resistance
    parameter real cout = 10e-15 from [0:inf);           // one unit's output capacitance
    parameter real ca_fixed = 1.59e-12 from (0:inf);     // Ca at code 0
    parameter real ca_step = 1.4e-12 from [0:inf);       // Ca added by each code step
    parameter real switch_r = 0 from [0:inf);            // ohm, in series with each switched unit
    parameter real cp = 0.2e-12 from [0:inf);            // Cp less the units' own, at code 0
    parameter real cp_step = 0 from (-inf:inf);          // Cp added by each code step

    // POST_AMP
    parameter real amp_gain = 10 from (0:inf);
    parameter real amp_pole = 300e6 from (0:inf);        // Hz
    parameter real amp_rout = 8.7e3 from (0:inf);        // sets the pole's RC and the trim's op,on shift

    // TRIM_DAC
    parameter real trim_current = 50e-9 from [0:inf);    // A a step, steered from op to on

    // SLICER
    parameter real slicer_range = 2e-3 from (0:inf);     // V, half-width of the tanh at the input
    parameter real slicer_pole = 150e6 from (0:inf);     // Hz
    parameter real slicer_rout = 200 from (0:inf);

    // LOGIC PINS AND SUPPLY
    parameter real code_width = 0.02 from (0:inf);       // V, softness of the pin threshold
    parameter real supply_current = 1.64e-3 from [0:inf);

    real supply, code, cpar, calibrating, vin, trim_negative, trim_magnitude, trim_code, slice_level;

    analog function real pin;                            // 0 to 1 about half the supply
        input level, supply, width;
        real level, supply, width;
        pin = 0.5 * (1 + tanh((level - supply / 2) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // CODE
        code = pin(V(code0, vss), supply, code_width) + 2 * pin(V(code1, vss), supply, code_width)
             + 4 * pin(V(code2, vss), supply, code_width);
        cpar = cp + code * cp_step;

        // CAL SHORT AND OFFSET
        // cal high puts inp on both follower inputs; the offset stays
        calibrating = pin(V(cal, vss), supply, code_width);
        vin = (1 - calibrating) * V(inp, inn) - offset;

        // FOLLOWER
        // ap = +Af vin/2 and an = -Af vin/2, each through Rout
        I(ap, vss) <+ (V(ap, vss) - follower_gain * vin / 2) / follower_rout;
        I(an, vss) <+ (V(an, vss) + follower_gain * vin / 2) / follower_rout;

        // GM-C LEAD
        // Ca from ap to eqp; gm1 crossed into eqp,eqn; twelve units as a
        // differential load; every unit's ro and Cout on each side.
        // eqp,eqn = (gm1 + s Ca) / (12 gm_unit + 13/ro + s (Ca + 13 cout + cp)) ap,an
        // with Ca = ca_fixed + code ca_step / (1 + s switch_r ca_step)
        I(ap, eqp) <+ ddt(ca_fixed * V(ap, eqp)) + code * ddt(ca_step * V(unitp, vss));
        I(an, eqn) <+ ddt(ca_fixed * V(an, eqn)) + code * ddt(ca_step * V(unitn, vss));
        I(eqp, vss) <+ -gm1 * V(ap, an) / 2 + 12 * gm_unit * V(eqp, eqn) / 2
                     + 13 * V(eqp, vss) / ro + ddt((13 * cout + cpar) * V(eqp, vss));
        I(eqn, vss) <+ gm1 * V(ap, an) / 2 - 12 * gm_unit * V(eqp, eqn) / 2
                     + 13 * V(eqn, vss) / ro + ddt((13 * cout + cpar) * V(eqn, vss));

        // SWITCHED UNIT
        // A replica of one unit carries its charge whatever the code, so no node
        // floats at code 0: switch_r ca_step d(unit)/dt + unit = V(ap, eqp).
        I(unitp, vss) <+ V(unitp, vss) - V(ap, eqp) + ddt(switch_r * ca_step * V(unitp, vss));
        I(unitn, vss) <+ V(unitn, vss) - V(an, eqn) + ddt(switch_r * ca_step * V(unitn, vss));

        // POST_AMP
        // op,on = +-A (eqp - eqn)/2 / (1 + s/(2 pi fp))
        I(op, vss) <+ (V(op, vss) - amp_gain * V(eqp, eqn) / 2) / amp_rout
                    + ddt(V(op, vss)) / (`M_TWO_PI * amp_pole * amp_rout);
        I(on, vss) <+ (V(on, vss) + amp_gain * V(eqp, eqn) / 2) / amp_rout
                    + ddt(V(on, vss)) / (`M_TWO_PI * amp_pole * amp_rout);

        // TRIM_DAC
        // code = (1 - 2 sign) (trim0 + 2 trim1 + ... + 64 trim6), +-127 at the ends;
        // a positive code lowers op,on by 2 amp_rout trim_current a step
        trim_negative = pin(V(trim_sign, vss), supply, code_width);
        trim_magnitude = pin(V(trim0, vss), supply, code_width) + 2 * pin(V(trim1, vss), supply, code_width)
                       + 4 * pin(V(trim2, vss), supply, code_width) + 8 * pin(V(trim3, vss), supply, code_width)
                       + 16 * pin(V(trim4, vss), supply, code_width) + 32 * pin(V(trim5, vss), supply, code_width)
                       + 64 * pin(V(trim6, vss), supply, code_width);
        trim_code = (1 - 2 * trim_negative) * trim_magnitude;
        I(op, on) <+ trim_code * trim_current;

        // SLICER
        // dout = vdd/2 (1 + tanh((op - on)/range)) after one pole, a gain of vdd/(2 range)
        slice_level = supply / 2 * (1 + tanh(V(op, on) / slicer_range));
        I(slice, vss) <+ (V(slice, vss) - slice_level) / slicer_rout
                       + ddt(V(slice, vss)) / (`M_TWO_PI * slicer_pole * slicer_rout);
        I(dout, vss) <+ (V(dout, vss) - V(slice, vss)) / slicer_rout;

        // SUPPLY
        I(vdd, vss) <+ supply_current;
    end
endmodule
