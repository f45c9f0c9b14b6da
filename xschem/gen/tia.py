from sch import Sch
def tia(P):
    s = Sch("tia")
    for n, d in [("IN","inout"),("FB","inout"),("OUT","out"),("HG","in"),("HGB","in"),("VDD","inout"),("VSS","inout")]:
        s.port(n, d)
    s.mos("MN", "nmos", "OUT", "IN", "VSS", "VSS", P["wn"], "0.13u", P["ngn"], f"inverter NMOS, w {P['wn']} l 0.13u in {P['ngn']} fingers: 1.25 times the first cut's 96 um for gm at ss_cold, where the extracted core (at pre_layout=1) set the fast bandwidth; with MP 3.2 mA at tt, 0.52 at ss_cold, 7.9 at ff_cold")
    s.mos("MP", "pmos", "OUT", "IN", "VDD", "VDD", P["wp"], "0.13u", P["ngp"], f"inverter PMOS, w {P['wp']}: twice MN for VM ~0.6 V at tt, 0.53 V at ss_cold")
    s.res("RH", "FB", "OUT", "1e-6", P["lh"], "high-gain feedback, 4.23 kOhm (w 1 l 16.2): with MSP's well on VDD in this range no SW-OUT junction rolls it off; this length centres zt_high (74 dBohm) on the extracted core over corners and supply and temperature ends")
    s.res("RF", "FB", "SW", "1e-6", P["lf"], "fast leg, 0.92 kOhm (w 1 l 3.3) + Ron(tt) 14 Ohm: RH || (RF + Ron) 0.76 kOhm; 10% under the first cut's leg for bandwidth at ss_cold, the gain it gives up taken by the CTLE's loads")
    s.mos("MSN", "nmos", "SW", "HGB", "OUT", "VSS", P["wsn"], "0.13u", P["ngsn"], "range switch NMOS at the output end of the fast leg (off-side cap on OUT, not on IN); Ron(ss_cold) <= 8% of the leg")
    s.mos("MSP", "pmos", "SW", "HG", "OUT", "WSP", P["wsp"], "0.13u", P["ngsp"], "range switch PMOS, twice MSN, well on its own net WSP (on OUT in the fast range: no body effect): with MSN Ron ~75 Ohm at ss_cold (7% of the leg), ~13 Ohm at tt")
    # MSP's well follows the range: on OUT when the switch is on, on VDD when it is off,
    # so that its SW-side junction is then a cap to AC ground, not one from SW to OUT
    # (through RF it lay across RH, times the loop gain). DC only: they hold the well.
    s.mos("MWO", "pmos", "WSP", "HG", "OUT", "WSP", P["wwo"], "0.13u", 1, "well to OUT in the fast range (HG low), w 2 l 0.13, in MSP's well: near threshold at VSG = VM ~0.53 V (ss_cold) it still brings the well from VDD to within 40 mV of OUT 10 ns after the range change; its few fF hardly load OUT")
    s.mos("MWV", "pmos", "WSP", "HGB", "VDD", "VDD", P["wwv"], "0.13u", 1, "well to VDD in the high-gain range (HGB low), w 1 l 0.13, its own well on VDD (a VDD diffusion in MSP's well would forward-bias it in the fast range): VSG = VDD, the least device holds it")
    if P.get("cf"):
        s.cap("CF", "FB", "OUT", P["cf"], P["cf"], "feedback lead capacitor across RH: phase margin of the high-gain loop at ff_cold")
    s.write("""tia: inverter-based shunt-feedback TIA with a switched rppd feedback network.
HG=1: RH alone (4.23 kOhm), MSP's well WSP on VDD. HG=0, HGB=1: RH in parallel with RF + Ron (0.76 kOhm), WSP on OUT.
FB is the return end of the feedback network; the level above joins it to IN.""")
P = dict(wn="120e-6", ngn=20, wp="240e-6", ngp=40, lh="16.2e-6", lf="3.3e-6", wsn="200e-6", ngsn=40, wsp="400e-6", ngsp=80, wwo="2e-6", wwv="1e-6", cf=None)
if __name__ == "__main__":
    tia(P)
