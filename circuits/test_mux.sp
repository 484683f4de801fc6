* Test mux: I, Q and I+Q taps of the second mixer onto test_pin

* Junction areas assume 0.34 um end strips and 0.38 um shared strips, sources outside.
* A MOS device costs about four times a kit resistor in every whole-chip run, so the
* mux uses resistors wherever no switch or matched source is needed (19 MOS devices).

* Level shifter from vdig to vcc, true and complement outputs
* A ratioed pull-down against a high-value poly load: it draws no current while its
* input is low, which every input is in normal mode, and about 15 uA in test mode.
.subckt test_mux_level_shifter vcc gnd in out outb
* with 1.08 V on its gate it holds outb at 16 mV at ss_cold (bcs passives, 2.7 V)
xmdn outb in gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* 200 kohm, a few ns with the inverter and switch gates behind it
xrload vcc outb gnd rhigh w=0.5u l=73.5u b=0
* restores a full swing from the ratioed low level and drives a few switch gates
xmn out outb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp out outb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xw1 outb gnd cparasitic c=5f
.ends test_mux_level_shifter

.subckt test_mux vcc gnd vdig vbn test_en sel_i sel_q tap_i tap_q test_pin test_hv
* vdig stays a port of the block but is not used: the shifters take the logic levels
* straight onto thick-oxide gates.

* Level shifters; en also reaches the second mixer as test_hv
xlsen vcc gnd test_en test_hv en_b test_mux_level_shifter
xlsi vcc gnd sel_i seli seli_b test_mux_level_shifter
xlsq vcc gnd sel_q selq selq_b test_mux_level_shifter

* Tails
* The three tap-level followers run from poly resistors to one foot switch, so no tap
* signal reaches a bias line through a tail's gate overlap. Equal resistors make them
* equal sources, about 300 ohm each. The emitters sit near 2.3 V at tt (1.7 V at ss_cold,
* 2.7 V at ff_hot), so 22 kohm gives about 105 uA (75 and 125 uA).
xrti emit_i foot gnd rppd w=1u l=84u b=0
xrtq emit_q foot gnd rppd w=1u l=84u b=0
xrtref emit_ref foot gnd rppd w=1u l=84u b=0
* The output follower keeps a 200 uA sink (two vbn units) for the 10 pF at the pin. Its
* drain carries only the pin's 1.3 mV, and its source sits on the foot, so it is off in
* normal mode.
xmtout out_emit vbn foot gnd sg13_hv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* About 0.5 mA. The foot sits at 14 to 25 mV over the corners, which moves each resistor
* tail by about 1 %.
xmfoot foot test_hv gnd gnd sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* Replica of the tap DC level
* Same load as the second mixer in test mode (360 ohm, 0.55 mA), so the reference
* EF sits where the tap EFs sit. The sink is five vbn units, its gate on vbn since the
* replica carries no signal, and it is switched at its drain. With pmos-only path
* switches the I+Q reading moves about 0.05 % a millivolt of replica offset; 5.5 units
* read it 0.25 % low in the chain.
xrrep vcc replica gnd rppd w=4u l=5.3u b=0
* drain switch, on in test mode
xmrepsw replica test_hv rep_drain gnd sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmrep rep_drain vbn gnd gnd sg13_hv_nmos w=50u l=1u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
* 0.6 pF to vcc shunts coupled noise above about 700 MHz
xcrep replica vcc cap_cmim w=20u l=20u

* Tap and reference EFs
* One emitter is plenty at 100 uA.
xqi vcc tap_i emit_i gnd npn13G2 Nx=1
xqq vcc tap_q emit_q gnd npn13G2 Nx=1
xqref vcc replica emit_ref gnd npn13G2 Nx=1

* Path switches
* The followers' emitters sit 1.7 to 2.7 V up, where a pmos alone passes them: about
* 0.9 kohm at tt, the same in all four, and small beside the 5.2 kohm summing resistors.
xmswi emit_i seli_b end_i vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmswiref emit_ref seli end_i vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmswq emit_q selq_b end_q vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmswqref emit_ref selq end_q vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* Summing resistors
* 5.2 kohm keeps the switch resistance and the EF output resistance small beside them.
xrsi end_i sum gnd rppd w=2u l=40u b=0
xrsq end_q sum gnd rppd w=2u l=40u b=0

* Output EF
* The collector diode holds Vce near Vbe + 0.2 V instead of 2 Vbe + 0.2 V. In normal
* mode the output switch opens and the EFs float up near vcc, since test_pin sits at gnd
* through the tester's 100 kohm. The switch and 500 ohm limit the charging of the 10 pF
* at test start to about 1.7 mA, so the EF never saturates.
* diode matches the EF at the same current
xqdrop vcc vcc out_col gnd npn13G2 Nx=1
xqout out_col sum out_emit gnd npn13G2 Nx=1
* A transmission gate: the emitter sits near 0.8 V at ss_cold, where the nmos passes it,
* and near 1.5 V at tt. About 630 ohm at 1.5 V, in series with 500 ohm.
xmoutn out_emit test_hv out_switched gnd sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xmoutp out_emit en_b out_switched vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xrout out_switched test_pin gnd rppd w=2u l=3.6u b=0

* Wire loads
xw1 tap_i gnd cparasitic c=30f
xw2 tap_q gnd cparasitic c=30f
xw3 emit_i gnd cparasitic c=10f
xw4 emit_q gnd cparasitic c=10f
xw5 emit_ref gnd cparasitic c=15f
xw6 end_i gnd cparasitic c=5f
xw7 end_q gnd cparasitic c=5f
xw8 sum gnd cparasitic c=10f
xw9 test_pin gnd cparasitic c=80f
xw10 foot gnd cparasitic c=20f
xw14 replica gnd cparasitic c=10f
xw15 test_hv gnd cparasitic c=30f
xw16 seli gnd cparasitic c=10f
xw17 selq gnd cparasitic c=10f
xw18 seli_b gnd cparasitic c=10f
xw19 selq_b gnd cparasitic c=10f
xw20 en_b gnd cparasitic c=20f
xw21 out_col gnd cparasitic c=10f
xw22 out_emit gnd cparasitic c=10f

.ends test_mux
