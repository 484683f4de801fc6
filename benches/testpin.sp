Testpin bench: the whole chain in test mode, the sequencer stepping the mux through its three windows
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/cells.sp
.include ../circuits/imagemixer.sp

.param vdd=3.3 vdig=1.2
.param frf=5.9e9 tclk_period=15n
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


* IF load
rload if_p if_n 1k
cload if_p if_n 2p

* Tester: 66.7 MHz clock, test_en at 32.5 ns between two clock edges, the pin loaded by 10 pF and 100 kohm
vdig_seq vdig_seq 0 {vdig}
vtclk tclk_src 0 pulse(0 {vdig} 10n 150p 150p {tclk_period/2-150p} {tclk_period})
rtclk tclk_src tclk 50
vten test_en_src 0 pulse(0 {vdig} 32.5n 150p 150p 2u 4u)
rten test_en_src test_en 50
xw1 tclk 0 cparasitic c=200f
xw2 test_en 0 cparasitic c=200f
rpin test_pin 0 100k
cpin test_pin 0 10p

* Sequencer by d_cosim. Equal bridge thresholds, because an X between them reads as a second edge.
atest_in [test_en tclk] [d_test_en d_tclk] pin_in
.model pin_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=50p fall_delay=50p)
asequencer [d_test_en d_tclk] [d_sel_i d_sel_q d_test_done] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=200p
asequencer_out [d_sel_i d_sel_q d_test_done] [seq_sel_i seq_sel_q seq_test_done] cell_in
.model cell_in dac_bridge(out_low=0 out_high={vdig} t_rise=150p t_fall=150p)
xbsel_i sel_i seq_sel_i vdig_seq 0 sg13g2_buf_1
xbsel_q sel_q seq_sel_q vdig_seq 0 sg13g2_buf_1
xbdone test_done seq_test_done vdig_seq 0 sg13g2_buf_1
xw3 test_done 0 cparasitic c=200f

xdut vcc 0 vdig rf_p rf_n lo1_p lo1_n lo2_p lo2_n iref if_p if_n test_en sel_i sel_q test_pin imagemixer

* Windows: I 70 to 310 ns, Q 325 to 565 ns, I+Q 580 to 820 ns. The bridges would cut
* trtol to 1 for the whole circuit, which doubles the time points; xtrtol keeps the
* default that the other benches use.
.control
set xtrtol=7
save v(test_pin) v(sel_i) v(sel_q) v(xdut.if2i_p) v(xdut.if2i_n) v(xdut.if2q_p) v(xdut.if2q_n)
tran 5p 818n
wrdata balanced.txt v(test_pin) v(sel_i) v(sel_q) v(xdut.if2i_p) v(xdut.if2i_n) v(xdut.if2q_p) v(xdut.if2q_n)
rusage time
.endc
.end
