# aegis-imagemixer

A Weaver-Hartley image-reject downconverter for the receiver of a 5.9 GHz V2X transceiver, in
IHP SG13G2 at transistor level. The 5.9 GHz RF is mixed with a quadrature 5.4 GHz LO1 to a
500 MHz first IF in I and Q, then with a quadrature 490 MHz LO2 in four Gilbert cores summed in
double quadrature to a 10 MHz low IF. The double-quadrature sum rejects the first image
(4.9 GHz, which it moves to 990 MHz), and a three-stage RC polyphase filter rejects the second
image (5.88 GHz, which arrives at 10 MHz in the opposite sequence). The LO quadratures come from
two-stage RC-CR rings with limiting buffers, never from ideal sources. A SystemVerilog sequencer
steps a test mux through the I path, the Q path and their sum onto one analog pin, so a tester
can read the gain and phase split of the first stage. The LO1 quadrature network, the first
mixer, the second-stage quad and the polyphase filter are drawn by klayout.db scripts with the
kit's PCells, and every row simulates them from their extraction.

```
rf_p/n --+--> first_mixer (I: LO1 I) --if1i--+--> second_mixer --if2i--> polyphase --> if_buffer --> if_p/n
         +--> first_mixer (Q: LO1 Q) --if1q--+    II-QQ, IQ+QI  --if2q-->  (3 stages)   (Q outputs see a dummy)
lo1_p/n --> lo1_quadrature (RC-CR ring + limiters) --> LO1 I/Q       |  if2i_p, if2q_p
lo2_p/n --> lo2_quadrature (RC-CR ring + limiters) --> LO2 I/Q       +--> test_mux --> test_pin
iref    --> bias --> tail currents of every block                           ^ sel_i, sel_q
test_en, tclk --> sequencer (SystemVerilog, d_cosim in the benches) ---------+
```

## Results

The figures come from the CI run of 22 December 2026 on commit 8f1a43f (`.ci/run` in a fresh
clone, 8 cores), whose verdict on every configuration was SIGNOFF PASS, with signoff/pending
empty and all three planted faults of the chip caught. "Extracted core" means that
second_mixer and polyphase are simulated from their extracted layouts and the other blocks from
their schematics with estimated wire loads and junction areas. doc/datasheet.rst gives every
corner, the model's figures and the curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lesser of the two image rejections, typical | at least 30 dB | 62.2 dB | tt | met, extracted core |
| First-image (4.9 GHz) rejection | at least 30 dB | 61.7 dB | ss_cold (62.2 dB at tt, 64.2 dB at ff_hot) | met, extracted core |
| Second-image (5.88 GHz) rejection | at least 30 dB | 50.3 dB | ss_cold (50.6 dB at ff_hot, 71.9 dB at tt) | met, extracted core |
| Voltage conversion gain, RF pins to IF load | at least 8 dB | 13.7 dB | ff_hot (15.1 dB at tt, 15.6 dB at ss_cold) | met, extracted core |
| Largest npn13G2 Vce in a Gilbert stack | at most 1.5 V | 1.03 V | ss_cold at 3.6 V, 125 C | met, extracted core |
| Mismatch samples reaching 28 dB on both images | at least 38 of 40 | 40 of 40 | tt at 2.7 V, -40 C (least 29.9 and 35.8 dB) | met, model on extracted-core parameters |
| Test-pin gain split against direct measurement | at most 0.2 dB | 0.003 dB | tt, worse of balanced and skewed | met, extracted core |
| Test-pin phase split against direct measurement | at most 1 degree | 0.10 degree | tt, worse of balanced and skewed | met, extracted core |
| Supply current at 3.3 V | at most 30 mA | 22.5 mA | tt | met, extracted core |
| Input IP3 (stretch) | at least -10 dBm | -7.2 dBm | tt | met, extracted core |
| Model first-image rejection against transistors | within 2 dB | 0.68 dB | tt (61.48 dB model, 62.16 dB chain) | met, model and extracted core |
| Model first-image rejection without mismatch (own row) | at least 30 dB | 61.5 dB | tt (64.2 dB at ss_cold, 63.5 dB at ff_hot) | met, model |
| Model second-image rejection without mismatch (own row) | at least 30 dB | 49.4 dB | ss_cold (50.9 dB at ff_hot, 67.1 dB at tt) | met, model |
| Sequencer bench errors, reset unknowns, flow violations | 0 each | 0, 0, 0 | RTL, gate netlist, stock flow | met, logic |
| Setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 14.02 ns and 0.145 ns | 50 MHz tclk | met, logic |

The second image at tt reads 72 dB over the bench's window and settles to 67 dB in an 800 ns
run; the design notes keep that convergence study, against a reference by gear at 3 ps. The
first-image runs take the trapezoidal rule, since gear at a 5 ps cap misread them by up to
5 dB (design notes). The skewed test-pin case loads if2q with a kit resistor and capacitor, a
true split of 0.92 dB and 86.9 degrees.

The drawn blocks have configurations of their own, which both end in SIGNOFF PASS:

| Block | DRC | LVS | Row | Worst | Area |
|---|---|---|---|---|---|
| second_mixer | no error | matched | larger core gain pattern B or D, at most 0.2 % | 0.003 % (ff_hot) | 68,083 um2 |
| polyphase | no error | matched | sequence rejection at 10 MHz, at least 45 dB | 49.7 dB (ff_hot; 76.1 dB at tt) | 106,860 um2 |

![second mixer](doc/second_mixer_layout.png)
![polyphase filter](doc/polyphase_layout.png)

## CPU time

One ngspice thread per run. The command benches report the CPU time of their ngspice processes
and the deck benches ngspice's analysis time, both taken in the CI run above while the rest of
it ran beside them.

| Bench | Runs | CPU |
|---|---|---|
| chain | 3 transients (250, 300 and 500 ns) at each of 3 corners, one at a time (two at ss_cold) | 11.0 min at tt, 19.0 min at ss_cold, 11.0 min at ff_hot |
| testpin | 2 transients of 980 ns (balanced and skewed), at once | 19.5 min |
| mismatch | 40 samples of one deck (two 15 ns and one 130 ns transient, two .ac), and the nominal deck at 3 corners | 31 to 35 s a sample, 21.8 min in all; 22 to 33 s a corner |
| model | the mismatch deck and the chain's desired and first-image runs at tt | 5.8 min |
| iip3 | 1 transient of 400 ns | 4.1 min |
| stack | 20 ns at 3 corners | about 16 s each |
| supply | 20 ns | 30 s |
| flow | the sequencer through the stock OpenROAD flow | 58 s of CPU (no ngspice) |
| logic | Icarus on the RTL and the flow's gate netlist | about 6 s (`signoff sim ... logic` alone, outside CI; no ngspice) |
| faults | the supply, logic and mismatch benches on three faulted copies | 47 s for the check |
| second_mixer | core balance at 3 corners, DRC, LVS, extraction and the layout fault | 16 s for the rows |
| polyphase | sequence rejection by .ac at 3 corners, DRC, LVS, extraction and the layout fault | 3 s for the rows |

The whole run took 99.3 CPU-minutes (as .ci/run reports them, every process it waited for) and
16.9 minutes of wall time on 8 cores. The testpin bench is the longest single job, about 10
minutes of wall time once it starts. On 2 cores the same work needs at least 50 minutes of
wall time, plus whatever the scheduling of the jobs adds, inside CI's 120 minutes. This was
estimated from the 8-core run and has not been run on 2 cores.

## Using it

| Command | What it does |
|---|---|
| `make chain` | The main job: the whole chain at the typical corner (desired channel and both images) |
| `make test` | The tests: installs the Python packages (`make setup`), runs the measurement unit tests, then `signoff run` on every configuration in signoff/ |
| `make setup` | The Python packages that the scripts and tests import (requirements.txt), by pip |
| `make layout` | The drawn blocks' GDS in build/layout/ |
| `make pictures` | The layout pictures in doc/ |
| `make capacitances` | The extracted net capacitances of the drawn blocks, by phase |
| `make crossings` | Every block's short bench at the crossings of process, passives, supply and temperature (about 9 CPU-minutes) |
| `make convergence` | The chain bench against 800 ns runs by gear at 3 ps (about 52 CPU-minutes at tt; `CORNER=ff_hot` for another corner) |
| `make flow` | The sequencer through the stock OpenROAD flow (about one CPU-minute) |
| `make model-arguments` | The chip model's tt parameters for the sequencer testbench (benches/sequencer_model.args) |
| `make sweeps` | The chip model across the channel and against LO quadrature and core gain errors, at tt |
| `make plots` | The datasheet curves in doc/, from the sweeps and a whole sign-off run (`SIGNOFF_RUN=...`) |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Icarus Verilog, Yosys, OpenROAD with its flow scripts, KLayout, Magic, Netgen, the IHP SG13G2
PDK under `$PDK_ROOT`, GNU make, Python 3 and pip. On a fresh machine that has these, `make test`
is the whole set-up: it installs pytest, numpy, matplotlib and the klayout module from
requirements.txt before it runs anything, and .ci/run calls it the same way. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file as a hand-written SPICE subcircuit; imagemixer.sp is the top level and cells.sp includes every block |
| benches/ | ngspice decks of the sign-off benches; benches/blocks/ holds the block benches run at the crossings, and studies.toml the studies too long for CI |
| tools/ | Measurement code: whole-period DFT, rejection, test-pin readout, and the scripts that run the benches |
| rtl/ | The test sequencer and its d_cosim wrapper |
| model/ | The chip model, a phasor model with real variables |
| flow/ | The sequencer's configuration and scripts for the stock OpenROAD flow |
| signoff/ | The sign-off configurations (the chip, and each drawn block on its own), the locked limits and the pending list |
| layout/ | One klayout.db script a drawn block, writing build/layout/CELL.gds |
| tests/ | Unit tests, and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review table, design notes, the datasheet curves and the layout pictures |
