// majorband-mixer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module majorband_mixer(rfp, rfn, lop, lon, bbp, bbn, d5, d4, d3, d2, d1, d0, dh);
    inout rfp, rfn, lop, lon, bbp, bbn;
    input d5, d4, d3, d2, d1, d0, dh;
    electrical rfp, rfn, lop, lon, bbp, bbn, d5, d4, d3, d2, d1, d0, dh;
    electrical bb;

    // band centres and the LO in use
    parameter real f_low = 3.432e9;
    parameter real f_mid = 3.960e9;
    parameter real f_high = 4.488e9;
    parameter real f_lo = 3.960e9 from [3.0e9:5.0e9];

    // linear and cubic conversion terms at each band centre, before the output pole
    parameter real a1_low = 3.0 from (0:inf);
    parameter real a1_mid = 3.0 from (0:inf);
    parameter real a1_high = 3.0 from (0:inf);
    parameter real a3_low = -100.0 from (-inf:0];
    parameter real a3_mid = -100.0 from (-inf:0];
    parameter real a3_high = -100.0 from (-inf:0];

    // ports and output
    parameter real r_in = 100.0 from (0:inf);
    parameter real v_lo = 0.8 from (0:inf);
    parameter real v_sw = 10.0 from (0:inf);
    parameter real f_pole = 350e6 from (0:inf);
    parameter real v_cm = 1.42;

    // offset at code 0, the step of each code bit and of the half-LSB bit
    parameter real v_os0 = -0.06;
    parameter real step5 = 0.064;
    parameter real step4 = 0.032;
    parameter real step3 = 0.016;
    parameter real step2 = 0.008;
    parameter real step1 = 0.004;
    parameter real step0 = 0.002;
    parameter real step_h = 0.001;
    parameter real v_th = 0.9;
    parameter real v_edge = 0.05 from (0:inf);

    real w_low, w_mid, w_high, a1, a3, x, x_peak, rf, lo, lo_norm, code_offset;

    analog function real bit_level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            bit_level = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    // Take the fundamental of tanh(drive*cos) by a 64-point midpoint rule over
    // half a period, the rule that majorband/model_fit.py fits v_sw with.
    analog function real tanh_fundamental;
        input drive;
        real drive;
        integer k;
        real theta, total;
        begin
            total = 0;
            for (k = 0; k < 64; k = k + 1) begin
                theta = `M_PI * (k + 0.5) / 64;
                total = total + tanh(drive * cos(theta)) * cos(theta);
            end
            tanh_fundamental = 2 * total / 64;
        end
    endfunction

    analog begin
        // interpolate the band terms quadratically in the LO frequency
        w_low = (f_lo - f_mid) * (f_lo - f_high) / ((f_low - f_mid) * (f_low - f_high));
        w_mid = (f_lo - f_low) * (f_lo - f_high) / ((f_mid - f_low) * (f_mid - f_high));
        w_high = (f_lo - f_low) * (f_lo - f_mid) / ((f_high - f_low) * (f_high - f_mid));
        a1 = w_low * a1_low + w_mid * a1_mid + w_high * a1_high;
        a3 = w_low * a3_low + w_mid * a3_mid + w_high * a3_high;

        // terminate the RF port
        x = V(rfp, rfn);
        I(rfp, rfn) <+ x / r_in;

        // The cubic is held at its peak beyond the input where its slope
        // reaches zero, so that it compresses and never folds back.
        if (a3 < 0) begin
            x_peak = sqrt(a1 / (-3 * a3));
            if (x > x_peak)
                x = x_peak;
            else if (x < -x_peak)
                x = -x_peak;
        end
        rf = a1 * x + a3 * x * x * x;

        // The quad limits the LO with a switching voltage v_sw. The LO's
        // fundamental is normalised to one at the nominal peak v_lo, so the
        // fitted conversion holds there, and a large v_sw gives a plain product.
        lo_norm = tanh_fundamental(v_lo / v_sw);
        lo = tanh(V(lop, lon) / v_sw) / lo_norm;

        // offset against the trim code
        code_offset = v_os0
            + step5 * bit_level(V(d5), v_th, v_edge)
            + step4 * bit_level(V(d4), v_th, v_edge)
            + step3 * bit_level(V(d3), v_th, v_edge)
            + step2 * bit_level(V(d2), v_th, v_edge)
            + step1 * bit_level(V(d1), v_th, v_edge)
            + step0 * bit_level(V(d0), v_th, v_edge)
            + step_h * bit_level(V(dh), v_th, v_edge);

        // The product of two sines carries half the amplitude at the
        // difference frequency, so the conversion is doubled.
        // output pole on the differential baseband
        I(bb) <+ V(bb) - (2 * rf * lo + code_offset);
        I(bb) <+ ddt(V(bb)) / (2 * `M_PI * f_pole);

        // drive the outputs about their common mode
        V(bbp) <+ v_cm + 0.5 * V(bb);
        V(bbn) <+ v_cm - 0.5 * V(bb);
    end
endmodule
