Stack bench: npn13G2 Vce in the Gilbert stacks and LO buffers, both LOs running
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/cells.sp
.include ../circuits/imagemixer.sp

* At ss, 3.6 V and 125 C the operating point fails when it starts with plain
* Newton iterations, and the HBT self-heating goes NaN. Starting straight from
* gmin stepping converges.
.option noopiter

.param vdd=3.3 vdig=1.2
* -40 dBm available from 100 ohm is 8.94 mV of differential EMF, half in each leg
.param rf_emf=4.47m
* 0 dBm available through 50 ohm in each leg
.param lo_emf=0.447

vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref 0 iref 100u

* RF, LO1 and LO2 sources
vrfp rf_src_p 0 sin(0 {rf_emf} 5.9g)
vrfn rf_src_n 0 sin(0 {-rf_emf} 5.9g)
rrfp rf_src_p rf_p 50
rrfn rf_src_n rf_n 50
vlo1p lo1_src_p 0 sin(0 {lo_emf} 5.4g)
vlo1n lo1_src_n 0 sin(0 {-lo_emf} 5.4g)
rlo1p lo1_src_p lo1_p 50
rlo1n lo1_src_n lo1_n 50
vlo2p lo2_src_p 0 sin(0 {lo_emf} 490meg)
vlo2n lo2_src_n 0 sin(0 {-lo_emf} 490meg)
rlo2p lo2_src_p lo2_p 50
rlo2n lo2_src_n lo2_n 50

* Test mode off, sequencer outputs in reset, tester on the pin
vten test_en_src 0 0
rten test_en_src test_en 1k
rseli sel_i 0 10k
rselq sel_q 0 10k
rpin test_pin 0 100k
cpin test_pin 0 10p

* IF load
rload if_p if_n 1k
cload if_p if_n 2p

xdut vcc 0 vdig rf_p rf_n lo1_p lo1_n lo2_p lo2_n iref if_p if_n test_en sel_i sel_q test_pin imagemixer

.control
* Gilbert stacks and the outputs their quads drive. Each name ends in the
* separator of its nets: the drawn mixers are simulated flat from their
* extractions, where xii/em_p becomes xii_em_p.
set stacks = ( xmix1.xcelli_ xmix1.xcellq_ xmix2.xii_ xmix2.xqq_ xmix2.xiq_ xmix2.xqi_ )
set stack_outputs = ( if1i if1q if2i if2i if2q if2q )

* LO limiters and their follower outputs, named as the stacks are: the drawn LO1
* network is flat, the LO2 network hierarchical
set limiters = ( xlo1.xlimi_ xlo1.xlimq_ xlo2.xlimi. xlo2.xlimq. )
set limiter_outputs = ( lo1i lo1q lo2i lo2q )

* Saved nodes
foreach stack $stacks
  save xdut.{$stack}em_p xdut.{$stack}em_n xdut.{$stack}deg_p xdut.{$stack}deg_n
end
foreach limiter $limiters
  save xdut.{$limiter}col_p xdut.{$limiter}col_n xdut.{$limiter}tail xdut.{$limiter}follower_supply
end
foreach output if1i if1q if2i if2q lo1i lo1q lo2i lo2q
  save xdut.{$output}_p xdut.{$output}_n
end

tran 5p 20n

* We take the extremes over the whole run, start-up included, as the stricter
* window. Comparisons use gt and lt because a bare > in a let line is read as
* output redirection. Node names are built inside the let lines, since a foreach
* word list in ngspice 45 drops whatever follows a {$name}.
let vce_max_v = 0
let vce_min_v = 100
let lo_vce_max_v = 0

* Quads and lower pairs
* Every pairing of a stack output with a quad emitter is one quad transistor.
let k = 0
repeat 6
  let k = k + 1
  set stack = xdut.$stacks[$&k]
  set output = $stack_outputs[$&k]
  foreach side p n
    foreach emitter em_p em_n
      let vce = v(xdut.{$output}_$side) - v({$stack}$emitter)
      let vce_max_v = vce_max_v + (vecmax(vce) gt vce_max_v) * (vecmax(vce) - vce_max_v)
      let vce_min_v = vce_min_v + (vecmin(vce) lt vce_min_v) * (vecmin(vce) - vce_min_v)
    end
  end
  foreach side p n
    let vce = v({$stack}em_$side) - v({$stack}deg_$side)
    let vce_max_v = vce_max_v + (vecmax(vce) gt vce_max_v) * (vecmax(vce) - vce_max_v)
    let vce_min_v = vce_min_v + (vecmin(vce) lt vce_min_v) * (vecmin(vce) - vce_min_v)
  end
end

* Limiting pairs and emitter followers
let k = 0
repeat 4
  let k = k + 1
  set limiter = xdut.$limiters[$&k]
  set output = $limiter_outputs[$&k]
  foreach collector col_p col_n
    let vce = v({$limiter}$collector) - v({$limiter}tail)
    let lo_vce_max_v = lo_vce_max_v + (vecmax(vce) gt lo_vce_max_v) * (vecmax(vce) - lo_vce_max_v)
  end
  foreach side p n
    let vce = v({$limiter}follower_supply) - v(xdut.{$output}_$side)
    let lo_vce_max_v = lo_vce_max_v + (vecmax(vce) gt lo_vce_max_v) * (vecmax(vce) - lo_vce_max_v)
  end
end

echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
echo "lo_vce_max_v = $&lo_vce_max_v"
rusage time
.endc
.end
