* second_mixer: four Gilbert cores in double quadrature, summed in current

* One core: quad, degenerated IF1 pair, tail
.subckt second_mixer_core gnd tail_gate lo_p lo_n in_p in_n out_p out_n
xq1 out_p lo_p em_p gnd npn13G2 Nx=1 $ quad at 0.55 mA
xq2 out_n lo_n em_p gnd npn13G2 Nx=1
xq3 out_n lo_p em_n gnd npn13G2 Nx=1
xq4 out_p lo_n em_n gnd npn13G2 Nx=1

xq5 em_p in_p deg_p gnd npn13G2 Nx=1 $ IF1 pair
xq6 em_n in_n deg_n gnd npn13G2 Nx=1
xre1 deg_p tail gnd rppd w=2u l=1.28u b=0 $ 182 ohm, 0.1 V of degeneration
xre2 deg_n tail gnd rppd w=2u l=1.28u b=0
xmt tail tail_gate gnd gnd sg13_hv_nmos w=110u l=1u ng=1 ad=37.4p as=37.4p pd=220.7u ps=220.7u $ 11 units, 1.06 mA at tt, one finger so it extracts as one device
.ends second_mixer_core

.subckt second_mixer vcc gnd vbn test_hv if1i_p if1i_n if1q_p if1q_n lo2i_p lo2i_n lo2q_p lo2q_n if2i_p if2i_n if2q_p if2q_n

* Loads: two cores each, 0.4 V drop, pole near 100 MHz
xrli1 vcc if2i_p gnd rppd w=4u l=5.3u b=0 $ 360 ohm at 1.1 mA
xrli2 vcc if2i_n gnd rppd w=4u l=5.3u b=0
xrlq1 vcc if2q_p gnd rppd w=4u l=5.3u b=0
xrlq2 vcc if2q_n gnd rppd w=4u l=5.3u b=0
xcli1 if2i_p gnd cap_cmim w=54u l=54u $ 4.4 pF
xcli2 if2i_n gnd cap_cmim w=54u l=54u
xclq1 if2q_p gnd cap_cmim w=54u l=54u
xclq2 if2q_n gnd cap_cmim w=54u l=54u

* IF1 pair bias at vcc - 1.0 V
xrb1 vcc vlb gnd rppd w=2u l=38u b=0 $ 5 kohm at 200 uA
xmb1 vlb vbn gnd gnd sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u $ 2 units, one finger for a lighter extraction
xcb1 vlb gnd cap_cmim w=40u l=40u $ 2.4 pF decoupling

* Quad base bias at vcc - 0.4 V
xrb2 vcc vq gnd rppd w=2u l=15.1u b=0 $ 2 kohm at 200 uA
xmb2 vq vbn gnd gnd sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u $ 2 units, one finger for a lighter extraction
xcb2 vq gnd cap_cmim w=40u l=40u

* IF1 coupling, one capacitor for each core input
xca1 if1i_p ii_p cap_cmim w=36u l=36u $ 2 pF, 160 ohm at 500 MHz
xca2 if1i_n ii_n cap_cmim w=36u l=36u
xca3 if1i_p iq_p cap_cmim w=36u l=36u
xca4 if1i_n iq_n cap_cmim w=36u l=36u
xca5 if1q_p qq_p cap_cmim w=36u l=36u
xca6 if1q_n qq_n cap_cmim w=36u l=36u
xca7 if1q_p qi_p cap_cmim w=36u l=36u
xca8 if1q_n qi_n cap_cmim w=36u l=36u
xra1 vlb ii_p gnd rppd w=1u l=38u b=0 $ 10 kohm, 8 MHz high-pass
xra2 vlb ii_n gnd rppd w=1u l=38u b=0
xra3 vlb iq_p gnd rppd w=1u l=38u b=0
xra4 vlb iq_n gnd rppd w=1u l=38u b=0
xra5 vlb qq_p gnd rppd w=1u l=38u b=0
xra6 vlb qq_n gnd rppd w=1u l=38u b=0
xra7 vlb qi_p gnd rppd w=1u l=38u b=0
xra8 vlb qi_n gnd rppd w=1u l=38u b=0

* LO2 coupling, each phase into two quads
xcl1 lo2i_p li_p cap_cmim w=36u l=36u $ 2 pF, 160 ohm at 490 MHz
xcl2 lo2i_n li_n cap_cmim w=36u l=36u
xcl3 lo2q_p lq_p cap_cmim w=36u l=36u
xcl4 lo2q_n lq_n cap_cmim w=36u l=36u
xrl1 vq li_p gnd rppd w=1u l=19u b=0 $ 5 kohm, 16 MHz high-pass
xrl2 vq li_n gnd rppd w=1u l=19u b=0
xrl3 vq lq_p gnd rppd w=1u l=19u b=0
xrl4 vq lq_n gnd rppd w=1u l=19u b=0

* Test mode turns off the QQ and IQ cores, so if2i and if2q carry the
* first-stage I and Q paths alone and the test pin sees their split.
xmi1 test_n test_hv vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ inverter for the pass gate
xmi2 test_n test_hv gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xms1 vbn test_n vbn_sw gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.4p as=1.4p pd=8.7u ps=8.7u $ passes vbn with 2 V of gate drive
xms2 vbn_sw test_hv gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.4p as=1.4p pd=8.7u ps=8.7u $ holds the two tails off
xcs1 vbn_sw gnd cap_cmim w=20u l=20u $ 0.6 pF keeps LO2 kickback off the gates

* Cores: I = II - QQ, Q = IQ + QI
xii gnd vbn li_p li_n ii_p ii_n if2i_p if2i_n second_mixer_core
xqq gnd vbn_sw lq_p lq_n qq_p qq_n if2i_n if2i_p second_mixer_core
xiq gnd vbn_sw lq_p lq_n iq_p iq_n if2q_p if2q_n second_mixer_core
xqi gnd vbn li_p li_n qi_p qi_n if2q_p if2q_n second_mixer_core
.ends second_mixer
