Polyphase sequence rejection at 10 MHz, between the second-mixer loads and the IF buffer

.include ../circuits/bias.sp
.include ../circuits/if_buffer.sp

.param vdd=3.3
* mixer DC current per leg, 0.4 V across 360 ohm
.param imix=1.111m

vvcc vcc 0 {vdd}
iref vcc iref 100u
xbias 0 iref vbn bias

* second-mixer outputs: the load and the core current of each leg, AC in the pass sequence (I leads Q)
xr_mix_i_p vcc if2i_p 0 rppd w=4u l=5.3u b=0
xr_mix_q_p vcc if2q_p 0 rppd w=4u l=5.3u b=0
xr_mix_i_n vcc if2i_n 0 rppd w=4u l=5.3u b=0
xr_mix_q_n vcc if2q_n 0 rppd w=4u l=5.3u b=0
xc_mix_i_p if2i_p 0 cap_cmim w=54u l=54u
xc_mix_q_p if2q_p 0 cap_cmim w=54u l=54u
xc_mix_i_n if2i_n 0 cap_cmim w=54u l=54u
xc_mix_q_n if2q_n 0 cap_cmim w=54u l=54u
i_mix_i_p if2i_p 0 dc {imix} ac 1 0
i_mix_q_p if2q_p 0 dc {imix} ac 1 -90
i_mix_i_n if2i_n 0 dc {imix} ac 1 180
i_mix_q_n if2q_n 0 dc {imix} ac 1 90

* the filter and the buffer input that loads it, Q outputs on the matched dummy
xpolyphase if2i_p if2q_p if2i_n if2q_n pp_i_p pp_q_p pp_i_n pp_q_n 0 polyphase
xbuffer vcc 0 vbn pp_i_p pp_i_n pp_q_p pp_q_n if_p if_n if_buffer
rload if_p if_n 1k
cload if_p if_n 2p

.control
set num_threads=1
op
let base_level = v(pp_i_p)
echo "base_level = $&base_level"

ac lin 1 10meg 10meg
let pass = mag(v(pp_i_p) - v(pp_i_n))
let pass_gain_db = db(pass / mag(v(if2i_p) - v(if2i_n)))
let pass_quadrature_db = db(mag(v(pp_q_p) - v(pp_q_n)) / pass)
echo "pass_gain_db = $&pass_gain_db"
echo "pass_quadrature_db = $&pass_quadrature_db"

* reject sequence: Q leads I
alter @i_mix_q_p[acphase] = 90
alter @i_mix_q_n[acphase] = -90
ac lin 1 10meg 10meg
let sequence_rejection_db = db(ac1.pass / mag(v(pp_i_p) - v(pp_i_n)))
echo "sequence_rejection_db = $&sequence_rejection_db"
.endc
.end
