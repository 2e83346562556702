// Anira bandgap reference: VREF against temperature, supply and trim code.

`include "constants.vams"
`include "disciplines.vams"

module anira(VDDA, VSSA, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF);
    inout VDDA, VSSA, VREF;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDDA, VSSA, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF;
    electrical lnib;                // ln(IB / I0), solved by the simulator
    electrical state1, state2, state3, state4, state5, state6, state7;     // supply path, s^0 to s^6
    electrical shape, load;         // supply response at the pin, then with the load pole taken out
    electrical core;                // VREF before its source resistance

    // The defaults are the model bench's fit at tt on the extracted core.

    // EMITTER RATIO
    // Q2 is eight units of Q1's size. The ratio is the design's and is never fitted.
    localparam real N = 8.0;
    localparam real I0 = 1e-6;

    // DIODE, ONE npn13G2 UNIT
    parameter real TNOM = 27.0;                     // C
    parameter real VG0 = 1.0108052;
    parameter real VBE0 = 0.66531411;               // at I0 and TNOM
    parameter real XTI = 1.8844174;
    parameter real KT2 = -0.0036248425;             // 1/K
    parameter real NF = 1.0233899;
    parameter real TNF = 0.00016884014;             // 1/K
    parameter real RS = 29.279056;                  // ohm
    parameter real AREA1 = 1.0 from (0:inf);        // Q1 against one unit
    parameter real AREA2 = 1.0 from (0:inf);        // each Q2 unit against one unit

    // BASE CURRENT OF THE BIAS COPY, AS A SHARE OF THE Q2 BRANCH'S CURRENT
    parameter real KB = 0.0013273606;
    parameter real XKB = 1.9718808;

    // RESISTORS, R (1 + TC1 dT + TC2 dT^2)
    parameter real R1 = 13766.384 from (0:inf);
    parameter real R1TC1 = 0.00016381777;
    parameter real R1TC2 = 4.3754318e-07;
    parameter real RBASE = 56817.309 from (0:inf);  // VA to tap 0
    parameter real RBASETC1 = 0.00016309079;
    parameter real RBASETC2 = 3.9750631e-07;
    parameter real RSTEP = 874.92881 from (0:inf);  // one tap to the next
    parameter real RSTEPTC1 = 0.00012519231;
    parameter real RSTEPTC2 = 3.8398305e-07;
    parameter real RTOP = 27535.645 from (0:inf);   // tap 63 to VTOP
    parameter real RTOPTC1 = 0.00016430478;
    parameter real RTOPTC2 = 3.9796475e-07;
    parameter real R2B = 139428.66 from (0:inf);
    parameter real R2BTC1 = 0.00016392825;
    parameter real R2BTC2 = 3.9786856e-07;

    // AMPLIFIER OFFSET, V(VA) - V(VB), AT VDD0
    parameter real VOS0 = -3.7119157e-06;
    parameter real VOS1 = 6.4814207e-09;            // V/K
    parameter real VOS2 = -7.6779576e-11;
    parameter real VOS3 = -1.8158597e-12;

    // SUPPLY RESPONSE AND OUTPUT
    // VREF moves by N(s) / D(s) per volt of VDDA about VDD0, with s = j f / 1 MHz, D(0) = 1, and
    // the numerator N = NA + (code / 63) NB. PSR0 and PSR1 are NA and NB at s = 0.
    localparam real FSCALE = 1e6;
    parameter real VDD0 = 3.3;
    parameter real PSR0 = 4.443862e-05;
    parameter real PSR1 = 3.8468932e-05;
    parameter real SA1 = 1.2154288;
    parameter real SA2 = 4.283182;
    parameter real SA3 = 7.8307525;
    parameter real SA4 = 2.184265;
    parameter real SA5 = 0.093719735;
    parameter real SA6 = 0.0022521367;
    parameter real SA7 = 3.3549549e-06;
    parameter real SB1 = 1.0703328;
    parameter real SB2 = 3.7269358;
    parameter real SB3 = 4.4115024;
    parameter real SB4 = 2.6972572;
    parameter real SB5 = 0.21351515;
    parameter real SB6 = -2.4551182e-05;
    parameter real SB7 = -1.9504756e-07;
    parameter real SD1 = 17.189694;
    parameter real SD2 = 52.234391;
    parameter real SD3 = 105.08089;
    parameter real SD4 = 96.975748;
    parameter real SD5 = 15.346257;
    parameter real SD6 = 0.6217483;
    parameter real SD7 = 0.0030245246 exclude 0;
    parameter real CLOAD = 10e-12 from (0:inf);     // F, the load that the response was fitted into
    parameter real ROUT0 = 57362.242 from (0:inf);  // ohm, at code 0
    parameter real ROUT1 = 11411.924;
    parameter real ROUT2 = -32325.808;

    // TRIM INPUTS
    // There is no VDDD pin, so each pin is compared with half of the nominal 1.2 V.
    parameter real VTH = 0.6;

    real code, share, dt, vt, nft, vos, drive, top, supply;
    real r1t, rbase, rstep, r2a, r2b, kb;
    real ib, ir2a, ia, iq1, vbe1, vbe2, dvbe, vref, rout;

    analog function real diode;
        input current, temp, vt, nft;
        real current, temp, vt, nft;
        diode = VG0 * (1 - temp / (TNOM + `P_CELSIUS0)) + VBE0 * temp / (TNOM + `P_CELSIUS0)
                - XTI * vt * ln(temp / (TNOM + `P_CELSIUS0)) + KT2 * vt * (temp - TNOM - `P_CELSIUS0)
                + nft * vt * ln(current / I0) + RS * current;
    endfunction

    analog begin
        // TRIM CODE
        code = (V(TRIM0, VSSA) > VTH ? 1 : 0) + (V(TRIM1, VSSA) > VTH ? 2 : 0)
             + (V(TRIM2, VSSA) > VTH ? 4 : 0) + (V(TRIM3, VSSA) > VTH ? 8 : 0)
             + (V(TRIM4, VSSA) > VTH ? 16 : 0) + (V(TRIM5, VSSA) > VTH ? 32 : 0);

        // TEMPERATURE TERMS
        dt = $temperature - (TNOM + `P_CELSIUS0);
        vt = $vt;
        nft = NF * (1 + TNF * dt);
        r1t = R1 * (1 + R1TC1 * dt + R1TC2 * dt * dt);
        rbase = RBASE * (1 + RBASETC1 * dt + RBASETC2 * dt * dt);
        rstep = RSTEP * (1 + RSTEPTC1 * dt + RSTEPTC2 * dt * dt);
        r2a = rbase + 63 * rstep + RTOP * (1 + RTOPTC1 * dt + RTOPTC2 * dt * dt);
        r2b = R2B * (1 + R2BTC1 * dt + R2BTC2 * dt * dt);
        kb = KB * pow($temperature / (TNOM + `P_CELSIUS0), XKB);

        // SUPPLY PATH
        // The states hold X, sX ... s^6 X with D(s) X = VDDA - VDD0, so N(s) X is the response.
        // The response was fitted into CLOAD, so a zero at ROUT CLOAD cancels the pole that ROUT
        // and that load add again at the pin.
        share = code / 63;
        rout = ROUT0 + ROUT1 * share + ROUT2 * share * share;
        drive = V(VDDA, VSSA) - VDD0;
        I(state1) <+ ddt(V(state1)) / (`M_TWO_PI * FSCALE) - V(state2);
        I(state2) <+ ddt(V(state2)) / (`M_TWO_PI * FSCALE) - V(state3);
        I(state3) <+ ddt(V(state3)) / (`M_TWO_PI * FSCALE) - V(state4);
        I(state4) <+ ddt(V(state4)) / (`M_TWO_PI * FSCALE) - V(state5);
        I(state5) <+ ddt(V(state5)) / (`M_TWO_PI * FSCALE) - V(state6);
        I(state6) <+ ddt(V(state6)) / (`M_TWO_PI * FSCALE) - V(state7);
        top = (drive - V(state1) - SD1 * V(state2) - SD2 * V(state3) - SD3 * V(state4) - SD4 * V(state5)
               - SD5 * V(state6) - SD6 * V(state7)) / SD7;
        I(state7) <+ ddt(V(state7)) / (`M_TWO_PI * FSCALE) - top;
        supply = (PSR0 + share * PSR1) * V(state1) + (SA1 + share * SB1) * V(state2)
               + (SA2 + share * SB2) * V(state3) + (SA3 + share * SB3) * V(state4)
               + (SA4 + share * SB4) * V(state5) + (SA5 + share * SB5) * V(state6)
               + (SA6 + share * SB6) * V(state7) + (SA7 + share * SB7) * top;
        I(shape) <+ V(shape) - supply;
        I(load) <+ V(load) - V(shape) - ddt(V(shape)) * rout * CLOAD;
        vos = VOS0 + VOS1 * dt + VOS2 * dt * dt + VOS3 * dt * dt * dt;

        // BRANCH CURRENTS
        // The amplifier holds VA - VB at vos, so VTOP gives R2A IR2A = R2B IB - vos. R2A carries
        // Q1's current IA and the bias copy's base current KB IB.
        ib = I0 * limexp(V(lnib));
        ir2a = (r2b * ib - vos) / r2a;
        ia = ir2a - kb * ib;
        iq1 = max(ia, 1e-12);

        // PTAT LOOP
        // R1 takes VBE1 - VBE2 - vos, so IB is NF VT ln(N) over R1 when the branch currents are
        // equal and the offset is zero.
        vbe1 = diode(iq1 / AREA1, $temperature, vt, nft);
        vbe2 = diode(ib / (N * AREA2), $temperature, vt, nft);
        dvbe = vbe1 - vbe2;
        I(lnib) <+ r1t * ib - (dvbe - vos);

        // OUTPUT TAP
        vref = vbe1 + (rbase + code * rstep) * ir2a + V(load);
        V(core, VSSA) <+ vref;
        I(core, VREF) <+ V(core, VREF) / rout;
    end
endmodule
