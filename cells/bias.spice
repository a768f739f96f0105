* bias: Kaudro's bias block: a beta-multiplier (constant-gm) current reference with
* an rppd resistor, its start-up circuit, the stage-3 cascode bias and the soft start.
* Ports: vin gnd pb vcas iss
*   pb:   gate of the PMOS current sources (source and bulk at vin). Contract: an
*         sg13_hv_pmos W/L = 4u/2u, ng = 1, with its drain at vin - 0.3 V or lower,
*         carries 1.0 uA at tt. pb is a PMOS diode to vin, so it moves with vin.
*   vcas: gate of stage 3's cascode MN6, an NMOS threshold plus about 0.4 V.
*   iss:  the soft-start node ss (kaudro_loop names it ss): a MIM capacitor charged
*         by 0.1 uA once the reference runs, held at ground while it does not.
*
* Reference: MN1 (1x) and MN2 (8x, with R in its source) below the PMOS mirror
* MP1/MP2. MN1 and MN2 sit in weak to moderate inversion, so the current is about
* UT*ln(8)/R: 1.0 uA at tt, rising with temperature (0.73 uA at ss, -40 C; 1.45 uA
* at ff, 125 C, rppd bcs).
* Start-up: nst is high while the reference is off ("bias not running"): MSU pulls
* pb down to start the loop and MDIS holds ss at ground. nst is pulled up by a long
* PMOS (slow supply ramps) and by a MIM capacitor from vin (fast ramps); once the
* reference runs, MDET (a copy of MN1) pulls nst to ground.
* Block current at tt, 3.6 V: 3.3 uA (reference 2, vcas 1, soft start 0.1, start-up
* pull-up 0.06).
* Estimated wire loads (until drawn): 10 fF on each inner net.
.subckt bias vin gnd pb vcas iss
*
* ---- beta multiplier ----
* MP1: the pb diode, the 4u/2u unit itself, so every 4u/2u source copies 1:1
xmp1 pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MP2: equal to MP1, so that K = 8 comes from the NMOS pair alone
xmp2 ng pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MN1: W/L = 10u/4u, weak to moderate inversion at 1 uA (VGS about 0.6 V at tt);
* L = 4 um halves the line sensitivity of L = 2 um (4 % from 1.6 to 3.6 V)
xmn1 ng ng gnd gnd sg13_hv_nmos w=10u l=4u ng=1
* MN2: 8 x MN1, eight fingers of MN1's width (common-centroid with MN1 when drawn)
xmn2 pb ng nr gnd sg13_hv_nmos w=80u l=4u ng=8
* R: four rppd segments w = 1 um, l = 80 um, about 83 kOhm: 1.0 uA at tt
xr1 nr nr1 gnd rppd w=1u l=80u
xr2 nr1 nr2 gnd rppd w=1u l=80u
xr3 nr2 nr3 gnd rppd w=1u l=80u
xr4 nr3 gnd gnd rppd w=1u l=80u
* CPB: 0.34 pF from pb to vin (MINUS, the lower plate, on vin): pb follows a fast
* vin step against MN2's drain and the wiring capacitance to ground
xcpb pb vin cap_cmim w=15u l=15u
*
* ---- cascode bias ----
* MPC: one 4u/2u unit, 1 uA
xmpc vcas pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MNC: diode, W/L = 1u/10u: long L so that it tracks MN6's threshold; about 0.4 V
* of overdrive at 1 uA puts vcas near 1.08 V at tt
xmnc vcas vcas gnd gnd sg13_hv_nmos w=1u l=10u ng=1
* CCAS: 0.94 pF to ground: holds vcas against MN6's gate-drain capacitance to the
* pass gate, and holds the start-up pull-up's gate low during a fast vin ramp
xccas vcas gnd cap_cmim w=25u l=25u
*
* ---- start-up ----
* MPU1: the pull-up of nst, W/L = 0.45u/400u (one serpentine gate) with its gate on
* vcas: on while vcas = 0 (reference off); 55 nA at tt, 3.6 V once vcas is up (78 nA
* at ff, -40 C)
xmpu1 npu vcas vin vin sg13_hv_pmos w=0.45u l=400u ng=1
* CPU: 1.1 pF from npu to vin (MINUS): MPU1's channel (0.8 pF of gate) empties
* into npu when vcas rises; without it npu fell to -4.4 V, 8 V below vin
xcpu npu vin cap_cmim w=27u l=27u
* MPU2: gate on gnd, holds npu at least a threshold above nst, so that MPU1 sees
* at most about 2 V of VDS at vin = 3.6 V
xmpu2 nst gnd npu vin sg13_hv_pmos w=0.45u l=10u ng=1
* MDET: 2u/4u, a 0.2 x copy of MN1 (0.15 uA at ss, -40 C): pulls nst to ground
* against the pull-up (2.4 x margin at ss, -40 C, 3.6 V)
xmdet nst ng gnd gnd sg13_hv_nmos w=2u l=4u ng=1
* CK: 0.49 pF from vin (MINUS) to nst: on a fast ramp nst follows vin at once; with
* MDET's 0.2 uA it sets about 2 us of release delay, so MDIS finishes discharging ss
xck nst vin cap_cmim w=18u l=18u
* MSU: 2u/1u, pulls pb down while nst is high and starts the loop
xmsu pb nst gnd gnd sg13_hv_nmos w=2u l=1u ng=1
* MDIS: 10u/1u, discharges ss (9.6 pF) from a few hundred mV within a microsecond
* while nst is high: a quick power cycle starts the ramp again from 0 V
xmdis iss nst gnd gnd sg13_hv_nmos w=10u l=1u ng=1
*
* ---- soft start ----
* MSS: 1u/5u, a tenth of the unit: 0.1 uA at tt
xmss nss pb vin vin sg13_hv_pmos w=1u l=5u ng=1
* MSS2: gate on gnd, holds nss a threshold above ground, so that MSS sees at most
* vin - 1 V while ss is held at 0 (3.6 V across one device otherwise)
xmss2 iss gnd nss vin sg13_hv_pmos w=1u l=1u ng=1
* CSS: 80 um square, 9.6 pF: 0 to 0.4 V in about 35 us at 0.1 uA
xcss iss gnd cap_cmim w=80u l=80u
* MCL1/MCL2: two long-L NMOS diodes stop ss at 2 VGS (1.2 V at ff, 125 C; 1.65 V
* at ss, -40 C), far above VREF, so that MDIS and CSS never see more than 3.3 V;
* at ss = 0.4 V they carry under 1 nA
xmcl1 iss iss ncl gnd sg13_hv_nmos w=1u l=4u ng=1
xmcl2 ncl ncl gnd gnd sg13_hv_nmos w=1u l=4u ng=1
*
* ---- estimated wire loads (until drawn) ----
cw1 ng gnd 10f
cw2 nr gnd 10f
cw3 nr1 gnd 10f
cw4 nr2 gnd 10f
cw5 nr3 gnd 10f
cw6 nst gnd 10f
cw7 nss gnd 10f
cw8 npu gnd 10f
cw9 ncl gnd 10f
.ends bias
