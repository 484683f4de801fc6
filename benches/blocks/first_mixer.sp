First mixer block bench with the LO1 block as its drive and the second_mixer as its load
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/first_mixer.sp
.include ../../circuits/lo1_quadrature.sp
.include ../../circuits/second_mixer.sp
.include ../../circuits/bias.sp
.temp 27
.param supply=3.3

vcc vcc 0 {supply}
iref 0 iref 100u
xbias 0 iref vbn bias

* -40 dBm available from 100 ohm differential
vrfp rf_source_p 0 sin(0 4.47m 5.9g 0 0 0)
vrfn rf_source_n 0 sin(0 4.47m 5.9g 0 0 180)
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

* 0 dBm available into 100 ohm differential
vlop lo_source_p 0 sin(0 0.447 5.4g 0 0 0)
vlon lo_source_n 0 sin(0 0.447 5.4g 0 0 180)
rlop lo_source_p lo_p 50
rlon lo_source_n lo_n 50
xlo vcc 0 vbn lo_p lo_n lo1i_p lo1i_n lo1q_p lo1q_n lo1_quadrature

xmix vcc 0 vbn rf_p rf_n lo1i_p lo1i_n lo1q_p lo1q_n if1i_p if1i_n if1q_p if1q_n first_mixer

* Second mixer load with its LO2 inputs quiet
rlo2 lo2_quiet 0 50
xload vcc 0 vbn 0 if1i_p if1i_n if1q_p if1q_n lo2_quiet lo2_quiet lo2_quiet lo2_quiet if2i_p if2i_n if2q_p if2q_n second_mixer

.control
set num_threads=1
option method=gear reltol=1e-4
set probes = ( v(rf_p) v(rf_n) v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n)
+ v(xmix.xcelli.em_p) v(xmix.xcelli.em_n) v(xmix.xcelli.deg_p) v(xmix.xcelli.deg_n)
+ v(xmix.xcellq.em_p) v(xmix.xcellq.em_n) v(xmix.xcellq.deg_p) v(xmix.xcellq.deg_n) )
save $probes

* 10 ns to settle, then a 10 ns window
tran 5p 20n

wrdata first_mixer.txt $probes
rusage time
.endc
.end
