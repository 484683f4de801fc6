First-stage I/Q balance: the first mixer alone with one LO phase into both cells, into the second mixer
* tools/iq_balance.py puts the kit header, the block and the bias and second_mixer cells ahead of this, and runs it.

* RF per leg for -40 dBm available from 100 ohm differential
.param rf_emf=4.47m
* LO1 per leg, sized for about 0.3 V at the quad bases as lo1_quadrature drives them
.param lo_emf=0.325

vcc vcc 0 {vdd}
iref 0 iref 100u
xbias 0 iref vbn bias

vrfp rf_src_p 0 sin(0 {rf_emf} 5.9g 0 0 0)
vrfn rf_src_n 0 sin(0 {rf_emf} 5.9g 0 0 180)
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* One LO phase, each input through its own 50 ohm as each limiter output drives it
vlop lo_src_p 0 sin(0 {lo_emf} 5.4g 0 0 0)
vlon lo_src_n 0 sin(0 {lo_emf} 5.4g 0 0 180)
rloip lo_src_p loi_p 50
rloin lo_src_n loi_n 50
rloqp lo_src_p loq_p 50
rloqn lo_src_n loq_n 50

xdut vcc 0 vbn rf_p rf_n loi_p loi_n loq_p loq_n if1i_p if1i_n if1q_p if1q_n first_mixer

* Second mixer as the load, test mode off. Its LO2 inputs are held quiet: the IF1 inputs see the
* lower pairs, which LO2 does not switch, and a 490 MHz drive would put tones in the run that no
* 10 ns window holds whole.
rlo2 lo2_quiet 0 50
xload vcc 0 vbn 0 if1i_p if1i_n if1q_p if1q_n lo2_quiet lo2_quiet lo2_quiet lo2_quiet if2i_p if2i_n if2q_p if2q_n second_mixer

.control
save v(rf_p) v(rf_n) v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n) v(xdut.qi_p) v(xdut.qi_n) v(xdut.qq_p) v(xdut.qq_n)
tran 5p 30n
wrdata iq_balance.txt v(rf_p,rf_n) v(if1i_p,if1i_n) v(if1q_p,if1q_n) v(xdut.qi_p,xdut.qi_n) v(xdut.qq_p,xdut.qq_n)
rusage time
.endc
.end
