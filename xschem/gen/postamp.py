from sch import Sch
# Sizes: load length, triode PMOS width and length, Rdeg length.
P = dict(lrl="5.55e-6", wpl="6.5e-6", lpl="0.5e-6", ldeg="2.68e-6")
def postamp(P=P):
    s = Sch("postamp")
    for n, d in [("INP","in"),("INN","in"),("OUTP","out"),("OUTN","out"),("VBN","in"),("VDD","inout"),("VSS","inout")]:
        s.port(n, d)
    s.mos("M1", "nmos", "OUTN", "INP", "SA", "VSS", "400e-6", "0.25e-6", 40, "pair, INP side, w 400 l 0.25: gm + gmb 18 mS at 0.83 mA (tt), gm x Rdeg/2 ~3.4; 100 um2 for a sub-mV pair offset")
    s.mos("M2", "nmos", "OUTP", "INN", "SB", "VSS", "400e-6", "0.25e-6", 40, "pair, INN side, separate instance")
    s.res("RL1", "VDD", "OUTN", "3e-6", P["lrl"], "load 500 Ohm (w 3 l 5.55), with MPL1 across it ~400 Ohm at tt: CM VDD-0.31 V at 0.83 mA; IDAC 60 uA moves it 24 mV; w 3 um for matching")
    s.res("RL2", "VDD", "OUTP", "3e-6", P["lrl"], "load 500 Ohm, as RL1")
    s.mos("MPL1", "pmos", "OUTN", "VSS", "VDD", "VDD", P["wpl"], P["lpl"], 1, "triode PMOS across RL1, gate on VSS, w 6.5 l 0.5: ~2.0 kOhm and 0.21 mA at tt. Its Ron rises with temperature (mobility) and falls with supply, so the load lifts the gain hot and at low supply, where the CTLE and this pair lose it (ro falls as their current rises): zt_fast 59.0-61.1 dBohm over corners and crossings")
    s.mos("MPL2", "pmos", "OUTP", "VSS", "VDD", "VDD", P["wpl"], P["lpl"], 1, "triode PMOS across RL2, as MPL1, separate instance")
    s.mos("MT1", "nmos", "SA", "VBN", "VSS", "VSS", "2e-6", "2e-6", 1, "tail 0.83 mA at tt: 75 VBG units (w 2 l 2; l 2 for output resistance)", m=75)
    s.mos("MT2", "nmos", "SB", "VBN", "VSS", "VSS", "2e-6", "2e-6", 1, "tail, as MT1, separate instance", m=75)
    s.res("RDEG", "SA", "SB", "2e-6", P["ldeg"], "Rdeg 381 Ohm (w 2 l 2.68): gain 2RL||Ron/(2/(gm+gmb) + Rdeg + ro term) = 1.32 at tt, 1.21-1.37 over corners and crossings")
    s.cap("CDEG", "SA", "SB", "20e-6", "20e-6", "0.6 pF across Rdeg: zero 1/(2 pi Rdeg Cdeg) ~0.75 GHz against the output pole (RL x 100 fF pin, comparator and IDAC) and the CTLE's")
    s.wire("CW1", "OUTP", "5f", "wire load, output net")
    s.wire("CW2", "OUTN", "5f", "wire load, output net")
    s.wire("CW3", "SA", "3f", "wire load, source net")
    s.wire("CW4", "SB", "3f", "wire load, source net")
    s.write("""postamp: degenerated NMOS pair with rppd loads, each with a triode PMOS across it; gain 2(RL||Ron)/(2/gm + Rdeg) = 1.32, Cdeg across Rdeg lifts it near 1 GHz.
OUTP-OUTN rises with INP-INN; output CM about VDD-0.3 V. The IDAC lands on OUTP/OUTN.""")
if __name__ == "__main__":
    postamp()
