// eqtia: small-signal Verilog-A model of the receiver, photodiode pin to differential output.
//
// One RC node for each pole or zero of the circuit as built, in three stages
// that read like the transistor circuit (each node's equation is one KCL):
//
//   TIA (main inverter TIA, both ranges). PD carries Cin (the inverter's gate
//   and the wiring; the photodiode's own 300 fF is the bench's). The inverter
//   is gm from PD into vt, with go and co at vt (its pole). The feedback is RH
//   and the inverter's Cgd from PD to vt; the fast leg RF runs from PD to the
//   node leg, which the range switch joins to vt in the fast range (HG low);
//   in the high-gain range leg hangs on PD through RF with the open switch's
//   capacitance csw to ground. rl and cl at vt are the equalizer pair's input
//   (its gate capacitance looking into the moving source). vt is the
//   difference of the main and replica outputs, the equalizer's input.
//
//   CTLE (the differential half circuit; element values are the circuit's
//   differential ones). The pair is gm from vt into the source node cs, whose
//   network is the one drawn between the pair's sources: Rs; RSL plus the
//   slow bank's switch resistance to cx, the slow bank (5 + code units of
//   cul) to ground; RF plus the fast bank's switch resistance to cy, the fast
//   bank (5 + code units of cuf); CHF (with the sources' own capacitance,
//   which acts alike); the tails' conductance gt. cgs couples vt to cs; the
//   output ve (the differential output, rising with vt) has the load RL and
//   co (the drains and the post-amp's input) and the pair's cgd back to vt.
//
//   Post-amp: the same half circuit with Rdeg and Cdeg between the sources
//   (its degeneration zero), the load RLP and co (the output pole: pins,
//   comparator and IDAC), cgd; vo is the differential output.
//
// OUTP and OUTN are vcm plus and minus half of vo, driven from the model's
// output node: the bench's pin loads are inside the fitted co of the post-amp
// (the ac deck's 100 fF a pin), so the pins do not load the model again.
// vcal is the calibration: the output offset that the offset loop removes,
// set by the bench from the model's own mean-light operating point.
// Small-signal: PD sits at 0 V; the circuit's operating points, its
// nonlinearity, noise and offset are not modelled. Continuous time only.
// The parameters come from a fit of AC runs of the blocks at each corner
// (eqtia/modelfit.py, eqtia/modelbench.py); the defaults are the fit at tt
// in CI's run of commit 99223c4.
`include "disciplines.vams"

module eqtia_model(PD, OUTP, OUTN, HG, EQ2, EQ1, EQ0, VSS);
    inout PD, OUTP, OUTN, VSS;
    input HG, EQ2, EQ1, EQ0;
    electrical PD, OUTP, OUTN, HG, EQ2, EQ1, EQ0, VSS;
    electrical leg, vt, vl, cs, cx, cy, ve, ps, vo;

    // logic levels on the range and trim pins, and the switch's on-resistance
    parameter real vth = 0.6;
    parameter real ron = 1 from (0:inf);
    // TIA
    parameter real tia_gm = 0.08048 from (0:inf);
    parameter real tia_go = 0.009952 from (0:inf);
    parameter real tia_cin = 5.911e-13 from (0:inf);
    parameter real tia_co = 1.698e-12 from (0:inf);
    parameter real tia_cgd = 2.749e-14 from (0:inf);
    parameter real tia_rf = 980.7 from (0:inf);
    parameter real tia_rh = 4487 from (0:inf);
    parameter real tia_csw = 6.554e-13 from (0:inf);
    parameter real tia_rl = 197.4 from (0:inf);
    parameter real tia_cl = 2.974e-12 from (0:inf);
    // CTLE
    parameter real ctle_gm = 0.01161 from (0:inf);
    parameter real ctle_rs = 7051 from (0:inf);
    parameter real ctle_rsl = 4283 from (0:inf);
    parameter real ctle_rf = 1315 from (0:inf);
    parameter real ctle_rswl = 60 from (0:inf);
    parameter real ctle_rswf = 120 from (0:inf);
    parameter real ctle_cul = 2.234e-12 from (0:inf);
    parameter real ctle_cuf = 4.284e-13 from (0:inf);
    parameter real ctle_chf = 1.072e-12 from (0:inf);
    parameter real ctle_gt = 0.0002632 from (0:inf);
    parameter real ctle_cgs = 1.754e-13 from (0:inf);
    parameter real ctle_rl = 500 from (0:inf);
    parameter real ctle_co = 7.54e-13 from (0:inf);
    parameter real ctle_cgd = 3.395e-13 from (0:inf);
    // post-amp
    parameter real pa_gm = 0.01475 from (0:inf);
    parameter real pa_rdeg = 480 from (0:inf);
    parameter real pa_cdeg = 3.862e-13 from (0:inf);
    parameter real pa_gt = 0.0001 from (0:inf);
    parameter real pa_cgs = 2.356e-13 from (0:inf);
    parameter real pa_rl = 400 from (0:inf);
    parameter real pa_co = 1.347e-13 from (0:inf);
    parameter real pa_cgd = 1.859e-13 from (0:inf);
    // output
    parameter real vcm = 0.9;
    parameter real vcal = 0.0;

    real fast, bank, vgs_ctle, vgs_pa;

    analog begin
        fast = (V(HG, VSS) > vth) ? 0.0 : 1.0;
        bank = 5.0 + ((V(EQ2, VSS) > vth) ? 4.0 : 0.0) + ((V(EQ1, VSS) > vth) ? 2.0 : 0.0)
                    + ((V(EQ0, VSS) > vth) ? 1.0 : 0.0);

        // TIA: input node, feedback, fast leg and range switch, inverter, its load
        I(PD, VSS) <+ ddt(tia_cin * V(PD, VSS));
        I(PD, vt) <+ V(PD, vt) / tia_rh + ddt(tia_cgd * V(PD, vt));
        I(PD, leg) <+ V(PD, leg) / tia_rf;
        I(leg, vt) <+ fast * V(leg, vt) / ron;
        I(leg, VSS) <+ ddt(tia_csw * V(leg, VSS));
        I(vt, VSS) <+ tia_gm * V(PD, VSS) + tia_go * V(vt, VSS) + ddt(tia_co * V(vt, VSS));
        I(vt, vl) <+ V(vt, vl) / tia_rl;
        I(vl, VSS) <+ ddt(tia_cl * V(vl, VSS));

        // CTLE half circuit: the pair's current enters the source node and leaves the output
        vgs_ctle = V(vt, VSS) - V(cs, VSS);
        I(cs, VSS) <+ -ctle_gm * vgs_ctle - ddt(ctle_cgs * vgs_ctle);
        I(cs, VSS) <+ 2.0 * V(cs, VSS) / ctle_rs + ctle_gt * V(cs, VSS) + ddt(2.0 * ctle_chf * V(cs, VSS));
        I(cs, cx) <+ 2.0 * V(cs, cx) / (ctle_rsl + ctle_rswl);
        I(cx, VSS) <+ ddt(2.0 * bank * ctle_cul * V(cx, VSS));
        I(cs, cy) <+ 2.0 * V(cs, cy) / (ctle_rf + ctle_rswf);
        I(cy, VSS) <+ ddt(2.0 * bank * ctle_cuf * V(cy, VSS));
        I(ve, VSS) <+ -ctle_gm * vgs_ctle + V(ve, VSS) / ctle_rl + ddt(ctle_co * V(ve, VSS))
                      + ddt(ctle_cgd * (V(vt, VSS) + V(ve, VSS)));

        // post-amp half circuit: degeneration Rdeg || Cdeg, output pole
        vgs_pa = V(ve, VSS) - V(ps, VSS);
        I(ps, VSS) <+ -pa_gm * vgs_pa - ddt(pa_cgs * vgs_pa);
        I(ps, VSS) <+ 2.0 * V(ps, VSS) / pa_rdeg + pa_gt * V(ps, VSS) + ddt(2.0 * pa_cdeg * V(ps, VSS));
        I(vo, VSS) <+ -pa_gm * vgs_pa + V(vo, VSS) / pa_rl + ddt(pa_co * V(vo, VSS))
                      + ddt(pa_cgd * (V(ve, VSS) + V(vo, VSS)));

        // differential output about vcm, less the calibration's offset
        V(OUTP, VSS) <+ vcm + 0.5 * (V(vo, VSS) - vcal);
        V(OUTN, VSS) <+ vcm - 0.5 * (V(vo, VSS) - vcal);
    end
endmodule
