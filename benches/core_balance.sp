Second-stage core balance: the second mixer alone, driven as in the chip, into its real load
* tools/core_balance.py puts the kit header, the block and the bias, polyphase and IF buffer cells ahead of
* this, adds the collector currents of the four quads to the saves, and runs it.

* IF1 per leg as the first mixer gives it for -40 dBm at the RF pins
.param if1_emf=6m
* LO2 per leg, sized for about 0.3 V at the quad bases as lo2_quadrature drives them
.param lo_emf=0.315

vcc vcc 0 {vdd}
iref 0 iref 100u
xbias 0 iref vbn bias

* First mixer output: its load and 120 fF on each leg, at its DC level, IF1 Q leading IF1 I.
* Every source starts at a zero crossing, Q by a delay, because one started at its peak
* steps the couplers and reads as a gain error of the cores it drives.
vifip ifi_src_p 0 sin({vdd-0.37} {if1_emf} 500meg 0 0 0)
vifin ifi_src_n 0 sin({vdd-0.37} {if1_emf} 500meg 0 0 180)
vifqp ifq_src_p 0 sin({vdd-0.37} {if1_emf} 500meg 1.5n 0 0)
vifqn ifq_src_n 0 sin({vdd-0.37} {if1_emf} 500meg 1.5n 0 180)
xrifip ifi_src_p if1i_p 0 rppd w=4u l=7.2u b=0
xrifin ifi_src_n if1i_n 0 rppd w=4u l=7.2u b=0
xrifqp ifq_src_p if1q_p 0 rppd w=4u l=7.2u b=0
xrifqn ifq_src_n if1q_n 0 rppd w=4u l=7.2u b=0
xcifip if1i_p 0 cap_cmim w=9u l=9u
xcifin if1i_n 0 cap_cmim w=9u l=9u
xcifqp if1q_p 0 cap_cmim w=9u l=9u
xcifqn if1q_n 0 cap_cmim w=9u l=9u

* LO2 in ideal quadrature through 50 ohm per leg, Q lagging I
vloip loi_src_p 0 sin(0 {lo_emf} 490meg 0 0 0)
vloin loi_src_n 0 sin(0 {lo_emf} 490meg 0 0 180)
vloqp loq_src_p 0 sin(0 {lo_emf} 490meg {0.25/490meg} 0 0)
vloqn loq_src_n 0 sin(0 {lo_emf} 490meg {0.25/490meg} 0 180)
rloip loi_src_p lo2i_p 50
rloin loi_src_n lo2i_n 50
rloqp loq_src_p lo2q_p 50
rloqn loq_src_n lo2q_n 50

* Test mode off
xdut vcc 0 vbn 0 if1i_p if1i_n if1q_p if1q_n lo2i_p lo2i_n lo2q_p lo2q_n if2i_p if2i_n if2q_p if2q_n second_mixer

* Load as wired in the top level, with the polyphase Q inputs crossed
xpoly if2i_p if2q_n if2i_n if2q_p ppi_p ppq_p ppi_n ppq_n 0 polyphase
xbuf vcc 0 vbn ppi_p ppi_n ppq_p ppq_n if_p if_n if_buffer
rload if_p if_n 1k
cload if_p if_n 2p

.control
* 30 ns to settle the input and LO couplers, then a 100 ns window
save v(if1i_p) v(if1i_n) v(if1q_p) v(if1q_n) v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)
tran 10p 130n 0 10p
wrdata core_balance.txt v(if1i_p,if1i_n) v(if1q_p,if1q_n) v(xdut.li_p,xdut.li_n) v(xdut.lq_p,xdut.lq_n)
rusage time
.endc
.end
