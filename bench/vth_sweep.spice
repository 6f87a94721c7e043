* threshold against channel length, lv devices at ss 1.08 V -20 C
.lib cornerMOSlv.lib mos_ss
.temp -20
.param vdd=1.08

* design aid, run outside CI with the kit's .spiceinit beside it
* constant-current threshold: |Id| = 1 uA at W/L = 10, |Vds| = 50 mV
vd dn 0 0.05
vg gn 0 0
xn dn gn 0 0 sg13_lv_nmos w={10*lch} l=lch
vdp dp 0 -0.05
vgp gp 0 0
xp dp gp 0 0 sg13_lv_pmos w={10*lch} l=lch
.param lch=0.13u

.control
set num_threads=1
foreach len 0.13u 0.18u 0.25u 0.35u 0.5u 0.75u 1u 2u 4u
  alterparam lch=$len
  reset
  dc vg 0 1.08 2m vgp 0 0 1
  meas dc vthn when i(vd)=-1e-6 cross=1
  echo "nmos l = $len vthn = $&vthn"
  dc vgp 0 -1.08 -2m vg 0 0 1
  meas dc vthp when i(vdp)=1e-6 cross=1
  echo "pmos l = $len vthp = $&vthp"
end
.endc
.end
