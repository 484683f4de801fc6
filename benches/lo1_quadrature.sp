LO1 quadrature at the limiter outputs, the drawn network loaded by the first mixer's quad inputs
* tools/lo1_quadrature.py reads lo1_quadrature.txt after the run

.include ../circuits/lo1_quadrature.sp
.include ../circuits/first_mixer.sp
.include ../circuits/bias.sp

.param vdd=3.3

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xbias 0 iref vbn bias

* 0 dBm available into 100 ohm differential, 50 ohm a leg, starting at a zero crossing
vlop source_p 0 sin(0 0.447 5.4g 0 0 0)
vlon source_n 0 sin(0 0.447 5.4g 0 0 180)
rlop source_p lo_p 50
rlon source_n lo_n 50
xdut vcc 0 vbn lo_p lo_n i_p i_n q_p q_n lo1_quadrature

* First mixer with its RF pins on 50 ohm and no RF
rrfp rf_p 0 50
rrfn rf_n 0 50
xmix vcc 0 vbn rf_p rf_n i_p i_n q_p q_n if1i_p if1i_n if1q_p if1q_n first_mixer

.control
set num_threads=1
save i_p i_n q_p q_n
* 4 ns to settle the couplers, then a window of 27 LO periods
tran 0.5p 9n 0 2p
wrdata lo1_quadrature.txt v(i_p,i_n) v(q_p,q_n)
rusage time
.endc
.end
