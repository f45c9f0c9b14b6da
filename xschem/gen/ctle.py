from sch import Sch
# Sizes: pair, tail bias (VBN units, tail w, l, fingers, diode fingers), rppd lengths,
# peaking cap side, the two branches' unit cap sides.
P = dict(wp="400e-6", lp="0.5e-6", ngp=40,
         nu=5, wt="500e-6", lt="2e-6", ngt=20, ngd=2,
         ls="21e-6", ll="14e-6", lf="8.4e-6", chf="23.5e-6", lrl="3.6e-6", cul="41.4e-6", cuf="18.3e-6")
def ctle(P=P):
    s = Sch("ctle")
    for n, d in [("INP","in"),("INN","in"),("OUTP","out"),("OUTN","out"),("EQ0","in"),("EQ1","in"),("EQ2","in"),("VBN","in"),("VDD","inout"),("VSS","inout")]:
        s.port(n, d)
    wt = float(P["wt"]); ngt = P["ngt"]; ngd = P["ngd"]; wf = wt / ngt; lt = float(P["lt"]) * 1e6
    iu = P["nu"] * 11; it = iu * ngt / ngd
    s.mos("M1", "nmos", "OUTN", "INP", "SA", "VSS", P["wp"], P["lp"], P["ngp"],
          "pair, INP side, w 400 l 0.5: moderate inversion at 0.56 mA (tt; gm + gmb 12.2 mS), the same finger and current density as the bias cell's MG1, so its gm tracks 1/R of the rppd; two thirds of the first cut's 600 um at the same density: the sources still sit 0.19 V above VSS at ss_cold, with a third less gate capacitance on the TIA's output; l 0.5 keeps off the halo's raised threshold (l 0.35 at the same W/L raised VGS 30 mV: tail headroom 0.022 V at ss_hot)")
    s.mos("M2", "nmos", "OUTP", "INN", "SB", "VSS", P["wp"], P["lp"], P["ngp"], "pair, INN side, separate instance (own mismatch draw)")
    s.res("RL1", "VDD", "OUTN", "2e-6", P["lrl"], "load 500 Ohm (w 2 l 3.6): output CM VDD-0.28 V at tt; with the branches' HF conductance (1.5 mS) it holds zt at 100 MHz as the one-zero equalizer did (60.1 dBohm at tt)")
    s.res("RL2", "VDD", "OUTP", "2e-6", P["lrl"], "load 500 Ohm, as RL1")
    # low-overdrive tail bias: VBN units -> PMOS mirror -> wide NMOS diode VBT -> tails
    s.mos("MBN", "nmos", "PBT", "VBN", "VSS", "VSS", "2e-6", "2e-6", 1, f"{P['nu']} VBG units (w 2 l 2, {iu} uA at tt, as the bias cell's VBG diode): the tails stay a multiple of the gm-tracking unit; l 2 for output resistance", m=P["nu"])
    s.mos("MBP1", "pmos", "PBT", "PBT", "VDD", "VDD", "48e-6", "3e-6", 12, "PMOS diode on the bias units, w 48 l 3: VSG ~0.55 V at ss_cold leaves the units ~0.5 V; l 3 so that MBP2's larger VSD moves its copy little")
    s.mos("MBP2", "pmos", "VBT", "PBT", "VDD", "VDD", "48e-6", "3e-6", 12, f"PMOS mirror 1:1, {iu} uA into the tail diode (VDS ~0.7 V)")
    s.mos("MBD", "nmos", "VBT", "VBT", "VSS", "VSS", f"{wf*ngd:.4g}", P["lt"], ngd,
          f"tail diode, {ngd} fingers of the tails' kind (w {wf*1e6:.3g} l {lt:g} each, W/L {wf*ngd*1e6/lt:g} in all): {iu} uA at tt, a low VDsat so the tails, {ngt//ngd} times it, keep VDS - VDsat >= 0.05 V at ss_cold and ss_hot")
    s.mos("MT1", "nmos", "SA", "VBT", "VSS", "VSS", P["wt"], P["lt"], ngt,
          f"tail 0.56 mA at tt, {ngt//ngd} x MBD (w {wt*1e6:g} l {lt:g}, {ngt} fingers; its VDS above MBD's adds 3%): VDS-VDsat 0.053 V at ss_hot, 0.061 V at ss_cold; l {lt:g} for ro (~3.8 kOhm: VA ~2 V in weak inversion, hardly more at longer l)")
    s.mos("MT2", "nmos", "SB", "VBT", "VSS", "VSS", P["wt"], P["lt"], ngt, "tail, as MT1, separate instance")
    s.res("RS", "SA", "SB", "1e-6", P["ls"], "Rs 5.4 kOhm (w 1 l 21): with the two tails across it (2 ro ~7.5 kOhm) sets the DC conductance, 0.32 mS; the boost over DC is ~4.7 in the network, ~3.6 at the output with 2/gm in series")
    s.res("RSL", "SA", "X", "1e-6", P["ll"], "slow branch, 3.6 kOhm (w 1 l 14): with the slow bank the first zero, 1.1 MHz at code 3 (tt; pole 2.2 MHz), where the photodiode's diffusion current arrives over hundreds of ns; boost ~1.9")
    s.res("RF", "SA", "Y", "2e-6", P["lf"], "fast branch, 1.1 kOhm (w 2 l 8.4): with the fast bank the second zero, ~15 MHz at code 3 (tt; pole ~36 MHz), for the part of the diffusion current that arrives within 3-30 ns; boost ~2.4")
    s.cap("CHF", "SA", "SB", P["chf"], P["chf"], "0.83 pF (23.5 um) across the sources: zero 1/(2 pi (Rs||RSL||RF) Chf) lifts the gain where the output pole (RL x the pair's drains and the post-amp's input) and the TIA roll off: fast bandwidth 0.80-1.23 GHz over corners")
    # Each bank: 5 base units and the trim units 1, 2, 4 (EQ0..EQ2), all one size, so
    # the code scales both zeros alike: from 5 to 12 units (x2.4). A unit is 1.12 times
    # the capacitance that put tt's trim at code 4: tt now keeps code 3, and the
    # corner that wants the most (ff, 1.08 V, 100 C, bcs passives) code 6, not 7.
    for bank, top, bot, side, sw, what in (("L", "X", "B", P["cul"], 10, "slow bank unit, 2.57 pF (41.4 um)"),
                                           ("F", "Y", "F", P["cuf"], 5, "fast bank unit, 0.50 pF (18.3 um)")):
        for i in range(5):
            s.cap(f"C{bank}0{'abcde'[i]}", top, "SB", side, side, f"{what}: base {i+1} of 5" if i == 0 else f"base {i+1} of 5, its own instance")
        for k, n in enumerate((1, 2, 4)):
            for i in range(n):
                s.cap(f"C{bank}{k+1}{'abcd'[i]}", top, f"{bot}{k}", side, side, f"EQ{k} unit {i+1} of {n}" + (": the zero falls as the code rises" if k == i == 0 else ""))
        for k in range(3):
            w, ng = sw * 2 ** k, 2 * 2 ** k
            s.mos(f"M{bank}S{k}", "nmos", f"{bot}{k}", f"EQ{k}", "SB", "VSS", f"{w}e-6", "0.13e-6", ng,
                  f"EQ{k} switch of the {'slow' if bank == 'L' else 'fast'} bank, w {w}: source near 0.3 V so VGS ~0.8 V, Ron ~{600 // sw} Ohm, " + ("under 2% of the branch's 3.6 kOhm" if bank == "L" else "under 11% of the branch's 1.1 kOhm") + (" per unit" if k else ""))
    s.write("""ctle: NMOS pair with source degeneration Rs || (RSL + slow bank) || (RF + fast bank) || Chf, rppd loads.
OUTP-OUTN rises with INP-INN. Two zeros at code 3, tt: ~1.1 MHz (slow branch) and ~15 MHz (fast branch), boost ~1.9 and ~2.4.
EQ2..EQ0 switch units into both banks alike: both zeros fall as the code rises. Chf lifts the gain near 1 GHz.
Tails: 5 VBG units (the bias cell's gm-tracking line) mirrored into a wide l 2 um NMOS diode (VBT), so the tails keep VDS - VDsat >= 0.05 V at ss_cold.""")
if __name__ == "__main__":
    ctle()
