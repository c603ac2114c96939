`include "constants.vams"
`include "disciplines.vams"

// long-channel EKV current of an nfet with its bulk on VSS
`define channel(beta, n, vt, ut, vg, vd, vs) \
    (2.0 * (n) * (beta) * (ut) * (ut) * (pow(softplus(((vg) - (vt) - (n) * (vs)) / (2.0 * (n) * (ut))), 2) \
        - pow(softplus(((vg) - (vt) - (n) * (vd)) / (2.0 * (n) * (ut))), 2)))

module mixer_va(VDD, VSS, LO_P, LO_N, IF_P, IF_N, RF);
    inout VDD, VSS, LO_P, LO_N, IF_P, IF_N, RF;
    electrical VDD, VSS, LO_P, LO_N, IF_P, IF_N, RF;
    electrical GB_P, GB_N, VBBUF, BUF_P, BUF_N, G1, G2, VB1, VB2;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    endfunction

    // nominal temperature of the parameters, C
    parameter real tnom = 27.0;

    // switches M1 and M2
    parameter real sw_beta = 80m from (0:inf);
    parameter real sw_vth = 0.7;
    parameter real sw_n = 1.3 from [1.0:3.0];
    parameter real sw_cg = 90f from [0:inf);
    parameter real cgp = 0.0 from [0:inf);

    // gate bias: Rb, references MB1 and MB2 fed by Rbs, bypass Cbp
    parameter real rb = 18k from (0:inf);
    parameter real rbs = 29k from (0:inf);
    parameter real ref_beta = 3m from (0:inf);
    parameter real ref_vth = 0.7;
    parameter real cbp = 0.27p from [0:inf);

    // coupling Cc and RF short Cs per side
    parameter real cc = 0.8p from [0:inf);
    parameter real cs = 3.4p from [0:inf);

    // LO buffer M3 and M4 with loads RL, mirror M6 fed by Rref
    parameter real buf_beta = 40m from (0:inf);
    parameter real buf_vth = 0.7;
    parameter real buf_lambda = 0.0 from [0:inf);
    parameter real buf_cout = 0.0 from [0:inf);
    parameter real rl = 1.08k from (0:inf);
    parameter real mirror_beta = 2m from (0:inf);
    parameter real rref = 73k from (0:inf);
    parameter real rbb = 40k from (0:inf);
    parameter real cin = 0.43p from [0:inf);
    parameter real rt = 640 from (0:inf);

    // drive 1 ties G1 to LO_N and G2 to LO_P, for a fixed gate drive
    parameter integer drive = 0 from [0:1];
    parameter real gdrive = 1k from (0:inf);

    // temperature: threshold slope in V/K, mobility exponent
    parameter real kt1 = -1m;
    parameter real ute = -1.5;

    real ut, ratio, shift, mobility;
    real vsw, vref, vbuf;
    real bsw, bref, bbuf, bmir;

    analog begin
        ut = $vt($temperature);
        ratio = $temperature / (tnom + `P_CELSIUS0);
        shift = kt1 * ($temperature - tnom - `P_CELSIUS0);
        mobility = pow(ratio, ute);
        vsw = sw_vth + shift;
        vref = ref_vth + shift;
        vbuf = buf_vth + shift;
        bsw = sw_beta * mobility;
        bref = ref_beta * mobility;
        bbuf = buf_beta * mobility;
        bmir = mirror_beta * mobility;

        // LO termination and buffer input
        I(LO_P, VSS) <+ V(LO_P, VSS) / rt;
        I(LO_N, VSS) <+ V(LO_N, VSS) / rt;
        I(LO_P, GB_P) <+ ddt(cin * V(LO_P, GB_P));
        I(LO_N, GB_N) <+ ddt(cin * V(LO_N, GB_N));
        I(GB_P, VBBUF) <+ V(GB_P, VBBUF) / rbb;
        I(GB_N, VBBUF) <+ V(GB_N, VBBUF) / rbb;

        // buffer bias mirror
        I(VDD, VBBUF) <+ V(VDD, VBBUF) / rref;
        I(VBBUF, VSS) <+ `channel(bmir, sw_n, vbuf, ut, V(VBBUF, VSS), V(VBBUF, VSS), 0.0);

        // common-source stages, which limit at cutoff and in triode
        I(VDD, BUF_P) <+ V(VDD, BUF_P) / rl;
        I(VDD, BUF_N) <+ V(VDD, BUF_N) / rl;
        I(BUF_P, VSS) <+ (1.0 + buf_lambda * V(BUF_P, VSS))
            * `channel(bbuf, sw_n, vbuf, ut, V(GB_P, VSS), V(BUF_P, VSS), 0.0);
        I(BUF_N, VSS) <+ (1.0 + buf_lambda * V(BUF_N, VSS))
            * `channel(bbuf, sw_n, vbuf, ut, V(GB_N, VSS), V(BUF_N, VSS), 0.0);
        I(BUF_P, VSS) <+ ddt(buf_cout * V(BUF_P, VSS));
        I(BUF_N, VSS) <+ ddt(buf_cout * V(BUF_N, VSS));

        // coupling: the LO_N half drives M1 and the LO_P half M2
        I(BUF_N, G1) <+ ddt(cc * V(BUF_N, G1));
        I(BUF_P, G2) <+ ddt(cc * V(BUF_P, G2));

        // gate bias references on their own IF nodes
        I(VDD, VB1) <+ V(VDD, VB1) / rbs;
        I(VDD, VB2) <+ V(VDD, VB2) / rbs;
        I(VB1, IF_P) <+ `channel(bref, sw_n, vref, ut, V(VB1, VSS), V(VB1, VSS), V(IF_P, VSS));
        I(VB2, IF_N) <+ `channel(bref, sw_n, vref, ut, V(VB2, VSS), V(VB2, VSS), V(IF_N, VSS));
        I(VB1, IF_P) <+ ddt(cbp * V(VB1, IF_P));
        I(VB2, IF_N) <+ ddt(cbp * V(VB2, IF_N));
        I(G1, VB1) <+ V(G1, VB1) / rb;
        I(G2, VB2) <+ V(G2, VB2) / rb;
        I(G1, VSS) <+ ddt(cgp * V(G1, VSS));
        I(G2, VSS) <+ ddt(cgp * V(G2, VSS));
        I(G1, LO_N) <+ drive * gdrive * V(G1, LO_N);
        I(G2, LO_P) <+ drive * gdrive * V(G2, LO_P);

        // switch channels, half the gate charge at each end
        I(RF, IF_P) <+ `channel(bsw, sw_n, vsw, ut, V(G1, VSS), V(RF, VSS), V(IF_P, VSS));
        I(RF, IF_N) <+ `channel(bsw, sw_n, vsw, ut, V(G2, VSS), V(RF, VSS), V(IF_N, VSS));
        I(G1, RF) <+ ddt(0.5 * sw_cg * V(G1, RF));
        I(G1, IF_P) <+ ddt(0.5 * sw_cg * V(G1, IF_P));
        I(G2, RF) <+ ddt(0.5 * sw_cg * V(G2, RF));
        I(G2, IF_N) <+ ddt(0.5 * sw_cg * V(G2, IF_N));

        // RF short
        I(IF_P, VSS) <+ ddt(cs * V(IF_P, VSS));
        I(IF_N, VSS) <+ ddt(cs * V(IF_N, VSS));
    end
endmodule
