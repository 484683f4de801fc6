Design notes
============

Each entry is a failure met while designing the first cut and drawing its core, with
its cause and the fix that is now in the circuit, layout, bench or script. Figures name
the run that showed them. The last sections keep the records that the corners rest on:
the convergence study of the chain bench, the crossings and the extracted capacitances
of the drawn blocks.

LO1 output follower near vce_max
--------------------------------

The first LO1 buffer had its emitter-follower collectors on vcc. In the lo1 block
bench at the typical corner the follower saw 1.597 V, the 0.64 V limited swing plus
a 0.87 V Vbe, and it grows cold. The model card stops at 1.6 V, where ngspice warns
and the run is void. The follower collectors now sit on a shared rppd drop of 0.2 V
(100 ohm in lo1_quadrature, 200 ohm in lo2_quadrature), decoupled by cap_cmim. The
largest LO-buffer Vce in the stack bench is now 1.29 V (ss_cold, at 3.6 V and 125 C, in the
CI run on commit 9553910).

LO drive above target
---------------------

With a 490 ohm limiter load the quad bases saw 0.348 V peak against the 0.3 V the
headroom table assumes, so the LO peak rose above vcc - 0.1 V. The load is now
427 ohm, for a 0.56 V limited swing and 0.314 V at the quad bases (lo1 bench, tt).

Ring drive of the RC-CR networks
--------------------------------

Tying the 0 and 90 degree ring inputs to lo_p leaves a phase error of
2 (atan(wRC) - 45 degrees), about 27 degrees at the RC x1.64 crossing. The rings are
now driven on the 0 and 180 degree inputs, with 90 and 270 degrees on the bias node.
The symmetric ring then makes only amplitude error, which the limiter removes. The
worst quadrature error over the corners and RC crossings is 0.24 degree (lo1 and
lo2 benches, outside CI).

IF buffer gain short
--------------------

The first IF buffer had 300 ohm of degeneration and gave +6.5 dB instead of +8 dB,
because re at 0.4 mA (65 ohm) and the follower loss had been underestimated. The
degeneration is now 218 ohm. The gain is +8.5 dB at tt and 7.04 dB at the worst
crossing found (ss, bcs resistors, 2.7 V, 125 C), where re grows with temperature.
That crossing is mitigated, not cured; a tail current rising with temperature would
cure it.

Operating point falls back to gmin stepping
-------------------------------------------

From 0 V the first Newton step puts the whole supply across the follower junctions
and the npn13G2 self-heating node goes to NaN, so every operating point is found by
gmin stepping. It converges to the right point, so it is kept. At ss with wcs
passives, 3.6 V and 125 C (the stack bench at ss_cold) gmin and source stepping both
failed; the stack bench sets noopiter, which goes straight to gmin stepping.

ngspice control-language traps
------------------------------

A bare ``>`` inside ``let`` is taken as output redirection, so the stack bench
compares with ``gt`` and ``lt``. In a ``foreach`` word list ngspice 45 drops what
follows ``{$name}``, so node names are built inside the ``let`` lines. ``$&v[0]`` is
not accepted in ``echo``, so the mismatch bench copies each element to a scalar
first.

Mismatch deck too slow
----------------------

The first mismatch deck held the whole chip for the first-stage run plus two more
second-stage instances, and spent 313 s on 40 ns of the first stage in one sample.
The per-sample deck now holds only what each analysis needs (the first stage loaded
by a second mixer, a second stage alone, and its load network for .ac), runs 20 ns of
first stage, and drives IF1 I and Q at 500 and 510 MHz in one run so the cores
separate at 10 and 20 MHz.

Double clock edges from the bridge
----------------------------------

With in_low below in_high, ngspice's adc_bridge gives X while an edge crosses the band,
and the sequencer saw 0, X, 1 as two rising edges, so the windows were 8 cycles long.
Both thresholds now sit at vdig/2.

Test pin output follower
------------------------

A plain follower on test_pin sat at 2 Vbe + 0.2 V, about 1.8 V, over the 1.6 V model
limit, and with a current-limited collector it saturated while charging the tester's
10 pF, which ended the run with 'timestep too small' at a tclk edge. A diode-connected
npn13G2 now sits in its collector (Vce near 1.0 V), and the follower reaches the pin
through a switch and 500 ohm that open in normal mode. In normal mode the whole mux
then draws leakage only (36 pA from vcc in the test_mux block bench).

Quiet reference and settled first window
----------------------------------------

Tap signal coupled through the gate overlap of a tail onto a shared gate line and moved
the replica sink, giving 0.2 % of asymmetry between the I and Q windows. Switching the
tail gates onto the filtered vbn at test start also dipped vbn by 0.18 V, recovering
with 45 ns, so window I read 0.20 dB and 1.29 degrees off. The mux now runs its tails
from a local pmos mirror with separate bias lines, fed by one vbn unit switched at its
drain (0.45 mA more in test mode). The replica sink is 5 units rather than 5.5, since
channel-length modulation at 3.1 V adds about 9 % and left 16 mV of offset against the
taps.

Spur on the lower IM3 product
-----------------------------

In the iip3 bench the lower product at 5 MHz grew only 9.8 dB for 5 dB more drive.
A run with the 5.905 GHz tone alone put -50.2 dBc into 5 MHz, so that bin carries a
linear spurious response; 3 LO1 - 21 LO2 = 5.91 GHz is the only low-order mix that
fits, which is inferred and not proven. With that run subtracted the lower product
reads -46.7 dBc, as the upper one does. The bench therefore takes the intercept from
the upper product at 20 MHz alone. The spur itself is open for the design.

First test window read low in the whole chain
---------------------------------------------

In the first CI run the testpin bench read a gain split 0.19 dB and a phase split
1.16 degrees off the direct measurement. The pin-to-tap scale of the I window was
2.2 % under those of the Q and I+Q windows, and it was still rising across the
window (0.3758, then 0.3798 over two 100 ns spans), while the later windows had
settled. vbn carries about 8 pF of tail gates behind the 10 kohm filter of the bias
block, so it recovered with over 100 ns once test mode switched the QQ and IQ tails
off, and every tail current drifted through window I. The filter resistor is now
1 kohm, and each reading is the last 100 ns of its window.

XSPICE bridges cut trtol to 1
-----------------------------

Any XSPICE device makes ngspice set trtol to 1 for the whole circuit, so the testpin
bench took 2.2 ps steps against 4.6 ps in the chain bench, and a run of it beside the
first CI run passed its 60 minute time-out. The bench now sets the control variable
xtrtol to 7, the default that the other benches use, and its two runs take 30 CPU
minutes together.

False core pattern in the mismatch model
----------------------------------------

The first mismatch deck drove IF1 I at 500 MHz and IF1 Q at 510 MHz, so the cores'
frequency slope entered the model as a D pattern of 0.0054, and the model read the
first image at 45.7 dB against 54.2 dB on the chain (tt, no mismatch). Both IF1
inputs are now driven in quadrature at the same frequency and each core is read from
the collector currents of its own quads. Two more slips turned up on the way. A Q
source started at its peak stepped the couplers and read as a 0.2 % error of the two
Q-driven cores (QQ 1.1041 and QI 1.1086 mS against 1.1060 for II and IQ), so every
source now starts at a zero crossing and Q leads by a delay. The second mixer's own
core-balance bench had the same slip and read a 0.07 % pattern where the drawn block
holds 0.003 %. And the model turned the
desired sideband into the image one with L/conj(L) of the LO1 phase at the quad bases,
which puts the path phase of each first-stage cell on the wrong side: that gave the
image path a 0.335 degree error where a run with a 4.9 GHz tone read 0.232 degree. The
first stage now carries a 4.8 GHz image tone beside the desired channel (its 600 MHz
IF1 read 89.770 degrees against 89.768 at 4.9 GHz), and the second stage a 470 MHz
tone beside the 500 MHz one, so the model takes a measured gain for every sideband
that a case uses. With the schematic second mixer the nominal model then read 54.1 dB
on the first image against 54.2 dB on the chain (mismatch bench with no samples, tt).
The 600 MHz image tone later proved 1.25 dB off once the step error was gone, and the
image has a first-stage run of its own at 4.9 GHz now (see the model's first image read
at the wrong IF1).

One instance of the signal path now serves all three analyses of a sample, rather
than three copies of the second mixer. That keeps every parameter on one draw and
halved the cost of a sample once the drawn mixer was extracted (92 s to 48 s of ngspice CPU,
mismatch bench with no samples at tt, signoff sim).

Slow second-image residue
-------------------------

In an 800 ns chain run at tt the second-image residue at the IF load fell 181, 44, 11.5
and 5.4 uV over the 100 ns windows from 200 to 500 ns, and settled at 4.7 uV. With RF
off the 10 MHz content at the load was under 0.02 uV after 100 ns, so the LO start and
the vlb leg of the second mixer play no part. The mode is the loaded polyphase's: fed
the reject sequence from the mixer loads in the polyphase block bench, it decays with
70 ns, close to its Elmore sum of 74 ns, and rings out 542, 126 and 29 uV (scaled to the
same output) over the windows from 200 to 500 ns. A 100 ns raised-cosine envelope on
the RF gave 192, 48 and 12 uV, no better, since a real-pole mode is excited by any onset
and a slower one only starts it later. The chain reads the second image from 400 ns,
and the desired channel and the first image from 150 ns.

Time step of the chain transients
---------------------------------

The review held that the 5 ps print step caps the step and so sets the cost. At reltol
1e-4 the steps averaged 4.63 ps with caps of 5, 10 and 20 ps alike, so the truncation
error set them, and a 10 ps cap moved the first image from 54.3 to 51.7 dB while a
2.5 ps cap read 55.3 dB (tt, schematic second mixer, 150 to 250 ns). At reltol 3e-4
the steps sit on the cap and a run takes 1.3 to 1.6 times less CPU. The gain holds
within 0.05 dB there, but the first-image residue, 0.13 % of the desired tone, moved
by 1.2 dB, so the first-image run keeps reltol 1e-4 and a 5 ps cap. The desired and
second-image runs first took reltol 3e-4 and a 7 ps cap, which changed the gain by 0.006 dB
and the convergence study's figures by 0.01 dB, and the iip3 and testpin benches follow
them. In the testpin bench a 10 ps cap read the same split as a 5 ps one within 0.01 dB
and 0.01 degree, with 35 % fewer steps.

Adding the model bench took CI to 129.8 CPU-minutes (the CI run on commit 1a812d9), over
its budget of 120. Every ngspice run costs more there than alone: the model bench's desired
run took 147 s beside two helpers and 196 s in CI, and the chain's copy of the same deck
315 s, with up to 16 ngspice processes on the 8 cores. What followed, with the runs that
showed it:

- The desired and second-image runs take a 10 ps cap, where their steps still sat on the
  7 ps one. At ff_hot that read 13.696 dB, 58.52 dB and 50.52 dB (`signoff sim ... chain
  --corner ff_hot` on commit 8a4cd7e with the cap changed), within 0.04 dB of the 7 ps run
  and 0.3 dB of the 800 ns reference, with 17 % fewer steps.
- The desired run takes the trapezoidal rule. On the CI decks of commit bd24f49 it read the
  gain within 0.035 dB of gear at every corner (15.107, 15.591 and 13.731 dB at tt, ss_cold
  and ff_hot) with 23 % fewer steps and about 30 % less CPU. On the first image it read
  62.16 dB against gear's 57.48 dB, so the image runs and the mismatch deck first kept gear.
  A finer step later showed that gear at 5 ps was the one that was off (next section).
- The testpin and iip3 benches keep gear and the 7 ps cap. A 10 ps cap gave testpin 9 %
  fewer steps but more CPU (1635 s against 1472 s in CI), and iip3 the same, and the
  trapezoidal rule gained testpin nothing after 11 minutes of its runs.
- The command benches hold fewer cores. The chain runs its three transients one after
  another, and two at a time at the slow corner, whose runs take 1.6 times as long. The model
  bench runs its decks one after another. With the 10 ps caps and fewer processes (the CI
  run on commit bd24f49) the mismatch samples took 33 s each against 38 s, and the whole
  run 125.4 CPU-minutes.
- A higher integration order (maxord 3) left the step count unchanged. Reading the second
  image before 400 ns or IIP3 before 200 ns moved them by 1 to 3 dB (from the CI run's own
  waveforms), so the run lengths stay.
- With the first-image runs by the trapezoidal rule (see the first image misread by gear at
  5 ps) the CI run on commit db08ceb took 86.7 CPU-minutes and 14.4 minutes of wall time,
  against 121.7 CPU-minutes on commit 002469e. The chain at tt took 624 s against 864 s and a
  mismatch sample 22 s against 35 s, but part of that is less contention: the testpin bench,
  unchanged, took 1104 s against 1373 s. The mismatch deck's separate image run (see the
  model's first image read at the wrong IF1) brought the CI run on commit 8f1a43f to 99.3
  CPU-minutes and 16.9 minutes of wall time.

First image misread by gear at 5 ps
-----------------------------------

The first-image figures of the CI run on commit 002469e moved the wrong way with the
corners (57.51, 64.54 and 58.56 dB at tt, ss_cold and ff_hot), and a 3 ps cap read 61.90,
61.52 and 63.54 dB in the same decks. In the mismatch deck's first stage at tt, gear read
the model's first image at 57.26, 61.00, 62.38 and 62.68 dB with caps of 5, 4, 3 and 2 ps,
and the LO1 phase at 89.71 degrees at 5 ps against 89.86 degrees at 2 ps. The first-image
residue is set by about 0.15 degree of LO1 quadrature error, and gear's truncation error, at
37 steps to each LO1 period, added as much again. The convergence study could not see it,
since its 800 ns reference also ran gear at 5 ps.

Fix: the first-image chain run and the mismatch deck's first stage take the trapezoidal rule
at the same 5 ps cap and reltol 1e-4, and the convergence reference runs gear at 3 ps. The
chain's first-image run read 62.16, 61.73 and 64.20 dB at tt, ss_cold and ff_hot (`signoff
sim signoff/imagemixer.toml chain` with that run's method changed, on commits 002469e and
62b927c, which differ only in their documents), within 0.7 dB of gear at 3 ps. The mismatch deck read the model's first image at 62.73, 64.94 and
65.00 dB (`signoff sim signoff/imagemixer.toml mismatch --samples 0`, commit 4c8cc66, with
the image still read at 600 MHz, see the model's first image read at the wrong IF1),
against 62.68, 64.34 and 64.65 dB with gear at 2 ps, and its whole run took 14.7, 20.6 and
14.8 s of ngspice CPU against 30 s at ss_cold and 21 s at ff_hot for gear at 2 ps. The
second stage keeps gear, since the trapezoidal rule there moved the first image by 2 dB.
The second image, set at 10 MHz by the polyphase filter, keeps gear at 10 ps.

I-to-Q coupling in the drawn second mixer
-----------------------------------------

In the first drawing of the second mixer the four IF1 ports ran as adjacent
TopMetal2 tracks across the channel between the couplers, and if1i_n lay 2 um from
if1q_p for about 90 um. The extraction showed 6.05 fF between them and a differential
I-to-Q coupling of -7.2 fF. The I and Q signals are in quadrature, so the coupling
reads as gain: the chain read a 0.095 dB first-stage split and 45.5 dB on the first
image at tt, against 54.7 dB with the schematic. The channel now has five lanes with a
grounded one in the middle, the I pair above it on the left and below it on the
right, and the pairs cross at the centre with the Q pair on Metal5 under a grounded
TopMetal1 shield. The differential coupling is now -0.04 fF.

Drawing the second mixer
------------------------

With each load capacitor drawn whole on a diagonal, if2i_n and if2q_n ran the full
height of the block and carried 72 fF against 30 fF on the _p nets. Each load
capacitor is now two halves, one above and one below the cores, so every if2 net
takes one edge line, and the four lie between 77.8 and 80.9 fF. The tails are drawn
as four fingers of 27.5 um rather than 22, so the extracted block has 16 tail devices
instead of 88 (the schematic changed with them, same w and l).

The extracted second mixer made the chain dearer. 100 ns of the desired run took 118 s
of CPU with it against 83 s with the schematic (both with the extracted polyphase, Sparse
1.3, four runs on the machine). Magic gives each rppd body a net of its own, which
signoff ties off with 1e15 ohm: 26 such nodes in the second mixer and 34 in the
polyphase. With the second mixer's tied to ground a 50 ns run took 56 s against 67 s,
and the rest of the difference came from the drawn devices (27 MOS fingers against 10
devices).

Each tail is one finger, its 110 um of N+ active running from 1.3 um off the axis, under the
IF1 channel, to 111.3 um, past the core. The kit's rule LU.b asks that every part of N+ active
outside NWell lie within 20 um of a substrate tie. The kit's KLayout deck passes a whole active
area when any part of it is that near, so it passed the tails although the cores' npn substrate
rings reached only their middles, and the parts from 1.3 to about 38 um and from about 94 um
out lay farther. A substrate tie 1 um wide now runs on the axis between the two tails' sources
on each side, from the channel edge (9.7 um) to the tails' ends, joined to the gnd source strap
by Via1 cuts, so no part of a tail lies 10 um or more from a tie. The block keeps its
68,799 um2, and its core balance at tt still reads 0.004 % (`signoff sim
signoff/second_mixer.toml core_balance --corner tt`). In the extraction if2i_n gained 0.01 fF
to ground and if2i_p 0.01 fF in all, and the other if1 and if2 nets kept their capacitances.
In the CI run on commit c77d89c every row that simulates the whole chain read as before, while
the second stage's core patterns at ss_cold moved by less than 1e-4 of the core gain. That moved
the model's ss_cold images by 0.25 and 0.29 dB (64.40 and 49.44 dB) and the mismatch samples'
least second image from 35.9 to 35.7 dB.

Drawing the polyphase filter
----------------------------

In the first extraction, neighbouring MIMs in a row coupled about 3.8 fF from phase
to phase, and the units at the row ends took more fringe, so the in_* nodes differed
by 5 fF. A grounded fence on Metal5 and TopMetal1 now runs down both sides of every
MIM. The Metal2 links of each node family ran unshielded at 2 um pitch and coupled
about 3.5 fF across three of the four ring pairs, so grounded Metal2 columns stand
between them, and every stub crosses the whole channel so that each phase crosses the
same tracks. The spread between phases fell from 5.9 fF to 1.4 fF or less. Every MIM
has its bottom plate (Metal5, with most of the substrate capacitance) on the stage
input, which the stage before drives, and its top plate on the stage output, so the
high-impedance outputs carry no bottom plate; the schematic lists the MIM pins in that
order for LVS.

Drawing the LO1 quadrature network
----------------------------------

Each phase of both rings is one slice (its first-ring rsil and MIM, its second-ring rsil and
the second-ring MIM of the phase before), drawn once and placed four times, so every rsil and
MIM has the same shape, orientation and neighbours. The in and ph nodes leave each slice on
stubs that cross the whole of their channel, which closes the ring with no short link.

The first DRC run failed V1.a, V1.b, M2.c1 and V4.b1. The follower-collector risers overlapped
the supply resistor's terminal vias, the load jumper stopped short of its terminal's via row,
and via arrays of 4 x 4 or more need 0.29 um spacing. The riser now joins through Metal1 only,
the jumper spans the whole terminal, and the via pitch is 0.5 um.

In the first extraction the ph nodes spread 0.93 fF to ground, from side-by-side coupling of
the limiter stubs and the ring stubs at unequal distances. Moving the limiters 1 um out left
0.91 fF. Grounded Metal4 guards beside every stub in both channels brought the spread to
0.38 fF, well inside the 1 fF that turns a phase by about 0.28 degree.

The block's own quadrature error at the limiter outputs, loaded by the first mixer's quad
inputs (`signoff run signoff/lo1_quadrature.toml`, commit 73c516f), is -0.107 degree at tt,
-0.077 at ss_cold and -0.167 at ff_hot. The schematic without wire loads read -0.27 degree at
tt, and with symmetric loads equal to the extracted ones -0.03 degree. Single-node loads on the
schematic moved it by 0.06 degree per fF on a ph node and 0.006 degree per fF on a mid node,
which rules out the remaining spreads as the cause of the last 0.1 degree; that part is not
traced. It takes 0.1 degree of the row's 0.5.

Magic extracts no inductance. Each LO1 output runs 13.4 um of Metal2 and 49.4 um of Metal3
lane to the block edge, 63 um or about 63 pH at 1 nH/mm. Into about 55 fF (the quad input and
the lane) from the follower's 26 ohm, w^2 LC is about 0.004, so the amplitude at the mixer
rises by about 0.4 % and the phase moves by about 0.01 degree, by hand. The four lanes are
mirror images of equal length, so the shift is common to I and Q. With the two-finger sinks
and widened wiring (commit 6c2de05) the Metal3 lanes run about 85 um, about 100 pH in all into
about 60 fF, so w^2 LC is about 0.007 and the shift stays near 0.02 degree and common to both. The first mixer's own LO
lines are 40 and 55 um, 1.3 and 1.8 ohm at 5.4 GHz, the same in both cells.

Drawing the first mixer
-----------------------

The Q cell is the I cell mirrored about the RF axis, and the four RF-pair transistors stand in
a 2 x 2 array across it, each cell's pair on a diagonal, so both pairs share one centroid. The
Q side has its RF and IF1 polarities exchanged against the I side, so it still converts with
the same sign and its IF1 lanes leave on TopMetal2 in the order that the drawn second mixer
takes them.

The block bench first drove the quads from a 0.45 V source, which put 0.42 V on the quad bases,
because the 0.5 pF couplers hardly divide. A 0.325 V source gives the 0.300 V that the LO1
limiters deliver. With one LO phase into both cells, the pair's own split allows 80.4 dB of
first-image rejection at tt, 79.7 dB at ss_cold and 80.1 dB at ff_hot (`signoff run
signoff/first_mixer.toml`, commit 5ed2e3d), and 79.6, 78.9 and 79.4 dB with the tails and
bias sinks as single fingers (commit ef39ec0). The IF1 nets of I and Q agree to 0.01 fF and the
quad bases to 0.03 fF; the largest I/Q difference is 0.15 fF at the crossing of the emitter
lines. The first single-finger drawing raised the IF1 phase-to-phase spread from 0.22 to
0.26 fF; the tails' drain and gate connections now run under the ground spine, and the spread is
0.18 fF.

Half-ring fault on the drawn ring
---------------------------------

With the LO1 network drawn, the half_ring_capacitor fault had to move from the schematic to
the layout script. Its first version drew the 90 degree slice's second-ring MIM at 8.27 um
square; the smaller plate no longer reached the strap at the slice's tab, so the capacitor was
left open rather than halved, the extraction no longer matched the schematic's nets, and at
ff_hot the faulted chip found no operating point (CI run on commit 2b134a2). The fault now
draws it 11.7 by 5.85 um, which keeps both plates on their straps. LVS then reports only the
area of xc21, LO1 reads 97.2 to 97.7 degrees and the model's first image 23.5 to 24.0 dB at the
three corners, so model_image1_rejection catches it.

Cost of the proof with the front end drawn
------------------------------------------

The base is the signed-off commit 01504e3, run by `.ci/run` in a fresh clone on this 8-core
machine with nothing else running: 108.7 CPU-minutes and 18 min 20 s. Its ngspice time went
to the chain (731, 1257 and 718 s at tt, ss_cold and ff_hot), the 40 mismatch samples (1537 s,
38 s each), the testpin bench (1214 s), the model bench (356 s) and iip3 (248 s). A whole-chip
transient costs about 5 ms of CPU a time point at tt, and most runs sit on their step cap, so
the cost follows the run length, the cap and the integration method. What was tried, each on
one bench at one corner unless named:

- The second-image run by the trapezoidal rule at its 10 ps cap took 253 s against gear's 459
  s at tt (50,009 against 64,818 steps) and 459 against 756 s at ss_cold, and read the second
  image within 0.04 dB of gear at 3 ps over the same window at ss_cold (50.24 against
  50.28 dB). Kept.
- iip3 by the trapezoidal rule at a 10 ps cap read -7.1656 dBm against -7.1657 dBm by gear at
  7 ps, with 40,009 steps against 57,154. Kept.
- The test clock at 80 MHz (696 ns runs) read the phase split 0.47 degree off the direct
  value, because the I reading began 130 ns after test_en while the tails switched by test
  mode were still settling. At 66.7 MHz (818 ns runs, each reading 137.5 ns into its window)
  it reads 0.13 to 0.21 degree against 0.10 at 50 MHz. Kept, with the flow timed at 15 ns
  (setup slack 9.02 ns).
- The desired run at a 20 ps cap took 21,608 steps against 25,009 and moved the gain by
  0.06 dB; the first-image run at a 7 ps cap moved the first image by 2.5 dB; the first-image
  run at reltol 3e-4 took as many steps as at 1e-4, since its 5 ps cap holds it; the
  second-image run at a 20 ps cap saved nothing (43,209 steps, 242 s). None kept.
- The extraction turns each MOS gate finger into a device. A 60 ns desired run at tt took
  29.6 s, and 26.0 s with the second mixer's 18 tail and sink fingers merged into 6 devices
  (both at once, so under the same load); tying its 60 floating rppd body nets to ground saved
  1 %. The mixers' tails and bias sinks are now single fingers: 16 to 4 MOS devices in the first
  mixer and 28 to 10 in the second. The kit's model gives a single wide finger about 4 % less
  current than four narrower ones at the same gate voltage, so the tails now sink 1.06 mA
  (second mixer, 1.1 mA budget) and 1.38 mA (first mixer, 1.5 mA budget; four fingers had given
  1.44 mA, and the schematic's 30 fingers 1.53 mA), which the gain and IIP3 rows absorb. In
  the LO1 network single fingers carried up to 1.3 mA in one Metal1 strip and lengthened the
  output lanes by 97 um, so that block keeps four fingers.
- The second-image run at ss_cold read 1.0 dB optimistic from 400 ns (gear read it 1.08 dB
  off, outside the study's 1 dB, on the signed-off commit), so it now runs 600 ns and reads
  from 500 ns: 49.45 dB against the reference's settled 49.25 dB. That costs 20 % of the run.
- The model bench's own 500 ns first-image run and its second stage with LO1 running (above)
  cost 266 s more than before.

The CI run on commit 2b134a2 (four drawn blocks, 8 cores) took 102.0 CPU-minutes and 18 min
17 s, 93.8 % of the base. The chain went from 2706 to 2228 s, the testpin bench from 1214 to
1116 s and iip3 from 248 to 208 s, while the model bench went from 356 to 622 s and the
mismatch samples stayed at 1537 s, the drawn front end's cost and the single-finger mixer
sinks cancelling there. The same run pinned to two cores (`taskset -c 0,1 bash .ci/run`, commit
e4280cb, which mends the half_ring_capacitor patch) ended SIGNOFF PASS on all five
configurations in 56 min 14 s and 109.7 CPU-minutes. A last 8-core run on commit 3b03fbf
(comments and documents changed since) ended SIGNOFF PASS on all five in 112.6 CPU-minutes,
every bench 5 to 10 % dearer than on 2b134a2, so the cost now lies between 94 and 104 % of the
base. The 80 % aim is not met and stays on the pending list. What is left:
the mismatch samples carry the whole chip for 160 ns each, the test mux's 62 MOS devices sit
in every whole-chip run although test mode is off, and the LO1 network's 28 MOS fingers (both cut
since, in the next section).

The convergence study was run on the new settings at tt on commit 81d876f (four drawn blocks,
mixer sinks still four fingers) and at ss_cold on the bench settings with the second image by
the trapezoidal rule and the two earlier drawn blocks (commit b39f65f with its working tree);
both read converged. At tt the bench read the gain 0.023 dB from the reference and the second
image at 67.8 against 66.8 dB. At ss_cold it read the gain 0.065 dB off, the first image at
61.73 against 60.60 dB and the second image at 50.24 against 49.25 dB from 400 ns, which led
to the 500 ns reading above.

Fewer devices in every whole-chip run
-------------------------------------

Most whole-chip runs sit on their step cap, so their cost is the number of steps times the
cost of one, and one step is mostly device evaluation. A 40 ns desired run at tt (the chain
deck of the CI run on commit 3b03fbf, run by hand, two at a time) took 19.6 s, and 13.7 s with
the test mux taken out. In a small deck of 100 devices each, for 4000 steps of 10 ps, a
thick-oxide PSP nmos cost 58 ms, an npn13G2 with its emitter resistor 27 ms, an rppd 13 ms and
a MIM 1 ms. The chip carried about 115 MOS devices, 60 of them in the test mux, which sits in
every run with test mode off.

The test mux was redrawn with 19 MOS devices (circuits/test_mux.sp):

- Each level shifter is a thick-oxide nmos, driven straight from the 1.2 V logic, against a
  200 kohm rhigh load, and an inverter: 3 devices where the latch and buffers took 10. It draws
  nothing while its input is low, as every input is in normal mode.
- The path switches are single pmos devices. The emitters they pass sit 1.7 to 2.7 V up, where
  the nmos of the transmission gates added little. The output switch keeps its nmos, because
  the output follower's emitter sits near 0.8 V at ss_cold (test_mux block bench, ss
  transistors, bcs passives, 2.7 V, -40 C).
- The three tap-level followers run from 22 kohm rppd tails to one foot switch, so no tail
  gate carries tap signal onto a bias line. The output follower keeps a 200 uA sink on vbn
  with its source on the foot, and the replica sink sits on vbn, switched at its drain. The
  local pmos mirror and its three diodes (13 devices) are gone, and test mode draws 1.1 mA
  instead of 1.5 mA.

The same 40 ns run took 16.7 s with the new mux against 19.8 s (16 % less). What failed on the
way, in the test_mux block bench (tt) and the testpin bench (`signoff sim ... testpin
--corner tt`):

- With pmos-only path switches the readout depends on the replica's DC level against the
  taps, about 0.05 % of the I+Q reading a millivolt, twice as much as with transmission gates.
  In the block bench the replica first sat 12.5 mV above the taps and read the phase split
  0.3 degree off. In the chain, 5.5 units read the I+Q window 0.25 % low, 5 units 0.02 %.
- A 6.6 kohm resistor tail on the output follower met the rows, but it made the follower's
  current follow the supply, so that follower kept its sink.
- The I reading now lies 0.3 % above the Q reading, against 0.03 % with the old mux. The
  internal nodes show why: the taps still drift by about 27 uV over the I reading, as the
  second mixer settles after test mode turns two of its cores off, and the pin's 10 MHz
  signal is only 1.3 mV, so a ramp of a few microvolts across one period moves the reading
  by tenths of a percent. The old mux's reference path happened to drift the same way and
  cancelled most of it. The testpin bench reads 0.026 dB and 0.196 degree (limits 0.2 dB and
  1 degree), against 0.0015 dB and 0.21 degree before.

The LO1 network's tails and sinks became two fingers each (layout/lo1_quadrature.py), 28 MOS
devices to 14. Each two-finger device keeps its sources outside, so its drain current leaves
on one Metal2 strap, sized for it. The block grew by 32.5 um in height, the output lanes by
32.5 um (6 fF each, equal on all four), and the kit's model gives the wider fingers about 2 %
less current (tail 1.276 mA against 1.306 mA at tt). The block's own row reads 0.122, 0.097 and
0.171 degree at tt, ss_cold and ff_hot (`signoff run signoff/lo1_quadrature.toml`, commit
6c2de05), and the limiter outputs fell from 0.641 to 0.612 V at tt.

The CI run on commit c221c41 (`.ci/run` in a fresh clone beside a copy of shared/, empty HOME,
8 cores), with all of the above and every drawn block's DC wiring at half the current-density
table, ended SIGNOFF PASS on all five configurations in 83.2 CPU-minutes and 15 min 46 s,
75.9 % of the base commit's 109.6 CPU-minutes on the same machine that day (76.5 % of the run
the day before). The chain took 498, 628 and 491 s at tt, ss_cold and ff_hot, the testpin bench
885 s, the mismatch samples 1313 s, the model bench 473 s and iip3 163 s. Commit 47ea066,
before the second mixer's wiring was widened, took 80.1 CPU-minutes.

`make convergence CORNER=ss_cold` on commit 1f41386 (four drawn blocks, the new test mux and
the two-finger LO1 sinks; ngspice CPU 3483 s) read converged: against the 800 ns reference the
bench read the gain 0.034 dB high, the first image at 64.26 against 64.16 dB and the second
image at 49.53 against 49.24 dB. The same commit's chain bench at tt read 14.70 dB, 66.6 dB and
68.1 dB, and the model bench 0.42 dB of agreement (70.92 dB model, 70.50 dB chain).

Current density of the drawn blocks
-----------------------------------

The kit's process specification gives current-density limits for 11 years at 105 C (section
2.15): 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5, 0.4 mA a Via1 to Via4 cut and 1.4 mA a
TopVia1 cut. No check of signoff reads them, and no block had been held to them. A read of the
LO1 layout with its currents at ff_hot found its ground strap (0.6 um of Metal2 carrying
3.4 mA), its supply straps, rails and cut counts over the table, and the old four-finger
sinks' 0.3 um drain lanes and 0.16 um source strips as well. Since ff_hot runs at 125 C, above
the rule's temperature, every DC path of the LO1 network now carries at most half the table at
its ff_hot current (commit 6c2de05). The block measures 114.8 x 273.8 um.

The first mixer was held to the same half (commit 857be43). Its whole 3.41 mA had left through
one TopVia1 cut and a 0.7 um Metal2 axis line, the tails' 2.98 mA through two single Via2
cuts, and the degeneration crossings and vcc feeds through one or two cuts each. The axis now
runs 3.6 um wide from the spine to a pin stack of 12 TopVia1 cuts, the tails return through
their spines, and the fences meet the axis on Metal3 only: the axis between the RF lanes
cannot widen, and as the two sides are mirror images the fences carry no DC. The block grew by
3 % to 18,482 um2, its IF1 nets stay within 0.02 fF of each other in all, and its own row
reads 79.7, 78.9 and 79.5 dB at tt, ss_cold and ff_hot (`signoff run
signoff/first_mixer.toml`, commit 5879064).

The second mixer followed (commit 4665b27). Its vcc Metal4 load lines had carried 2.19 mA in
0.8 um with 4 Via3 cuts, its vcc and gnd Metal3 lines 2.41 mA in 1.0 um, the ground stack to
the TopMetal2 lane 4.82 mA through one TopVia1 cut, and the if2i_n and if2q_n edge stacks
1.09 mA through 2 Via3 cuts, up to 3.4 times the table. Each line now grows away from its I/Q
neighbour, so the gaps between I and Q stay as they were. The block grew by 1 % to 68,799 um2,
its core balance reads 0.004 % at every corner, and the if2 nets' spread in all stays at
3.15 fF. The IF1 nets' spread to ground grew by 0.003 fF, where the 2.5 um gnd line in the IF1
channel meets the Q pair's Metal5 crossings; it cannot be narrower for its 2.42 mA.

Convergence study of the chain bench
------------------------------------

The chain bench's runs were compared at tt with 800 ns runs by gear at a 3 ps cap and the
kit-wide reltol of 1e-4 (`make convergence`, extracted core, commit 4c8cc66, six runs at
once). The reference read window by window:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Window
     - Gain
     - First image
     - Second image
   * - 100 to 200 ns
     - 14.992 dB
     - 60.06 dB
     - 36.5 dB
   * - 200 to 300 ns
     - 15.061 dB
     - 61.86 dB
     - 49.6 dB
   * - 300 to 400 ns
     - 15.074 dB
     - 61.72 dB
     - 66.4 dB
   * - 400 to 500 ns
     - 15.077 dB
     - 61.64 dB
     - 73.3 dB
   * - 700 to 800 ns
     - 15.078 dB
     - 61.62 dB
     - 67.2 dB

The bench runs the desired channel for 250 ns by the trapezoidal rule at reltol 3e-4 with a
10 ps cap and reads it over 150 to 250 ns, the first image for 300 ns by the trapezoidal
rule at reltol 1e-4 with a 5 ps cap, read over 200 to 300 ns, and the second image by gear
at reltol 3e-4 with a 10 ps cap for 500 ns, read over 400 to 500 ns. It read 15.107 dB,
62.16 dB and 71.9 dB: the gain within 0.03 dB and the first image within 0.55 dB of the
reference. The second image reads above 60 dB both ways at tt. Its residue passes through a
null near 450 ns, where the decaying mode and the steady leak cancel, so the bench's 72 dB
is optimistic against the 67 dB that the reference settles to. The bench's three runs took
98.6, 201.5 and 317.6 s of ngspice CPU, and the whole study 3125 s.

An earlier study with a reference by gear at 5 ps (commit 09ed122) read the first image at
57.89 dB in its last window, as gear at 5 ps misread it in the bench too (see the first
image misread by gear at 5 ps, above). With the first image at reltol 3e-4 it had read
1.2 dB high, which is why that run keeps the kit-wide tolerance.

The earlier study at ff_hot, with its reference and every bench run by gear at 5 ps, read
the second image at 50.54 dB against 50.81 dB in the reference's last window, the first image at
58.56 against 58.65 dB and the gain at 13.736 against 13.709 dB, so the second image is
settled from 400 ns where it is low enough to matter. With the desired and second-image
runs at the 7 ps cap, the CI run on commit 665c407 read 13.729 dB, 58.56 dB and 50.54 dB
at ff_hot, within 0.3 dB of the same reference. Its first-image figures share gear's error
at 5 ps: the trapezoidal run reads 64.20 dB at ff_hot, and gear at 3 ps 63.54 dB over the
bench's 300 ns.

Sequencer through the stock flow
--------------------------------

The platform's stock power grid stopped with PDN-0185 on a 40 um core, because its
TopMetal1 stripes (75.6 um pitch, 13.6 um offset) need a core of about 100 um. The
sequencer has its own grid now (flow/sequencer/pdn.tcl): Metal1 rails, TopMetal1 stripes
at 20.16 um and a 2.2 um TopMetal1 and TopMetal2 ring 2 um outside the core, which keeps
the die at 60 x 62 um.

Synthesis first ran with abc's delay target at 0 ps. The platform reads that target from
an SDC line that sets clk_period or from a literal -period, and with -period $period it
read 0. The SDC now sets clk_period, and abc gets the clock period (15000 ps since the test
clock became 66.7 MHz).

The kit's DRC deck, run by the flow's `make drc`, reports 15 markers on the finished block,
all of them layer density and coverage rules over the whole die or an 800 um window. Those
are met by the chip's fill, and a 60 um block can't meet them alone (USE_FILL cleared only
the TopMetal2 rule). The flow bench prints them as density_markers, apart from the
violations, which count the router's DRC, antenna nets, every other KLayout marker and the
slew, capacitance and fanout violations.

Model test mode with every core on
----------------------------------

The first model of the test pin took its readings from the path outputs with all four
second-stage cores on. The logic bench then found that no LO1 error moved the phase split,
and the model showed a 10 % first-stage Q gain error leaving the split at -0.007 dB while
the first image fell to 26.8 dB. That is the fault of review case 12, which the chip cures
by switching QQ and IQ off in test mode, but the model had not followed the chip. The model
now reads the pins with II driving if2i and QI driving if2q alone. The nominal tt
parameters then give 0.018 dB and 89.66 degrees, against the testpin bench's direct
measurement of 0.0015 dB and 89.64 degrees in the CI run on commit 1a812d9, and 3 degrees
of LO1 error read as 92.66 degrees. Icarus 13 returns an empty string for a conditional
expression whose branch is a $sformatf call, so the sequencer testbench builds its message
prefix with an if statement.

Model against the chain
-----------------------

Without mismatch (`signoff sim signoff/imagemixer.toml mismatch --samples 0`, extracted
core, commit 4f93997, both first stages still by gear at 5 ps) the chip model read the first
image at 57.26 dB at tt against 57.89 dB in the chain's 800 ns reference of that time, and the
second image at 50.90 dB at ff_hot against 50.81 dB.

The model bench makes that comparison itself at tt, with the chain bench's own desired and
first-image runs beside the parameter deck. In the CI run on commit db08ceb, with the
first-image runs by the trapezoidal rule, it read the first image at 62.73 dB from the model
and 62.16 dB from the chain, 0.57 dB apart, but at ss_cold the nominal deck read 64.94 dB
against the chain's 61.73 dB (gear at 2 ps and 3 ps read 64.34 and 61.52 dB, so neither is a
step artefact). What was run on that 3.2 dB (experiment copies of commit 2aea5fd, outside CI):

- The chain's first stage is not the cause. A first-image chain run at ss_cold that also
  saved the IF1 and LO1 nets read the image's Q-to-I ratio at IF1 as -0.0053 dB and -89.901
  degrees and LO1 at 89.905 degrees; the mismatch deck with its image tone moved to 4.9 GHz
  read -0.0050 dB, -89.902 degrees and 89.906 degrees.
- The deck read the first stage's image gains at 600 MHz IF1, from a 4.8 GHz tone beside the
  desired one, where the chain's image arrives at 500 MHz. With the gains at 500 MHz put in,
  the model read 64.18 dB at ss_cold (0.76 dB less) and 61.48 dB at tt (1.25 dB less, 0.14 dB
  from the 800 ns reference's 61.62 dB). The next section gives the fix.
- The chain's own reading at ss_cold is about 0.8 dB high. A 500 ns first-image run read
  61.65, 59.92, 61.15, 60.53 and 60.89 dB over 100 ns windows from 200, 250, 300, 350 and
  400 ns (against the desired run's matching windows), where the bench reads 61.73 dB from
  200 to 300 ns; the desired gain itself rings by 0.07 dB over the same windows. The
  convergence study, at tt, allows 1 dB on this figure.

With the fix, the CI run on commit 8f1a43f read the first image at 61.48 dB from the model and
62.16 dB from the chain at tt, 0.68 dB apart (347 s of ngspice CPU for the model bench), and
the nominal decks read 64.18 and 63.53 dB at ss_cold and ff_hot against the chain's 61.73 and
64.20 dB. The second image agrees within 0.9 dB at both extreme corners. At ss_cold the model
reads 2.5 dB above the chain's bench reading and about 3.3 dB above its settled value. That
gap lies in the second stage or the load network and has not been traced. The agreement row
holds at tt only, and both figures are residues under 0.1 % of the desired tone.

Model's first image read at the wrong IF1
-----------------------------------------

The mismatch deck ran the desired channel (5.9 GHz) and a first-image tone at 4.8 GHz in one
first-stage transient, so that each path's two gains came from one run: the image tone left
the first stage at 600 MHz, apart from the desired one at 500 MHz. The chain's first image at
4.9 GHz leaves it at 500 MHz, and the paths' Q-to-I ratio differs enough across those
100 MHz to read the model's first image 1.25 dB high at tt. Both tones at 500 MHz can't share
a run, since each path then carries their sum.

Fix: the deck runs the first stage twice, the desired channel alone and then the image alone
at 4.9 GHz, both read at 500 MHz (commit 6f286b8). In an experiment copy before that commit
the image run first read 57.00 dB at tt:
``reset`` brings back the header's options, so the second run went by gear at 5 ps, with the
error of the section above; it now sets the trapezoidal rule again after the reset, and reads
61.48 dB at tt and 64.18 dB at ss_cold (`signoff sim ... mismatch --samples 0`). A sample now
takes 31 to 35 s at -40 C (CI run on commit 8f1a43f) against 22 s with the one run.

Model against the chain with the drawn front end
------------------------------------------------

With the LO1 network and the first mixer drawn, the LO1 quadrature error at the mixer fell
from about 0.29 to 0.04 degree, and the first image at tt rose to about 72 dB. The convergence
study on commit 81d876f (`make convergence`, tt, four drawn blocks) read the 800 ns reference's
first image at 67.34, 70.71, 71.63, 71.98, 72.04 and 71.97 dB over 100 ns windows from 200 to
700 ns. The chain bench's 300 ns run read 66.96 dB. That is the residue of the loaded
polyphase's slow mode, which no longer lies 20 dB under the leak. The chain's own rows only
need the first image to 1 dB where it reads under 60 dB, so the chain bench keeps its 300 ns
run, but the model bench now runs its own first image for 500 ns and reads it from 400 ns.

The model then still read 74.26 dB against the chain's settled 72.0 dB. The parameter deck was
not the cause: its first stage read 74.30, 74.49 and 74.48 dB by the trapezoidal rule at 3 and
2 ps and by gear at 2 ps. The deck measures the second stage with LO1 at rest, while in the
chain the 5.4 GHz feedthrough on the IF1 nodes runs through the second-stage cores. With LO1
left on through that run (5 ps steps, everything else as before) the model read 72.21 dB on
the first image and 66.12 dB on the second, against 72.0 and 66.8 dB in the reference (all at
tt, commit 81d876f, outside CI). The model bench now measures its second stage with LO1
running. That run costs about 85 s of ngspice CPU against 9 s, so the mismatch samples and the
nominal decks keep LO1 at rest. The term is about 1e-4 of the path gain, against the 0.08
that the 28 dB yield threshold allows. This is also the first candidate for the model's
optimistic first image at ss_cold, which has not been checked.

Where a block slip moves the model
----------------------------------

The model follows a faulted block, so the planted circuit fault for the model's own rows
had to be a slip that the model's rejection really feels. The issue proposed one LO1 ring
capacitor at half its size. Each candidate below was patched into a copy of the project
and run as `signoff sim signoff/imagemixer.toml mismatch --corner tt --samples 0`
(commit 4f93997 with the candidate applied, the first stage still by gear at 5 ps, which
reads the LO1 phase about 0.15 degree low; with the trapezoidal rule and the image read at
500 MHz the planted fault reads 22.38 to 22.52 dB at the three corners in the CI run on commit
8f1a43f):

.. list-table::
   :header-rows: 1

   * - Slip in lo1_quadrature
     - LO1 I/Q phase
     - Model first image
   * - none
     - 89.71 degrees
     - 57.26 dB
   * - first ring, one capacitor at half area
     - 88.90 degrees
     - 45.04 dB
   * - first ring, one capacitor at a tenth of its width
     - 88.21 degrees
     - 37.11 dB
   * - first ring, one resistor at a tenth of its length
     - 87.26 degrees
     - 33.46 dB
   * - second ring, one capacitor at half area
     - 98.66 degrees
     - 22.61 dB
   * - second ring, one capacitor at a tenth of its width
     - 113.1 degrees
     - 14.09 dB

The second ring corrects most of what the first one gets wrong, but nothing corrects the
second ring. Its capacitors are the ones whose matching sets the LO1 quadrature: about
0.17 degree for each percent of mismatch on one capacitor, from the half-area case. The
planted fault (tests/faults/half_ring_capacitor.patch) therefore halves one capacitor of the
second ring.

First-stage readings ride on the IF1 offset's drift
---------------------------------------------------

The mismatch deck reads the first stage over 5 to 15 ns. In a mismatch sample the IF1 outputs
carry a differential offset that is still decaying there (if1q from 5.5 to 2.5 mV over 35 ns
in sample 4 of the CI run on commit 3b03fbf), and across a window of five 500 MHz periods that
ramp leaks into the tone. Sample 4's deck, rerun by hand with a 35 ns first stage, read the
I/Q gain ratio between 1.0045 and 1.0079 and the phase between -89.73 and -88.88 degrees as
the window moved by 1 ns steps, so the model's first image swung from 41 to 56 dB. A fit of
the tone with an offset and a ramp read 1.0060 to 1.0066 and -89.28 to -89.31 degrees in every
window. The nominal corners, without mismatch, move by less than 0.01 %.

Refitting the first stage of all 43 decks of that CI run that way (the waveforms as they were,
the second stage unchanged) moves single samples' first image by up to 10 dB either way, but
the mismatch row stands: 40 of 40 samples pass, and the least first image is 32.9 dB against
33.6 dB. The model's own rows move by under 1 dB (tt 70.7 dB, ss_cold 64.9 dB, ff_hot 69.4
dB). The bench still reads plain whole-period tones. Mending it changes the model agreement
at tt as well, so it belongs with the model's accuracy at the cold corner, which is open.

Model sweeps
------------

`make sweeps` runs the nominal parameter deck at tt with an .ac run of the load network
across the channel, and then the model at each channel frequency and with each deliberate
error (commit 6f286b8, 23.8 s of ngspice CPU). The mixers' gains are held at their 10 MHz
values across the channel, because at IF1 the channel spans only 2 % of the carrier.

- Across 5 to 15 MHz the first image stays between 61.4 and 61.9 dB. The second image
  follows the polyphase filter, with notches near 6.5, 9.75 and 15 MHz, at least 48.7 dB from
  6.25 to 15 MHz, and its least value, 33.2 dB, at the 5 MHz edge, where the lowest pole is
  furthest away. The gain falls from 16.1 dB at 5 MHz to 14.2 dB at 15 MHz.
- An LO1 phase error of 2 degrees takes the first image to 34.8 dB, and 30 dB is reached
  at -3.5 and +3.7 degrees; the second image hardly moves. The tt parameters already carry
  0.14 degree of LO1 error, so the curve is not quite symmetric about zero.
- An LO2 phase error of up to 5 degrees leaves the first image within 0.2 dB and keeps the
  second image between 65.0 and 69.8 dB. It turns the two cores on LO2 Q together, which the
  double-quadrature sum absorbs.
- A 2 % gain error on any one core leaves 45.2 dB on the lesser image.

Extracted capacitances of the drawn blocks
------------------------------------------

`make capacitances` extracts both drawn blocks as signoff does and prints each net's
capacitance to ground and in all (commit 8304730). In the second mixer the IF1 nets
carry, to ground and in all:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - To ground
     - In all
   * - if1i_p
     - 15.22 fF
     - 30.01 fF
   * - if1i_n
     - 16.26 fF
     - 31.08 fF
   * - if1q_p
     - 16.78 fF
     - 31.71 fF
   * - if1q_n
     - 17.93 fF
     - 32.88 fF

The Q legs carry 1.7 fF more than the I legs on average, against the 10 fF that the
review allows (each fF is about 0.0014 rad). No single I-to-Q coupling on the IF1 nets
exceeds 0.02 fF, the differential I-to-Q sum is -0.04 fF, and the core inputs of
different IF1 paths do not couple at all. The four if2 nets lie between 77.8 and
80.9 fF in all.

In the polyphase filter the four phases of each node differ by at most 1.4 fF in all:
the stage inputs carry 200.8 to 201.5 fF, the first-stage outputs 209.5 to 210.0 fF,
the second 112.7 to 114.1 fF and the filter outputs 57.3 to 57.7 fF.

The LO1 network's ring nodes, from `make capacitances` (commit 6c2de05, two-finger sinks and
widened supply wiring), to ground and in all: in0 and in180 35.36 and 35.52 fF (42.12 and
41.85 fF), the four mid nodes 5.44 to 5.48 fF (8.90 to 8.92 fF), the four ph nodes 24.65 to
25.04 fF (28.91 to 29.33 fF), and the four outputs 22.18 fF each (28.28 to 28.50 fF), with no
I-to-Q coupling. Every ring node is within 0.41 fF of its three twins. On commit 73c516f, with
four-finger sinks, the outputs carried 14.04 fF (19.50 to 19.59 fF). In the first mixer (commit ef39ec0) the IF1 nets carry 9.21 to
9.38 fF to ground and 16.03 to 16.25 fF in all, I and Q mirror images to 0.01 fF, and the quad
bases 8.92 to 10.37 fF, qi and qq within 0.03 fF of each other. In the second mixer with its
single-finger tails (commit b20ff11) the if2 nets' spread in all grew from 3.07 to 3.16 fF,
about 2e-5 of the 4.4 pF loads.

Crossings
---------

Each block's short bench ran once at the crossings of the specification's ranges
(`make crossings`, schematics at commit 09ed122, ngspice CPU 546 s). ss and ff
transistors meet wcs and bcs passives, the npn13G2 section follows the transistors,
and vdig stays at 1.08 V. No block missed its share of a row, so no case was added
to the sign-off configuration. The worst figures:

.. list-table::
   :header-rows: 1
   :widths: 40 14 24 22

   * - Figure
     - tt
     - Worst
     - Where
   * - LO1 quadrature error
     - -0.14 deg
     - -0.20 deg
     - ff, wcs passives, 3.6 V, 125 C
   * - LO2 quadrature error
     - -0.09 deg
     - -0.10 deg
     - ss, wcs passives, 2.7 V, -40 C
   * - Largest npn13G2 Vce, LO buffers
     - 1.32 V
     - 1.40 V
     - ss, wcs passives, 2.7 V, -40 C
   * - Largest npn13G2 Vce, Gilbert stacks
     - 0.91 V
     - 1.00 V
     - ff, wcs passives, 3.6 V, 125 C
   * - Least lower-pair Vce
     - 0.63 V
     - 0.55 V
     - ss, bcs passives, 2.7 V, -40 C
   * - First-image rejection of the first-stage I/Q pair alone
     - 52.8 dB
     - 52.8 dB
     - tt (54.6 dB at ff, wcs passives, 2.7 V)
   * - Polyphase sequence rejection at 10 MHz
     - 81.1 dB
     - 49.2 dB
     - ss, bcs passives, -40 C
   * - IF buffer gain
     - 8.5 dB
     - 7.7 dB
     - ff, bcs passives, 2.7 V, 125 C
   * - Sum of the block gains
     - 15.4 dB
     - 13.8 dB
     - ff, bcs passives, 2.7 V, 125 C

The LO swing at the quad bases falls to 0.275 V (LO1) and 0.265 V (LO2) with ss
transistors and bcs passives at 2.7 V, under the 0.3 V of the headroom table, and the
first-mixer gain drops 0.4 dB there. The polyphase's slowest mode stretches from
70 ns at tt to 86 ns with ff transistors and wcs passives.

The same run on commit 1f41386 (the test mux with 19 MOS devices and the LO1 network with
two-finger sinks, as schematics; ngspice CPU 430 s) again missed nothing. The LO1 quadrature
error reads -0.34 degree at tt and -0.36 at ff_hot with 2.7 V, and its swing at the quad
bases falls to 0.261 V with ss transistors and bcs passives at 2.7 V. The test mux draws 8 to
11 nA from vcc in normal mode at 125 C and 0.91 to 1.15 mA in test mode, nothing from vdig,
and reaches the second mixer and the end of its sequence at every crossing.
