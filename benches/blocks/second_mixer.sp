Second mixer block bench with the LO2 block as its drive and the polyphase filter and IF buffer as its load
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/second_mixer.sp
.include ../../circuits/lo2_quadrature.sp
.include ../../circuits/polyphase.sp
.include ../../circuits/if_buffer.sp
.include ../../circuits/bias.sp
.temp 27
.param supply=3.3

vcc vcc 0 {supply}
iref 0 iref 100u
xbias 0 iref vbn bias

* First mixer stand-in
* Each leg has the first_mixer output impedance, its 500 ohm load and 120 fF, sits near its DC
* level and carries the 6 mV that the first mixer gives at -40 dBm. IF1 Q leads IF1 I, as the
* first_mixer bench reads for the desired channel.
.param if1_dc={supply - 0.37} if1_emf=6m
vif1ip if1i_source_p 0 sin({if1_dc} {if1_emf} 500meg 0 0 0)
vif1in if1i_source_n 0 sin({if1_dc} {if1_emf} 500meg 0 0 180)
vif1qp if1q_source_p 0 sin({if1_dc} {if1_emf} 500meg 0 0 90)
vif1qn if1q_source_n 0 sin({if1_dc} {if1_emf} 500meg 0 0 270)
xrif1ip if1i_source_p if1i_p 0 rppd w=4u l=7.2u b=0
xrif1in if1i_source_n if1i_n 0 rppd w=4u l=7.2u b=0
xrif1qp if1q_source_p if1q_p 0 rppd w=4u l=7.2u b=0
xrif1qn if1q_source_n if1q_n 0 rppd w=4u l=7.2u b=0
xcif1ip if1i_p 0 cap_cmim w=9u l=9u
xcif1in if1i_n 0 cap_cmim w=9u l=9u
xcif1qp if1q_p 0 cap_cmim w=9u l=9u
xcif1qn if1q_n 0 cap_cmim w=9u l=9u

* 0 dBm available into 100 ohm differential
vlop lo_source_p 0 sin(0 0.447 490meg 0 0 0)
vlon lo_source_n 0 sin(0 0.447 490meg 0 0 180)
rlop lo_source_p lo_p 50
rlon lo_source_n lo_n 50
xlo vcc 0 vbn lo_p lo_n lo2i_p lo2i_n lo2q_p lo2q_n lo2_quadrature

* Test mode off
xmix vcc 0 vbn 0 if1i_p if1i_n if1q_p if1q_n lo2i_p lo2i_n lo2q_p lo2q_n if2i_p if2i_n if2q_p if2q_n second_mixer

* Load as wired in the top level, with the polyphase Q inputs crossed
xpoly if2i_p if2q_n if2i_n if2q_p ppi_p ppq_p ppi_n ppq_n 0 polyphase
xbuf vcc 0 vbn ppi_p ppi_n ppq_p ppq_n if_p if_n if_buffer
rload if_p if_n 1k
cload if_p if_n 2p

.control
set num_threads=1
option method=gear reltol=1e-4
set probes = ( v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n) v(if2i_p) v(if2i_n) v(if2q_p) v(if2q_n)
+ v(xmix.xii.em_p) v(xmix.xii.em_n) v(xmix.xii.deg_p) v(xmix.xii.deg_n)
+ v(xmix.xqq.em_p) v(xmix.xqq.em_n) v(xmix.xqq.deg_p) v(xmix.xqq.deg_n)
+ v(xmix.xiq.em_p) v(xmix.xiq.em_n) v(xmix.xiq.deg_p) v(xmix.xiq.deg_n)
+ v(xmix.xqi.em_p) v(xmix.xqi.em_n) v(xmix.xqi.deg_p) v(xmix.xqi.deg_n)
+ @q.xmix.xii.xq5.qnpn13g2[ic] @q.xmix.xii.xq6.qnpn13g2[ic]
+ @q.xmix.xqq.xq5.qnpn13g2[ic] @q.xmix.xqq.xq6.qnpn13g2[ic]
+ @q.xmix.xiq.xq5.qnpn13g2[ic] @q.xmix.xiq.xq6.qnpn13g2[ic]
+ @q.xmix.xqi.xq5.qnpn13g2[ic] @q.xmix.xqi.xq6.qnpn13g2[ic] )
save $probes

* 200 ns to settle (the loaded polyphase has 70 ns modes), then a 100 ns window
tran 20p 300n

wrdata second_mixer.txt $probes
rusage time
.endc
.end
