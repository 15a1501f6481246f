* Eurza sampling path, break-before-make and input settling

.param tclk=125n
.param tfirst=62.5n
.param tctl=1.5n
.param tedge=0.2n
.param fs=0.9

* bench supply, references and clock
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 100
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vclk clk_src 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* input steps from +full scale in the last frame to -full scale as sampling starts, 1 ns edge
Vinp vinp_src 0 pwl(0 {vcm+fs/2} {tfirst+tctl} {vcm+fs/2} {tfirst+tctl+1n} {vcm-fs/2})
Rinp vinp_src vinp 10k
Vinn vinn_src 0 pwl(0 {vcm-fs/2} {tfirst+tctl} {vcm-fs/2} {tfirst+tctl+1n} {vcm+fs/2})
Rinn vinn_src vinn 10k

* controller outputs, 1 ns after the rising edge with 200 ps edges as the dac_bridge drives them
* Cycle 143 of the last frame, then cycles 0 to 7 sample and edge 8 starts the SAR. Every
* selector holds level 17 throughout (segments 4 and 5 high), so the plates start from the
* level that the last frame left them on.
Vsample sample 0 pwl(0 0 {tfirst+tctl} 0 {tfirst+tctl+tedge} {vdd}
+ {tfirst+8*tclk+tctl} {vdd} {tfirst+8*tclk+tctl+tedge} 0)
Vjoin join 0 pwl(0 0 {tfirst+tctl} 0 {tfirst+tctl+tedge} {vdd})
Vloop loop 0 0
Vone one 0 {vdd}
Vshort short 0 0

* comparator outputs through the output resistance of its latch
* A decision comes 2 ns after every falling edge, and in the low phase before edge 0.
Vd d_src 0 0
Rd d_src d 1k
Vdb db_src 0 {vdd}
Rdb db_src db 1k
Vvalid0 valid_first 0 pwl(0 0 2n 0 {2n+tedge} {vdd} {tfirst+1n} {vdd} {tfirst+1n+tedge} 0)
Vvalid valid_src valid_first pulse(0 {vdd} {tfirst+tclk/2+2.5n} {tedge} {tedge} {tclk/2-2.5n-tedge} {tclk})
Rvalid valid_src valid 1k

* phase generator
xphase vdd 0 clk sample join loop valid d db rst rstb smp smpb jn jnb p1 p1b p2 p2b strobe
+ enhi enhib enlo enlob phase_generator

* input series switches in normal mode, then the segment selectors as in the converter
xshort vdd 0 vinp vinn vcm short sel_inp sel_inn input_short
xsel0 vdd 0 vrefp vrefn sel_inp sel_inn 0 0 enhi enhib enlo enlob rst rstb smp smpb b0p b0n segment_selector SIZE=3
xsel1 vdd 0 vrefp vrefn sel_inp sel_inn 0 0 enhi enhib enlo enlob rst rstb smp smpb b1p b1n segment_selector SIZE=6
xsel2 vdd 0 vrefp vrefn sel_inp sel_inn 0 0 enhi enhib enlo enlob rst rstb smp smpb b2p b2n segment_selector SIZE=12
xsel3 vdd 0 vrefp vrefn sel_inp sel_inn 0 0 enhi enhib enlo enlob rst rstb smp smpb b3p b3n segment_selector SIZE=24
xsel4 vdd 0 vrefp vrefn sel_inp sel_inn one one enhi enhib enlo enlob rst rstb smp smpb b4p b4n segment_selector SIZE=48
xsel5 vdd 0 vrefp vrefn sel_inp sel_inn one one enhi enhib enlo enlob rst rstb smp smpb b5p b5n segment_selector SIZE=3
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
cw_short short 0 10f
cw_sel_inp sel_inp 0 30f
cw_sel_inn sel_inn 0 30f

* A 1 ns step limit reads both figures within 0.03 ns and 2.2 uV of a 0.1 ns run at tt,
* ss -20 C and ff -20 C, at a quarter of its time.
.tran 1n 1070n

.control
set num_threads=1
save vdd_src vinp_src vinn_src clk sample rst rstb smp smpb vrefp vrefn sel_inp sel_inn vcm n1p n1n
foreach s 0 1 2 3 4 5 6 7
  save b{$s}p b{$s}n xsel{$s}.pgate_p xsel{$s}.ngate_p xsel{$s}.pgate_n xsel{$s}.ngate_n
  save @m.xsel{$s}.xmbpp.msky130_fd_pr__pfet_01v8[vth] @m.xsel{$s}.xmbpn.msky130_fd_pr__nfet_01v8[vth]
  save @m.xsel{$s}.xmbnp.msky130_fd_pr__pfet_01v8[vth] @m.xsel{$s}.xmbnn.msky130_fd_pr__nfet_01v8[vth]
  save @m.xsel{$s}.xmipn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xsel{$s}.xmipp.msky130_fd_pr__pfet_01v8_lvt[vth]
  save @m.xsel{$s}.xminn.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xsel{$s}.xminp.msky130_fd_pr__pfet_01v8_lvt[vth]
end
run

let vsup = v(vdd_src)[0]
let vhalf = vsup/2
let vlow = vsup/10

* Clear results, so a measurement that fails leaves a value that is caught below
let te0 = -1
let te8 = -1
let tend = -1
let rst_at = -1
let smp_at = -1
let worst_gap = 1
let measured = 0

meas tran te0 when v(clk)=$&vhalf rise=1
meas tran te8 when v(clk)=$&vhalf rise=9
let tbefore = te0 - 1n
let twindow = te0 + 10n

* A switch device is taken as off while its gate overdrive is below zero and as conducting
* once it is above zero. The overdrive is Vgs less the threshold that the model reports for
* the device at that instant, with the lower terminal of an NMOS and the higher terminal of
* a PMOS as the source. A plate's reference pair is off when both its devices are, and its
* input switch conducts when either of its devices does.
foreach s 0 1 2 3 4 5 6 7
  set input = sel_inp
  if $s gt 5
    set input = vcm
  end
  let bp = v(b{$s}p)
  let vin = v($input)
  let refhi = (v(vrefp) + bp + abs(v(vrefp) - bp))/2
  let reflo = (v(vrefn) + bp - abs(v(vrefn) - bp))/2
  let inhi = (vin + bp + abs(vin - bp))/2
  let inlo = (vin + bp - abs(vin - bp))/2
  let ovp = refhi - v(xsel{$s}.pgate_p) - @m.xsel{$s}.xmbpp.msky130_fd_pr__pfet_01v8[vth]
  let ovn = v(xsel{$s}.ngate_p) - reflo - @m.xsel{$s}.xmbpn.msky130_fd_pr__nfet_01v8[vth]
  let ovin = v(smp) - inlo - @m.xsel{$s}.xmipn.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ovip = inhi - v(smpb) - @m.xsel{$s}.xmipp.msky130_fd_pr__pfet_01v8_lvt[vth]
  let ref_drive = (ovp + ovn + abs(ovp - ovn))/2
  let in_drive = (ovin + ovip + abs(ovin - ovip))/2
  let tref = -1
  let tin = -1
  let ref_before = -1
  let ref_after = 1
  meas tran tref when ref_drive=0 fall=last from=$&te0 to=$&twindow
  meas tran tin when in_drive=0 rise=1 from=$&te0 to=$&twindow
  meas tran ref_before find ref_drive at=$&tbefore
  meas tran ref_after find ref_drive at=$&twindow
  if (tref gt te0) and (tin gt te0) and (ref_before gt 0) and (ref_after lt 0)
    let measured = measured + 1
    let gap = tin - tref
    if gap lt worst_gap
      let worst_gap = gap
    end
  end

  set input = sel_inn
  if $s gt 5
    set input = vcm
  end
  let bn = v(b{$s}n)
  let vin = v($input)
  let refhi = (v(vrefp) + bn + abs(v(vrefp) - bn))/2
  let reflo = (v(vrefn) + bn - abs(v(vrefn) - bn))/2
  let inhi = (vin + bn + abs(vin - bn))/2
  let inlo = (vin + bn - abs(vin - bn))/2
  let ovp = refhi - v(xsel{$s}.pgate_n) - @m.xsel{$s}.xmbnp.msky130_fd_pr__pfet_01v8[vth]
  let ovn = v(xsel{$s}.ngate_n) - reflo - @m.xsel{$s}.xmbnn.msky130_fd_pr__nfet_01v8[vth]
  let ovin = v(smp) - inlo - @m.xsel{$s}.xminn.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ovip = inhi - v(smpb) - @m.xsel{$s}.xminp.msky130_fd_pr__pfet_01v8_lvt[vth]
  let ref_drive = (ovp + ovn + abs(ovp - ovn))/2
  let in_drive = (ovin + ovip + abs(ovin - ovip))/2
  let tref = -1
  let tin = -1
  let ref_before = -1
  let ref_after = 1
  meas tran tref when ref_drive=0 fall=last from=$&te0 to=$&twindow
  meas tran tin when in_drive=0 rise=1 from=$&te0 to=$&twindow
  meas tran ref_before find ref_drive at=$&tbefore
  meas tran ref_after find ref_drive at=$&twindow
  if (tref gt te0) and (tin gt te0) and (ref_before gt 0) and (ref_after lt 0)
    let measured = measured + 1
    let gap = tin - tref
    if gap lt worst_gap
      let worst_gap = gap
    end
  end
end
if (te0 gt 0) and (measured eq 16)
  let bbm_gap_ns = worst_gap*1e9
  print bbm_gap_ns
end

* Sampled charge as the controller ends sampling at edge 8
* The charge is read from the plate and top-plate levels where SAMPLE starts to fall, before
* the reset and input switches open, so their charge injection is left out and the figure
* is the settling alone. Nodes 1 and 3, joined, hold 138 units to fixed potentials (C1,
* the 29 grounded units of C3, and its 7 feedforward units to node 2, which its own reset
* holds at VREFP) and 96 units of C1 sample the input.
let vhigh = vsup - vlow
let tlimit = te8 + 5n
meas tran tend when v(sample)=$&vhigh fall=1 from=$&te8 to=$&tlimit
meas tran rst_at find v(rst) at=$&tend
meas tran smp_at find v(smp) at=$&tend
let units = vector(8)
let units[0] = 3
let units[1] = 6
let units[2] = 12
let units[3] = 24
let units[4] = 48
let units[5] = 3
let units[6] = 3
let units[7] = 3
let plates = 0
let read = 0
foreach s 0 1 2 3 4 5 6 7
  let vbp = -1
  let vbn = -1
  meas tran vbp find v(b{$s}p) at=$&tend
  meas tran vbn find v(b{$s}n) at=$&tend
  if (vbp gt 0) and (vbn gt 0)
    let read = read + 1
  end
  let plates = plates + units[$s]*(vbp - vbn)
end
let vtp = -1
let vtn = -1
let vsp = -1
let vsn = -1
meas tran vtp find v(n1p) at=$&tend
meas tran vtn find v(n1n) at=$&tend
meas tran vsp find v(vinp_src) at=$&tend
meas tran vsn find v(vinn_src) at=$&tend
let sampled = (plates - 138*(vtp - vtn))/96
let levels_ok = (read eq 8) and (vtp gt 0) and (vtn gt 0) and (vsp gt 0) and (vsn gt 0)
if levels_ok and (te8 gt te0) and (tend gt te8) and (rst_at gt vhigh) and (smp_at gt vhigh)
  let settle_error_uv = abs(sampled - (vsp - vsn))*1e6
  print settle_error_uv
end
.endc
.end
