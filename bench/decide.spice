Eurza comparator decision time from the filter capacitor
.include ../netlist/comparator.spice

* The full overdrive is the largest node-3 signal of a frame. The first SAR
* step at full-scale input puts 0.9 V x 96/184 = 0.47 V across the joined
* nodes, while the fine loop keeps node 3 within about 0.16 V, so 0.5 V is used.
.param big=0.5
.param small=1m
.param half=62.5n
.param period=125n
.param edge=0.2n

* Supplies and reference
vdd vdd 0 {vdd}
vref vref_src 0 {vrefp}
rref vref_src vref 100

* Strobe from the 8 MHz clock
* A PWL and not a PULSE, because ngspice can round a PULSE edge's breakpoint
* away and then step over a decision.
vstrobe strobe_src 0 pwl(0 0 62.5n 0 62.7n {vdd} 124.8n {vdd} 125n 0 187.5n 0 187.7n {vdd} 249.8n {vdd} 250n 0
+ 312.5n 0 312.7n {vdd} 374.8n {vdd} 375n 0 437.5n 0 437.7n {vdd} 499.8n {vdd} 500n 0
+ 562.5n 0 562.7n {vdd} 624.8n {vdd} 625n 0)
rstrobe strobe_src strobe 50

* Node-3 switch gate, also from the clock
* The switch closes 15 ns after the clock falls, later than the Cr3 dump in the
* converter, and opens 2.5 ns before it rises. It is also closed for the first
* 50 ns so that the operating point has node 3 defined.
vopen gate_mid 0 pulse(0 {vdd} 50n {edge} {edge} 1 2)
vwindow gate_src gate_mid pulse(0 {-vdd} {half+15n} {edge} {edge} 45n {period})
rgate gate_src gate 50

* Node-3 levels, one a cycle: +big, -big, +small, +big, -small
vlevp lvlp 0 pwl(0 {vrefp+big/2} 70n {vrefp+big/2} 70.2n {vrefp-big/2} 195n {vrefp-big/2} 195.2n {vrefp+small/2}
+ 320n {vrefp+small/2} 320.2n {vrefp+big/2} 445n {vrefp+big/2} 445.2n {vrefp-small/2})
vlevn lvln 0 pwl(0 {vrefp-big/2} 70n {vrefp-big/2} 70.2n {vrefp+big/2} 195n {vrefp+big/2} 195.2n {vrefp-small/2}
+ 320n {vrefp-small/2} 320.2n {vrefp-big/2} 445n {vrefp-big/2} 445.2n {vrefp+small/2})
xswp lvlp gate inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xswn lvln gate inn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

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

* Trim at mid code
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd 0 inp inn strobe trim0 trim1 trim2 trim3 d db valid comparator

* Selector and phase-generator inputs
cload_d d 0 80f
cload_db db 0 80f
cload_valid valid 0 20f

.control
set num_threads=1
* Tighter than the default, so that a 1 mV decision does not rest on the time step.
option reltol=1e-4
save v(vdd) v(strobe) v(d) v(db) v(valid)
tran 20p 610n
let mid = v(vdd)[0] / 2

* Clear results so that a failed measure leaves them negative
let s2 = -1
let s4 = -1
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let up_d = -1
let up_db = -1
let down_d = -1
let down_db = -1

* Find the strobes of the +1 mV and -1 mV cycles
meas tran s2 when v(strobe)=$&mid rise=3
meas tran s4 when v(strobe)=$&mid rise=5

* Read every decision 40 ns after its strobe
meas tran d1 find v(d) at=227.5n
meas tran d2 find v(d) at=352.5n
meas tran d3 find v(d) at=477.5n
meas tran d4 find v(d) at=602.5n

* Time both outputs of the two small-signal decisions
meas tran up_d when v(d)=$&mid rise=1 from=312n to=352n
meas tran up_db when v(db)=$&mid fall=1 from=312n to=352n
meas tran down_d when v(d)=$&mid fall=1 from=562n to=602n
meas tran down_db when v(db)=$&mid rise=1 from=562n to=602n

* Print the delay only when all four decisions are right
let right = (d1 lt mid) and (d2 gt mid) and (d3 gt mid) and (d4 lt mid)
let timed = (s2 gt 0) and (s4 gt 0) and (up_d gt 0) and (up_db gt 0) and (down_d gt 0) and (down_db gt 0)
if right and timed
  let rise_ns = (up_d - s2) * 1e9
  if up_db gt up_d
    let rise_ns = (up_db - s2) * 1e9
  end
  let fall_ns = (down_d - s4) * 1e9
  if down_db gt down_d
    let fall_ns = (down_db - s4) * 1e9
  end
  let delay_ns = rise_ns
  if fall_ns gt rise_ns
    let delay_ns = fall_ns
  end
  echo "delay_ns = $&delay_ns"
  echo "delay of the rising and falling decisions (ns): $&rise_ns $&fall_ns"
else
  echo "no delay printed: decisions at 40 ns after each strobe (V): $&d1 $&d2 $&d3 $&d4"
end
.endc

.end
