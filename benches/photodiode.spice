* The bench photodiode, a bench part of ideal elements: 850 nm light in a
* p-substrate / n-well diode. Ports: cathode, anode, light. light is a control
* voltage against ground: 1 V of light is 1 uA of DC photocurrent at 27 C.
*
* Equations (depth x in um, time in s):
*   light absorbed per um:  (1/La) exp(-x/La),  La = 19 um
*   x < dc = 3 um (n-well plus depletion): collected at once,
*       prompt fraction = 1 - exp(-dc/La) = 14.6 %
*   dc < x < 200 um: minority electrons diffuse,
*       dn/dt = D d2n/dx2 - n/tau + g(x),  n(dc) = 0 (collected),
*       dn/dx = 0 at 200 um (reflecting),
*       D = 30 cm2/s * (T/300 K)^-1.4,  tau = 1 us
*   collected current = prompt + D dn/dx at dc, delivered cathode -> anode.
*
* Ladder (finite volumes): 48 sections (pd_section, inside photodiode) from dc to 200 um,
* widths growing geometrically from h0 = 0.05 um by rg
* (h0*(rg^48 - 1)/(rg - 1) = 197 um), so the first sections resolve the 0.7 um
* diffusion length at 1 GHz. Section k spans edge(k-1)..edge(k); its node nk
* sits at the centre middle(k) and carries the density n.
*   storage       C  = cs * width
*   recombination R  = tau / (cs * width)          (to ground)
*   diffusion     R  = (centre spacing) / (D * cs) (from the node before;
*                      half a width from node 1 to the collecting edge)
*   generation    G  = ilight * (exp(-edge(k-1)/La) - exp(-edge(k)/La)) per V of light
* cs = 0.1 pF/um only scales the node voltages (about 0.2 V per uA); it cancels
* out of every time constant. D follows the simulation temperature through
* `temper` (ngspice re-evaluates parameters that use it whenever the circuit
* temperature is set: .temp, .options temp, or `set temp` before an analysis).
* Ladder resistors carry noisy=0: the ladder is noiseless.
*
* Current scale: ilight is the current of 1 V of light if every carrier were
* collected. The ladder collects 0.7802 of the light at 27 C (paper solution of
* the continuous equations: 0.7805), so ilight = 1 uA / 0.7802 makes 1 V of light
* give 1.000 uA at 27 C; at other temperatures the collected fraction moves with
* D. Pass ilight=1u to read the raw collected fraction as uA per V.
* A light of 0 to 20 V is thus 0 to 20 uA of photocurrent once a run is long
* against the diffusion tail.
* Known answers at 27 C: DC fraction 0.78, -3 dB at 1.92 MHz,
* |H(100 MHz)|/|H(0)| = 0.285, |H(1 GHz)|/|H(0)| = 0.217.

.subckt photodiode cathode anode light ilight={1u/0.7802}
.param absorption_length = 19
+ collection_depth = 3
+ first_width = 0.05
+ width_ratio = 1.1407226301
+ lifetime = 1u
+ cap_per_um = 0.1p
* absorption_length: La (um); collection_depth: dc (um); first_width: h0, the
* first section's width (um); width_ratio: rg, the width ratio of neighbouring
* sections; lifetime: tau (s); cap_per_um: cs (F per um); D is the
* section's diffusivity, below
* edge(k): depth of section k's far edge; middle(k): its centre; width(k): its
* width; absorbed(k): the share of the light absorbed in it
.func edge(k) {collection_depth + first_width*(width_ratio**k - 1)/(width_ratio - 1)}
.func middle(k) {0.5*(edge(k - 1) + edge(k))}
.func width(k) {first_width*width_ratio**(k - 1)}
.func absorbed(k) {exp(-edge(k - 1)/absorption_length) - exp(-edge(k)/absorption_length)}

* One section of the ladder, between the node before it (previous) and its
* own node: spacing is the distance (um) between the two nodes, thickness the
* section's width (um), share the part of the light absorbed in it. The
* diffusion resistor, the node's storage capacitor and recombination resistor
* to ground, and the generation current into the node, per volt of light.
* diffusivity: D in um^2/s (3e9 um^2/s = 30 cm^2/s at 300 K), written here,
* beside the resistor that uses it, so that ngspice keeps it as an expression
* in temper (a parameter in temper is not passed into a subcircuit below).
.subckt pd_section previous node light spacing=1 thickness=1 share=0
.param diffusivity = {3e9*((temper + 273.15)/300)**(-1.4)}
rdiffusion previous node r={spacing/(diffusivity*cap_per_um)} noisy=0
cstorage node 0 {cap_per_um*thickness}
rrecombination node 0 r={lifetime/(cap_per_um*thickness)} noisy=0
ggeneration 0 node light 0 {ilight*share}
.ends pd_section

* junction capacitance
Cj cathode anode 300f
* carriers absorbed above dc: collected at once
Gprompt cathode anode light 0 {ilight*(1 - exp(-collection_depth/absorption_length))}
* diffusion current collected at dc (n = 0 there) goes to the cathode
Vcol n0 0 0
Fcol cathode anode Vcol 1
* the 48 sections; section 1's node sits half its width from the collecting edge
xs1 n0 n1 light pd_section spacing={middle(1) - collection_depth} thickness={width(1)} share={absorbed(1)}
xs2 n1 n2 light pd_section spacing={middle(2) - middle(1)} thickness={width(2)} share={absorbed(2)}
xs3 n2 n3 light pd_section spacing={middle(3) - middle(2)} thickness={width(3)} share={absorbed(3)}
xs4 n3 n4 light pd_section spacing={middle(4) - middle(3)} thickness={width(4)} share={absorbed(4)}
xs5 n4 n5 light pd_section spacing={middle(5) - middle(4)} thickness={width(5)} share={absorbed(5)}
xs6 n5 n6 light pd_section spacing={middle(6) - middle(5)} thickness={width(6)} share={absorbed(6)}
xs7 n6 n7 light pd_section spacing={middle(7) - middle(6)} thickness={width(7)} share={absorbed(7)}
xs8 n7 n8 light pd_section spacing={middle(8) - middle(7)} thickness={width(8)} share={absorbed(8)}
xs9 n8 n9 light pd_section spacing={middle(9) - middle(8)} thickness={width(9)} share={absorbed(9)}
xs10 n9 n10 light pd_section spacing={middle(10) - middle(9)} thickness={width(10)} share={absorbed(10)}
xs11 n10 n11 light pd_section spacing={middle(11) - middle(10)} thickness={width(11)} share={absorbed(11)}
xs12 n11 n12 light pd_section spacing={middle(12) - middle(11)} thickness={width(12)} share={absorbed(12)}
xs13 n12 n13 light pd_section spacing={middle(13) - middle(12)} thickness={width(13)} share={absorbed(13)}
xs14 n13 n14 light pd_section spacing={middle(14) - middle(13)} thickness={width(14)} share={absorbed(14)}
xs15 n14 n15 light pd_section spacing={middle(15) - middle(14)} thickness={width(15)} share={absorbed(15)}
xs16 n15 n16 light pd_section spacing={middle(16) - middle(15)} thickness={width(16)} share={absorbed(16)}
xs17 n16 n17 light pd_section spacing={middle(17) - middle(16)} thickness={width(17)} share={absorbed(17)}
xs18 n17 n18 light pd_section spacing={middle(18) - middle(17)} thickness={width(18)} share={absorbed(18)}
xs19 n18 n19 light pd_section spacing={middle(19) - middle(18)} thickness={width(19)} share={absorbed(19)}
xs20 n19 n20 light pd_section spacing={middle(20) - middle(19)} thickness={width(20)} share={absorbed(20)}
xs21 n20 n21 light pd_section spacing={middle(21) - middle(20)} thickness={width(21)} share={absorbed(21)}
xs22 n21 n22 light pd_section spacing={middle(22) - middle(21)} thickness={width(22)} share={absorbed(22)}
xs23 n22 n23 light pd_section spacing={middle(23) - middle(22)} thickness={width(23)} share={absorbed(23)}
xs24 n23 n24 light pd_section spacing={middle(24) - middle(23)} thickness={width(24)} share={absorbed(24)}
xs25 n24 n25 light pd_section spacing={middle(25) - middle(24)} thickness={width(25)} share={absorbed(25)}
xs26 n25 n26 light pd_section spacing={middle(26) - middle(25)} thickness={width(26)} share={absorbed(26)}
xs27 n26 n27 light pd_section spacing={middle(27) - middle(26)} thickness={width(27)} share={absorbed(27)}
xs28 n27 n28 light pd_section spacing={middle(28) - middle(27)} thickness={width(28)} share={absorbed(28)}
xs29 n28 n29 light pd_section spacing={middle(29) - middle(28)} thickness={width(29)} share={absorbed(29)}
xs30 n29 n30 light pd_section spacing={middle(30) - middle(29)} thickness={width(30)} share={absorbed(30)}
xs31 n30 n31 light pd_section spacing={middle(31) - middle(30)} thickness={width(31)} share={absorbed(31)}
xs32 n31 n32 light pd_section spacing={middle(32) - middle(31)} thickness={width(32)} share={absorbed(32)}
xs33 n32 n33 light pd_section spacing={middle(33) - middle(32)} thickness={width(33)} share={absorbed(33)}
xs34 n33 n34 light pd_section spacing={middle(34) - middle(33)} thickness={width(34)} share={absorbed(34)}
xs35 n34 n35 light pd_section spacing={middle(35) - middle(34)} thickness={width(35)} share={absorbed(35)}
xs36 n35 n36 light pd_section spacing={middle(36) - middle(35)} thickness={width(36)} share={absorbed(36)}
xs37 n36 n37 light pd_section spacing={middle(37) - middle(36)} thickness={width(37)} share={absorbed(37)}
xs38 n37 n38 light pd_section spacing={middle(38) - middle(37)} thickness={width(38)} share={absorbed(38)}
xs39 n38 n39 light pd_section spacing={middle(39) - middle(38)} thickness={width(39)} share={absorbed(39)}
xs40 n39 n40 light pd_section spacing={middle(40) - middle(39)} thickness={width(40)} share={absorbed(40)}
xs41 n40 n41 light pd_section spacing={middle(41) - middle(40)} thickness={width(41)} share={absorbed(41)}
xs42 n41 n42 light pd_section spacing={middle(42) - middle(41)} thickness={width(42)} share={absorbed(42)}
xs43 n42 n43 light pd_section spacing={middle(43) - middle(42)} thickness={width(43)} share={absorbed(43)}
xs44 n43 n44 light pd_section spacing={middle(44) - middle(43)} thickness={width(44)} share={absorbed(44)}
xs45 n44 n45 light pd_section spacing={middle(45) - middle(44)} thickness={width(45)} share={absorbed(45)}
xs46 n45 n46 light pd_section spacing={middle(46) - middle(45)} thickness={width(46)} share={absorbed(46)}
xs47 n46 n47 light pd_section spacing={middle(47) - middle(46)} thickness={width(47)} share={absorbed(47)}
xs48 n47 n48 light pd_section spacing={middle(48) - middle(47)} thickness={width(48)} share={absorbed(48)}
* node n48 ends the ladder at 200 um: no further element (reflecting)
.ends photodiode
