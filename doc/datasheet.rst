aegis-imagemixer datasheet
==========================

The aegis-imagemixer is a Weaver-Hartley image-reject downconverter for the receiver of a
5.9 GHz V2X transceiver, in IHP SG13G2. The RF input is mixed with a quadrature 5.4 GHz LO1
to a 500 MHz first IF in I and Q. Four Gilbert cores, driven by a quadrature 490 MHz LO2 and
summed in double quadrature, take it to a 10 MHz low IF. The double-quadrature sum rejects the
first image at 4.9 GHz, and a three-stage RC polyphase filter rejects the second image at
5.88 GHz, which reaches the low IF in the opposite sequence. Both LO quadratures come from
two-stage RC-CR rings with limiting buffers. A small sequencer steps a test mux through the I
path, the Q path and their sum, so that a tester reads the I/Q gain and phase split on one
analog pin.

Every rejection figure here is taken before any trim.

Block diagram
-------------

::

   rf_p/n --+--> first_mixer, I (LO1 I) --if1i--+--> second_mixer --if2i--> polyphase --> if_buffer --> if_p/n
            +--> first_mixer, Q (LO1 Q) --if1q--+    II-QQ, IQ+QI  --if2q-->  3 stages
   lo1_p/n ---> lo1_quadrature (RC-CR rings, limiters) --> LO1 I, Q
   lo2_p/n ---> lo2_quadrature (RC-CR rings, limiters) --> LO2 I, Q    if2i_p, if2q_p taps
   iref    ---> bias --> every tail current                              +--> test_mux --> test_pin
   test_en, tclk --> sequencer --> sel_i, sel_q, test_done ---------------+

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Content
     - View in sign-off
   * - lo1_quadrature, lo2_quadrature
     - AC-coupled input, two RC-CR rings (rsil, cap_cmim), a limiting pair and emitter
       followers for each phase
     - schematic
   * - first_mixer
     - two emitter-degenerated Gilbert cells, one for each LO1 phase
     - schematic
   * - second_mixer
     - four Gilbert cores in double quadrature, common-centroid
     - extracted layout
   * - polyphase
     - three passive RC stages (rppd, cap_cmim) with poles near 6.5, 10 and 15 MHz
     - extracted layout
   * - if_buffer
     - emitter-degenerated pair with follower outputs
     - schematic
   * - bias
     - mirrors iref into every tail
     - schematic
   * - test_mux
     - ratioed level shifters, pmos path switches, emitter followers and summing resistors onto test_pin, off in normal mode
     - schematic
   * - sequencer
     - rtl/sequencer.sv, sg13g2 standard cells through the stock OpenROAD flow
     - RTL and gate netlist

The design has no feedback amplifier and no self-biased block. Every current is mirrored from
iref, so the stability and start-up rows of the specification do not apply.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vcc, gnd
     - supply
     - analog supply, 2.7 to 3.6 V
   * - vdig
     - supply
     - logic supply for the sequencer, 1.08 to 1.32 V
   * - rf_p, rf_n
     - in
     - RF from a 100 ohm differential source, AC coupled on chip
   * - lo1_p, lo1_n
     - in
     - 5.4 GHz LO1, 0 dBm available, 50 ohm in each leg, AC coupled on chip
   * - lo2_p, lo2_n
     - in
     - 490 MHz LO2, 0 dBm available, 50 ohm in each leg, AC coupled on chip
   * - iref
     - in
     - 100 uA reference current, sunk on chip
   * - if_p, if_n
     - out
     - 10 MHz IF into 1 kohm and 2 pF differential
   * - test_en
     - in (vdig)
     - high starts the test sequence; low holds the sequencer in reset and the test path off
   * - tclk
     - in (vdig)
     - test clock, 66.7 MHz at most
   * - test_pin
     - out
     - analog test pin, into 10 pF and 100 kohm on the tester
   * - test_done
     - out (vdig)
     - high once the three windows have passed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vcc
     - vdig
     - Temperature
     - Passives and HBT
   * - ss_cold
     - ss
     - 2.7 V
     - 1.08 V
     - -40 C
     - wcs
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs

The stack row is held at 3.6 V and 125 C at every process corner, and the mismatch row at
2.7 V and -40 C at the typical process.

Electrical characteristics
--------------------------

Every figure below comes from a bench of the sign-off configuration (signoff/imagemixer.toml),
run by ``make test`` in CI:

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What it runs
     - View
   * - chain
     - the whole chip with both LOs through their quadrature networks: the desired channel
       (250 ns), the first image (300 ns) and the second image (600 ns), each tone's 10 MHz
       amplitude at the IF load by a whole-period DFT
     - extracted
   * - stack
     - 20 ns with both LOs running at 3.6 V and 125 C, the largest Vce of any HBT in a Gilbert
       stack
     - extracted
   * - supply
     - 20 ns at 3.3 V, the mean vcc current with both LOs running and test mode off
     - extracted
   * - iip3
     - two -30 dBm tones at 5.900 and 5.905 GHz, IM3 at the IF load
     - extracted
   * - testpin
     - test mode through the sequencer (d_cosim), the tester's readout (one 10 MHz period at
       the end of each window) against the I and Q path outputs, balanced and with a skewed Q
       path
     - extracted
   * - mismatch
     - one deck of the signal path per sample (block transients and an .ac run), then the chip
       model; 40 samples with fixed seeds at 2.7 V and -40 C, and the nominal deck at each corner
     - model on extracted-core parameters
   * - model
     - the mismatch deck with LO1 running through its second stage, the chain's desired run
       and a 500 ns first-image run, at tt
     - model and extracted
   * - logic
     - the sequencer testbench around the chip model, and the reset test on the RTL and the
       flow's gate netlist, in Icarus
     - logic
   * - flow
     - the sequencer through the kit's stock OpenROAD flow, timed at its slow and fast corners
     - logic


Each figure is marked with its view. "Extracted" means the whole chain in ngspice with the
LO1 network, both mixers and the polyphase filter from their extracted layouts and the other
blocks from their schematics, with estimated wire loads and junction areas. "Model" means the chip model
with its parameters from block runs of the same netlists at the same corner. "Logic" means
Icarus and OpenROAD.

.. list-table:: Electrical characteristics (CI run on commit c77d89c)
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
   * - Conversion gain, RF pins to IF load
     - all corners
     - 13.32
     - 14.69
     - 15.17
     - dB
     - at least 8
     - extracted
   * - First-image (4.9 GHz) rejection
     - all corners
     - 64.25
     - 66.96
     - 66.96
     - dB
     - at least 30
     - extracted
   * - Second-image (5.88 GHz) rejection
     - all corners
     - 49.52
     - 68.00
     - 68.00
     - dB
     - at least 30
     - extracted
   * - Lesser of the two image rejections
     - tt
     -
     - 66.96
     -
     - dB
     - at least 30
     - extracted
   * - Largest npn13G2 Vce in a Gilbert stack
     - 3.6 V, 125 C, each process
     - 0.823
     - 0.922
     - 1.032
     - V
     - at most 1.5
     - extracted
   * - Supply current, LOs running, test mode off
     - tt, 3.3 V
     -
     - 21.71
     -
     - mA
     - at most 30
     - extracted
   * - Input IP3, two tones near 5.9 GHz (stretch)
     - tt
     -
     - -6.75
     -
     - dBm
     - at least -10
     - extracted
   * - Test-pin gain split minus direct measurement
     - tt, worse of balanced and skewed
     -
     - 0.026
     -
     - dB
     - at most 0.2
     - extracted
   * - Test-pin phase split minus direct measurement
     - tt, worse of balanced and skewed
     -
     - 0.19
     -
     - degree
     - at most 1
     - extracted
   * - Mismatch samples with both rejections at 28 dB or more
     - tt process, 2.7 V, -40 C
     -
     - 40 of 40
     -
     -
     - at least 38 of 40
     - model on extracted-core parameters
   * - Model first-image rejection without mismatch
     - all corners
     - 64.40
     - 71.33
     - 71.33
     - dB
     - at least 30
     - model
   * - Model second-image rejection without mismatch
     - all corners
     - 49.44
     - 67.36
     - 67.36
     - dB
     - at least 30
     - model
   * - Model first-image rejection minus transistor value
     - tt
     -
     - 0.32
     -
     - dB
     - at most 2
     - model and extracted
   * - Sequencer bench errors; outputs unknown after reset
     - RTL; RTL and gate netlist
     -
     - 0; 0
     -
     -
     - 0
     - logic
   * - Routing and DRC violations after the stock flow
     -
     -
     - 0
     -
     -
     - 0
     - logic
   * - Setup and hold slack, 66.7 MHz tclk, 5 % derate
     - worse of slow and fast Liberty
     -
     - 9.02; 0.145
     -
     - ns
     - at least 0
     - logic

Min and max are the least and greatest over ss_cold, tt and ff_hot, and typ is tt. All of them
come from the CI run on commit c77d89c (``.ci/run`` in a fresh clone, 24 December 2026), which
ended SIGNOFF PASS on the chip and on each drawn block with the LO1 network and both mixers
drawn. With the
front end drawn the first image lies near 70 dB, under the residue of the loaded polyphase's
slow mode in the chain bench's 300 ns run, so the chain's first-image figures are that floor.
The 800 ns reference settles to 72.0 dB at tt (design notes, model against the chain with the
drawn front end). The second image is least at ss_cold and the gain at ff_hot. The second
image at the two extreme corners follows the polyphase filter, whose own sequence rejection at
10 MHz falls from 76.1 dB at tt to 49.7 dB at ff_hot in its block configuration
(signoff/polyphase.toml) as its poles move with the passives.

.. image:: corners.png

The corner curves above and the mismatch histogram below were drawn by ``make plots`` from the
CI run on commit 8f1a43f, with the second mixer and the polyphase filter drawn and the front end
still schematic; they have not been redrawn from the later runs. The channel and
sensitivity curves come from ``make sweeps`` on commit 6f286b8, also before the front end was
drawn.

The second image is read from 500 ns. At ss_cold it reads 49.53 dB there against 49.24 dB
settled in an 800 ns run (`make convergence CORNER=ss_cold` on commit 1f41386), and at tt 67.8 dB
against 66.8 dB on an earlier commit (design notes, convergence study).

Rejection across the channel
----------------------------

The rows above are taken at the channel's centre (10 MHz). Across the 5 to 15 MHz channel the
first-image rejection hardly moves, because it is set by the double-quadrature sum. The
second-image rejection follows the polyphase filter, with notches near its three poles and its
least value at the lower channel edge.

.. image:: channel_rejection.png

At tt (``make sweeps``, commit 6f286b8) the first image stays between 61.4 and 61.9 dB across
the channel. The second image has notches near 6.5, 9.75 and 15 MHz, stays above 48.7 dB from
6.25 to 15 MHz, and falls to 33.2 dB at the 5 MHz edge. The gain falls from 16.1 dB at 5 MHz to
14.2 dB at 15 MHz. The model holds the mixers' gains at their 10 MHz values across the channel
and sweeps the extracted polyphase filter and IF buffer by .ac.

Sensitivity to quadrature and gain errors
-----------------------------------------

The model with deliberate errors added to the measured tt parameters (``make sweeps``, commit
6f286b8):

.. image:: error_sensitivity.png

The LO1 quadrature sets the first image: 2 degrees of LO1 error leave 34.8 dB, and 30 dB is
reached at 3.5 to 3.7 degrees either way. The LO2 quadrature error turns the two cores on LO2 Q
together, which the double-quadrature sum absorbs, so 5 degrees move the first image by less
than 0.2 dB and leave the second image above 65 dB. A gain error of 2 % on any one core leaves
45.2 dB on the lesser image. Of the LO1 network's parts, the capacitors of the last ring matter
most: one of them at half its area turns LO1 by about 9 degrees, where the same slip in the
first ring gives 0.8 degree (design notes).

Mismatch
--------

.. image:: mismatch.png

The mismatch bench draws 40 samples with fixed seeds at the typical process, 2.7 V and -40 C,
simulates the signal path once a sample (benches/mismatch.sp, the four drawn blocks from their
extracted layouts) and takes both rejections from the chip model. In the CI run on commit
c77d89c all 40 samples reached 28 dB on both images (the row asks for 38). The first image
ranged from 33.1 to 58.7 dB (median 42.5 dB) and the second from 35.7 to 75.9 dB (median
48.3 dB). The LO1 I/Q phase ranged from 87.90 to 91.34 degrees (standard deviation 0.60
degree), and the gain from 14.91 to 15.46 dB. In the least sample on the first image (33.1 dB)
the two first-stage paths differ by 0.24 dB in gain and the LO1 phases lie 89.20 degrees
apart. The first stage is read over 5 to 15 ns, where a mismatch sample's IF1 offset is still
decaying; that moves single samples' first image by several dB either way but not the row
(design notes, first-stage readings ride on the IF1 offset's drift).

Test mode
---------

While test_en is low the sequencer is held in reset, the test mux is off and its level
shifters draw no current. When test_en rises the sequencer releases its reset two tclk edges
later and then steps through three windows of 16 tclk cycles, with one idle cycle between
them.

.. list-table::
   :header-rows: 1

   * - Window
     - sel_i
     - sel_q
     - test_pin carries
   * - I
     - 1
     - 0
     - I/2, half the if2i_p tap
   * - Q
     - 0
     - 1
     - Q/2
   * - Sum
     - 1
     - 1
     - (I+Q)/2
   * - Done
     - 0
     - 0
     - nothing; test_done is high until test_en falls

The tester reads the 10 MHz amplitude of each window (I, Q and S as read) over one 10 MHz
period that ends as the window closes, the last 100 ns of each 240 ns window at 66.7 MHz (the
testpin bench ends its reading 2.5 ns before the selects change). A longer reading of the I
window takes in test_pin still settling after test_en rises, and fails the readout row. The
halves cancel, so the split is

* gain split = 20 log10(I / Q),
* phase split = arccos((S^2 - I^2 - Q^2) / (2 I Q)).

For example, readings of 10.00, 10.00 and 14.142 mV give 0 dB and 90.0 degrees, and 10.00,
10.00 and 14.018 mV give 91.0 degrees. Near 90 degrees a 0.5 % error in S gives 0.6 degree.
test_en falling at any time clears the sequence at once; raising it again starts a fresh one.

Chip model
----------

model/imagemixer_model.sv is a phasor model with real variables. It takes as plusargs the two
first-stage path gains for each sideband of LO1 (LO1 phases included), the four core gains of
the second stage for each sideband of LO2 (LO2 phases included), the polyphase filter and IF
buffer from IF2 to the load, and the load network from IF2 to the I and Q path outputs. From
these it works out the desired channel and both images, and prints the gain, both rejections,
the core gain pattern (A, B, C, D) and the test-pin readings of each window. For the readings
it switches the QQ and IQ cores off, as the chip does in test mode, so that if2i and if2q carry
the first-stage I and Q paths alone. Its ports give the test-pin amplitude for the selects
applied, and the gain and phase split that the pin should read. The sequencer testbench
(benches/sequencer_tb.sv) drives the model's selects from the sequencer, applies the readout
arithmetic to the pin amplitudes of each window and checks that it returns the model's own split,
on the nominal parameters and on parameters with 3 degrees of LO1 error and a QI core 10 % weak.

The parameters come from one deck of the whole signal path (benches/mismatch.sp): two 15 ns
transients of the first stage, one with the desired channel and one with the first image, both
read at their 500 MHz IF1, a 130 ns transient of the second stage driven in quadrature on both
sidebands, and an .ac run of the load network for each IF2 current pattern.
The mismatch bench runs it once a sample with LO1 at rest through the second-stage run. The
model bench runs it at tt with LO1 running through that run as well, since the 5.4 GHz
feedthrough on the IF1 nodes moves the first image by about 2 dB near 72 dB, and compares the
model's first-image rejection with a 500 ns chain run read from 400 ns.

In the CI run on commit c77d89c the model bench read the first image at 71.17 dB from the
model and 70.85 dB from the chain at tt, 0.32 dB apart against the 2 dB that the agreement row
allows; its decks took 904 s of ngspice CPU. The same run's nominal mismatch decks (LO1 at
rest in the second stage) and chain runs compare as follows. The chain's first-image figures
here are the floor of its 300 ns run, and the agreement row is held at tt only:

.. list-table:: Model without mismatch against the chain (CI run on commit c77d89c)
   :header-rows: 1

   * - Corner
     - First image, model
     - First image, chain
     - Second image, model
     - Second image, chain
   * - ss_cold
     - 64.40 dB
     - 64.25 dB
     - 49.44 dB
     - 49.52 dB
   * - tt
     - 71.33 dB
     - 66.96 dB
     - 67.36 dB
     - 68.00 dB
   * - ff_hot
     - 70.42 dB
     - 66.45 dB
     - 50.87 dB
     - 50.70 dB

The model's first image at ss_cold, about 3 dB optimistic on the two-block drawing, reads
0.15 dB above the chain in this run; the cause has not been traced, and the LO1 feedthrough term
above is the first candidate.

Layout
------

The LO1 quadrature network, the first mixer, the second mixer's four cores and the polyphase
filter are drawn by klayout.db scripts (layout/CELL.py) with the kit's PCells; the pictures
come from ``make pictures``. The blocks that are not drawn (bias, LO2 network, IF buffer and
test mux) are simulated from their schematics with estimated wire loads. In the CI run on
commit c77d89c every drawn block passed the kit's DRC and matched its schematic in LVS.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Matching drawn
   * - lo1_quadrature
     - 31,432 um2
     - each phase of both rings one slice, drawn once and placed four times, so every rsil and
       MIM has the same shape, orientation and neighbours; stubs that cross their whole channel
       close the ring with no short link; mirrored limiters; four equal output lanes with ground
       on both sides
   * - first_mixer
     - 18,482 um2
     - the Q cell mirrored from the I cell about the RF axis; the four RF-pair transistors in a
       common-centroid 2 x 2; ground walls between the LO couplers, the RF coupler and the
       loads; the IF1 lanes leave in the second mixer's order
   * - second_mixer
     - 68,799 um2
     - four mirrored quadrants, the IF1 I cores and the IF1 Q cores each on a diagonal, so a
       linear gradient cancels in pattern D; each load capacitor in two halves, so every if2
       net takes one edge line; the I and Q IF1 pairs cross at the centre under a grounded
       shield
   * - polyphase
     - 106,860 um2
     - a grounded fence beside every MIM and grounded Metal2 columns between node families;
       every stub crosses the whole channel, so each phase crosses the same tracks; bottom
       plates on the stage inputs

.. image:: lo1_quadrature_layout.png

.. image:: first_mixer_layout.png

.. image:: second_mixer_layout.png

.. image:: polyphase_layout.png

Sign-off
--------

``make test`` runs the unit tests and then ``signoff run`` on each configuration in signoff/.
Only a run whose last line is SIGNOFF PASS is signed off. The CI run on commit c77d89c ended
SIGNOFF PASS on all five configurations (the chip, and the four drawn blocks on their own with
DRC, LVS and extraction), with all three planted faults of the chip and the four layout faults
caught, in 182.6 CPU-minutes and 32 min 27 s on 8 cores, on a day when the base commit took
255.9 CPU-minutes against 109.6 on 23 December. The run on commit c221c41 had taken
83.2 CPU-minutes and 15 min 46 s, and pinned to two cores (commit 8448faf, which changes only
documents after c221c41) 44 min 11 s. signoff/pending is empty.
