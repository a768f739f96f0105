* stage3: Kaudro's gate driver, the dynamically biased third stage.
* Ports: vin gnd in gate vcas
*   in: out2 (stage 2's diode MN4). MN5 mirrors MN4 by N = 200; MN6 cascodes it so
*   that the gate is isolated from ground and follows VIN (supply rejection).
*   Load: R1 from VIN to the gate, in parallel with MP3 and R2 in series. MP3's
*   source is VIN and its gate is the pass gate, so it shares the pass device's
*   VSG: off at light load (R1 alone: high gain, 11 uA), a switch in triode at heavy
*   load, where R2 sets the gate's resistance and the gate pole rises with the
*   output pole.
*
* Sizing (architecture, Blocks: stage3; design review DR3, DR4, DR9; design note 2):
*   R1 = 40 kOhm (four rppd units of 10 kOhm): 11 uA at no load (VSG about 0.45 V
*     at tt), inside the 20 uA budget; gate pole at no load 1/(2 pi R1 Cg) near
*     0.5 MHz with Cg about 8 pF (the pass device in subthreshold plus MP3),
*     3 to 4 times the Miller loop's P2 at no load and 0.3 uF. R1 sets gm2'' at
*     no load (N gm3 R1 gm4), and with it P2 at no load, 2.7 uF, which bounds the
*     outer crossover (design note 5).
*   MP3 = 200u/0.5u (1/50 of the pass device): wide, so that at 30 mA it is a
*     switch in triode (VSD near 0.1 V) and R2 alone sets the gate's resistance.
*   R2 = 2 kOhm (rppd, w = 5 um): gm2'' = N gm3 gm4 R2 near 2 S at 30 mA (PSRR),
*     gate pole 1/(2 pi R2 Cg) near 5 MHz with Cg about 16 pF, above 3 P2 at
*     0.3 uF. It carries about 0.45 mA at 30 mA and limits MP3's current in
*     dropout, where the gate is pulled to 0.35 V.
*   MN5 = 200u/1u (N = 200 x MN4): up to N * I2 (1.8 mA nominal), which also bounds
*     VSG; 20 fingers of 10 um.
*   MN6 = 200u/0.6u: cascode, L = 0.6 um for VGS and VDS up to 3.3 V; wide so that
*     the gate still reaches about 0.35 V at VIN = 1.5 V with both devices in
*     triode. Its gate (vcas) sits about 0.5 V above the NMOS threshold, so MN5
*     keeps enough VDS at ss, -40 C (design note 3).
*   Leakage of MN5 and MN6 at ff, 125 C through R1: see the review table (DR9).
*   Estimated wire loads (until drawn): 50 fF on the gate net (long run to the
*   pass device), 20 fF on the cascode node.
.subckt stage3 vin gnd in gate vcas
xmn5 nc in gnd gnd sg13_hv_nmos w=200u l=1u ng=20
xmn6 gate vcas nc gnd sg13_hv_nmos w=200u l=0.6u ng=20
* R1: four rppd units of 10 kOhm (w = 2 um, l = 76 um) from VIN to the gate
xr1a vin nr1 gnd rppd w=2u l=76u
xr1b nr1 nr2 gnd rppd w=2u l=76u
xr1c nr2 nr3 gnd rppd w=2u l=76u
xr1d nr3 gate gnd rppd w=2u l=76u
xmp3 n3 gate vin vin sg13_hv_pmos w=200u l=0.5u ng=10
xr2 n3 gate gnd rppd w=5u l=38u
cw1 gate gnd 50f
cw2 nc gnd 20f
.ends stage3
