`include "disciplines.vams"
`include "constants.vams"

module aroref(VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF);
    inout VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF;
    electrical VDD, VSS, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF;

    // defaults are the fit that the model bench recorded at tt and 1.8 V with the extracted core,
    // CI run of commit 6008109; tc1 and tc2 stay zero as ngspice simulates res_xhigh_po, and the
    // fit on the restored models gave tc1 = -2.455e-3 and tc2 = 2.588e-6

    // resistors, body coefficient about tnom
    parameter real r1 = 24423.4 from (0:inf);
    parameter real r2 = 244275 from (0:inf);
    parameter real r3 = 158778 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;
    parameter real tnom = 25;

    // emitter-base voltage of Q1 at the PTAT current
    parameter real t0 = 300.15 from (0:inf);
    parameter real vg0 = 1.1114 from (0:inf);
    parameter real veb0 = 0.700592 from (0:inf);
    parameter real eta = 5.52754;

    // PTAT core: delta VEB over VT ln 8, and the op-amp offset at A
    parameter real ptat_gain = 1.01265 from (0:inf);
    parameter real ptat_gain_tc = 2.72554e-05;
    parameter real amp_offset = -4.57145e-05;
    parameter real amp_offset_slope = 7.08258e-08;
    parameter real amp_offset_curve = -6.98756e-11;

    // CTAT generator: offset of Z against A
    parameter real ctat_offset = -0.000493789;
    parameter real ctat_offset_slope = 5.44645e-06;
    parameter real ctat_offset_curve = 9.2221e-09;

    // output copies in units of the PTAT and CTAT leg currents
    parameter real ptat_copy = 0.83391 from [0:inf);
    parameter real ptat_copy_tc = 2.90972e-06;
    parameter real ctat_copy = 1.01049 from [0:inf);
    parameter real ctat_copy_tc = 1.56325e-06;

    // trim units steered by each bit, in units of the PTAT leg current
    parameter real weight0 = 0.00411881 from [0:inf);
    parameter real weight1 = 0.00823689 from [0:inf);
    parameter real weight2 = 0.0164746 from [0:inf);
    parameter real weight3 = 0.0329432 from [0:inf);
    parameter real weight4 = 0.0658741 from [0:inf);
    parameter real weight5 = 0.131716 from [0:inf);
    parameter real weight_tc = -0.000144117;

    // supply slope, output capacitance inside the macro, logic threshold
    parameter real vdd0 = 1.8;
    parameter real supply_slope = 0.000480702;
    parameter real cout = 8.90023e-14 from [0:inf);
    parameter real threshold = 0.5 from (0:1);
    parameter real sharpness = 0.03 from (0:inf);

    // the output turns on from vdd_off to vdd_on, and the supply current is the CTAT leg,
    // the rest in units of the PTAT leg current, and the leakage in power-down at vdd0
    parameter real vdd_off = 1.1054 from (0:inf);
    parameter real vdd_on = 1.30227 from (0:inf);
    parameter real supply_ptat = 7.35832 from [0:inf);
    parameter real pd_current = 1.81934e-10 from [0:inf);

    real temp_k, dt, vt, rfactor, res1, res2, res3;
    real veb, iptat, ictat, share, vtarget, enable;
    real bit0, bit1, bit2, bit3, bit4, bit5, supply, rise, powered, on;

    analog begin
        temp_k = $temperature;
        dt = temp_k - t0;
        vt = $vt(temp_k);

        rfactor = 1.0 + tc1 * (temp_k - `P_CELSIUS0 - tnom)
                      + tc2 * (temp_k - `P_CELSIUS0 - tnom) * (temp_k - `P_CELSIUS0 - tnom);
        res1 = r1 * rfactor;
        res2 = r2 * rfactor;
        res3 = r3 * rfactor;

        // the PTAT current scales with 1/rfactor, so VEB drops by n VT ln(rfactor)
        veb = vg0 - (vg0 - veb0) * temp_k / t0 - (eta - 1.0) * vt * ln(temp_k / t0)
              - ptat_gain * vt * ln(rfactor);

        iptat = (ptat_gain * (1.0 + ptat_gain_tc * dt) * vt * ln(8.0)
                 - (amp_offset + amp_offset_slope * dt + amp_offset_curve * dt * dt)) / res1;
        ictat = (veb + ctat_offset + ctat_offset_slope * dt + ctat_offset_curve * dt * dt) / res2;

        // trim bits and power-down as fractions of the supply
        supply = max(V(VDD, VSS), 1e-3);
        bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) / supply - threshold) / sharpness));
        bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) / supply - threshold) / sharpness));
        bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) / supply - threshold) / sharpness));
        bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) / supply - threshold) / sharpness));
        bit4 = 0.5 * (1.0 + tanh((V(TRIM4, VSS) / supply - threshold) / sharpness));
        bit5 = 0.5 * (1.0 + tanh((V(TRIM5, VSS) / supply - threshold) / sharpness));
        enable = 0.5 * (1.0 - tanh((V(PD, VSS) / supply - threshold) / sharpness));

        // smoothstep, so that the output is exactly on above vdd_on
        rise = (V(VDD, VSS) - vdd_off) / max(vdd_on - vdd_off, 1e-3);
        if (rise <= 0.0)
            powered = 0.0;
        else if (rise >= 1.0)
            powered = 1.0;
        else
            powered = rise * rise * (3.0 - 2.0 * rise);
        on = enable * powered;

        share = ptat_copy * (1.0 + ptat_copy_tc * dt)
                + (bit0 * weight0 + bit1 * weight1 + bit2 * weight2
                   + bit3 * weight3 + bit4 * weight4 + bit5 * weight5) * (1.0 + weight_tc * dt);

        vtarget = res3 * (share * iptat + ctat_copy * (1.0 + ctat_copy_tc * dt) * ictat)
                  + supply_slope * (V(VDD, VSS) - vdd0);

        // Norton output: the target current into R3 and the output capacitance
        I(VDD, VREF) <+ on * vtarget / res3;
        I(VREF, VSS) <+ V(VREF, VSS) / res3;
        I(VREF, VSS) <+ ddt(cout * V(VREF, VSS));

        // legs, copies, bias and amplifiers; leakage taken as a conductance
        I(VDD, VSS) <+ on * (supply_ptat * iptat + ictat)
                       + (1.0 - on) * pd_current * V(VDD, VSS) / vdd0;
    end
endmodule
