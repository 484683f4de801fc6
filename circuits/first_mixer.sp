* first_mixer: RF to first IF in I and Q, two degenerated Gilbert cells

* One cell: load, quad, degenerated RF pair, tail
.subckt first_mixer_cell vcc gnd tail_gate lo_p lo_n rf_p rf_n out_p out_n
xrl1 vcc out_p gnd rppd w=4u l=7.2u b=0 $ 500 ohm, 0.375 V drop at 0.75 mA
xrl2 vcc out_n gnd rppd w=4u l=7.2u b=0
xcl1 out_p gnd cap_cmim w=9u l=9u $ 120 fF, with the next stage about 1.5 GHz pole
xcl2 out_n gnd cap_cmim w=9u l=9u

xq1 out_p lo_p em_p gnd npn13G2 Nx=1 $ quad at 0.75 mA, one emitter keeps the LO load small
xq2 out_n lo_n em_p gnd npn13G2 Nx=1
xq3 out_n lo_p em_n gnd npn13G2 Nx=1
xq4 out_p lo_n em_n gnd npn13G2 Nx=1

xq5 em_p rf_p deg_p gnd npn13G2 Nx=2 $ RF pair, two emitters for lower rb
xq6 em_n rf_n deg_n gnd npn13G2 Nx=2
xre1 deg_p tail gnd rppd w=2u l=0.76u b=0 $ 133 ohm, 0.1 V of degeneration
xre2 deg_n tail gnd rppd w=2u l=0.76u b=0
* One finger of 150 um rather than 30 of 5 um: each finger is a device in the
* extracted netlist that every whole-chip run carries, and a DC sink does not
* mind the resistance of the long gate.
xmt tail tail_gate gnd gnd sg13_hv_nmos w=150u l=1u ng=1 ad=51p as=51p pd=300.7u ps=300.7u $ 15 units, 1.38 mA at tt: one wide finger sinks 8 % under the 5 um reference fingers
.ends first_mixer_cell

.subckt first_mixer vcc gnd vbn rf_p rf_n loi_p loi_n loq_p loq_n if1i_p if1i_n if1q_p if1q_n

* RF coupling and pair bias at vcc - 1.0 V
xcrf1 rf_p rfb_p cap_cmim w=26u l=26u $ 1 pF, 27 ohm at 5.9 GHz
xcrf2 rf_n rfb_n cap_cmim w=26u l=26u
xrrf1 vrf rfb_p gnd rppd w=1u l=7.5u b=0 $ 2 kohm, keeps the RF pin impedance high
xrrf2 vrf rfb_n gnd rppd w=1u l=7.5u b=0
xrb1 vcc vrf gnd rppd w=2u l=38u b=0 $ 5 kohm, 1.0 V at 200 uA
xmb1 vrf vbn gnd gnd sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u $ 2 units, 200 uA, one finger as a DC sink
xcb1 vrf gnd cap_cmim w=30u l=30u $ 1.35 pF decoupling

* Quad base bias at vcc - 0.4 V, so the LO peak sits 0.1 V under vcc
xrb2 vcc vq gnd rppd w=2u l=15.1u b=0 $ 2 kohm, 0.4 V at 200 uA
xmb2 vq vbn gnd gnd sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u $ 2 units, one finger as a DC sink
xcb2 vq gnd cap_cmim w=30u l=30u

* LO coupling into the quads
xcli1 loi_p qi_p cap_cmim w=18u l=18u $ 0.5 pF, 59 ohm at 5.4 GHz
xcli2 loi_n qi_n cap_cmim w=18u l=18u
xclq1 loq_p qq_p cap_cmim w=18u l=18u
xclq2 loq_n qq_n cap_cmim w=18u l=18u
xrli1 vq qi_p gnd rppd w=1u l=7.5u b=0 $ 2 kohm, 160 MHz high-pass with the 0.5 pF
xrli2 vq qi_n gnd rppd w=1u l=7.5u b=0
xrlq1 vq qq_p gnd rppd w=1u l=7.5u b=0
xrlq2 vq qq_n gnd rppd w=1u l=7.5u b=0

* I and Q cells share the RF pins
xcelli vcc gnd vbn qi_p qi_n rfb_p rfb_n if1i_p if1i_n first_mixer_cell
xcellq vcc gnd vbn qq_p qq_n rfb_p rfb_n if1q_p if1q_n first_mixer_cell
.ends first_mixer
