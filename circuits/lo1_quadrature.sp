* lo1_quadrature: 5.4 GHz polyphase network and limiters for LO1 I and Q

* One phase: limiting pair driven from the ring, EF outputs
.subckt lo1_limiter vcc gnd vbn in_p in_n out_p out_n
xq1 col_n in_p tail gnd npn13G2 Nx=1 $ 0.65 mA each side, near peak fT for one emitter
xq2 col_p in_n tail gnd npn13G2 Nx=1
xr1 vcc col_p gnd rppd w=4u l=6.3u b=0 $ 427 ohm, 0.56 V limited swing for 0.3 V at the quads
xr2 vcc col_n gnd rppd w=4u l=6.3u b=0
* Tail and sinks are two fingers each, because the extracted netlist of every
* chip run carries each finger. Two fingers keep the sources outside, so the
* drain current leaves on one Metal2 strap and each source strip carries half.
* Junction areas assume 0.34 um end strips and a 0.38 um shared strip.
xmt tail vbn gnd gnd sg13_hv_nmos w=130u l=1u ng=2 ad=24.7p as=44.2p pd=130.76u ps=261.36u $ 13 units, 1.3 mA

* The EF collectors sit 0.2 V under vcc. Their Vce is the limited swing plus
* one Vbe, which reached vce_max at 27 C with the collectors on vcc.
xrf vcc follower_supply gnd rppd w=8u l=2.8u b=0 $ 100 ohm, 0.2 V at 2 mA
xcf follower_supply gnd cap_cmim w=26u l=26u $ 1 pF, the pair's currents cancel at the LO but not at 2fLO
xq3 follower_supply col_p out_p gnd npn13G2 Nx=1 $ EF at 1 mA
xq4 follower_supply col_n out_n gnd npn13G2 Nx=1
xm3 out_p vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=2 ad=19p as=34p pd=100.76u ps=201.36u $ 10 units, slews 45 fF at 5.4 GHz
xm4 out_n vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=2 ad=19p as=34p pd=100.76u ps=201.36u
.ends lo1_limiter

.subckt lo1_quadrature vcc gnd vbn lo_p lo_n i_p i_n q_p q_n

* Ring bias at vcc - 0.4 V
xrb vcc vring gnd rppd w=2u l=15.1u b=0 $ 2 kohm, 0.4 V at 200 uA
xmb vring vbn gnd gnd sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u $ 2 units
xcb vring gnd cap_cmim w=30u l=30u $ 1.35 pF, holds the common mode of the 90 and 270 inputs

* Input coupling
xcc1 lo_p in0 cap_cmim w=36u l=36u $ 2 pF, 15 ohm at 5.4 GHz
xcc2 lo_n in180 cap_cmim w=36u l=36u
xrc1 vring in0 gnd rppd w=1u l=7.5u b=0 $ 2 kohm, light next to the 100 ohm ring
xrc2 vring in180 gnd rppd w=1u l=7.5u b=0

* The 90 and 270 inputs sit on vring. Their signal currents are equal and
* opposite, so the node stays an AC ground even at small decoupling.

* First ring, pole at 7.6 GHz
xr11 in0 mid0 gnd rsil w=2u l=27.3u b=0 $ 100 ohm
xr12 vring mid90 gnd rsil w=2u l=27.3u b=0
xr13 in180 mid180 gnd rsil w=2u l=27.3u b=0
xr14 vring mid270 gnd rsil w=2u l=27.3u b=0
xc11 vring mid0 cap_cmim w=11.8u l=11.8u $ 211 fF
xc12 in180 mid90 cap_cmim w=11.8u l=11.8u
xc13 vring mid180 cap_cmim w=11.8u l=11.8u
xc14 in0 mid270 cap_cmim w=11.8u l=11.8u

* Second ring, pole at 3.9 GHz
xr21 mid0 ph0 gnd rsil w=2u l=56u b=0 $ 200 ohm, twice the first ring so it loads it less
xr22 mid90 ph90 gnd rsil w=2u l=56u b=0
xr23 mid180 ph180 gnd rsil w=2u l=56u b=0
xr24 mid270 ph270 gnd rsil w=2u l=56u b=0
xc21 mid90 ph0 cap_cmim w=11.7u l=11.7u $ 206 fF
xc22 mid180 ph90 cap_cmim w=11.7u l=11.7u
xc23 mid270 ph180 cap_cmim w=11.7u l=11.7u
xc24 mid0 ph270 cap_cmim w=11.7u l=11.7u

* Limiters, ph90 lags ph0
xlimi vcc gnd vbn ph0 ph180 i_p i_n lo1_limiter
xlimq vcc gnd vbn ph90 ph270 q_p q_n lo1_limiter
.ends lo1_quadrature
