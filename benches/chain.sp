Chain bench: the desired channel and both images through the whole downconverter
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cells.sp
.include ../circuits/imagemixer.sp

.param vdd=3.3 vdig=1.2
.param frf=5.9e9
* -40 dBm available from 100 ohm is 8.94 mV of differential EMF, half in each leg
.param rf_emf=4.47m
* 0 dBm available through 50 ohm in each leg
.param lo_emf=0.447

vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref 0 iref 100u

* RF, LO1 and LO2 sources
vrfp rf_src_p 0 sin(0 {rf_emf} {frf})
vrfn rf_src_n 0 sin(0 {-rf_emf} {frf})
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50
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

* tools/chain.py runs the three cases as separate decks, with the lengths, windows, tolerances and methods
* of measure.RUNS; this block does the same one after another, for a run by hand.
.control
option reltol=3e-4 method=trap
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 10p 250n
wrdata desired.txt v(rf_p,rf_n) v(if_p,if_n)
rusage time
alterparam frf=4.9e9
reset
option reltol=1e-4 method=trap
tran 5p 300n
wrdata image1.txt v(rf_p,rf_n) v(if_p,if_n)
rusage time
alterparam frf=5.88e9
reset
option reltol=3e-4 method=trap
tran 10p 600n
wrdata image2.txt v(rf_p,rf_n) v(if_p,if_n)
rusage time
.endc
.end
