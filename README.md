# aegis-imagemixer

A Weaver-Hartley image-reject downconverter for the receiver of a 5.9 GHz V2X transceiver, in
IHP SG13G2 at transistor level. The 5.9 GHz RF is mixed with a quadrature 5.4 GHz LO1 to a
500 MHz first IF in I and Q, then with a quadrature 490 MHz LO2 in four Gilbert cores summed in
double quadrature to a 10 MHz low IF. The double-quadrature sum rejects the first image
(4.9 GHz, which it moves to 990 MHz), and a three-stage RC polyphase filter rejects the second
image (5.88 GHz, which arrives at 10 MHz in the opposite sequence). The LO quadratures come from
two-stage RC-CR rings with limiting buffers, never from ideal sources. A SystemVerilog sequencer
steps a test mux through the I path, the Q path and their sum onto one analog pin, so a tester
can read the gain and phase split of the first stage. The second-stage quad and the polyphase
filter are drawn by klayout.db scripts with the kit's PCells, and every row simulates them from
their extraction.

```
rf_p/n --+--> first_mixer (I: LO1 I) --if1i--+--> second_mixer --if2i--> polyphase --> if_buffer --> if_p/n
         +--> first_mixer (Q: LO1 Q) --if1q--+    II-QQ, IQ+QI  --if2q-->  (3 stages)   (Q outputs see a dummy)
lo1_p/n --> lo1_quadrature (RC-CR ring + limiters) --> LO1 I/Q       |  if2i_p, if2q_p
lo2_p/n --> lo2_quadrature (RC-CR ring + limiters) --> LO2 I/Q       +--> test_mux --> test_pin
iref    --> bias --> tail currents of every block                           ^ sel_i, sel_q
test_en, tclk --> sequencer (SystemVerilog, d_cosim in the benches) ---------+
```

## Results

The figures come from the CI run of RUNDATE on commit RUNCOMMIT (`.ci/run` in a fresh clone,
8 cores), whose verdict on the chip was SIGNOFF OPEN: every row that is built is met, and what
fails is on the pending list. "Extracted core" means that second_mixer and polyphase are
simulated from their extracted layouts and the other blocks from their schematics with estimated
wire loads and junction areas.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
ROWS

The second image at tt reads 73 dB over the bench's window and settles to 67 dB in an 800 ns
run; the design notes keep that convergence study. The skewed test-pin case loads if2q with a
kit resistor and capacitor, a true split of 0.99 dB and 87.3 degrees. The model's agreement
with the transistors (57.3 against 57.9 dB at tt without mismatch) is recorded in the design
notes; the row's own bench comes with the chip model's next revision.

The drawn blocks have configurations of their own, which both end in SIGNOFF PASS:

| Block | DRC | LVS | Row | Worst | Area |
|---|---|---|---|---|---|
| second_mixer | no error | matched | larger core gain pattern B or D, at most 0.2 % | CORE_BALANCE | 68,083 um2 |
| polyphase | no error | matched | sequence rejection at 10 MHz, at least 45 dB | SEQUENCE | 106,860 um2 |

![second mixer](doc/second_mixer_layout.png)
![polyphase filter](doc/polyphase_layout.png)

## CPU time

One ngspice thread per run. The command benches report the CPU time of their ngspice processes
and the deck benches ngspice's analysis time, both taken in the CI run above while the rest of
it ran beside them.

| Bench | Runs | ngspice CPU |
|---|---|---|
CPUROWS

CPUTOTAL

## Using it

| Command | What it does |
|---|---|
| `make chain` | The main job: the whole chain at the typical corner (desired channel and both images) |
| `make test` | The tests: the measurement unit tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | The drawn blocks' GDS in build/layout/ |
| `make pictures` | The layout pictures in doc/ |
| `make capacitances` | The extracted net capacitances of the drawn blocks, by phase |
| `make crossings` | Every block's short bench at the crossings of process, passives, supply and temperature (about 9 CPU-minutes) |
| `make convergence` | The chain bench against 800 ns runs at 5 ps (about 60 CPU-minutes; `CORNER=ff_hot` for another corner) |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45,
Icarus Verilog, Yosys, KLayout, Magic, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file as a hand-written SPICE subcircuit; imagemixer.sp is the top level and cells.sp includes every block |
| benches/ | ngspice decks of the sign-off benches; benches/blocks/ holds the block benches run at the crossings, and studies.toml the studies too long for CI |
| tools/ | Measurement code: whole-period DFT, rejection, test-pin readout, and the scripts that run the benches |
| rtl/ | The test sequencer and its d_cosim wrapper |
| model/ | The chip model, a phasor model with real variables |
| signoff/ | The sign-off configurations (the chip, and each drawn block on its own), the locked limits and the pending list |
| layout/ | One klayout.db script a drawn block, writing build/layout/CELL.gds |
| tests/ | Unit tests, and the planted faults in tests/faults/ |
| doc/ | Design review table, design notes and the layout pictures |
