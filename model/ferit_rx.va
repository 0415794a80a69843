// FERIT receiver model

`include "constants.vams"
`include "disciplines.vams"

module ferit_rx(vdd, vss, rf_p, rf_n, lo1_p, lo1_n, lo2i_p, lo2i_n, lo2q_p, lo2q_n,
                out_ip, out_in, out_qp, out_qn);
    inout vdd, vss, rf_p, rf_n, lo1_p, lo1_n, lo2i_p, lo2i_n, lo2q_p, lo2q_n;
    inout out_ip, out_in, out_qp, out_qn;
    electrical vdd, vss, rf_p, rf_n, lo1_p, lo1_n, lo2i_p, lo2i_n, lo2q_p, lo2q_n;
    electrical out_ip, out_in, out_qp, out_qn;

    // Internal states: trap band-pass, IF tank, baseband nodes
    electrical noise_rf, trap_v, trap_i, if_v, if_i, bb_i, bb_q;

    // RF section: gains from the available voltage to the differential IF
    parameter real a_rf = 10 from (0:inf);        // wanted tone, V/V
    parameter real a_image = 0.3 from (0:inf);    // image tone through the trap, V/V
    parameter real iip3_rf = 0.1 from (0:inf);    // V peak, available voltage per tone
    parameter real sign_rf = -1 from [-1:1];      // -1 compressive, +1 expansive
    parameter real r_in = 100 from (0:inf);       // differential input resistance

    // IF mixers: IF differential to baseband differential at the amplifier input
    parameter real a_if = 0.5 from (0:inf);
    parameter real iip3_if = 1 from (0:inf);      // V peak at the IF, per tone
    parameter real sign_if = -1 from [-1:1];

    // Baseband amplifiers: input differential to output differential into the loads
    parameter real a_bb = 4 from (0:inf);
    parameter real iip3_bb = 0.1 from (0:inf);    // V peak at the input, per tone
    parameter real sign_bb = -1 from [-1:1];
    parameter real r_out = 1e3 from (0:inf);      // per side
    parameter real c_out = 1e-12 from [0:inf);    // per side
    parameter real i_out = 0.5e-3 from [0:inf);   // quiescent current per side
    parameter real r_load = 10e3 from (0:inf);    // load the gain was taken into
    parameter real c_load = 1e-12 from [0:inf);

    // Frequencies of the gain measurements and of the filters
    parameter real f_rf = 2.408e9;
    parameter real f_image = 0.792e9;
    parameter real f_lo1 = 1.6e9;
    parameter real f_bb = 8e6;
    parameter real f_tank = 0.808e9 from (0:inf);
    parameter real q_tank = 4 from (0:inf);
    parameter real r_tank = 500 from (0:inf);
    parameter real q_trap = 2 from (0:inf);       // width of the trap's notch
    parameter real f_bb_node = 200e6 from (0:inf);

    // Switching: the LO ports drive the mixers through a tanh, gentle enough
    // that the integration error stays under the third-order products
    parameter real v_lo1 = 0.15 from (0:inf);
    parameter real v_lo2 = 0.3 from (0:inf);

    // Noise: the three terms of the noise factor (front end, IF, baseband)
    parameter real f_lna = 2 from [1:inf);
    parameter real term_if = 0.2 from [0:inf);
    parameter real term_bb = 0.1 from [0:inf);
    parameter real t0 = 290;

    real w_rf, w_image, w_tank, w_if, w_trap, w_bb;
    real trap_rf_re, trap_rf_im, trap_rf, trap_floor, depth, k_trap;
    real tank_re, tank_im, tank_if, gm_rf, l_tank, c_tank;
    real node_bb, k_mix, y_re, y_im, z_out, gm_bb;
    real c3_rf, c3_if, c3_bb;
    real v_rf, x, y, s1, i_rf, v_if, w, s2i, s2q, b_i, b_q, z_i, z_q;

    analog begin
        // Filter shapes at the measurement frequencies
        begin
            w_rf = `M_TWO_PI*f_rf;
            w_image = `M_TWO_PI*f_image;
            w_if = `M_TWO_PI*abs(f_rf - f_lo1);
            w_tank = `M_TWO_PI*f_tank;
            w_bb = `M_TWO_PI*f_bb;

            // Trap: notch at the image, H = 1 - k BP, BP unity at its centre
            w_trap = w_image;
            trap_rf_re = (w_trap*w_trap - w_rf*w_rf);
            trap_rf_im = w_rf*w_trap/q_trap;
            depth = a_image/a_rf;
            trap_floor = depth*abs(trap_rf_re)
                /sqrt(trap_rf_re*trap_rf_re + trap_rf_im*trap_rf_im*(1 - depth*depth));
            k_trap = 1 - trap_floor;
            trap_rf = sqrt(trap_rf_re*trap_rf_re + pow(trap_floor*trap_rf_im, 2))
                /sqrt(trap_rf_re*trap_rf_re + trap_rf_im*trap_rf_im);

            // LNA-mixer transconductance from the RF gain, square-wave LO (2/pi)
            l_tank = r_tank/(w_tank*q_tank);
            c_tank = q_tank/(w_tank*r_tank);
            tank_re = 1/r_tank;
            tank_im = w_if*c_tank - 1/(w_if*l_tank);
            tank_if = 1/sqrt(tank_re*tank_re + tank_im*tank_im);
            gm_rf = a_rf/(2/`M_PI*tank_if);

            // Passive mixer gain behind the baseband node's pole
            node_bb = 1/sqrt(1 + pow(f_bb/f_bb_node, 2));
            k_mix = a_if/(2/`M_PI*node_bb);

            // Amplifier transconductance into its output and the measured load
            y_re = 1/r_out + 1/r_load;
            y_im = w_bb*(c_out + c_load);
            z_out = 1/sqrt(y_re*y_re + y_im*y_im);
            gm_bb = a_bb/z_out;

            // Cubic coefficients from each stage's intercept: IM3 = 3/4 c A^3
            c3_rf = sign_rf*4/(3*iip3_rf*iip3_rf);
            c3_if = sign_if*4/(3*iip3_if*iip3_if);
            c3_bb = sign_bb*4/(3*iip3_bb*iip3_bb);
        end

        // Input termination, and the front end's noise at the available voltage
        I(rf_p, rf_n) <+ V(rf_p, rf_n)/r_in;
        I(noise_rf) <+ V(noise_rf);
        I(noise_rf) <+ white_noise(`P_K*t0*r_in*(f_lna - 1), "front end");
        v_rf = V(rf_p, rf_n) + V(noise_rf);

        // Trap band-pass state: trap_v is BP times the input, trap_i its inductor
        I(trap_v) <+ ddt(V(trap_v))/w_trap + V(trap_v)/q_trap + V(trap_i) - v_rf/q_trap;
        I(trap_i) <+ ddt(V(trap_i))/w_trap - V(trap_v);
        x = (v_rf - k_trap*V(trap_v))/trap_rf;

        // LNA pair, weakly nonlinear, commutated by the LO1 quad into the IF tank
        y = x + c3_rf*x*x*x;
        s1 = tanh(V(lo1_p, lo1_n)/v_lo1);
        i_rf = gm_rf*y*s1;
        I(if_v) <+ -i_rf + V(if_v)/r_tank + c_tank*ddt(V(if_v)) + V(if_i);
        I(if_i) <+ l_tank*ddt(V(if_i)) - V(if_v);
        I(if_v) <+ white_noise(term_if*`P_K*t0*r_in*a_rf*a_rf/(tank_if*tank_if), "if");
        v_if = V(if_v);

        // Passive I and Q mixers with their own cubic, into the baseband nodes
        w = v_if + c3_if*v_if*v_if*v_if;
        s2i = tanh(V(lo2i_p, lo2i_n)/v_lo2);
        s2q = tanh(V(lo2q_p, lo2q_n)/v_lo2);
        I(bb_i) <+ ddt(V(bb_i))/(`M_TWO_PI*f_bb_node) + V(bb_i) - k_mix*w*s2i;
        I(bb_q) <+ ddt(V(bb_q))/(`M_TWO_PI*f_bb_node) + V(bb_q) - k_mix*w*s2q;
        b_i = V(bb_i);
        b_q = V(bb_q);

        // Baseband amplifiers: pMOS current from vdd into load resistors to vss
        z_i = b_i + c3_bb*b_i*b_i*b_i;
        z_q = b_q + c3_bb*b_q*b_q*b_q;
        I(vdd, out_ip) <+ i_out + gm_bb*z_i/2;
        I(vdd, out_in) <+ i_out - gm_bb*z_i/2;
        I(vdd, out_qp) <+ i_out + gm_bb*z_q/2;
        I(vdd, out_qn) <+ i_out - gm_bb*z_q/2;
        I(out_ip, vss) <+ V(out_ip, vss)/r_out + c_out*ddt(V(out_ip, vss));
        I(out_in, vss) <+ V(out_in, vss)/r_out + c_out*ddt(V(out_in, vss));
        I(out_qp, vss) <+ V(out_qp, vss)/r_out + c_out*ddt(V(out_qp, vss));
        I(out_qn, vss) <+ V(out_qn, vss)/r_out + c_out*ddt(V(out_qn, vss));
        I(out_ip, out_in) <+ white_noise(term_bb*`P_K*t0*r_in*pow(a_rf*a_if*a_bb, 2)/(4*z_out*z_out), "baseband");
        I(out_qp, out_qn) <+ white_noise(term_bb*`P_K*t0*r_in*pow(a_rf*a_if*a_bb, 2)/(4*z_out*z_out), "baseband");
    end
endmodule
