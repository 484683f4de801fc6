* Three-stage RC polyphase filter for the 10 MHz IF

* Both rings run in_i_p, in_q_p, in_i_n, in_q_n (0, 90, 180, 270 degrees). Each output takes its resistor from the
* same phase and its capacitor from the next phase along the ring, so the filter passes the sequence in which I leads
* Q by 90 degrees and nulls the one in which Q leads I. Every MIM has its top plate (the first node) on the stage
* output and its bottom plate, with its larger substrate capacitance, on the stage input, as the layout draws them.

.subckt polyphase in_i_p in_q_p in_i_n in_q_n out_i_p out_q_p out_i_n out_q_n gnd

* stage 1, null at 6.5 MHz
* 2 kohm units of rppd w=4u l=30.6u, 5.5 times the 360 ohm mixer load. The filter then pulls the mixer
* transimpedance down by about 2 dB and gives it back as pass gain.
xr1_i_p in_i_p s1_i_p gnd rppd w=4u l=30.6u b=0
xr1_q_p in_q_p s1_q_p gnd rppd w=4u l=30.6u b=0
xr1_i_n in_i_n s1_i_n gnd rppd w=4u l=30.6u b=0
xr1_q_n in_q_n s1_q_n gnd rppd w=4u l=30.6u b=0

* 12.24 pF with 2 kohm, split in two because one MIM may not exceed 75 x 75 um
xc1a_i_p s1_i_p in_q_p cap_cmim w=63.8u l=63.8u
xc1b_i_p s1_i_p in_q_p cap_cmim w=63.8u l=63.8u
xc1a_q_p s1_q_p in_i_n cap_cmim w=63.8u l=63.8u
xc1b_q_p s1_q_p in_i_n cap_cmim w=63.8u l=63.8u
xc1a_i_n s1_i_n in_q_n cap_cmim w=63.8u l=63.8u
xc1b_i_n s1_i_n in_q_n cap_cmim w=63.8u l=63.8u
xc1a_q_n s1_q_n in_i_p cap_cmim w=63.8u l=63.8u
xc1b_q_n s1_q_n in_i_p cap_cmim w=63.8u l=63.8u

* stage 2, null at 15 MHz
* two 2 kohm units in series, twice stage 1 so that it loads stage 1 lightly
xr2a_i_p s1_i_p r2_i_p gnd rppd w=4u l=30.6u b=0
xr2b_i_p r2_i_p s2_i_p gnd rppd w=4u l=30.6u b=0
xr2a_q_p s1_q_p r2_q_p gnd rppd w=4u l=30.6u b=0
xr2b_q_p r2_q_p s2_q_p gnd rppd w=4u l=30.6u b=0
xr2a_i_n s1_i_n r2_i_n gnd rppd w=4u l=30.6u b=0
xr2b_i_n r2_i_n s2_i_n gnd rppd w=4u l=30.6u b=0
xr2a_q_n s1_q_n r2_q_n gnd rppd w=4u l=30.6u b=0
xr2b_q_n r2_q_n s2_q_n gnd rppd w=4u l=30.6u b=0

* 2.65 pF with 4 kohm
xc2_i_p s2_i_p s1_q_p cap_cmim w=42u l=42u
xc2_q_p s2_q_p s1_i_n cap_cmim w=42u l=42u
xc2_i_n s2_i_n s1_q_n cap_cmim w=42u l=42u
xc2_q_n s2_q_n s1_i_p cap_cmim w=42u l=42u

* stage 3, null at 10 MHz
* four 2 kohm units in series, twice stage 2 again
xr3a_i_p s2_i_p r3a_i_p gnd rppd w=4u l=30.6u b=0
xr3b_i_p r3a_i_p r3b_i_p gnd rppd w=4u l=30.6u b=0
xr3c_i_p r3b_i_p r3c_i_p gnd rppd w=4u l=30.6u b=0
xr3d_i_p r3c_i_p out_i_p gnd rppd w=4u l=30.6u b=0
xr3a_q_p s2_q_p r3a_q_p gnd rppd w=4u l=30.6u b=0
xr3b_q_p r3a_q_p r3b_q_p gnd rppd w=4u l=30.6u b=0
xr3c_q_p r3b_q_p r3c_q_p gnd rppd w=4u l=30.6u b=0
xr3d_q_p r3c_q_p out_q_p gnd rppd w=4u l=30.6u b=0
xr3a_i_n s2_i_n r3a_i_n gnd rppd w=4u l=30.6u b=0
xr3b_i_n r3a_i_n r3b_i_n gnd rppd w=4u l=30.6u b=0
xr3c_i_n r3b_i_n r3c_i_n gnd rppd w=4u l=30.6u b=0
xr3d_i_n r3c_i_n out_i_n gnd rppd w=4u l=30.6u b=0
xr3a_q_n s2_q_n r3a_q_n gnd rppd w=4u l=30.6u b=0
xr3b_q_n r3a_q_n r3b_q_n gnd rppd w=4u l=30.6u b=0
xr3c_q_n r3b_q_n r3c_q_n gnd rppd w=4u l=30.6u b=0
xr3d_q_n r3c_q_n out_q_n gnd rppd w=4u l=30.6u b=0

* 1.99 pF with 8 kohm
xc3_i_p out_i_p s2_q_p cap_cmim w=36.35u l=36.35u
xc3_q_p out_q_p s2_i_n cap_cmim w=36.35u l=36.35u
xc3_i_n out_i_n s2_q_n cap_cmim w=36.35u l=36.35u
xc3_q_n out_q_n s2_i_p cap_cmim w=36.35u l=36.35u

.ends polyphase
