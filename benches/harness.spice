* The bench harness of eqtia, shared by the decks (a bench part, not the IP).
* IBIAS: 100 uA from a source with 1 MOhm || 100 fF. OUTP/OUTN: 100 fF each.
* logic_in: a static CMOS input driven through 100 ohm (level 0 or 1 of vdd).
ibias 0 IBIAS 100u
ribias IBIAS 0 1meg
cibias IBIAS 0 100f
cloadp OUTP 0 100f
cloadn OUTN 0 100f

.subckt logic_in OUT level=0
vlev src 0 {level*vdd}
rsrc src OUT 100
.ends logic_in
