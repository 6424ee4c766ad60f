// ==============================================================================
// farlow_mixer.va  behavioural I/Q single-layer mixer
// ==============================================================================

`include "disciplines.vams"

module farlow_mixer_va(vdd, vss, en, rf, lo_0, lo_90, lo_180, lo_270, vref_cm,
                       bb_ip, bb_in, bb_qp, bb_qn);

    inout vdd, vss, en, rf, lo_0, lo_90, lo_180, lo_270, vref_cm;
    inout bb_ip, bb_in, bb_qp, bb_qn;
    electrical vdd, vss, en, rf, lo_0, lo_90, lo_180, lo_270, vref_cm;
    electrical bb_ip, bb_in, bb_qp, bb_qn;

    // fitted at each corner from the block benches
    parameter real gm       = 1e-3  from (0:inf);   // S, rf to differential current, LO at rest
    parameter real v_lo     = 0.1   from (0:inf);   // V, width of the commutation
    parameter real r_eff    = 5e3   from (0:inf);   // ohm, each output
    parameter real c_out    = 0     from [0:inf);   // F, each output to vss
    parameter real v_sat    = 1     from (0:inf);   // V, differential output
    parameter real offset_i = 0;                    // V, differential
    parameter real offset_q = 0;
    parameter real cm_shift = 0;                    // V, output common mode less vref_cm
    parameter real c_in     = 0     from [0:inf);   // F, rf to vss
    parameter real en_width = 0.05  from (0:inf);   // V, of the enable threshold

    real enable, cm, open_i, open_q;

    analog begin
        enable = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / en_width));

        // each channel: i = gm v_rf tanh(v_lo / V_lo), pulled down through R_eff
        open_i = -gm * r_eff * V(rf, vss) * tanh(V(lo_0, lo_180) / v_lo);
        open_q = -gm * r_eff * V(rf, vss) * tanh(V(lo_90, lo_270) / v_lo);

        // output compression and offset
        open_i = enable * (v_sat * tanh(open_i / v_sat) + offset_i);
        open_q = enable * (v_sat * tanh(open_q / v_sat) + offset_q);

        cm = V(vref_cm, vss) + cm_shift;
        I(bb_ip, vss) <+ (V(bb_ip, vss) - cm - open_i / 2) / r_eff + c_out * ddt(V(bb_ip, vss));
        I(bb_in, vss) <+ (V(bb_in, vss) - cm + open_i / 2) / r_eff + c_out * ddt(V(bb_in, vss));
        I(bb_qp, vss) <+ (V(bb_qp, vss) - cm - open_q / 2) / r_eff + c_out * ddt(V(bb_qp, vss));
        I(bb_qn, vss) <+ (V(bb_qn, vss) - cm + open_q / 2) / r_eff + c_out * ddt(V(bb_qn, vss));

        I(rf, vss) <+ c_in * ddt(V(rf, vss));
    end

endmodule
