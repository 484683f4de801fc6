Mismatch bench body: the whole signal path once per sample, for the chip model
* tools/mismatch.py puts the kit header and the cells ahead of this. One instance of
* every block serves all three analyses, so each parameter of the model comes from
* the same draw and sees its real source and load. The test taps are left out: off,
* they load if2i_p and if2q_p alike with their base capacitance.

.param vdig=1.2 rf_emf=4.47m lo_emf=0.447 drive=12u
.param rf_on=1 image_on=0 lo1_on=1 lo2_on=0 drive_on=0 inject_i=0 inject_q=0

vcc vcc 0 {vdd}
iref 0 iref 100u
xbias 0 iref vbn bias

* RF: the desired channel at 5.9 GHz, and then the first image at 4.9 GHz in a run
* of its own. Both come out at 500 MHz, the image in the opposite sequence, so one
* run can't tell them apart; an image tone at 4.8 GHz beside the desired one read
* the first stage at 600 MHz and put the model's first image 1.3 dB high at tt.
vrfp rf_a_p 0 sin(0 {rf_emf*rf_on} 5.9g)
vrfn rf_a_n 0 sin(0 {-rf_emf*rf_on} 5.9g)
vimp rf_src_p rf_a_p sin(0 {rf_emf*image_on} 4.9g)
vimn rf_src_n rf_a_n sin(0 {-rf_emf*image_on} 4.9g)
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50

* LO1 and LO2
vlo1p lo1_src_p 0 sin(0 {lo_emf*lo1_on} 5.4g)
vlo1n lo1_src_n 0 sin(0 {-lo_emf*lo1_on} 5.4g)
rlo1p lo1_src_p lo1_p 50
rlo1n lo1_src_n lo1_n 50
vlo2p lo2_src_p 0 sin(0 {lo_emf*lo2_on} 490meg)
vlo2n lo2_src_n 0 sin(0 {-lo_emf*lo2_on} 490meg)
rlo2p lo2_src_p lo2_p 50
rlo2n lo2_src_n lo2_n 50

* Signal path as in the chip
xlo1 vcc 0 vbn lo1_p lo1_n lo1i_p lo1i_n lo1q_p lo1q_n lo1_quadrature
xlo2 vcc 0 vbn lo2_p lo2_n lo2i_p lo2i_n lo2q_p lo2q_n lo2_quadrature
xmix1 vcc 0 vbn rf_p rf_n lo1i_p lo1i_n lo1q_p lo1q_n if1i_p if1i_n if1q_p if1q_n first_mixer
xmix2 vcc 0 vbn 0 if1i_p if1i_n if1q_p if1q_n lo2i_p lo2i_n lo2q_p lo2q_n if2i_p if2i_n if2q_p if2q_n second_mixer
xpoly if2i_p if2q_n if2i_n if2q_p ppi_p ppq_p ppi_n ppq_n 0 polyphase
xbuf vcc 0 vbn ppi_p ppi_n ppq_p ppq_n if_p if_n if_buffer
rload if_p if_n 1k
cload if_p if_n 2p

* IF1 drive of the second stage, into the first mixer's loads: I and Q in
* quadrature as the chip drives them, at 500 MHz for the upper sideband (out at
* 10 MHz) and at 470 MHz for the lower one (out at 20 MHz). Q leads by starting
* three quarters of a period late: started at its peak, the step through the
* couplers read as a 0.2 % error of the two Q-driven cores.
idip 0 if1i_p sin(0 {drive*drive_on} 500meg 0 0 0)
idin if1i_n 0 sin(0 {drive*drive_on} 500meg 0 0 0)
idqp 0 if1q_p sin(0 {drive*drive_on} 500meg 1.5n 0 0)
idqn if1q_n 0 sin(0 {drive*drive_on} 500meg 1.5n 0 0)
ilip 0 if1i_p sin(0 {drive*drive_on} 470meg 0 0 0)
ilin if1i_n 0 sin(0 {drive*drive_on} 470meg 0 0 0)
ilqp 0 if1q_p sin(0 {drive*drive_on} 470meg {0.75/470meg} 0 0)
ilqn if1q_n 0 sin(0 {drive*drive_on} 470meg {0.75/470meg} 0 0)

* Unit currents into the second-stage loads for the .ac runs
iip 0 if2i_p dc 0 ac {inject_i}
iin if2i_n 0 dc 0 ac {inject_i}
iqp 0 if2q_p dc 0 ac {inject_q}
iqn if2q_n 0 dc 0 ac {inject_q}

.control
* First stage, LO2 at rest: 5 ns to settle, 10 ns window. The trapezoidal rule at a
* 5 ps cap reads the LO1 phases as gear does at 2 ps (within 0.6 dB of the first
* image at every corner) for 30 % less CPU; gear at 5 ps read up to 6 dB low.
option method=trap
save v(rf_p) v(rf_n) v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n) v(xmix1.qi_p) v(xmix1.qi_n) v(xmix1.qq_p) v(xmix1.qq_n)
tran 5p 15n
wrdata first_stage.txt v(rf_p,rf_n) v(if1i_p,if1i_n) v(if1q_p,if1q_n) v(xmix1.qi_p,xmix1.qi_n) v(xmix1.qq_p,xmix1.qq_n)
rusage time

* First stage again with the first image alone (reset brings back the header's gear)
alterparam rf_on=0
alterparam image_on=1
reset
option method=trap
save v(rf_p) v(rf_n) v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n)
tran 5p 15n
wrdata first_image.txt v(rf_p,rf_n) v(if1i_p,if1i_n) v(if1q_p,if1q_n)
rusage time

* Second stage, RF and LO1 at rest: 30 ns to settle, 100 ns window. Each core's
* differential output current is taken as the current that it pushes into its
* own out_p, the sign of the unit currents of the .ac runs below. The quads are
* named as in the flat extraction of the drawn block (xii_xq1); tools/mismatch.py
* turns the names back when the schematic is simulated.
* A looser reltol than the first stage's, which must hold the LO1 phases to
* 0.05 degree, leaves the core gains within 0.05 %. Gear again: the trapezoidal
* rule moved the first image by 2 dB through this stage.
alterparam image_on=0
alterparam lo1_on=0
alterparam lo2_on=1
alterparam drive_on=1
reset
option reltol=3e-4 method=gear
save v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n) v(xmix2.li_p) v(xmix2.li_n) v(xmix2.lq_p) v(xmix2.lq_n)
save @q.xmix2.xii_xq1.qnpn13g2[ic] @q.xmix2.xii_xq2.qnpn13g2[ic] @q.xmix2.xii_xq3.qnpn13g2[ic] @q.xmix2.xii_xq4.qnpn13g2[ic]
save @q.xmix2.xqq_xq1.qnpn13g2[ic] @q.xmix2.xqq_xq2.qnpn13g2[ic] @q.xmix2.xqq_xq3.qnpn13g2[ic] @q.xmix2.xqq_xq4.qnpn13g2[ic]
save @q.xmix2.xiq_xq1.qnpn13g2[ic] @q.xmix2.xiq_xq2.qnpn13g2[ic] @q.xmix2.xiq_xq3.qnpn13g2[ic] @q.xmix2.xiq_xq4.qnpn13g2[ic]
save @q.xmix2.xqi_xq1.qnpn13g2[ic] @q.xmix2.xqi_xq2.qnpn13g2[ic] @q.xmix2.xqi_xq3.qnpn13g2[ic] @q.xmix2.xqi_xq4.qnpn13g2[ic]
tran 40p 130n
let j_ii = (@q.xmix2.xii_xq2.qnpn13g2[ic] + @q.xmix2.xii_xq3.qnpn13g2[ic] - @q.xmix2.xii_xq1.qnpn13g2[ic] - @q.xmix2.xii_xq4.qnpn13g2[ic]) / 2
let j_qq = (@q.xmix2.xqq_xq2.qnpn13g2[ic] + @q.xmix2.xqq_xq3.qnpn13g2[ic] - @q.xmix2.xqq_xq1.qnpn13g2[ic] - @q.xmix2.xqq_xq4.qnpn13g2[ic]) / 2
let j_iq = (@q.xmix2.xiq_xq2.qnpn13g2[ic] + @q.xmix2.xiq_xq3.qnpn13g2[ic] - @q.xmix2.xiq_xq1.qnpn13g2[ic] - @q.xmix2.xiq_xq4.qnpn13g2[ic]) / 2
let j_qi = (@q.xmix2.xqi_xq2.qnpn13g2[ic] + @q.xmix2.xqi_xq3.qnpn13g2[ic] - @q.xmix2.xqi_xq1.qnpn13g2[ic] - @q.xmix2.xqi_xq4.qnpn13g2[ic]) / 2
wrdata second_stage.txt v(if1i_p,if1i_n) v(if1q_p,if1q_n) j_ii j_qq j_iq j_qi v(xmix2.li_p,xmix2.li_n) v(xmix2.lq_p,xmix2.lq_n)
rusage time

* Load network at 10 MHz, everything at rest, one unit current pattern at a time, read at
* the IF load and at the I and Q path outputs that the test mux taps
alterparam lo2_on=0
alterparam drive_on=0
alterparam inject_i=1
reset
ac lin 1 10meg 10meg
let out = v(if_p) - v(if_n)
let out_re = real(out)
let out_im = imag(out)
echo "ac_i $&out_re $&out_im"
let path_i = v(if2i_p) - v(if2i_n)
let path_q = v(if2q_p) - v(if2q_n)
let path_i_re = real(path_i)
let path_i_im = imag(path_i)
let path_q_re = real(path_q)
let path_q_im = imag(path_q)
echo "paths_i $&path_i_re $&path_i_im $&path_q_re $&path_q_im"
alterparam inject_i=0
alterparam inject_q=1
reset
ac lin 1 10meg 10meg
let out = v(if_p) - v(if_n)
let out_re = real(out)
let out_im = imag(out)
echo "ac_q $&out_re $&out_im"
let path_i = v(if2i_p) - v(if2i_n)
let path_q = v(if2q_p) - v(if2q_n)
let path_i_re = real(path_i)
let path_i_im = imag(path_i)
let path_q_re = real(path_q)
let path_q_im = imag(path_q)
echo "paths_q $&path_i_re $&path_i_im $&path_q_re $&path_q_im"
.endc
.end
