from sch import Sch
# Sizes: the VBN loop's resistor length; the VBG loop's resistor length and its output mirror width.
P = dict(lb="33e-6", lg="3.7e-6", wgo="9.6e-6")
def bias(P=P):
    s = Sch("bias")
    for n, d in [("IBIAS","in"),("VBN","out"),("VBD","out"),("VBG","out"),("VDD","inout"),("VSS","inout")]:
        s.port(n, d)
    # VBN loop: constant-gm in strong inversion, for the comparator's tails and the IDAC (VBD)
    s.mos("MN1", "nmos", "VBN", "VBN", "VSS", "VSS", "1e-6", "1e-6", 1, "reference diode, 2 VBN units at 20 uA: VBN itself", m=2)
    s.mos("MN2", "nmos", "PB", "VBN", "NR", "VSS", "1e-6", "1e-6", 1, "4x MN1 (K = 4) over RB: gm(MN1) = 2(1-1/sqrt K)/RB = 1/RB", m=8)
    s.res("RB", "NR", "VSS", "1e-6", P["lb"], "RB 8.6 kOhm rppd (sets 10 uA per VBN unit at tt): gm of the reference = 1/RB")
    s.mos("MP1", "pmos", "VBN", "PB", "VDD", "VDD", "8e-6", "1e-6", 2, "PMOS mirror into MN1, l 1 um for output resistance")
    s.mos("MP2", "pmos", "PB", "PB", "VDD", "VDD", "8e-6", "1e-6", 2, "PMOS diode on MN2, as MP1")
    s.mos("MP3", "pmos", "VBD", "PB", "VDD", "VDD", "1.37e-6", "1e-6", 1, "3.8 uA (0.19 of MP2) into the VBD diode")
    s.mos("MN3", "nmos", "VBD", "VBD", "VSS", "VSS", "1e-6", "4e-6", 1, "VBD diode: 4 IDAC units (w 1 l 4) at 0.95 uA each", m=4)
    # VBG loop: constant-gm built from slices of the CTLE pair, for the CTLE's and post-amp's tails
    s.mos("MG1", "nmos", "G1", "G1", "VSS", "VSS", "40e-6", "0.5e-6", 4,
          "reference diode, 4 fingers of the CTLE pair's kind (w 10 l 0.5 each) at the pair's current density: its gm/Id follows the pair's at every corner")
    s.mos("MG2", "nmos", "D2", "G1", "NG", "VSS", "80e-6", "0.5e-6", 8, "8 fingers as MG1's (K = 2) over RG: with K = 2, gm(MG1) x RG lies near K - 1 in weak and in strong inversion alike (ln K = 0.69, 2(1 - 1/sqrt K) = 0.59), so it moves little as the inversion level changes with temperature (K = 4: 1.39 against 1.0)")
    s.res("RG", "NG", "VSS", "2e-6", P["lg"], "RG 513 Ohm rppd (w 2 l 3.7): gm(MG1) x RG ~0.57, 46 uA in MG1 at tt; the pairs' gm then follows 1/R of the same rppd, so gm x R holds over corners")
    s.mos("MGC1", "nmos", "G1C", "G1C", "G1", "VSS", "40e-6", "0.5e-6", 4, "cascode diode on MG1, as MG1: its gate sets MGC2's, so MG2's drain sits at MG1's VDS (no DIBL error in K)")
    s.mos("MGC2", "nmos", "PG", "G1C", "D2", "VSS", "80e-6", "0.5e-6", 8, "cascode on MG2, as MG2: holds MG2's VDS at MG1's over supply")
    s.mos("MGP1", "pmos", "G1C", "PG", "VDD", "VDD", "24e-6", "3e-6", 6, "PMOS mirror into MGC1 and MG1, l 3 um: its VSD differs from MGP2's by up to 0.25 V over supply")
    s.mos("MGP2", "pmos", "PG", "PG", "VDD", "VDD", "24e-6", "3e-6", 6, "PMOS diode on MGC2 and MG2, as MGP1")
    s.mos("MGP3", "pmos", "VBG", "PG", "VDD", "VDD", P["wgo"], "3e-6", 2, "copy of the loop current into the VBG diode, w 9.6 l 3: 22 uA at tt (11 uA a unit)")
    s.mos("MNG", "nmos", "VBG", "VBG", "VSS", "VSS", "2e-6", "2e-6", 1, "VBG diode: 2 w 2 l 2 units (l 2 for output resistance), which the CTLE and post-amp tails copy", m=2)
    s.mos("MNS1", "nmos", "IBIAS", "IBIAS", "VSS", "VSS", "1e-6", "1e-6", 1, "IBIAS diode, 10 units: 100 uA near 0.5 V", m=10)
    s.mos("MNS2", "nmos", "PB", "IBIAS", "VSS", "VSS", "1e-6", "4e-6", 1, "start-up and trim: ~2.5 uA of IBIAS always drawn from PB, so the zero-current state does not exist; MN1 carries it on top of MN2's current")
    s.mos("MSP", "pmos", "SX", "VSS", "VDD", "VDD", "1e-6", "20e-6", 1, "start-up sense pull-up, w 1 l 20: under 1 uA, far below what MSN sinks once the loop runs")
    s.mos("MSN", "nmos", "SX", "VBG", "VSS", "VSS", "2e-6", "2e-6", 1, "start-up sense, a VBG unit (11 uA once running): pulls SX low and turns MSU off")
    s.mos("MSU", "nmos", "PG", "SX", "VSS", "VSS", "1e-6", "1e-6", 1, "start-up of the VBG loop: pulls PG low only while the loop is off, so it adds no current to the loop's K")
    s.cap("CB", "VBN", "VSS", "20e-6", "20e-6", "VBN decoupling 0.6 pF against the mirrored tails' drain coupling")
    s.cap("CG", "VBG", "VSS", "20e-6", "20e-6", "VBG decoupling 0.6 pF, as CB")
    s.wire("CW1", "VBN", "20f", "wire load, VBN spans core, post-amp, comp and IDAC")
    s.wire("CW2", "PB", "3f", "wire load, PMOS gate net")
    s.wire("CW3", "VBG", "20f", "wire load, VBG spans core and post-amp")
    s.wire("CW4", "PG", "3f", "wire load, PMOS gate net")
    s.write("""bias: two constant-gm (beta-multiplier) loops. VBN's is started by IBIAS (a fixed ~2.5 uA share of IBIAS drawn from PB); VBG's by MSU, on only while VBG is off.
VBN: gm of a w 1 l 1 NMOS = 1/RB; a w 1 l 1 unit sinks 10 uA at tt (comparator tails); VBD: a w 1 l 4 unit sinks 0.95 uA (IDAC).
VBG: gm of a slice of the CTLE pair = c(K)/RG; a w 1 l 1 unit on VBG carries the current that keeps the pairs' gm x R fixed.""")
if __name__ == "__main__":
    bias()
