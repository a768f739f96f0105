* bias: Kaudro's bias block: a current reference that adds a CTAT current (an NMOS
* VGS across an rppd) to a beta multiplier's PTAT current, so that the unit current
* is flat in temperature; cascoded mirrors, its start-up circuit, the stage-3
* cascode bias and the soft start.
* Ports: vin gnd pb vcas iss
*   pb:   gate of the PMOS current sources (source and bulk at vin). Contract: an
*         sg13_hv_pmos W/L = 4u/2u, ng = 1, with its drain at vin - 0.3 V or lower,
*         carries 1.04 uA at tt and 0.91 to 1.04 uA at every corner (tt 27 C; ss
*         -40 C and 125 C, rppd wcs; ff 125 C, bcs) for VIN = 1.6 to 3.6 V. pb is a
*         PMOS diode to vin, so it moves with vin; v(pb) - v(vin) moves by under
*         0.23 mV per volt of VIN at DC (-73 dB; -82 dB and below except at ss,
*         -40 C, 1.6 V) and under 0.35 mV/V at 20 kHz (-69 dB) at every corner and
*         VIN = 1.6 and 3.6 V, in the regulator.
*   vcas: gate of stage 3's cascode MN6: an NMOS threshold plus 0.5 V, 1.16 to
*         1.27 V over the corners, so that stage 3's MN5 keeps over 0.2 V of VDS
*         at 0.45 mA (it needs 0.92 to 1.11 V) and vcas stays under 1.4 V.
*   iss:  the soft-start node ss (kaudro_loop names it ss): a MIM capacitor charged
*         by 0.13 uA once the reference runs, held at ground while it does not.
*
* Reference: MP1 (the pb diode) carries I = IP + IC, MP2 copies it into MN1 (1x).
* IP flows in MN2 (8x, with R in its source) and IC in MNF, both below MP1. With
* MN1 at I and MN2 at IP, both in weak inversion, IP = n*UT*ln(8*I/IP)/R: PTAT.
* IC = VGS(MNA)/R2: MNA's gate-source voltage is held across R2 by the follower
* MNF (the classic VGS-over-R loop, MNA fed by MPA from pb); it falls with
* temperature. IC is 40 % of I at tt; as it falls with temperature the ratio
* I/IP falls too, which takes some of the rise out of IP as well. Over temperature
* at tt, I moves by +1.5 % at -40 C and -5 % at 125 C (the beta multiplier alone:
* -25 % and +33 %); over the process corners the resistor moves IP and IC alike
* and the threshold moves IC against the mobility: 0.915 uA at ss, 125 C to
* 1.033 uA at ff, 125 C (the beta multiplier alone: 0.75 to 1.47 uA).
* Line rejection: both mirror outputs are cascoded, because the current must move
* by under 0.1 % per volt of VIN (MP1's VSG moves 1 mV per 0.5 % of current):
* MP2C holds MP2's drain at about 0.3 V below vin, MN2C holds MN2's drain above
* nr, and MN2D takes the rest of the drop from pb for both MN2C and MNF, so that
* no NMOS at pb sees more than 1.5 V at VIN = 3.6 V: with 2.5 V on one device its
* impact-ionisation current alone moved the reference by 1 % per volt. Both
* cascode gates are set so that at low VIN the cascodes fall into the triode region
* and the block still works (VIN = 1.3 V at ss, -40 C, with IC mostly gone: 0.74
* uA; above 1.6 V the CTAT part is whole).
* At 20 kHz the limit is pb's capacitance to ground-referenced nodes (about 25 fF,
* mostly the gate-drain overlaps of the stage-1 and stage-2 sources) against pb's
* 200 kOhm: CN supplies that charge through nr instead (see CN).
* Start-up: nst is high while the reference is off ("bias not running"): MSU pulls
* pb down, MSU2 pulls MP2C's gate down, so the loop starts, and MDIS holds ss at
* ground. nst is pulled up by a long PMOS (slow supply ramps) and by a MIM capacitor
* from vin (fast ramps); once the reference runs, MDET (a copy of MN1) pulls nst
* to ground. The VGS-over-R2 loop has no state of its own without pb: MPA feeds it.
* Block current at tt, 3.6 V: 4.0 uA (reference 2.1, MNA 0.13, vcas 1, MP2C gate
* 0.25, MN2D gate 0.25, soft start 0.13, start-up pull-up 0.06; IC is inside the
* reference's 2.1).
* Resistors: R 600 squares (156 kOhm), R2 4200 squares (1.09 MOhm), w = 1 um:
* 4800 um^2 of rppd.
* Estimated wire loads (until drawn): 10 fF on each inner net.
.subckt bias vin gnd pb vcas iss
*
* ---- beta multiplier ----
* MP1: the pb diode, the 4u/2u unit itself, so every 4u/2u source copies 1:1
xmp1 pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MP2: equal to MP1, so that K = 8 comes from the NMOS pair alone
xmp2 nd1 pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MP2C: cascode of MP2, 8u/1u: wide, so its VSG is little above a threshold and
* MP2 keeps 0.25 to 0.48 V of VSD over the corners (saturated) with its gate on vcp
xmp2c ng vcp nd1 vin sg13_hv_pmos w=8u l=1u ng=1
* MN1: W/L = 10u/4u, weak to moderate inversion at 1 uA (VGS about 0.64 V at tt)
xmn1 ng ng gnd gnd sg13_hv_nmos w=10u l=4u ng=1
* MN2: 8 x MN1, eight fingers of MN1's width (common-centroid with MN1 when drawn);
* it carries IP, about 0.6 of MN1's current, so its VGS is nUT*ln(8/0.6) below MN1's
xmn2 nd2 ng nr gnd sg13_hv_nmos w=80u l=4u ng=8
* MN2C: cascode of MN2, 20u/1u with its gate on vcas: wide, so MN2's drain sits
* 0.4 to 0.6 V above nr over the corners (saturated); takes 0.9 to 1.0 V at 3.6 V
xmn2c nx vcas nd2 gnd sg13_hv_nmos w=20u l=1u ng=2
* MN2D: drop device between pb and MN2C and MNF, gate on vg2 (about 2.5 V at
* VIN = 3.6 V): takes 1.1 to 1.4 V at 3.6 V, so no NMOS sees the 2.5 V where impact
* ionisation sets in; at VIN = 1.6 V vg2 follows vin and MN2D is a closed switch
* (45 mV). Narrow, 4u/1u, for little drain capacitance on pb
xmn2d pb vg2 nx gnd sg13_hv_nmos w=4u l=1u ng=1
* R: four rppd segments w = 1 um, l = 150 um, 156 kOhm: IP = 0.62 uA at tt
xr1 nr nr1 gnd rppd w=1u l=150u
xr2 nr1 nr2 gnd rppd w=1u l=150u
xr3 nr2 nr3 gnd rppd w=1u l=150u
xr4 nr3 gnd gnd rppd w=1u l=150u
*
* ---- CTAT part: VGS(MNA) across R2 ----
* MPA: 1u/4u, an eighth of the unit from pb, feeds MNA: little current, so MNA's VGS
* is low; its drain nga sits at VGS(MNA) + VGS(MNF), 0.7 to 1.4 V (1.4 V at ss,
* -40 C: MPA keeps 0.2 V at VIN = 1.6 V)
xmpa nga pb vin vin sg13_hv_pmos w=1u l=4u ng=1
* MNA: 80u/1u, eight fingers, W/L = 80 at 0.13 uA: deep weak inversion, so VGS
* (0.25 V at ff, 125 C to 0.58 V at ss, -40 C; 0.45 V at tt) fits under pb at
* VIN = 1.6 V, and falls with temperature by about 1.5 mV/K. At W/L = 20, 0.25 uA
* (0.61 V at ss, -40 C) MNF was left 40 mV of VDS there and pb's ripple at 20 kHz
* rose to -36 dB
xmna nga nrc gnd gnd sg13_hv_nmos w=80u l=1u ng=8
* MNF: 16u/1u follower, two fingers, holds nrc at VGS(MNA) (loop gain through MNA
* and nga) and draws IC = v(nrc)/R2 from pb through MN2D; wide for a low VGS, so
* that MPA keeps its VSD; at VIN = 1.6 V, ss, -40 C it keeps 65 mV of VDS (weak
* inversion at 20 mV of UT: just saturated), 0.9 to 1.2 V at VIN = 3.6 V
xmnf nx nga nrc gnd sg13_hv_nmos w=16u l=1u ng=2
* R2: four rppd segments w = 1 um, l = 1050 um, 1.09 MOhm: IC = 0.41 uA at tt. The
* ratio R2/R sets the temperature balance: 4200/600 squares leaves I 3 % high at
* -40 C and 8 % low at 125 C (tt), leaning CTAT so that ss, 125 C (rppd wcs, the
* lowest corner) stays at 0.91 uA; 4400/650 squares flattened tt but needed
* 5050 um^2
xr5 nrc nr5 gnd rppd w=1u l=1050u
xr6 nr5 nr6 gnd rppd w=1u l=1050u
xr7 nr6 nr7 gnd rppd w=1u l=1050u
xr8 nr7 gnd gnd rppd w=1u l=1050u
* CPB: 0.34 pF from pb to vin (MINUS, the lower plate, on vin): pb follows a fast
* vin step against MN2D's drain and the wiring capacitance to ground
xcpb pb vin cap_cmim w=15u l=15u
* CN: 36 fF from vin (MINUS) to nr, the ripple neutraliser: a VIN ripple lifts nr
* and takes from MN2 the charge that pb's capacitance to ground draws from MP1, so
* MP1's current, and pb - vin, stay put. Tuned in the regulator: pb's ripple at
* 20 kHz is -69 to -77 dB with it (31 fF: -68 to -87 dB, worst at 1.6 V; 40 fF:
* -68 to -76 dB, worst at 3.6 V), -61 to -68 dB without it. Re-tune it when stage
* 1's or stage 2's pb sources change, and after extraction
xcn nr vin cap_cmim w=4.9u l=4.9u
*
* ---- cascode gate biases ----
* MPB: diode for MP2C's gate, 1u/16u at 0.25 uA: VSG 1.17 to 1.29 V, one MP2C VSG
* plus MP2's 0.3 V of headroom
xmpb vcp vcp vin vin sg13_hv_pmos w=1u l=16u ng=1
* MNB: 2.5u/4u, a quarter of MN1: 0.25 uA into MPB
xmnb vcp ng gnd gnd sg13_hv_nmos w=2.5u l=4u ng=1
* MPG: 1u/2u, a quarter of the unit: 0.25 uA into vg2
xmpg vg2 pb vin vin sg13_hv_pmos w=1u l=2u ng=1
* MPF: 1u/1u follower from vcas: vg2 = vcas + VSG, 2.4 to 2.6 V; at low VIN it is
* off and MPG pulls vg2 to vin. A follower, not a stack of diodes: the diode stack's
* inner nodes float at low VIN and the regulator's operating point failed to
* converge
xmpf gnd vcas vg2 vin sg13_hv_pmos w=1u l=1u ng=1
*
* ---- cascode bias ----
* MPC: one 4u/2u unit, 1 uA
xmpc vcas pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* MNC: diode, W/L = 1u/16u: long L so that it tracks MN6's threshold; 0.5 V of
* overdrive at 1 uA puts vcas at 1.21 V at tt, 1.26 V at ss, -40 C and 1.17 V at
* ff, 125 C. With 1u/10u (0.34 V of overdrive at ss, -40 C) MN5 had too little
* VDS at 30 mA and stage 2's mirror ratio collapsed
xmnc vcas vcas gnd gnd sg13_hv_nmos w=1u l=16u ng=1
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
* MLK: 0.45u/100u, a 1/550 copy of MN1 (about 2 nA), sinks npu while MPU1 is off:
* once running, MPU1's gate sits on vcas, so MPU1 turns off below VIN = vcas + VT
* (1.7 V at tt) and npu was left to picoampere leakages; the regulator's .dc sweep
* of VIN then failed to converge there (gmin and source stepping too) and fell back
* to a state with ss at 0.29 V. Off while the reference is off (ng at 0), so it
* never fights the pull-up at start
xmlk npu ng gnd gnd sg13_hv_nmos w=0.45u l=100u ng=1
* MDET: 2u/4u, a 0.2 x copy of MN1 (0.2 uA at ss, -40 C): pulls nst to ground
* against the pull-up (3 x margin at ss, -40 C, 3.6 V)
xmdet nst ng gnd gnd sg13_hv_nmos w=2u l=4u ng=1
* CK: 0.49 pF from vin (MINUS) to nst: on a fast ramp nst follows vin at once; with
* MDET's 0.2 uA it sets about 2 us of release delay, so MDIS finishes discharging ss
xck nst vin cap_cmim w=18u l=18u
* MSU: 1u/1u, pulls pb down while nst is high and starts the loop; small, for
* little drain capacitance on pb
xmsu pb nst gnd gnd sg13_hv_nmos w=1u l=1u ng=1
* MSU2: 1u/1u, pulls vcp down while nst is high: with ng at 0, MNB is off, vcp sits
* near vin and MP2C would keep the loop from starting (without it the reference
* stayed off at 1.6 V)
xmsu2 vcp nst gnd gnd sg13_hv_nmos w=1u l=1u ng=1
* MDIS: 10u/1u, discharges ss (3.2 pF) from a few hundred mV within a microsecond
* while nst is high: a quick power cycle starts the ramp again from 0 V
xmdis iss nst gnd gnd sg13_hv_nmos w=10u l=1u ng=1
*
* ---- soft start ----
* MSS: 1u/4u, an eighth of the unit: 0.13 uA at tt (widened from 1u/5u so that the
* output settles within 100 us at ss, 125 C, where the unit current is lowest)
xmss nss pb vin vin sg13_hv_pmos w=1u l=4u ng=1
* MSS2: gate on gnd, holds nss a threshold above ground, so that MSS sees at most
* vin - 1 V while ss is held at 0 (3.6 V across one device otherwise)
xmss2 iss gnd nss vin sg13_hv_pmos w=1u l=1u ng=1
* CSS: 46 um square, 3.2 pF: 0 to 0.4 V in about 10 us at 0.13 uA
xcss iss gnd cap_cmim w=46u l=46u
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
cw10 nd1 gnd 10f
cw11 nd2 gnd 10f
cw12 nx gnd 10f
cw13 vcp gnd 10f
cw14 vg2 gnd 10f
cw15 nga gnd 10f
cw16 nrc gnd 10f
cw17 nr5 gnd 10f
cw18 nr6 gnd 10f
cw19 nr7 gnd 10f
.ends bias
