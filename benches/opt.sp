* opt: the driver's operating point at no load and at 30 mA, for the design
* review's table and the project's row stage2_gain_30m (no locked row reads it).
* Prints, for each load, stage 2's source current I2 (MP4), MN3's and MN4's
* currents, stage 3's current I5 (MN5), the effective mirror ratio N = I5 / I4,
* stage 2's gain A2 = gm3 / gm(MN4), MP3's current, and the pass device's VSG (the
* gate's offset from VIN: with no load it shows how far MN5 and MN6 hold the gate
* below VIN, design review DR9).
* Device currents are read from the schematic's instance names. Each figure's name
* ends in its load (_0 or _30m).
.include ../cells/driver.spice
.include ../cells/kaudro_loop.spice
.include ../cells/kaudro.spice
.param iload=30m cout=1u esr=0 tramp=10u
vsup vs 0 dc {vdd}
rsup vs vin 0.1
vref vr 0 0.4
rref vr vref 1k
xdut vin vout vref 0 kaudro
cout vout 0 {cout}
iload vout 0 dc 0
.nodeset v(xdut.xl.ss)=1.3
.control
foreach il 0 30m
  alter iload dc=$il
  op
  let i2 = @n.xdut.xl.xdrv.x2.xmp4.nsg13_hv_pmos[ids]*1e6
  let i3 = @n.xdut.xl.xdrv.x2.xmn3.nsg13_hv_nmos[ids]*1e6
  let i4 = @n.xdut.xl.xdrv.x2.xmn4.nsg13_hv_nmos[ids]*1e6
  let i5 = @n.xdut.xl.xdrv.x3.xmn5.nsg13_hv_nmos[ids]*1e6
  let imp3 = @n.xdut.xl.xdrv.x3.xmp3.nsg13_hv_pmos[ids]*1e6
  let neff = i5/i4
  let a2 = @n.xdut.xl.xdrv.x2.xmn3.nsg13_hv_nmos[gm]/@n.xdut.xl.xdrv.x2.xmn4.nsg13_hv_nmos[gm]
  let vsg_mv = (v(vin) - v(xdut.xl.gate))*1000
  echo "i2_ua_$il = $&i2"
  echo "i3_ua_$il = $&i3"
  echo "i4_ua_$il = $&i4"
  echo "i5_ua_$il = $&i5"
  echo "n_eff_$il = $&neff"
  echo "a2_$il = $&a2"
  echo "imp3_ua_$il = $&imp3"
  echo "vsg_mv_$il = $&vsg_mv"
end
.endc
.end
