* divider: the feedback divider, gain 1/3 (0.4 V at fb for 1.2 V at vout).
* Ports: vout fb gnd
*
* RF1 = 2 * RF2 from six equal rppd unit segments (four over, two under), so the
* ratio rests on matched units and not on an absolute value.
* Unit segment: w = 2 um, l = 32 um, about 4.2 kOhm (rppd, 260 Ohm/sq), wide for
* matching. Six units in series set the no-load current.
*   Divider current 1.2 V / (6 units): about 47 uA at tt. It is the only load at no
*   load, where the pass device's gm4 = I / (n UT) sets the Miller loop's P2 and so
*   the outer crossover that start-up needs (design note 5); 47 uA is what the
*   80 uA ground-current limit leaves. It drains far more than the pass device's
*   off-current (0.7 uA at ff, 125 C, 3.6 V, VSG = 0; design review DR8), so no
*   separate bleeder is needed.
*   Noise: RF1 || RF2 = 5.6 kOhm gives 10 nV/rtHz at fb, about 30 nV/rtHz at the
*   output inside the loop's bandwidth (budget 100).
* C2 across RF1 and C3 across RF2 with C2 * RF1 = C3 * RF2 (C3 = 2 * C2): the
* divider stays flat in frequency, and fb has a low impedance at high frequency,
* where stage 1's input capacitance would otherwise add a pole.
.subckt divider vout fb gnd
* RF1: four units from vout to fb
xr1a vout n1 gnd rppd w=2u l=32u
xr1b n1 n2 gnd rppd w=2u l=32u
xr1c n2 n3 gnd rppd w=2u l=32u
xr1d n3 fb gnd rppd w=2u l=32u
* RF2: two units from fb to gnd
xr2a fb n4 gnd rppd w=2u l=32u
xr2b n4 gnd gnd rppd w=2u l=32u
* C2 = 1.2 pF over RF1, C3 = 2.4 pF over RF2 (cap_cmim, 1.5 fF/um2)
xc2 vout fb cap_cmim w=20u l=40u
xc3 fb gnd cap_cmim w=40u l=40u
.ends divider
