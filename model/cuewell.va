// cuewell_model: behavioural model of the cue-well monitor, DAC and buffer (doc/design.md, "The model").
//
//   cuewell_model c0 c1 c2 c3 c4 pw flag tdie vdd vss
//
// c0..c4  code bits (inputs), high near V(vdd), read at V(vdd)/2 by a steep tanh
// pw      the buffered p-well (output, volts against vss): the DAC's tap for the code, plus the buffer's
//         offset, a first-order bandwidth and a slew limit
// flag    the comparator's output, 0 or V(vdd): high when V(A) > V(B), that is when the mirror's rho times
//         the stacks' current (plus itest, sunk from B) exceeds the singles' current, with the comparator's
//         offset (and its hysteresis when hen = 1)
// tdie    the die temperature in degrees Celsius, as a voltage against vss (input)
//
// Currents are those of the whole arrays (m1 singles at A, m2 stacks at B), at PW = V(pw, vss), drains at
// Vd. Each array's leakage has a subthreshold part and a junction part, each of the form A exp(B V) with an
// Arrhenius law for A:
//   Isub = is exp(eas/k (1/T0 - 1/T)) exp(-g (sqrt(phi - Vpw) - sqrt(phi)) / Vt)   body effect over n Ut
//          exp((lam + lamb Vpw) (Vd - vdref))                                     DIBL, its slope moving with PW
//   Ij   = ij exp(eaj/k (1/T0 - 1/T)) exp(bj Vpw)
// singles with the parameters *1, stacks with *2. Their slopes g, phi, lam, lamb, bj move linearly with T
// (the d* parameters, per kelvin). The stack factor s (one single's subthreshold current over one stack's)
// and k (one stack's junction current at B over one single's) follow from them and are what the set point
// rests on: the currents balance where Isub1 (1 - rho'/s) = (rho' k - 1) Ij1, rho' = rho m2/m1.
// Mirror: P2 (diode) carries IB = Isub2 + Ij2 + itest at V(B) = V(vdd) - Vsg(IB), an EKV diode
//   Vsg = vtp + 2 np Vt ln(exp(sqrt(IB/isp)) - 1); P1 sources IP1 = rho IB + i0 into A (i0: the units' own
//   junctions). The singles' drains sit at V(B) when A is at B. The comparator sees
//   V(A) - V(B) = ln(IP1 / IA) / lamA, the voltage by which A rises above B until the singles' DIBL takes
//   the mirrored current (lamA: the singles' DIBL slope, their junction part having none).
//
// Not in the model: the sense nodes' capacitance and settling (the flag follows the currents at once, with
// the comparator's time constant tcmp), the auto-zero, mismatch, supply dependence of the leakage, the
// load's effect on the slew (fitted into 200 pF), noise.
//
// The parameter defaults between the "fit" marks are written by model/fit.py from a fit at tt, 25 C
// (signoff sim signoff/cuewell.toml model --corner tt --at temp=25, then
// python3 model/fit.py --defaults-from RUN/fit.json); the line after "fit: begin" names the run. A bench
// that simulates another corner or temperature gives the model that corner's fit (benches/model.py).

`include "constants.vams"
`include "disciplines.vams"

module cuewell_model(c0, c1, c2, c3, c4, pw, flag, tdie, vdd, vss);
    input c0, c1, c2, c3, c4, tdie;
    output pw, flag;
    inout vdd, vss;
    electrical c0, c1, c2, c3, c4, pw, flag, tdie, vdd, vss;
    electrical xb, q;                              // buffer's output state, comparator's state

    // the bench's test current, sunk from B (benches/monitor.py, TEST_SOURCE)
    parameter real itest = 0 from [0:inf);
    // array sizes (ip/sense_array.sp), not fitted
    parameter real m1 = 78 from (0:inf);
    parameter real m2 = 30 from (0:inf);
    // smoothing of the inputs and the flag, not fitted
    parameter real vbit = 0.02 from (0:inf);      // code bits: tanh width, V
    parameter real vsm = 1e-4 from (0:inf);       // flag: tanh width, V
    parameter real tcmp = 1e-6 from (0:inf);      // flag: time constant, s
    parameter real hen = 0 from [0:1];            // hysteresis on (tester mode) or off (the loop)
    parameter real vdref = 1.2;                   // drain voltage at which is1 and is2 are given, V

    // fit: begin (defaults written by model/fit.py from the fit of
    //  tt, 25 C (arrays and mirror at 25 and 125 C), bench model, run of 2026-12-24 22:33 UTC)
    // singles, whole array
    parameter real is1 = 2.89115e-09;             // subthreshold at 25 C, PW 0, Vd = vdref, A
    parameter real eas1 = 0.460297;               // its activation energy, eV
    parameter real g1 = 0.138845;                 // body effect over n, V^0.5
    parameter real dg1 = 0.000159756;
    parameter real phi1 = 0.22494;                // body effect's potential, V
    parameter real dphi1 = 0.00121155;
    parameter real lam1 = 1.71367;                // DIBL at PW 0: d ln(Isub) / dVd, 1/V
    parameter real dlam1 = -0.00434435;
    parameter real lamb1 = -0.352349;             // DIBL's change with PW, 1/V^2
    parameter real dlamb1 = -0.000526225;
    parameter real ij1 = 7.01445e-13;             // junction at 25 C, PW 0, A
    parameter real eaj1 = 0.956178;               // eV
    parameter real bj1 = -5;                      // 1/V
    parameter real dbj1 = 0.0450938;
    // stacks, whole array
    parameter real is2 = 1.29582e-10;             // subthreshold at 25 C, PW 0, Vd = vdref, A
    parameter real eas2 = 0.512611;               // its activation energy, eV
    parameter real g2 = 0.153689;                 // body effect over n, V^0.5
    parameter real dg2 = 0.000153938;
    parameter real phi2 = 0.256234;               // body effect's potential, V
    parameter real dphi2 = 0.00151101;
    parameter real lam2 = 0.270349;               // DIBL at PW 0: d ln(Isub) / dVd, 1/V
    parameter real dlam2 = 7.1828e-05;
    parameter real lamb2 = -0.0724837;            // DIBL's change with PW, 1/V^2
    parameter real dlamb2 = -0.000699388;
    parameter real ij2 = 1.91248e-13;             // junction at 25 C, PW 0, A
    parameter real eaj2 = 0.974801;               // eV
    parameter real bj2 = -3.32915;                // 1/V
    parameter real dbj2 = 0.0295968;
    // mirror
    parameter real rho = 2;                       // P1 over P2
    parameter real drho = -1.16855e-09;
    parameter real i0 = -1.58324e-17;             // P1 less rho P2 at no input, 25 C, A
    parameter real eai0 = -0.244382;              // eV
    parameter real vtp = 0.768375;                // P2's threshold (EKV), V
    parameter real dvtp = 0.00214105;
    parameter real np = 1.30412;                  // P2's slope factor
    parameter real dnp = 0.00520509;
    parameter real isp = 1.42837e-09;             // P2's specific current, A
    parameter real disp = 0.0637551;              // d ln(isp) / dT, 1/K
    // comparator
    parameter real vos = -0.00317256;             // offset, V(A) - V(B) at the trip, V
    parameter real hys = 0.00493223;              // hysteresis width with hen = 1, V
    // DAC taps, code 0..31, V against vss
    parameter real tap0 = -2.35538e-11;
    parameter real tap1 = -0.0199612;
    parameter real tap2 = -0.0399224;
    parameter real tap3 = -0.0598837;
    parameter real tap4 = -0.0798449;
    parameter real tap5 = -0.0998061;
    parameter real tap6 = -0.119767;
    parameter real tap7 = -0.139729;
    parameter real tap8 = -0.15969;
    parameter real tap9 = -0.179651;
    parameter real tap10 = -0.199612;
    parameter real tap11 = -0.219573;
    parameter real tap12 = -0.239535;
    parameter real tap13 = -0.259496;
    parameter real tap14 = -0.279457;
    parameter real tap15 = -0.299418;
    parameter real tap16 = -0.31938;
    parameter real tap17 = -0.339341;
    parameter real tap18 = -0.359302;
    parameter real tap19 = -0.379263;
    parameter real tap20 = -0.399224;
    parameter real tap21 = -0.419186;
    parameter real tap22 = -0.439147;
    parameter real tap23 = -0.459108;
    parameter real tap24 = -0.479069;
    parameter real tap25 = -0.499031;
    parameter real tap26 = -0.518992;
    parameter real tap27 = -0.538953;
    parameter real tap28 = -0.558914;
    parameter real tap29 = -0.578875;
    parameter real tap30 = -0.598837;
    parameter real tap31 = -0.618798;
    // buffer
    parameter real vosb = 0.000703758;            // offset, V(PW) - tap, V
    parameter real fu = 160503;                   // unity-gain bandwidth, Hz
    parameter real srp = 172026;                  // slew rate rising, V/s
    parameter real srn = 383849;                  // slew rate falling, V/s
    // fit: end

    real T, dT, vt, arr, vpw, vdd_, vth;
    real b0, b1, b2, b3, b4;
    real n0_0, n0_1, n0_2, n0_3, n0_4, n0_5, n0_6, n0_7, n0_8, n0_9, n0_10, n0_11, n0_12, n0_13, n0_14, n0_15;
    real n1_0, n1_1, n1_2, n1_3, n1_4, n1_5, n1_6, n1_7, n2_0, n2_1, n2_2, n2_3, n3_0, n3_1, vdac;
    real g1t, phi1t, lam1t, lamb1t, bj1t, g2t, phi2t, lam2t, lamb2t, bj2t, rhot, vtpt, npt, ispt;
    real body1, body2, isub1, ij1t, isub2, ij2t, s, k, ib, vb, ia, ip1, lama, vab, qt;
    real dv, sr, f;

    analog begin
        // temperature
        T = V(tdie, vss) + `P_CELSIUS0;
        dT = T - 298.15;
        vt = `P_K * T / `P_Q;
        arr = 1 / 298.15 - 1 / T;                  // Arrhenius: exp(Ea/k arr), Ea in eV
        g1t = g1 + dg1 * dT;
        phi1t = phi1 + dphi1 * dT;
        lam1t = lam1 + dlam1 * dT;
        lamb1t = lamb1 + dlamb1 * dT;
        bj1t = bj1 + dbj1 * dT;
        g2t = g2 + dg2 * dT;
        phi2t = phi2 + dphi2 * dT;
        lam2t = lam2 + dlam2 * dT;
        lamb2t = lamb2 + dlamb2 * dT;
        bj2t = bj2 + dbj2 * dT;
        rhot = rho + drho * dT;
        vtpt = vtp + dvtp * dT;
        npt = np + dnp * dT;
        ispt = isp * exp(disp * dT);

        // code bits and the DAC's tree: level k steered by bit k, as the NMOS tree of ip/dac.sp
        // (the threshold's floor keeps a solver's first step, taken with every node at 0, off the steep part)
        vdd_ = V(vdd, vss);
        vth = max(vdd_ / 2, 0.3);
        b0 = 0.5 * (1 + tanh((V(c0, vss) - vth) / vbit));
        b1 = 0.5 * (1 + tanh((V(c1, vss) - vth) / vbit));
        b2 = 0.5 * (1 + tanh((V(c2, vss) - vth) / vbit));
        b3 = 0.5 * (1 + tanh((V(c3, vss) - vth) / vbit));
        b4 = 0.5 * (1 + tanh((V(c4, vss) - vth) / vbit));
        n0_0 = tap0 + b0 * (tap1 - tap0);
        n0_1 = tap2 + b0 * (tap3 - tap2);
        n0_2 = tap4 + b0 * (tap5 - tap4);
        n0_3 = tap6 + b0 * (tap7 - tap6);
        n0_4 = tap8 + b0 * (tap9 - tap8);
        n0_5 = tap10 + b0 * (tap11 - tap10);
        n0_6 = tap12 + b0 * (tap13 - tap12);
        n0_7 = tap14 + b0 * (tap15 - tap14);
        n0_8 = tap16 + b0 * (tap17 - tap16);
        n0_9 = tap18 + b0 * (tap19 - tap18);
        n0_10 = tap20 + b0 * (tap21 - tap20);
        n0_11 = tap22 + b0 * (tap23 - tap22);
        n0_12 = tap24 + b0 * (tap25 - tap24);
        n0_13 = tap26 + b0 * (tap27 - tap26);
        n0_14 = tap28 + b0 * (tap29 - tap28);
        n0_15 = tap30 + b0 * (tap31 - tap30);
        n1_0 = n0_0 + b1 * (n0_1 - n0_0);
        n1_1 = n0_2 + b1 * (n0_3 - n0_2);
        n1_2 = n0_4 + b1 * (n0_5 - n0_4);
        n1_3 = n0_6 + b1 * (n0_7 - n0_6);
        n1_4 = n0_8 + b1 * (n0_9 - n0_8);
        n1_5 = n0_10 + b1 * (n0_11 - n0_10);
        n1_6 = n0_12 + b1 * (n0_13 - n0_12);
        n1_7 = n0_14 + b1 * (n0_15 - n0_14);
        n2_0 = n1_0 + b2 * (n1_1 - n1_0);
        n2_1 = n1_2 + b2 * (n1_3 - n1_2);
        n2_2 = n1_4 + b2 * (n1_5 - n1_4);
        n2_3 = n1_6 + b2 * (n1_7 - n1_6);
        n3_0 = n2_0 + b3 * (n2_1 - n2_0);
        n3_1 = n2_2 + b3 * (n2_3 - n2_2);
        vdac = n3_0 + b4 * (n3_1 - n3_0);

        // buffer: first order with unity-gain bandwidth fu, its rate limited to srp (up) and srn (down)
        // (an operating point solves the linear law: Newton's first steps, taken with the supplies and code
        // bits still at 0, would otherwise land where the tanh is flat)
        dv = vdac + vosb - V(xb, vss);
        sr = 0.5 * (srp + srn) + 0.5 * (srp - srn) * tanh(dv / 1e-3);
        if (analysis("static") || $abstime <= 0)
            f = 2 * `M_PI * fu * dv;
        else
            f = sr * tanh(2 * `M_PI * fu * dv / sr);
        I(xb, vss) <+ 1e-6 * ddt(V(xb, vss)) - 1e-6 * f;
        V(pw, vss) <+ V(xb, vss);

        // the sense arrays at the p-well's own voltage
        vpw = V(pw, vss);
        body1 = sqrt(phi1t - min(vpw, 0.5 * phi1t)) - sqrt(phi1t);
        body2 = sqrt(phi2t - min(vpw, 0.5 * phi2t)) - sqrt(phi2t);
        isub1 = is1 * exp(eas1 / `P_K * `P_Q * arr) * exp(-g1t * body1 / vt);       // at Vd = vdref
        ij1t = ij1 * exp(eaj1 / `P_K * `P_Q * arr) * exp(bj1t * vpw);
        isub2 = is2 * exp(eas2 / `P_K * `P_Q * arr) * exp(-g2t * body2 / vt);
        ij2t = ij2 * exp(eaj2 / `P_K * `P_Q * arr) * exp(bj2t * vpw);
        // B, the mirror's diode node, from the stacks' current: a first guess of B at vdref, then once more
        // at the B so found
        ib = isub2 + ij2t + itest;
        vb = vdd_ - vtpt - 2 * npt * vt * ln(exp(min(sqrt(ib / ispt), 80)) - 1 + 1e-30);
        ib = isub2 * exp((lam2t + lamb2t * vpw) * (vb - vdref)) + ij2t + itest;
        vb = vdd_ - vtpt - 2 * npt * vt * ln(exp(min(sqrt(ib / ispt), 80)) - 1 + 1e-30);
        isub2 = isub2 * exp((lam2t + lamb2t * vpw) * (vb - vdref));
        ib = isub2 + ij2t + itest;
        // the singles with their drains at V(B); the stack factor and k, per unit, at the same drain voltage
        isub1 = isub1 * exp((lam1t + lamb1t * vpw) * (vb - vdref));
        ia = isub1 + ij1t;
        s = (isub1 / m1) / (isub2 / m2);
        k = (ij2t / m2) / (ij1t / m1);
        // the mirror, and how far A must rise above B for the singles to take what P1 sources
        ip1 = rhot * ib + i0 * exp(eai0 / `P_K * `P_Q * arr);
        lama = (lam1t + lamb1t * vpw) * isub1 / ia;
        vab = ln(max(ip1, 1e-30) / ia) / max(lama, 0.01);

        // comparator: state q relaxes with tcmp to the decision on V(A) - V(B), less its offset; with
        // hen = 1 the hysteresis (width hys) holds the side the flag is on, in a transient only (an
        // operating point has no memory: the transistors' .dc loses the hysteresis too)
        if (analysis("static") || $abstime <= 0)
            qt = 0.5 * (1 + tanh((vab - vos) / vsm));
        else
            qt = 0.5 * (1 + tanh((vab - vos + hen * hys * (V(q, vss) - 0.5)) / vsm));
        I(q, vss) <+ 1e-6 * (tcmp * ddt(V(q, vss)) + V(q, vss) - qt);
        V(flag, vss) <+ vdd_ * V(q, vss);
    end
endmodule
