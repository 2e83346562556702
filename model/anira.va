// Anira bandgap reference: VREF against temperature, supply and trim code.

`include "constants.vams"
`include "disciplines.vams"

module anira(VDDA, VSSA, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF);
    inout VDDA, VSSA, VREF;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDDA, VSSA, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, VREF;
    electrical lnib;            // ln(IB / I0), solved by the simulator
    electrical zero, pole;      // supply path of the loop
    electrical core;            // VREF before its source resistance

    // EMITTER RATIO
    // Q2 is eight units of Q1's size. The ratio is the design's and is never fitted.
    localparam real N = 8.0;
    localparam real I0 = 1e-6;

    // DIODE, ONE npn13G2 UNIT
    parameter real TNOM = 27.0;
    parameter real VG0 = 1.0128;
    parameter real VBE0 = 0.6653;           // at I0 and TNOM
    parameter real XTI = 1.72;
    parameter real KT2 = -3.9e-3;           // 1/K
    parameter real NF = 1.0233;
    parameter real TNF = 1.71e-4;           // 1/K
    parameter real RS = 39.0;               // ohm
    parameter real AREA1 = 1.0 from (0:inf);    // Q1 against one unit
    parameter real AREA2 = 1.0 from (0:inf);    // each Q2 unit against one unit

    // BASE CURRENT OF THE BIAS COPY, AS A SHARE OF Q1's CURRENT
    parameter real KB = 1.6e-3;
    parameter real XKB = 1.9;

    // RESISTORS, R(T) = R (1 + TC1 dT + TC2 dT^2)
    parameter real R1 = 13.78e3 from (0:inf);
    parameter real R1TC1 = 0;
    parameter real R1TC2 = 0;
    parameter real RBASE = 56.8e3 from (0:inf);    // VA to tap 0
    parameter real RBASETC1 = 0;
    parameter real RBASETC2 = 0;
    parameter real RSTEP = 0.874e3 from (0:inf);   // one tap to the next
    parameter real RSTEPTC1 = 0;
    parameter real RSTEPTC2 = 0;
    parameter real RTOP = 27.6e3 from (0:inf);     // tap 63 to VTOP
    parameter real RTOPTC1 = 0;
    parameter real RTOPTC2 = 0;
    parameter real R2B = 139.6e3 from (0:inf);
    parameter real R2BTC1 = 0;
    parameter real R2BTC2 = 0;

    // AMPLIFIER OFFSET, V(VA) - V(VB)
    parameter real VOS0 = 0;
    parameter real VOS1 = 0;                // V/K
    parameter real VOS2 = 0;
    parameter real VOS3 = 0;
    parameter real PSR0 = 0;                // V/V of supply
    parameter real PSR1 = 0;
    parameter real VDD0 = 3.3;

    // SUPPLY-REJECTION SHAPE AND OUTPUT
    parameter real FZ = 1e4 from (0:inf);
    parameter real FP1 = 1e5 from (0:inf);
    parameter real FP2 = 1e7 from (0:inf);
    parameter real ROUT0 = 57e3 from (0:inf);
    parameter real ROUT1 = 0;
    parameter real ROUT2 = 0;

    // TRIM INPUTS
    // There is no VDDD pin, so the pins are compared with a fixed level at half of 1.2 V.
    parameter real VTH = 0.6;

    real code, dt, vt, nft, vos, supply;
    real r1t, rbase, rstep, r2a, r2b, kb;
    real ib, ia, iq1, vbe1, vbe2, dvbe, vref, rout;

    analog function real diode;
        input current, temp, vt, nft;
        real current, temp, vt, nft;
        diode = VG0 * (1 - temp / (TNOM + `P_CELSIUS0)) + VBE0 * temp / (TNOM + `P_CELSIUS0)
                - XTI * vt * ln(temp / (TNOM + `P_CELSIUS0)) + KT2 * vt * (temp - TNOM - `P_CELSIUS0)
                + nft * vt * ln(current / 1e-6) + RS * current;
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
        // The offset follows the supply through the loop's zero and two poles; at DC it is the fitted slope.
        I(zero) <+ V(zero) + ddt(V(zero)) / (`M_TWO_PI * FP1) - V(VDDA, VSSA) - ddt(V(VDDA, VSSA)) / (`M_TWO_PI * FZ);
        I(pole) <+ V(pole) + ddt(V(pole)) / (`M_TWO_PI * FP2) - V(zero);
        supply = V(pole) - VDD0;
        vos = VOS0 + VOS1 * dt + VOS2 * dt * dt + VOS3 * dt * dt * dt + supply * (PSR0 + PSR1 * dt);

        // BRANCH CURRENTS
        // The amplifier holds VA - VB at vos, so VTOP gives R2A IA = R2B IB - vos, and IA is Q1's
        // current with the bias copy's base current added.
        ib = I0 * limexp(V(lnib));
        ia = (r2b * ib - vos) / r2a;
        iq1 = max(ia / (1 + kb), 1e-12);

        // PTAT LOOP
        // R1 carries VBE1 - VBE2 - vos, which is NF VT ln(N) over R1 when the currents are equal.
        vbe1 = diode(iq1 / AREA1, $temperature, vt, nft);
        vbe2 = diode(ib / (N * AREA2), $temperature, vt, nft);
        dvbe = vbe1 - vbe2;
        I(lnib) <+ r1t * ib - (dvbe - vos);

        // OUTPUT TAP
        vref = vbe1 + (rbase + code * rstep) * ia;
        rout = ROUT0 + ROUT1 * code / 63 + ROUT2 * (code / 63) * (code / 63);
        V(core, VSSA) <+ vref;
        I(core, VREF) <+ V(core, VREF) / rout;
    end
endmodule
