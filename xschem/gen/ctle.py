from sch import Sch
# Sizes: pair, tail bias (VBN units, tail w, l, fingers, diode fingers), rppd lengths, peaking cap side.
P = dict(wp="400e-6", lp="0.5e-6", ngp=40,
         nu=5, wt="500e-6", lt="2e-6", ngt=20, ngd=2,
         ls="34.6e-6", lc="5.55e-6", chf="23.5e-6", lrl="3.4e-6", c0="45.0e-6", cu="25.3e-6")
def ctle(P=P):
    s = Sch("ctle")
    for n, d in [("INP","in"),("INN","in"),("OUTP","out"),("OUTN","out"),("EQ0","in"),("EQ1","in"),("EQ2","in"),("VBN","in"),("VDD","inout"),("VSS","inout")]:
        s.port(n, d)
    wt = float(P["wt"]); ngt = P["ngt"]; ngd = P["ngd"]; wf = wt / ngt; lt = float(P["lt"]) * 1e6
    iu = P["nu"] * 11; it = iu * ngt / ngd
    s.mos("M1", "nmos", "OUTN", "INP", "SA", "VSS", P["wp"], P["lp"], P["ngp"],
          "pair, INP side, w 400 l 0.5: moderate inversion at 0.56 mA (tt; gm + gmb 12.2 mS), the same finger and current density as the bias cell's MG1, so its gm tracks 1/R of the rppd; two thirds of the first cut's 600 um at the same density: the sources still sit 0.19 V above VSS at ss_cold, with a third less gate capacitance on the TIA's output; l 0.5 keeps off the halo's raised threshold (l 0.35 at the same W/L raised VGS 30 mV: tail headroom 0.022 V at ss_hot)")
    s.mos("M2", "nmos", "OUTP", "INN", "SB", "VSS", P["wp"], P["lp"], P["ngp"], "pair, INN side, separate instance (own mismatch draw)")
    s.res("RL1", "VDD", "OUTN", "2e-6", P["lrl"], "load 473 Ohm (w 2 l 3.4): 1.5 times the first cut's for the two-thirds pair, and 10% more for the gain RF gave up; output CM VDD-0.27 V at tt; HF gain 2RL/(2/(gm+gmb) + Rs||2ro||Rc) 1.08 at tt, 1.04-1.09 over corners")
    s.res("RL2", "VDD", "OUTP", "2e-6", P["lrl"], "load 473 Ohm, as RL1")
    # low-overdrive tail bias: VBN units -> PMOS mirror -> wide NMOS diode VBT -> tails
    s.mos("MBN", "nmos", "PBT", "VBN", "VSS", "VSS", "2e-6", "2e-6", 1, f"{P['nu']} VBG units (w 2 l 2, {iu} uA at tt, as the bias cell's VBG diode): the tails stay a multiple of the gm-tracking unit; l 2 for output resistance", m=P["nu"])
    s.mos("MBP1", "pmos", "PBT", "PBT", "VDD", "VDD", "48e-6", "3e-6", 12, "PMOS diode on the bias units, w 48 l 3: VSG ~0.55 V at ss_cold leaves the units ~0.5 V; l 3 so that MBP2's larger VSD moves its copy little")
    s.mos("MBP2", "pmos", "VBT", "PBT", "VDD", "VDD", "48e-6", "3e-6", 12, f"PMOS mirror 1:1, {iu} uA into the tail diode (VDS ~0.7 V)")
    s.mos("MBD", "nmos", "VBT", "VBT", "VSS", "VSS", f"{wf*ngd:.4g}", P["lt"], ngd,
          f"tail diode, {ngd} fingers of the tails' kind (w {wf*1e6:.3g} l {lt:g} each, W/L {wf*ngd*1e6/lt:g} in all): {iu} uA at tt, a low VDsat so the tails, {ngt//ngd} times it, keep VDS - VDsat >= 0.05 V at ss_cold and ss_hot")
    s.mos("MT1", "nmos", "SA", "VBT", "VSS", "VSS", P["wt"], P["lt"], ngt,
          f"tail 0.56 mA at tt, {ngt//ngd} x MBD (w {wt*1e6:g} l {lt:g}, {ngt} fingers; its VDS above MBD's adds 3%): VDS-VDsat 0.053 V at ss_hot, 0.061 V at ss_cold; l {lt:g} for ro (~3.8 kOhm: VA ~2 V in weak inversion, hardly more at longer l)")
    s.mos("MT2", "nmos", "SB", "VBT", "VSS", "VSS", P["wt"], P["lt"], ngt, "tail, as MT1, separate instance")
    s.res("RS", "SA", "SB", "1e-6", P["ls"], "Rs 8.9 kOhm (w 1 l 34.6, 1.5 times the first cut's with the pair): with the two tails across it (2 ro ~7.5 kOhm) Rs||2ro ~4.1 kOhm sets the DC gain 2RL/(2/(gm+gmb) + Rs||2ro) ~0.19, boost 5.4-5.7 over corners")
    s.res("RC", "SA", "X", "2e-6", P["lc"], "Rc 750 Ohm (w 2 l 5.55): HF gain 2RL/(2(1+gmb/gm)/gm + Rs||2ro||Rc); boost ~1 + Rs||2ro/Rc; Rs||2ro + Rc sets the zero with Cs")
    s.cap("CHF", "SA", "SB", P["chf"], P["chf"], "0.83 pF (23.5 um) across the sources: zero 1/(2 pi (Rs||Rc) Chf) ~0.28 GHz lifts the gain where the output pole (RL x the pair's drains and the post-amp's input) and the TIA roll off: fast bandwidth 0.80-1.22 GHz over corners on the extracted core")
    s.cap("C0", "X", "SB", P["c0"], P["c0"], "Cs base 3.04 pF (45 um): zero 1/(2 pi (Rs||2ro + Rc) Cs) 9.0 MHz at code 0 (tt)")
    s.cap("C1", "X", "B0", P["cu"], P["cu"], "EQ0 unit 0.96 pF (25.3 um): zero 9.0 -> 4.5 (code 4) -> 3.2 MHz (code 7) at tt; 2.7-10.8 MHz over corners")
    for i in range(2):
        s.cap(f"C2{'ab'[i]}", "X", "B1", P["cu"], P["cu"], f"EQ1 unit {i+1} of 2 (1.9 pF), its own instance")
    for i in range(4):
        s.cap(f"C3{'abcd'[i]}", "X", "B2", P["cu"], P["cu"], f"EQ2 unit {i+1} of 4 (3.8 pF), its own instance")
    s.mos("MS0", "nmos", "B0", "EQ0", "SB", "VSS", "10e-6", "0.13e-6", 2, "EQ0 switch, source near 0.3 V so VGS ~0.8 V: Ron ~60 Ohm, 8% of Rc for the 0.96 pF unit")
    s.mos("MS1", "nmos", "B1", "EQ1", "SB", "VSS", "20e-6", "0.13e-6", 4, "EQ1 switch, twice MS0 for twice the cap (same Ron Cs)")
    s.mos("MS2", "nmos", "B2", "EQ2", "SB", "VSS", "40e-6", "0.13e-6", 8, "EQ2 switch, four times MS0")
    s.write("""ctle: NMOS pair with source degeneration Rs || (Rc + Cs) || Chf, rppd loads, 3-bit cap_cmim trim.
OUTP-OUTN rises with INP-INN. Zero 1/(2 pi (Rs||2ro + Rc) Cs), pole at about boost x zero, boost ~5.
EQ2..EQ0 switch Cs units in: the zero falls as the code rises. Chf lifts the gain near 1 GHz.
Tails: 5 VBG units (the bias cell's gm-tracking line) mirrored into a wide l 2 um NMOS diode (VBT), so the tails keep VDS - VDsat >= 0.05 V at ss_cold.""")
if __name__ == "__main__":
    ctle()
