* Eurza phase generator enable timing

.param tclk=125n
.param tfirst=62.5n
.param tctl=1.5n
.param tedge=0.2n
.param tslow=16n

* bench supply, references, input and clock
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 100
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vinp vinp_src 0 {vcm}
Rinp vinp_src vinp 10k
Vinn vinn_src 0 {vcm}
Rinn vinn_src vinn 10k
Vclk clk_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* controller outputs, 1 ns after each rising edge with 200 ps edges as the dac_bridge drives them
* Edge 0 ends the sampling and opens the loop. Segments 0 to 4 hold 01111 (pattern X),
* cycle 1 offers 10000 (pattern Y) on HI and cycle 2 offers X again on HI.
Vsample sample 0 pwl(0 {vdd} {tfirst+tctl} {vdd} {tfirst+tctl+tedge} 0)
Vjoin join 0 pwl(0 {vdd} {tfirst+tctl} {vdd} {tfirst+tctl+tedge} 0)
Vloop loop 0 pwl(0 0 {tfirst+tctl} 0 {tfirst+tctl+tedge} {vdd})
Vlo4 lo4 0 pwl(0 0 {tfirst+2*tclk+tctl} 0 {tfirst+2*tclk+tctl+tedge} {vdd})
Vhi4 hi4 0 pwl(0 0 {tfirst+tclk+tctl} 0 {tfirst+tclk+tctl+tedge} {vdd}
+ {tfirst+2*tclk+tctl} {vdd} {tfirst+2*tclk+tctl+tedge} 0)
Vlolow lolow 0 pwl(0 {vdd} {tfirst+2*tclk+tctl} {vdd} {tfirst+2*tclk+tctl+tedge} 0)
Vhilow hilow 0 pwl(0 {vdd} {tfirst+tclk+tctl} {vdd} {tfirst+tclk+tctl+tedge} 0
+ {tfirst+2*tclk+tctl} 0 {tfirst+2*tclk+tctl+tedge} {vdd})
Vone one 0 {vdd}

* comparator outputs through the output resistance of its latch
* The first low phase decides at once so that every selector starts from pattern X. Cycle 0
* decides 2 ns after the falling edge. Cycle 1 decides 16 ns after it, because the
* specification allows a decision 15 ns after the strobe and the strobe follows the falling
* edge by up to 1 ns. Cycle 2 never decides, so D holds 1.
Vd d_src 0 pwl(0 0 {tfirst+1.5*tclk+0.5n+tslow} 0 {tfirst+1.5*tclk+0.5n+tslow+tedge} {vdd})
Rd d_src d 1k
Vdb db_src 0 pwl(0 {vdd} {tfirst+1.5*tclk+0.5n+tslow} {vdd} {tfirst+1.5*tclk+0.5n+tslow+tedge} 0)
Rdb db_src db 1k
Vvalid valid_src 0 pwl(0 {vdd} {tfirst+1n} {vdd} {tfirst+1n+tedge} 0
+ {tfirst+0.5*tclk+2.5n} 0 {tfirst+0.5*tclk+2.5n+tedge} {vdd}
+ {tfirst+tclk+1n} {vdd} {tfirst+tclk+1n+tedge} 0
+ {tfirst+1.5*tclk+0.7n+tslow} 0 {tfirst+1.5*tclk+0.7n+tslow+tedge} {vdd}
+ {tfirst+2*tclk+1n} {vdd} {tfirst+2*tclk+1n+tedge} 0)
Rvalid valid_src valid 1k

* phase generator
xphase vdd 0 clk sample join loop valid d db rst rstb smp smpb jn jnb p1 p1b p2 p2b strobe
+ enhi enhib enlo enlob phase_generator

* segment selectors as in the converter
xsel0 vdd 0 vrefp vrefn vinp vinn lolow hilow enhi enhib enlo enlob rst rstb smp smpb b0p b0n segment_selector SIZE=3
xsel1 vdd 0 vrefp vrefn vinp vinn lolow hilow enhi enhib enlo enlob rst rstb smp smpb b1p b1n segment_selector SIZE=6
xsel2 vdd 0 vrefp vrefn vinp vinn lolow hilow enhi enhib enlo enlob rst rstb smp smpb b2p b2n segment_selector SIZE=12
xsel3 vdd 0 vrefp vrefn vinp vinn lolow hilow enhi enhib enlo enlob rst rstb smp smpb b3p b3n segment_selector SIZE=24
xsel4 vdd 0 vrefp vrefn vinp vinn lo4 hi4 enhi enhib enlo enlob rst rstb smp smpb b4p b4n segment_selector SIZE=48
xsel5 vdd 0 vrefp vrefn vinp vinn one one enhi enhib enlo enlob rst rstb smp smpb b5p b5n segment_selector SIZE=3
xsel6 vdd 0 vrefp vrefn vcm vcm 0 0 enhi enhib enlo enlob rst rstb smp smpb b6p b6n segment_selector SIZE=3
xsel7 vdd 0 vrefp vrefn vcm vcm 0 0 enhi enhib enlo enlob rst rstb smp smpb b7p b7n segment_selector SIZE=3

* capacitor network, switches and comparator as in the converter
xcap n1p n1n n2p n2n n3p n3n r2p r2n r3p r3n b0p b1p b2p b3p b4p b5p b6p b7p
+ b0n b1n b2n b3n b4n b5n b6n b7n 0 capacitor_network
xrstp n1p vrefp rst rstb vdd 0 transmission_gate WN=1 WP=8
xrstn n1n vrefp rst rstb vdd 0 transmission_gate WN=1 WP=8
xrst2p n2p vrefp rst rstb vdd 0 transmission_gate WN=1 WP=4
xrst2n n2n vrefp rst rstb vdd 0 transmission_gate WN=1 WP=4
xj13p n1p n3p jn jnb vdd 0 transmission_gate WN=1 WP=4
xj13n n1n n3n jn jnb vdd 0 transmission_gate WN=1 WP=4
xr2ap r2p n1p p1 p1b vdd 0 transmission_gate WN=0.42 WP=1
xr2an r2n n1n p1 p1b vdd 0 transmission_gate WN=0.42 WP=1
xr2bp r2p n2p p2 p2b vdd 0 transmission_gate WN=0.42 WP=1
xr2bn r2n n2n p2 p2b vdd 0 transmission_gate WN=0.42 WP=1
xr3ap r3p n2p p1 p1b vdd 0 transmission_gate WN=0.42 WP=1
xr3an r3n n2n p1 p1b vdd 0 transmission_gate WN=0.42 WP=1
xr3bp r3p n3p p2 p2b vdd 0 transmission_gate WN=0.42 WP=1
xr3bn r3n n3n p2 p2b vdd 0 transmission_gate WN=0.42 WP=1
Vtqh tqh 0 {vdd}
xcmp vdd 0 n3n n3p strobe 0 0 0 tqh cmp_d cmp_db cmp_valid comparator

* wire loads as in the converter
cw_n1p n1p 0 20f
cw_n1n n1n 0 20f
cw_n2p n2p 0 15f
cw_n2n n2n 0 15f
cw_n3p n3p 0 15f
cw_n3n n3n 0 15f
cw_r2p r2p 0 5f
cw_r2n r2n 0 5f
cw_r3p r3p 0 5f
cw_r3n r3n 0 5f
cw_enhi enhi 0 30f
cw_enhib enhib 0 30f
cw_enlo enlo 0 30f
cw_enlob enlob 0 30f
cw_smp smp 0 30f
cw_smpb smpb 0 30f
cw_d d 0 15f
cw_db db 0 15f
cw_strobe strobe 0 15f
cw_valid valid 0 15f
cw_rst rst 0 30f
cw_rstb rstb 0 30f
cw_jn jn 0 15f
cw_jnb jnb 0 15f
cw_p1 p1 0 15f
cw_p1b p1b 0 15f
cw_p2 p2 0 15f
cw_p2b p2b 0 15f
cw_b0p b0p 0 10f
cw_b0n b0n 0 10f
cw_b1p b1p 0 10f
cw_b1n b1n 0 10f
cw_b2p b2p 0 10f
cw_b2n b2n 0 10f
cw_b3p b3p 0 10f
cw_b3n b3n 0 10f
cw_b4p b4p 0 10f
cw_b4n b4n 0 10f
cw_b5p b5p 0 10f
cw_b5n b5n 0 10f
cw_b6p b6p 0 10f
cw_b6n b6n 0 10f
cw_b7p b7p 0 10f
cw_b7n b7n 0 10f

* The 0.1 ns step limit keeps the 0.1 mV settling measurement within 0.05 ns of a 20 ps run.
.tran 0.1n 497.5n

.control
set num_threads=1
save vdd_src clk valid xphase.en enhi enhib enlo enlob p1 p1b jn jnb b4p b4n
run

let vsup = v(vdd_src)[0]
let vhalf = vsup/2
let vlow = vsup/10
let vhigh = vsup - vlow

* Clear results, so a measurement that fails leaves a value that is caught below
let te1 = -1
let te2 = -1
let te3 = -1
let tf1 = -1
let tf2 = -1
let ten1 = -1
let ten2 = -1
let toff1 = -1
let toff2 = -1
let toff3 = -1
let tswitch = -1
let tsettle = -1

* Find the rising (50 %) edges 1 to 3 and the falling edges of cycles 1 and 2
meas tran te1 when v(clk)=$&vhalf rise=2
meas tran te2 when v(clk)=$&vhalf rise=3
meas tran te3 when v(clk)=$&vhalf rise=4
meas tran tf1 when v(clk)=$&vhalf fall=2
meas tran tf2 when v(clk)=$&vhalf fall=3

* Time EN after the late decision (cycle 1) and after the timeout (cycle 2)
meas tran ten1 when v(xphase.en)=$&vhalf rise=1 from=$&tf1 to=$&te2
meas tran ten2 when v(xphase.en)=$&vhalf rise=1 from=$&tf2 to=$&te3
meas tran valid_high max v(valid) from=$&tf2 to=$&te3

* The latch switches pass full-rail levels, so a switch is taken as fully off once its NMOS
* gate is below 10 % and its PMOS gate above 90 % of VDD, where neither device reaches its
* threshold whichever level it passes. The latches are closed when ENHI and ENLO and their
* complements all are.
let onhi = (v(enhi) + vsup - v(enhib) + abs(v(enhi) - vsup + v(enhib)))/2
let onlo = (v(enlo) + vsup - v(enlob) + abs(v(enlo) - vsup + v(enlob)))/2
let enable_on = (onhi + onlo + abs(onhi - onlo))/2
let tw1 = te1 + 5n
let tw2 = te2 + 5n
let tw3 = te3 + 5n
meas tran toff1 when enable_on=$&vlow fall=last from=$&te1 to=$&tw1
meas tran toff2 when enable_on=$&vlow fall=last from=$&te2 to=$&tw2
meas tran toff3 when enable_on=$&vlow fall=last from=$&te3 to=$&tw3
meas tran left1 find enable_on at=$&tw1
meas tran left2 find enable_on at=$&tw2
meas tran left3 find enable_on at=$&tw3

* Cr and join switches start to turn on when a gate leaves the same 10 % band
let p1on = (v(p1) + vsup - v(p1b) + abs(v(p1) - vsup + v(p1b)))/2
let jnon = (v(jn) + vsup - v(jnb) + abs(v(jn) - vsup + v(jnb)))/2
let switch_on = (p1on + jnon + abs(p1on - jnon))/2
meas tran tswitch when switch_on=$&vlow rise=1 from=$&te3 to=$&tw3

* Settle the 48-unit plates, both sides, to 0.1 mV of their level late in the next high phase
let tlate = te3 + 58n
let tlast = te3 + 55n
meas tran bp_before find v(b4p) at=$&tf2
meas tran bp_final find v(b4p) at=$&tlate
meas tran bn_final find v(b4n) at=$&tlate
let devp = abs(v(b4p) - bp_final)
let devn = abs(v(b4n) - bn_final)
let dev = (devp + devn + abs(devp - devn))/2
meas tran dev_edge find dev at=$&te3
if dev_edge lt 1e-4
  meas tran tsettle when dev=1e-4 cross=last from=$&tf2 to=$&te3
else
  meas tran tsettle when dev=1e-4 cross=last from=$&te3 to=$&tlast
end

* Print each figure only when everything it rests on was measured
let edges_ok = (te1 gt 0) and (te2 gt te1) and (te3 gt te2) and (tf1 gt te1) and (tf2 gt te2)
let closed_ok = (toff1 gt te1) and (toff2 gt te2) and (toff3 gt te3)
let closed_ok = closed_ok and (left1 lt vlow) and (left2 lt vlow) and (left3 lt vlow)
if edges_ok and (ten1 gt tf1) and (ten2 gt tf2) and (valid_high lt vlow)
  let valid_lead_ns = ((ten2 - tf2) - (ten1 - tf1))*1e9
  print valid_lead_ns
end
if edges_ok and closed_ok
  let off1 = toff1 - te1
  let off2 = toff2 - te2
  let off3 = toff3 - te3
  let en_off_ns = off1
  if off2 gt en_off_ns
    let en_off_ns = off2
  end
  if off3 gt en_off_ns
    let en_off_ns = off3
  end
  let en_off_ns = en_off_ns*1e9
  print en_off_ns
end
let moved = abs(bp_final - bp_before) gt vsup/4
if edges_ok and closed_ok and (ten2 gt tf2) and moved and (tsettle gt tf2) and (tswitch gt toff3)
  let timeout_margin_ns = (te3 - tsettle)*1e9
  print timeout_margin_ns
end
.endc
.end
