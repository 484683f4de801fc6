Design review
=============

The plan was reviewed before any design work, by reading it against the
specification and the model cards and by working concrete cases through it.
A second reading added cases 12 and 13, and a reading of the first cut with its
CI runs and waveforms added cases 14 to 18. The review of the signed-off design added
cases 20 to 26, its findings 17 to 23. The table keeps each fault found, what
was changed, and the test or run that now covers it. Where nothing covers a
case yet, the row says so and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - second_mixer saturates when DC coupled to first_mixer
     - The lower-pair base sits near vcc - 0.35 V while its collector, the quad
       emitter, is at most 1.6 V, so Vce is about -0.5 V and no core commutates
     - serious
     - IF1 is AC coupled into the lower pairs, which have their own bias at
       vcc - 1.0 V
     - stack bench (least Vce), chain gain at every corner
   * - 2
     - EF-driven quad bases leave no headroom
     - A stack under an EF needs 2Vbe + 1 V, 2.83 V at ss_cold against 2.7 V
     - serious
     - Every LO is AC coupled into its quad bases, biased at vcc - 0.4 V so
       the LO peak sits 0.1 V under vcc
     - stack bench at ss_cold
   * - 3
     - LO inputs dead or over BVceo
     - The bench LO sources sit at 0 V, so a DC-coupled network holds the
       buffers off; an EF ahead of the limiter puts 1.9 V across it
     - serious
     - lo1 and lo2 are AC coupled on chip, the ring is biased near vcc - 0.4 V
       and drives the limiter directly
     - stack bench prints the largest LO-buffer Vce at 3.6 V and 125 C
   * - 4
     - Readout formula did not fit the node scale
     - Readings of 10.00, 10.00 and 14.14 mV gave cos(phase) = 3
     - serious
     - cos(phase) = (S^2 - I^2 - Q^2) / (2 I Q) on the readings as taken
     - unit tests of the readout (90.0 and 91.0 degrees, both orders,
       garbled readings)
   * - 5
     - Node scale changed between windows
     - A stiff reference lacks the tap's 310 ohm source impedance, so single
       windows read low and the phase is 1.7 degrees off
     - serious
     - Tap EFs and a matching reference EF, each summing resistor switched
       between them
     - testpin bench prints the node scale between windows
   * - 6
     - Error model did not fit a complex second stage
     - The single-output Weaver form puts the LO1 and LO2 errors in as a
       difference, and gave no allocation to the core gain patterns
     - serious
     - The model and the budget use A zL + B z*L* + C zL* + D z*L
     - model unit tests: +1 % on the QQ core gives 52 dB on both images, a
       1 degree shift of LO2 Q moves neither rejection by 0.1 dB
   * - 7
     - DFT windows were not whole periods
     - A 2 ns window holds 10.8 LO1 cycles, so the sum product leaks into the
       bin and biases the phase by 0.6 to 1.6 degrees
     - serious
     - Every DFT runs over whole periods of every strong tone, and the routine
       refuses any other window
     - unit test: 5.4 GHz sines 0.50 degree apart with an 11.3 GHz tone
       17 dB down read 0.50 +/- 0.01 degree; a part-period window fails
   * - 8
     - CI time left out half the work
     - The model bench, iip3, faults and extracted netlists were not counted
     - serious
     - Short second-stage analyses in the mismatch deck, iip3 tones 5 MHz
       apart, faults aimed at short rows, CPU time logged by every bench
     - README table of CPU time per bench
   * - 9
     - second_mixer gain short
     - Two cores at a 0.35 V drop give about 5 dB, leaving the chain 1 dB of
       margin at ff_hot
     - minor
     - Load drop up to 0.45 V, if_buffer at +8 dB
     - conversion_gain at every corner
   * - 10
     - Locked corners cancel the rsil temperature coefficient
     - The RC crossings reach 0.61 to 1.64 times nominal, where one RC-CR
       stage leaves 4.3 dB for the limiter to turn into phase
     - minor
     - Two-stage RC-CR networks for both LOs
     - LO block benches at the crossings, outside CI (design notes)
   * - 11
     - Polyphase settling shortens a transient
     - With 60 to 90 ns modes, 200 ns of settling reads an ideal filter at
       52 to 55 dB
     - minor
     - 400 ns of settling before a 200 ns window
     - chain bench at tt, read in 100 ns windows (design notes); the
       comparison against an 800 ns run is not made yet
   * - 12
     - The test pin cannot see the first-stage I/Q error
     - With a 5 degree LO1 error the double-quadrature sums at if2i and if2q
       stay equal and exactly 90 degrees apart, so the pin reads a good split
       on a chip with 27 dB of first-image rejection
     - serious
     - In test mode the QQ and IQ cores are switched off, so if2i and if2q
       carry the first-stage I and Q paths alone; the reference EF sits at
       that state's DC level
     - testpin bench
   * - 13
     - A balanced chain cannot tell crossed I and Q readings
     - With a true split of 0 dB, crossed selects only flip the sign of about
       0 dB; on a chip with 0.5 dB of split the tester would read -0.5 dB
     - serious
     - The testpin bench also runs with a kit resistor and capacitor loading
       if2q (0.92 dB and 2.7 degrees in the tt run), and reports the worse
       error
     - testpin bench
   * - 14
     - The mismatch model's core measurement set a false floor
     - The deck drove IF1 I at 500 MHz and IF1 Q at 510 MHz, so the cores'
       frequency slope entered the model as a D pattern of 0.0054. Without
       mismatch at tt the model read the first image at 45.7 dB against
       54.2 dB on the chain
     - serious
     - One instance of the signal path serves every analysis. Both IF1 inputs
       are driven in quadrature at 500 MHz (upper sideband) and 470 MHz (lower
       sideband) and each core is read from its own quad collectors. The first
       stage runs the desired channel and then the first image at 4.9 GHz,
       each read at 500 MHz, so the model takes a measured gain for every
       sideband it uses
     - nominal model against the chain at tt and ff_hot (design notes);
       mismatch_yield; unit tests of the parameter extraction and the model
   * - 15
     - CI cost before the core was drawn
     - 35 minutes on 8 cores and about 210 CPU-minutes with nothing drawn; the
       extracted views, the model bench and three more faults were still to
       come
     - serious
     - Chain runs of 250, 300 and 500 ns (desired, first image, second
       image) read from 150, 200 and 400 ns. The desired and second-image runs
       take reltol 3e-4 and a 10 ps cap, the first-image run the kit-wide 1e-4
       and a 5 ps cap, since its 0.13 % residue moved by 1.2 dB at 3e-4, under
       the trapezoidal rule, since gear at 5 ps misread it by up to 5 dB. The
       KLU solver takes a further factor of 1.5
     - convergence study (make convergence, design notes); README CPU table
       from the CI run
   * - 16
     - A slow mode set the second-image reading
     - The second-image residue fell from 181 to 5.4 uV over the 100 ns
       windows from 200 to 500 ns
     - minor
     - The mode is the loaded polyphase's own (about 70 ns, its Elmore sum),
       excited by the onset of the image tone, so neither a faster vlb leg nor
       a smooth RF envelope shortens it. The second image is read from 400 ns
     - convergence study; unit test of the per-run windows
   * - 17
     - The first-image reading floor was not characterised
     - 2 dB on a 54 dB rejection is 26 % of a 103 uV residue
     - minor
     - The 800 ns reference shows the first-image residue within 0.45 dB of
       its final value from 200 ns, so that run is read from 200 ns
     - convergence study
   * - 18
     - Layout coupling on the IF1 nodes
     - Each fF of I/Q capacitance difference on the IF1 nodes costs about
       0.0014 rad; about 40 fF breaks the first-image rejection at tt. The
       first drawing also coupled if1i_n to if1q_p by 6 fF, which read as a
       0.095 dB first-stage split and 45.5 dB of first-image rejection
     - minor
     - Cores in a 2x2 common-centroid array, IF1 lanes shielded by a grounded
       lane and crossed under a grounded TopMetal1 shield. The extracted I/Q
       difference is 2.7 fF and the differential I-to-Q coupling 0.04 fF. The
       LO2 phases take a column each and the IF1 phases the diagonals, rather
       than LO2 on the diagonals: D then cancels a linear gradient in either
       direction and B one of them, where LO2 on the diagonals leaves each of
       B and D open to one direction
     - extracted net capacitances in the design notes; every row simulates
       the extracted core
   * - 19
     - The model fault cannot be caught by model_agreement
     - A slip inside a block moves the model's parameters with the chain, so
       the 2 dB row holds
     - serious
     - Rows of the project's own hold the model's two rejections without
       mismatch to 30 dB at every corner, from the mismatch bench's block
       runs. The fault halves one capacitor of the last LO1 ring, which takes
       the model's first image to 22.6 dB at tt
     - rows model_image1_rejection and model_image2_rejection; fault
       half_ring_capacitor; the model bench for model_agreement
   * - 20
     - CI cost depends on the machine, and the front end adds to it
     - The signed-off commit took 113 CPU-minutes on one 8-core machine and 253 on
       another, and 108.7 minutes pinned to two cores of the slower one. Every
       whole-chip run carries the front end, and the extraction turns each MOS
       gate finger into a device
     - serious
     - Second-image runs and iip3 by the trapezoidal rule, the test clock at
       66.7 MHz, the mixers' sinks as single fingers, the LO1 sinks as two, and
       the test mux with 19 MOS devices instead of 60. The whole run is held
       against the signed-off commit on the same machine
     - the CI run on commit c221c41 against the base commit, bench by bench, in
       the README: 83.2 against 109.6 CPU-minutes, 75.9 %
   * - 21
     - Trim from one reading copies second-stage mismatch into the first image
     - Balancing the test-mode reading I = g1I gII R_I against Q = g1Q gQI R_Q
       turns the load and core mismatch into first-stage gain error, 35 to 38 dB
       on the 38th of 40 samples
     - serious
     - A second test state with QQ and IQ on and II and QI off, and the trim set
       from the ratio of the two readings
     - not yet covered: the trim mode is not built
   * - 22
     - A frozen-LO .noise of the whole chain cannot run
     - The LO couplers block a DC LO level, .noise evaluates the RF and IF1
       networks at 10 MHz, and KLU breaks .noise
     - serious
     - A stage-by-stage estimate with the LO state set at the quad bases
     - not yet covered: the noise estimate is not built
   * - 23
     - The restaggered polyphase poles sit on the filter's own 45 dB row
     - Poles near 4.9, 9.6 and 15.2 MHz read 45.0 dB at 10 MHz at ff_hot and
       43.4 dB at the bcs, -40 C crossing
     - serious
     - A stagger chosen over the crossing spread, near 5.1, 9.2 and 14.0 MHz
     - not yet covered: the filter keeps its 6.5, 10 and 15 MHz poles
   * - 24
     - Isolation read from the chain is its own symmetry
     - The chain's sources and blocks are exactly balanced, so LO and RF leaks
       read zero apart from layout asymmetry
     - serious
     - Isolation rows from the mismatch samples, worst of 40
     - not yet covered: no isolation row is built
   * - 25
     - The model is optimistic at the cold corner
     - At ss_cold the model read the first image 2.5 to 3.3 dB above the chain
     - minor
     - Trace the gap and hold the agreement within 1 dB at ss_cold and at the
       mismatch condition
     - not yet covered
   * - 26
     - The README's set-up is incomplete on a fresh machine
     - `make test` needs pytest, numpy, matplotlib and the klayout module, which
       only .ci/run installed
     - minor
     - requirements.txt lists them, and `make test` installs them first through
       `make setup`
     - .ci/run calls `make test` in a fresh clone with an empty HOME
   * - 27
     - Test-pin reading span unstated
     - Over each window's last 200 ns, the testpin bench's tt run in CI on
       commit 4795764 errs by 1.07 dB and 8.2 degrees
     - serious
     - Datasheet names the last 10 MHz period
     - testpin bench reads that period
