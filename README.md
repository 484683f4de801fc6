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

The figures come from the CI run of 24 December 2026 on commit c77d89c (`.ci/run` in a fresh
clone beside a copy of shared/, empty HOME, 8 cores), which ended SIGNOFF PASS on all five
configurations with every planted fault caught. Every row that simulates the whole chain read
as in the run on commit c221c41. The second mixer's substrate ties along its tails, new in
c77d89c, moved the model's ss_cold images by 0.25 and 0.29 dB and the mismatch samples' least
second image from 35.9 to 35.7 dB (design notes, drawing the second mixer). The CI run on
commit 2d416ef, which changes only documents after c77d89c, read the same figure for every row.
"Extracted core" means that lo1_quadrature, first_mixer, second_mixer and polyphase are
simulated from their extracted layouts and the other blocks (bias, lo2_quadrature, if_buffer,
test_mux) from their schematics with estimated wire loads and junction areas. doc/datasheet.rst
gives every corner, the model's figures and the curves.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lesser of the two image rejections, typical | at least 30 dB | 67.0 dB | tt | met, extracted core |
| First-image (4.9 GHz) rejection | at least 30 dB | 64.3 dB | ss_cold (67.0 dB at tt, 66.5 dB at ff_hot) | met, extracted core |
| Second-image (5.88 GHz) rejection | at least 30 dB | 49.5 dB | ss_cold (50.7 dB at ff_hot, 68.0 dB at tt) | met, extracted core |
| Voltage conversion gain, RF pins to IF load | at least 8 dB | 13.3 dB | ff_hot (14.7 dB at tt, 15.2 dB at ss_cold) | met, extracted core |
| Largest npn13G2 Vce in a Gilbert stack | at most 1.5 V | 1.03 V | ss_cold at 3.6 V, 125 C | met, extracted core |
| Mismatch samples reaching 28 dB on both images | at least 38 of 40 | 40 of 40 | tt at 2.7 V, -40 C (least 33.1 and 35.7 dB) | met, model on extracted-core parameters |
| Test-pin gain split against direct measurement | at most 0.2 dB | 0.026 dB | tt, worse of balanced and skewed, last 10 MHz period of each window | met, extracted core |
| Test-pin phase split against direct measurement | at most 1 degree | 0.19 degree | tt, worse of balanced and skewed, last 10 MHz period of each window | met, extracted core |
| Supply current at 3.3 V | at most 30 mA | 21.7 mA | tt | met, extracted core |
| Input IP3 (stretch) | at least -10 dBm | -6.8 dBm | tt | met, extracted core |
| Model first-image rejection against transistors | within 2 dB | 0.32 dB | tt (71.17 dB model, 70.85 dB chain) | met, model and extracted core |
| Model first-image rejection without mismatch (own row) | at least 30 dB | 64.4 dB | ss_cold (71.3 dB at tt, 70.4 dB at ff_hot) | met, model |
| Model second-image rejection without mismatch (own row) | at least 30 dB | 49.4 dB | ss_cold (50.9 dB at ff_hot, 67.4 dB at tt) | met, model |
| Sequencer bench errors, reset unknowns, flow violations | 0 each | 0, 0, 0 | RTL, gate netlist, stock flow | met, logic |
| Setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 9.02 ns and 0.145 ns | 66.7 MHz tclk | met, logic |

With the front end drawn the first image lies near 70 dB, under the residue of the loaded
polyphase's slow mode in the chain bench's 300 ns run, so the chain's first-image figures are
that floor, not the settled value (72.0 dB at tt in an 800 ns reference before the mixer
tails became single fingers). The chain's rows only need 1 dB of accuracy below 60 dB, which
holds. The model bench reads its own first image from 400 ns, and measures the second stage
with LO1 running (design notes, model against the chain with the drawn front end). The second
image is read from 500 ns, where it is within 0.3 dB of its settled value at ss_cold (`make
convergence CORNER=ss_cold` on commit 1f41386). The
test clock is 66.7 MHz, which keeps the 16-cycle windows and shortens the testpin runs from
980 to 818 ns; the readout's phase error rose from 0.10 to 0.21 degree, because each reading
now starts 137.5 ns after its window opens instead of 215 ns. The skewed test-pin case loads
if2q with a kit resistor and capacitor, a true split of 0.92 dB and 87.0 degrees. With the
test mux of 19 MOS devices the gain-split error rose from 0.002 to 0.026 dB: the taps still
drift by tens of microvolts through the first reading, and the old mux's reference path had
happened to cancel most of it (design notes, fewer devices in every whole-chip run).

Each drawn block has a configuration of its own, with DRC, LVS, one row on the block alone and
a planted layout fault that LVS catches. Each ended in SIGNOFF PASS in `signoff run` on the
commit named beside it:

| Block | Row | Worst | Area | Run |
|---|---|---|---|---|
| lo1_quadrature | quadrature error at the limiter outputs, loaded by the first mixer, at most 0.5 degree | 0.171 degree (ff_hot) | 31,432 um2 | c77d89c |
| first_mixer | first-image rejection that the pair's own split allows, one LO phase into both cells, at least 48 dB | 78.9 dB (ss_cold) | 18,482 um2 | c77d89c |
| second_mixer | larger core gain pattern B or D, at most 0.2 % | 0.004 % (ff_hot) | 68,799 um2 | c77d89c |
| polyphase | sequence rejection at 10 MHz, at least 45 dB | 49.7 dB (ff_hot; 76.1 dB at tt) | 106,860 um2 | c77d89c |

![LO1 quadrature network](doc/lo1_quadrature_layout.png)
![first mixer](doc/first_mixer_layout.png)
![second mixer](doc/second_mixer_layout.png)
![polyphase filter](doc/polyphase_layout.png)

## CPU time

CPU time differs by more than two times between machines, so the cost is held as a ratio
against the signed-off commit 01504e3, run by `.ci/run` in a fresh clone beside a copy of
shared/ with an empty HOME on the same 8-core machine. The aim is 80 % of that base. One ngspice thread per run; the command benches
report the CPU of their ngspice processes and the deck benches ngspice's analysis time, taken
while the rest of the run went on beside them.

| Bench | Base, 01504e3 | Now, c221c41 | What changed |
|---|---|---|---|
| chain, tt | 733 s | 498 s | second image by the trapezoidal rule, read from 500 ns (600 ns run); fewer MOS devices in every step |
| chain, ss_cold | 1257 s | 628 s | as at tt |
| chain, ff_hot | 721 s | 491 s | as at tt |
| testpin | 1269 s | 885 s | two runs of 818 ns instead of 980 ns, at a 66.7 MHz test clock; the test mux with 19 MOS devices instead of 60 |
| mismatch, 40 samples | 1513 s | 1313 s | the LO1 network's sinks as two fingers, the mixers' tails and sinks as single fingers, against the drawn front end's wiring |
| mismatch, nominal at 3 corners | 85 s | 82 s | as above |
| model | 368 s | 473 s | second stage with LO1 running, first image for 500 ns |
| iip3 | 256 s | 163 s | the trapezoidal rule at a 10 ps cap, fewer MOS devices |
| stack, supply | 80 s | 60 s | fewer MOS devices |
| whole run (.ci/run, every process) | 109.6 min, 19 min 16 s | 83.2 min, 15 min 46 s | 75.9 % of the base |

Both runs were made on 23 December 2026 on this 8-core machine (the base while short block
benches ran beside it in its first minutes). The base commit run the day before on the same
machine took 108.7 CPU-minutes (76.5 % against that one), and commit 47ea066, which differs
only in the second mixer's DC wiring, took 80.1 CPU-minutes and 14 min 58 s (73.0 %). Two runs
of one commit on this machine have spread by up to 10 %. On 24 December 2026 the same machine
ran about twice as slow: the base took 255.9 CPU-minutes and 43 min 5 s, and commit c77d89c
182.6 CPU-minutes and 32 min 27 s (71.4 %). Commit 2d416ef, run straight after, took
201.2 CPU-minutes and 35 min 36 s (78.6 %). The whole-chip runs sit on their step caps, so their cost is
the step count times the cost of one step, and a step is mostly device evaluation: a PSP MOS
device costs about four times a kit resistor and twice an npn13G2. The test mux held 60 of the
chip's 115 MOS devices, and the LO1 network 28 (design notes, fewer devices in every
whole-chip run). The same `.ci/run` pinned to two cores of this machine (`taskset -c 0,1`, commit 8448faf,
which changes only documents after c221c41) ended SIGNOFF PASS on all five configurations in
44 min 11 s and 85.6 CPU-minutes, against 56 min 14 s for commit e4280cb the day before. This
machine is the faster of the two that the review named, so a slow 2-core machine may need about
twice that.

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
| `make convergence` | The chain bench against 800 ns runs by gear at 3 ps (about 70 CPU-minutes at tt and 80 at ss_cold; `CORNER=ss_cold` for another corner) |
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
