// INUWEL behavioural model

`include "constants.vams"
`include "disciplines.vams"
`include "ring_fit.vams"

// Smooth logic threshold of an input against its rail
`define logic(v, rail) (0.5 * (1.0 + tanh(((v) / (rail) - 0.5) / 0.05)))

// Word-line driver
//
// Each unit is a pMOS with its gate at VSS and its n-well on VSM. A terminal at
// voltage x sees Vsg = x and a reverse well bias VSM - x, so its overdrive is
// u(x) = x - vt0 - gamma * (VSM - x). In the linear region a unit carries
// beta / 2 * (u(a)^2 - u(b)^2) from terminal a to terminal b. The VSM twins run
// from VSM to wl and the VDD twins from wl to VDD, k of the 15 units are VSM
// twins, and wl settles where
//     k * (u(VSM)^2 - u(wl)^2) = (15 - k) * (u(wl)^2 - u(VDD)^2)
module inuwel_level(sel, wid0, wid1, wid2, wid3, wl, vdd, vsm, vss);
    inout sel, wid0, wid1, wid2, wid3, wl, vdd, vsm, vss;
    electrical sel, wid0, wid1, wid2, wid3, wl, vdd, vsm, vss;

    parameter real vt0 = 0.45 from (0:1.0);         // unit threshold at zero well bias (V)
    parameter real gamma = 0.15 from [-0.5:1.0];    // threshold rise per volt of well bias
    parameter real beta = 60e-6 from (0:inf);       // unit transconductance (A/V^2)
    parameter real g_pulldown = 1e-3 from (0:inf);  // nMOS pull-down while deselected (S)
    parameter real unit_count = 15 from (0:inf);

    real rail, selected, code;
    real u_vsm, u_wl, u_vdd;
    real i_vsm_twins, i_vdd_twins;

    analog begin
        rail = max(V(vdd, vss), 0.1);

        // code from the fuse pins
        code = 1.0 * `logic(V(wid0, vss), rail) + 2.0 * `logic(V(wid1, vss), rail)
             + 4.0 * `logic(V(wid2, vss), rail) + 8.0 * `logic(V(wid3, vss), rail);
        selected = `logic(V(sel, vss), rail);

        // overdrive of each terminal, with its well bias
        u_vsm = max(V(vsm, vss) - vt0, 0.0);
        u_wl = max(V(wl, vss) - vt0 - gamma * V(vsm, wl), 0.0);
        u_vdd = max(V(vdd, vss) - vt0 - gamma * V(vsm, vdd), 0.0);

        // twins in the linear region
        i_vsm_twins = code * beta / 2.0 * (u_vsm * u_vsm - u_wl * u_wl);
        i_vdd_twins = (unit_count - code) * beta / 2.0 * (u_wl * u_wl - u_vdd * u_vdd);

        I(vsm, wl) <+ selected * i_vsm_twins;
        I(wl, vdd) <+ selected * i_vdd_twins;
        I(wl, vss) <+ (1.0 - selected) * g_pulldown * V(wl, vss);
    end
endmodule

// Ring counts over the 128 ns gate
//
// Each count is 128 ns times the ring's frequency. The log of the frequency is a
// quadratic in the nMOS and pMOS strengths (0 at tt, +1 at ff, -1 at ss), with
// slopes in temperature and VDD that move with process, and a square term in VDD. The counts come out as voltages on count_n
// and count_p (1 V a count).
module inuwel_rings(count_n, count_p, vdd, vss);
    inout count_n, count_p, vdd, vss;
    electrical count_n, count_p, vdd, vss;

    parameter real n_strength = 0.0 from [-2:2];
    parameter real p_strength = 0.0 from [-2:2];
    parameter real gate = 128e-9 from (0:inf);

    // nMOS-weighted ring
    parameter real n_f0 = `RING_N_F0 from (0:inf);
    parameter real n_by_n = `RING_N_BY_N;
    parameter real n_by_p = `RING_N_BY_P;
    parameter real n_square = `RING_N_SQUARE;
    parameter real n_cross = `RING_N_CROSS;
    parameter real n_by_temp = `RING_N_BY_TEMP;
    parameter real n_by_vdd = `RING_N_BY_VDD;
    parameter real n_n_temp = `RING_N_N_TEMP;
    parameter real n_p_temp = `RING_N_P_TEMP;
    parameter real n_n_vdd = `RING_N_N_VDD;
    parameter real n_p_vdd = `RING_N_P_VDD;
    parameter real n_vdd_square = `RING_N_VDD_SQUARE;
    parameter real n_temp_vdd = `RING_N_TEMP_VDD;

    // pMOS-weighted ring
    parameter real p_f0 = `RING_P_F0 from (0:inf);
    parameter real p_by_n = `RING_P_BY_N;
    parameter real p_by_p = `RING_P_BY_P;
    parameter real p_square = `RING_P_SQUARE;
    parameter real p_cross = `RING_P_CROSS;
    parameter real p_by_temp = `RING_P_BY_TEMP;
    parameter real p_by_vdd = `RING_P_BY_VDD;
    parameter real p_n_temp = `RING_P_N_TEMP;
    parameter real p_p_temp = `RING_P_P_TEMP;
    parameter real p_n_vdd = `RING_P_N_VDD;
    parameter real p_p_vdd = `RING_P_P_VDD;
    parameter real p_vdd_square = `RING_P_VDD_SQUARE;
    parameter real p_temp_vdd = `RING_P_TEMP_VDD;

    real sn, sp, dt, dv, log_n, log_p;

    analog begin
        sn = n_strength;
        sp = p_strength;
        dt = $temperature - 298.15;
        dv = V(vdd, vss) - 1.0;

        log_n = ln(n_f0) + n_by_n * sn + n_by_p * sp + n_square * (sn * sn + sp * sp) + n_cross * sn * sp
              + (n_by_temp + n_n_temp * sn + n_p_temp * sp) * dt
              + (n_by_vdd + n_n_vdd * sn + n_p_vdd * sp + n_vdd_square * dv + n_temp_vdd * dt) * dv;
        log_p = ln(p_f0) + p_by_n * sn + p_by_p * sp + p_square * (sn * sn + sp * sp) + p_cross * sn * sp
              + (p_by_temp + p_n_temp * sn + p_p_temp * sp) * dt
              + (p_by_vdd + p_n_vdd * sn + p_p_vdd * sp + p_vdd_square * dv + p_temp_vdd * dt) * dv;

        V(count_n, vss) <+ gate * exp(log_n);
        V(count_p, vss) <+ gate * exp(log_p);
    end
endmodule
