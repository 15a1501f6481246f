Eurza comparator under overdrive

.include ../netlist/comparator.spice

* Stage 3 is driven into saturation and back from node 3: +-0.5 V and
* +-20 mV at TRIM 8, 0 and 15, each in both orders, and +-1 mV about the
* TRIM-8 threshold after each of them. TRIM 0 and 15 move the threshold 7 to
* 12 mV from zero, so +-20 mV is the smallest level judged there.
.param big=0.5
.param mid=20m
.param small=1m
.param half=62.5n
.param period=125n
.param edge=0.2n

* Supplies and reference
vdd vdd 0 {vdd}
vref vref_src 0 {vrefp}
rref vref_src vref 100

* Strobe, high while the clock is low
* A PWL and not a PULSE, because ngspice can round a PULSE edge's breakpoint
* away and then step over a decision.
vstrobe strobe_src 0 pwl(0 0 62.5n 0 62.7n {vdd} 124.8n {vdd} 125n 0 187.5n 0 187.7n {vdd} 249.8n {vdd} 250n 0
+ 312.5n 0 312.7n {vdd} 374.8n {vdd} 375n 0 437.5n 0 437.7n {vdd} 499.8n {vdd} 500n 0
+ 562.5n 0 562.7n {vdd} 624.8n {vdd} 625n 0 687.5n 0 687.7n {vdd} 749.8n {vdd} 750n 0
+ 812.5n 0 812.7n {vdd} 874.8n {vdd} 875n 0 937.5n 0 937.7n {vdd} 999.8n {vdd} 1000n 0
+ 1062.5n 0 1062.7n {vdd} 1124.8n {vdd} 1125n 0 1187.5n 0 1187.7n {vdd} 1249.8n {vdd} 1250n 0
+ 1312.5n 0 1312.7n {vdd} 1374.8n {vdd} 1375n 0 1437.5n 0 1437.7n {vdd} 1499.8n {vdd} 1500n 0
+ 1562.5n 0 1562.7n {vdd} 1624.8n {vdd} 1625n 0 1687.5n 0 1687.7n {vdd} 1749.8n {vdd} 1750n 0
+ 1812.5n 0 1812.7n {vdd} 1874.8n {vdd} 1875n 0 1937.5n 0 1937.7n {vdd} 1999.8n {vdd} 2000n 0
+ 2062.5n 0 2062.7n {vdd} 2124.8n {vdd} 2125n 0 2187.5n 0 2187.7n {vdd} 2249.8n {vdd} 2250n 0
+ 2312.5n 0 2312.7n {vdd} 2374.8n {vdd} 2375n 0 2437.5n 0 2437.7n {vdd} 2499.8n {vdd} 2500n 0
+ 2562.5n 0 2562.7n {vdd} 2624.8n {vdd} 2625n 0 2687.5n 0 2687.7n {vdd} 2749.8n {vdd} 2750n 0
+ 2812.5n 0 2812.7n {vdd} 2874.8n {vdd} 2875n 0 2937.5n 0 2937.7n {vdd} 2999.8n {vdd} 3000n 0
+ 3062.5n 0 3062.7n {vdd} 3124.8n {vdd} 3125n 0 3187.5n 0 3187.7n {vdd} 3249.8n {vdd} 3250n 0
+ 3312.5n 0 3312.7n {vdd} 3374.8n {vdd} 3375n 0 3437.5n 0 3437.7n {vdd} 3499.8n {vdd} 3500n 0
+ 3562.5n 0 3562.7n {vdd} 3624.8n {vdd} 3625n 0 3687.5n 0 3687.7n {vdd} 3749.8n {vdd} 3750n 0
+ 3812.5n 0 3812.7n {vdd} 3874.8n {vdd} 3875n 0 3937.5n 0 3937.7n {vdd} 3999.8n {vdd} 4000n 0
+ 4062.5n 0 4062.7n {vdd} 4124.8n {vdd} 4125n 0 4187.5n 0 4187.7n {vdd} 4249.8n {vdd} 4250n 0
+ 4312.5n 0 4312.7n {vdd} 4374.8n {vdd} 4375n 0 4437.5n 0 4437.7n {vdd} 4499.8n {vdd} 4500n 0
+ 4562.5n 0 4562.7n {vdd} 4624.8n {vdd} 4625n 0 4687.5n 0 4687.7n {vdd} 4749.8n {vdd} 4750n 0
+ 4812.5n 0 4812.7n {vdd} 4874.8n {vdd} 4875n 0 4937.5n 0 4937.7n {vdd} 4999.8n {vdd} 5000n 0
+ 5062.5n 0 5062.7n {vdd} 5124.8n {vdd} 5125n 0 5187.5n 0 5187.7n {vdd} 5249.8n {vdd} 5250n 0)
rstrobe strobe_src strobe 50

* Node-3 switch gate, as in the decision testbench
* The switch closes 15 ns after the strobe rises, so node 3 moves while the
* strobe is high, and opens 2.5 ns before it falls.
vopen gate_mid 0 pulse(0 {vdd} 50n {edge} {edge} 1 2)
vwindow gate_src gate_mid pulse(0 {-vdd} {half+15n} {edge} {edge} 45n {period})
rgate gate_src gate 50

* Node-3 levels, one a cycle, about the TRIM-8 threshold set by vthrp and vthrn
vlevp lvlp 0 pwl(0 {vrefp} 70n {vrefp} 70.2n {vrefp} 195n {vrefp} 195.2n {vrefp+big/2}
+ 320n {vrefp+big/2} 320.2n {vrefp-small/2} 445n {vrefp-small/2} 445.2n {vrefp-big/2}
+ 570n {vrefp-big/2} 570.2n {vrefp+small/2} 695n {vrefp+small/2} 695.2n {vrefp+mid/2}
+ 820n {vrefp+mid/2} 820.2n {vrefp-small/2} 945n {vrefp-small/2} 945.2n {vrefp-mid/2}
+ 1070n {vrefp-mid/2} 1070.2n {vrefp+small/2} 1195n {vrefp+small/2} 1195.2n {vrefp-small/2}
+ 1320n {vrefp-small/2} 1320.2n {vrefp+small/2} 1445n {vrefp+small/2} 1445.2n {vrefp-mid/2}
+ 1570n {vrefp-mid/2} 1570.2n {vrefp+mid/2} 1695n {vrefp+mid/2} 1695.2n {vrefp-big/2}
+ 1820n {vrefp-big/2} 1820.2n {vrefp+big/2} 1945n {vrefp+big/2} 1945.2n {vrefp+small/2}
+ 2070n {vrefp+small/2} 2070.2n {vrefp-big/2} 2195n {vrefp-big/2} 2195.2n {vrefp+big/2}
+ 2320n {vrefp+big/2} 2320.2n {vrefp-big/2} 2445n {vrefp-big/2} 2445.2n {vrefp+big/2}
+ 2570n {vrefp+big/2} 2570.2n {vrefp-mid/2} 2695n {vrefp-mid/2} 2695.2n {vrefp+big/2}
+ 2820n {vrefp+big/2} 2820.2n {vrefp+mid/2} 2945n {vrefp+mid/2} 2945.2n {vrefp-big/2}
+ 3070n {vrefp-big/2} 3070.2n {vrefp+mid/2} 3195n {vrefp+mid/2} 3195.2n {vrefp-big/2}
+ 3320n {vrefp-big/2} 3320.2n {vrefp-mid/2} 3445n {vrefp-mid/2} 3445.2n {vrefp+mid/2}
+ 3570n {vrefp+mid/2} 3570.2n {vrefp-mid/2} 3695n {vrefp-mid/2} 3695.2n {vrefp-big/2}
+ 3820n {vrefp-big/2} 3820.2n {vrefp+big/2} 3945n {vrefp+big/2} 3945.2n {vrefp-big/2}
+ 4070n {vrefp-big/2} 4070.2n {vrefp+mid/2} 4195n {vrefp+mid/2} 4195.2n {vrefp-big/2}
+ 4320n {vrefp-big/2} 4320.2n {vrefp-mid/2} 4445n {vrefp-mid/2} 4445.2n {vrefp+big/2}
+ 4570n {vrefp+big/2} 4570.2n {vrefp-mid/2} 4695n {vrefp-mid/2} 4695.2n {vrefp+big/2}
+ 4820n {vrefp+big/2} 4820.2n {vrefp+mid/2} 4945n {vrefp+mid/2} 4945.2n {vrefp-mid/2}
+ 5070n {vrefp-mid/2} 5070.2n {vrefp+mid/2})
vlevn lvln 0 pwl(0 {vrefp} 70n {vrefp} 70.2n {vrefp} 195n {vrefp} 195.2n {vrefp-big/2}
+ 320n {vrefp-big/2} 320.2n {vrefp+small/2} 445n {vrefp+small/2} 445.2n {vrefp+big/2}
+ 570n {vrefp+big/2} 570.2n {vrefp-small/2} 695n {vrefp-small/2} 695.2n {vrefp-mid/2}
+ 820n {vrefp-mid/2} 820.2n {vrefp+small/2} 945n {vrefp+small/2} 945.2n {vrefp+mid/2}
+ 1070n {vrefp+mid/2} 1070.2n {vrefp-small/2} 1195n {vrefp-small/2} 1195.2n {vrefp+small/2}
+ 1320n {vrefp+small/2} 1320.2n {vrefp-small/2} 1445n {vrefp-small/2} 1445.2n {vrefp+mid/2}
+ 1570n {vrefp+mid/2} 1570.2n {vrefp-mid/2} 1695n {vrefp-mid/2} 1695.2n {vrefp+big/2}
+ 1820n {vrefp+big/2} 1820.2n {vrefp-big/2} 1945n {vrefp-big/2} 1945.2n {vrefp-small/2}
+ 2070n {vrefp-small/2} 2070.2n {vrefp+big/2} 2195n {vrefp+big/2} 2195.2n {vrefp-big/2}
+ 2320n {vrefp-big/2} 2320.2n {vrefp+big/2} 2445n {vrefp+big/2} 2445.2n {vrefp-big/2}
+ 2570n {vrefp-big/2} 2570.2n {vrefp+mid/2} 2695n {vrefp+mid/2} 2695.2n {vrefp-big/2}
+ 2820n {vrefp-big/2} 2820.2n {vrefp-mid/2} 2945n {vrefp-mid/2} 2945.2n {vrefp+big/2}
+ 3070n {vrefp+big/2} 3070.2n {vrefp-mid/2} 3195n {vrefp-mid/2} 3195.2n {vrefp+big/2}
+ 3320n {vrefp+big/2} 3320.2n {vrefp+mid/2} 3445n {vrefp+mid/2} 3445.2n {vrefp-mid/2}
+ 3570n {vrefp-mid/2} 3570.2n {vrefp+mid/2} 3695n {vrefp+mid/2} 3695.2n {vrefp+big/2}
+ 3820n {vrefp+big/2} 3820.2n {vrefp-big/2} 3945n {vrefp-big/2} 3945.2n {vrefp+big/2}
+ 4070n {vrefp+big/2} 4070.2n {vrefp-mid/2} 4195n {vrefp-mid/2} 4195.2n {vrefp+big/2}
+ 4320n {vrefp+big/2} 4320.2n {vrefp+mid/2} 4445n {vrefp+mid/2} 4445.2n {vrefp-big/2}
+ 4570n {vrefp-big/2} 4570.2n {vrefp+mid/2} 4695n {vrefp+mid/2} 4695.2n {vrefp-big/2}
+ 4820n {vrefp-big/2} 4820.2n {vrefp-mid/2} 4945n {vrefp-mid/2} 4945.2n {vrefp+mid/2}
+ 5070n {vrefp+mid/2} 5070.2n {vrefp-mid/2})
vthrp thrp lvlp dc 0
vthrn thrn lvln dc 0
xswp thrp gate inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xswn thrn gate inn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* Node-2 stand-in under the feedforward units of each C3
rn2p vref n2p 1k
rn2n vref n2n 1k

* C3, 24 units a side with 5 on node 2, and the wire load on node 3
xc3a00 inp n2p sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a01 inp n2p sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a02 inp n2p sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a03 inp n2p sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a04 inp n2p sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a05 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a06 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a07 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a08 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a09 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a10 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a11 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a12 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a13 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a14 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a15 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a16 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a17 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a18 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a19 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a20 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a21 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a22 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3a23 inp 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b00 inn n2n sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b01 inn n2n sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b02 inn n2n sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b03 inn n2n sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b04 inn n2n sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b05 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b06 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b07 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b08 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b09 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b10 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b11 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b12 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b13 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b14 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b15 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b16 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b17 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b18 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b19 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b20 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b21 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b22 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
xc3b23 inn 0 sky130_fd_pr__cap_mim_m3_1 W=6.175 L=6.175 MF=1 m=1
cwp inp 0 10f
cwn inn 0 10f

* Trim codes 8, 0 and 15, each changed while the strobe is high
vtrim0 trim0 0 pwl(0 0 3705n 0 3707n {vdd})
vtrim1 trim1 0 pwl(0 0 3705n 0 3707n {vdd})
vtrim2 trim2 0 pwl(0 0 3705n 0 3707n {vdd})
vtrim3 trim3 0 pwl(0 {vdd} 2205n {vdd} 2207n 0 3705n 0 3707n {vdd})

xdut vdd 0 inp inn strobe trim0 trim1 trim2 trim3 d db valid comparator

* Selector and phase-generator inputs
cload_d d 0 80f
cload_db db 0 80f
cload_valid valid 0 20f

.control
set num_threads=1
* Tighter than the default, so that a 1 mV decision does not rest on the time step.
option reltol=1e-4
save v(d) v(vdd)
* Find the TRIM-8 threshold from the decision of cycle 1, in 10 halvings
let low = -8e-3
let high = 8e-3
let failed = 0
let pass = 0
while pass lt 10
  let level = (low + high) / 2
  let halfway = level / 2
  alter vthrp dc = $&halfway
  let halfway = -level / 2
  alter vthrn dc = $&halfway
  tran 0.1n 232.5n 0 20n
  let vhalf = v(vdd)[0] / 2
  let decision = -1
  meas tran decision find v(d) at=227.5n
  if decision gt 1.4 * vhalf
    let high = level
  else
    let low = level
    if decision gt 0.6 * vhalf or decision lt -0.2 * vhalf
      let failed = failed + 1
    end
  end
  destroy all
  let pass = pass + 1
end
let threshold = (low + high) / 2

* Run every cycle about that threshold
let halfway = threshold / 2
alter vthrp dc = $&halfway
let halfway = -threshold / 2
alter vthrn dc = $&halfway
tran 0.1n 5232.5n 0 20n

* Compare each decision, 40 ns after its strobe, with the sign of its level
compose cycle values 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41
compose expected values 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 1 0 1 0 0 1 0 0 1 0 1 0 0 1 0 1 1 0 1
let vdd_level = v(vdd)[0]
let wrong = 0
let undecided = 0
let index = 0
while index lt length(cycle)
  let number = cycle[index]
  let at = number * 125e-9 + 102.5e-9
  let decision = -1
  meas tran decision find v(d) at=$&at
  if decision gt 0.7 * vdd_level
    if expected[index] eq 0
      let wrong = wrong + 1
      echo "wrong decision: cycle $&number read high"
    end
  else
    if decision lt 0.3 * vdd_level and decision ge -0.1 * vdd_level
      if expected[index] eq 1
        let wrong = wrong + 1
        echo "wrong decision: cycle $&number read low"
      end
    else
      let undecided = undecided + 1
      echo "undecided: cycle $&number at $&decision V"
    end
  end
  let index = index + 1
end

* Print only when the threshold search stayed inside its window and every read was a level
let threshold_mv = threshold * 1000
if low gt -7.9e-3 and high lt 7.9e-3 and failed eq 0 and undecided eq 0
  echo "TRIM-8 threshold at node 3: $&threshold_mv mV"
  echo "wrong_decisions = $&wrong"
else
  echo "no figure printed: threshold window $&low to $&high V, $&failed undecided search steps, $&undecided undecided reads"
end
.endc

.end
