* Eurza conversion of one DC input
.include ../netlist/eurza.spice

.param vin=0.05
.param tclk=125n

* bench reference, input and clock
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 100
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vinp vinp_src 0 {vcm+vin/2}
Rinp vinp_src vinp 10k
Vinn vinn_src 0 {vcm-vin/2}
Rinn vinn_src vinn 10k
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* tester pins: reset released between edges, then the mode and trim codes bit by bit
.param mode=0
.param trim=8
Vrst rst_src 0 pwl(0 0 190n 0 191n {vdd})
Rrst rst_src rst_n 50
Vmode1 mode1_src 0 {vdd*(floor(mode/2) - 2*floor(mode/4))}
Rmode1 mode1_src mode1 50
Vmode0 mode0_src 0 {vdd*(mode - 2*floor(mode/2))}
Rmode0 mode0_src mode0 50
Vtrim3 trim3_src 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
Rtrim3 trim3_src trim3 50
Vtrim2 trim2_src 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Rtrim2 trim2_src trim2 50
Vtrim1 trim1_src 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Rtrim1 trim1_src trim1 50
Vtrim0 trim0_src 0 {vdd*(trim - 2*floor(trim/2))}
Rtrim0 trim0_src trim0 50

* tester loads on the outputs
Cdone done 0 50f
Cbit bit 0 50f
Cbitv bit_valid 0 50f
Cover over 0 50f

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n mode1 mode0 trim3 trim2 trim1 trim0
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 over
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ done bit bit_valid eurza

* Solve with KLU and let the step grow to a third of a cycle between edges
* The 40 ns limit left the code, the fine count and the handoff residues
* unchanged at tt, and took a conversion from 199 s to 156 s of CPU.
.options klu
.tran 1n 18.6u 0 40n

.control
set num_threads=1
* XSPICE cuts trtol from 7 to 1 for the whole circuit once d_cosim and its
* bridges are in it, which nearly triples the time points of every cycle.
* xtrtol restores the default that the transistor benches without XSPICE use.
set xtrtol=7
save vdd vrefp vrefn vcm vinp vinn done i(Vdd) i(Vrefp) i(Vrefn) i(Vcm) i(Vinp) i(Vinn)
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 over
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.jn xdut.p1 xdut.xphase.en xdut.sample
run

* find the first frame after reset
* Reset holds SAMPLE high, so this frame samples for 12 cycles. Its start is
* taken from the end of sampling (cycle 8) and its end from DONE (cycle 142).
let vhalf = vdd[0]/2
meas tran tsample when v(xdut.sample)=$&vhalf fall=1
meas tran tdone0 when v(done)=$&vhalf rise=1
let tstart = tsample - 8*125e-9
let tend = tdone0 + 2*125e-9
let tread = tdone0 + 60e-9
let frame_ns = (tend - tstart)*1e9
print frame_ns

* read the output pins
meas tran c13 find v(code13) at=$&tread
meas tran c12 find v(code12) at=$&tread
meas tran c11 find v(code11) at=$&tread
meas tran c10 find v(code10) at=$&tread
meas tran c9 find v(code9) at=$&tread
meas tran c8 find v(code8) at=$&tread
meas tran c7 find v(code7) at=$&tread
meas tran c6 find v(code6) at=$&tread
meas tran c5 find v(code5) at=$&tread
meas tran c4 find v(code4) at=$&tread
meas tran c3 find v(code3) at=$&tread
meas tran c2 find v(code2) at=$&tread
meas tran c1 find v(code1) at=$&tread
meas tran c0 find v(code0) at=$&tread
meas tran k4 find v(coarse4) at=$&tread
meas tran k3 find v(coarse3) at=$&tread
meas tran k2 find v(coarse2) at=$&tread
meas tran k1 find v(coarse1) at=$&tread
meas tran k0 find v(coarse0) at=$&tread
meas tran f10 find v(fine10) at=$&tread
meas tran f9 find v(fine9) at=$&tread
meas tran f8 find v(fine8) at=$&tread
meas tran f7 find v(fine7) at=$&tread
meas tran f6 find v(fine6) at=$&tread
meas tran f5 find v(fine5) at=$&tread
meas tran f4 find v(fine4) at=$&tread
meas tran f3 find v(fine3) at=$&tread
meas tran f2 find v(fine2) at=$&tread
meas tran f1 find v(fine1) at=$&tread
meas tran f0 find v(fine0) at=$&tread
meas tran ov find v(over) at=$&tread
let code = 8192*(c13 gt vhalf) + 4096*(c12 gt vhalf) + 2048*(c11 gt vhalf) + 1024*(c10 gt vhalf)
+ + 512*(c9 gt vhalf) + 256*(c8 gt vhalf) + 128*(c7 gt vhalf) + 64*(c6 gt vhalf) + 32*(c5 gt vhalf)
+ + 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
let coarse = 16*(k4 gt vhalf) + 8*(k3 gt vhalf) + 4*(k2 gt vhalf) + 2*(k1 gt vhalf) + (k0 gt vhalf)
let fine = 1024*(f10 gt vhalf) + 512*(f9 gt vhalf) + 256*(f8 gt vhalf) + 128*(f7 gt vhalf) + 64*(f6 gt vhalf)
+ + 32*(f5 gt vhalf) + 16*(f4 gt vhalf) + 8*(f3 gt vhalf) + 4*(f2 gt vhalf) + 2*(f1 gt vhalf) + (f0 gt vhalf)
let over = ov gt vhalf
print code coarse fine over

* energy of each source over the frame
* The controller runs in d_cosim and draws nothing here, so logic power is left out.
let p_vdd = -v(vdd)*i(Vdd)
let p_vrefp = -v(vrefp)*i(Vrefp)
let p_vrefn = -v(vrefn)*i(Vrefn)
let p_vcm = -v(vcm)*i(Vcm)
let p_vinp = -v(vinp)*i(Vinp)
let p_vinn = -v(vinn)*i(Vinn)
meas tran e_vdd integ p_vdd from=$&tstart to=$&tend
meas tran e_vrefp integ p_vrefp from=$&tstart to=$&tend
meas tran e_vrefn integ p_vrefn from=$&tstart to=$&tend
meas tran e_vcm integ p_vcm from=$&tstart to=$&tend
meas tran e_vinp integ p_vinp from=$&tstart to=$&tend
meas tran e_vinn integ p_vinn from=$&tstart to=$&tend

* residue at the end of the handoff (cycle 13)
let t13 = tstart + 13*125e-9
let t14 = tstart + 14*125e-9 - 1e-9
meas tran h1p find v(xdut.n1p) at=$&t14
meas tran h1n find v(xdut.n1n) at=$&t14
meas tran h2p find v(xdut.n2p) at=$&t14
meas tran h2n find v(xdut.n2n) at=$&t14
meas tran h3p find v(xdut.n3p) at=$&t14
meas tran h3n find v(xdut.n3n) at=$&t14
let handoff_n1_mv = (h1p - h1n)*1000
let handoff_n2_mv = (h2p - h2n)*1000
let handoff_n3_mv = (h3p - h3n)*1000
print handoff_n1_mv handoff_n2_mv handoff_n3_mv

* selectors move only after node 1 is cut off from the chain and from Cr2
meas tran t_jn_off when v(xdut.jn)=$&vhalf fall=1 from=$&t13
meas tran t_p1_off when v(xdut.p1)=$&vhalf fall=1 from=$&t13
meas tran t_en_on when v(xdut.xphase.en)=$&vhalf rise=1 from=$&t13
let handoff_float_margin_ns = (t_en_on - t_jn_off)*1e9
if t_p1_off gt t_jn_off
  let handoff_float_margin_ns = (t_en_on - t_p1_off)*1e9
end
print handoff_float_margin_ns
.endc
.end
