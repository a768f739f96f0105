* Kaudro gate driver core: stages 1 to 3 and the Miller capacitor
.subckt driver vin gnd vref fb ss gate cmb pb vcas hold off
x1 vin gnd vref fb ss out1 pb ov stage1
x2 vin gnd out1 out2 pb gate hold off vcas ov stage2
x3 vin gnd out2 gate vcas stage3

* Cm, 62 pF in eight units: one MIM may cover at most 5625 um2
xcm1 out1 cmb cap_cmim w=72u l=72u
xcm2 out1 cmb cap_cmim w=72u l=72u
xcm3 out1 cmb cap_cmim w=72u l=72u
xcm4 out1 cmb cap_cmim w=72u l=72u
xcm5 out1 cmb cap_cmim w=72u l=72u
xcm6 out1 cmb cap_cmim w=72u l=72u
xcm7 out1 cmb cap_cmim w=72u l=72u
xcm8 out1 cmb cap_cmim w=72u l=72u
.ends driver
