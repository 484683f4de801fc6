IIP3 bench: two equal tones at 5.900 and 5.905 GHz through the whole downconverter
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cells.sp
.include ../circuits/imagemixer.sp

.param vdd=3.3 vdig=1.2
* -30 dBm available from 100 ohm for each tone is 28.3 mV of differential EMF, half in each leg.
* That is about 23 dB under IIP3 at tt. The 20 MHz product then sits near -47 dBc, far above the numerical
* floor (below -100 dBc), and falls by 15.2 dB at -35 dBm, so both levels are on the slope of 3.
.param rf_emf=14.14m
* 0 dBm available through 50 ohm in each leg
.param lo_emf=0.447

vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref 0 iref 100u

* RF tones, in series in each leg
vrf1p rf_src_p rf_mid_p sin(0 {rf_emf} 5.900g)
vrf2p rf_mid_p 0 sin(0 {rf_emf} 5.905g)
vrf1n rf_src_n rf_mid_n sin(0 {-rf_emf} 5.900g)
vrf2n rf_mid_n 0 sin(0 {-rf_emf} 5.905g)
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* LO1 and LO2 sources
vlo1p lo1_src_p 0 sin(0 {lo_emf} 5.4g)
vlo1n lo1_src_n 0 sin(0 {-lo_emf} 5.4g)
rlo1p lo1_src_p lo1_p 50
rlo1n lo1_src_n lo1_n 50
vlo2p lo2_src_p 0 sin(0 {lo_emf} 490meg)
vlo2n lo2_src_n 0 sin(0 {-lo_emf} 490meg)
rlo2p lo2_src_p lo2_p 50
rlo2n lo2_src_n lo2_n 50

* Test mode off, sequencer outputs in reset, tester on the pin
vten test_en_src 0 0
rten test_en_src test_en 1k
rseli sel_i 0 10k
rselq sel_q 0 10k
rpin test_pin 0 100k
cpin test_pin 0 10p

* IF load
rload if_p if_n 1k
cload if_p if_n 2p

xdut vcc 0 vdig rf_p rf_n lo1_p lo1_n lo2_p lo2_n iref if_p if_n test_en sel_i sel_q test_pin imagemixer

* The source EMF is written as well, because IIP3 is quoted in available power. The
* trapezoidal rule at a 10 ps cap, as in the chain's desired run, read the same IIP3 as
* gear at 7 ps within 0.001 dB, with 30 % fewer steps.
.control
option reltol=3e-4 method=trap
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 10p 400n
wrdata iip3.txt v(rf_src_p,rf_src_n) v(rf_p,rf_n) v(if_p,if_n)
rusage time
.endc
.end
