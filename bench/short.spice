* Eurza conversion in input-short mode
.include ../netlist/eurza.spice

.param vin=0
.param trim=8
.param tclk=125n

* bench reference, live sense voltage on the pins, and clock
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

* tester pins: reset released between edges, mode 01, trim code bit by bit
Vrst rst_src 0 pwl(0 0 190n 0 191n {vdd})
Rrst rst_src rst_n 50
Vmode1 mode1_src 0 0
Rmode1 mode1_src mode1 50
Vmode0 mode0_src 0 {vdd}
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

* Solve as the conversion bench does
.options klu
.tran 1n 18.6u 0 40n

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit; restore the default
set xtrtol=7
save vdd done bit bit_valid i(Vinp) i(Vinn)
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 over
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ xdut.sample xdut.short xdut.sel_inp xdut.sel_inn
run

* Clear results, so a measurement that fails leaves a value that is caught below
let tsample = -1
let tdone0 = -1
let short_mid = -1
let bit_time = -1
let valid_time = -1
let pin_charge = 1

* find the first frame after reset
* Reset holds SAMPLE high, so the frame is placed from the end of sampling
* (cycle 8) and from DONE (cycle 142).
let vhalf = vdd[0]/2
meas tran tsample when v(xdut.sample)=$&vhalf fall=1
meas tran tdone0 when v(done)=$&vhalf rise=1
let tstart = tsample - 8*125e-9
let tend = tdone0 + 2*125e-9
let tread = tdone0 + 60e-9
let tmid = tstart + 70*125e-9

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
meas tran short_mid find v(xdut.short) at=$&tmid

* Count the ones as the time that BIT and BIT_VALID are both high
* BIT changes only on clock edges, so this time is a whole number of cycles
* apart from the 200 ps bridge edges.
let bit_and_valid = (v(bit) gt vhalf)*(v(bit_valid) gt vhalf)
let valid_high = v(bit_valid) gt vhalf
meas tran bit_time integ bit_and_valid from=$&tstart to=$&tend
meas tran valid_time integ valid_high from=$&tstart to=$&tend

* charge drawn from the pins while the frame samples
let pin_current = i(Vinp) - i(Vinn)
let tsample_end = tstart + 8*125e-9
meas tran pin_charge integ pin_current from=$&tstart to=$&tsample_end

if (tsample gt 0) and (tdone0 gt tsample) and (short_mid gt vhalf) and (valid_time gt 0)
  let code = 8192*(c13 gt vhalf) + 4096*(c12 gt vhalf) + 2048*(c11 gt vhalf) + 1024*(c10 gt vhalf)
  + + 512*(c9 gt vhalf) + 256*(c8 gt vhalf) + 128*(c7 gt vhalf) + 64*(c6 gt vhalf) + 32*(c5 gt vhalf)
  + + 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
  let coarse = 16*(k4 gt vhalf) + 8*(k3 gt vhalf) + 4*(k2 gt vhalf) + 2*(k1 gt vhalf) + (k0 gt vhalf)
  let fine = 1024*(f10 gt vhalf) + 512*(f9 gt vhalf) + 256*(f8 gt vhalf) + 128*(f7 gt vhalf)
  + + 64*(f6 gt vhalf) + 32*(f5 gt vhalf) + 16*(f4 gt vhalf) + 8*(f3 gt vhalf) + 4*(f2 gt vhalf)
  + + 2*(f1 gt vhalf) + (f0 gt vhalf)
  let ones = floor(bit_time/125e-9 + 0.5)
  let valid_cycles = floor(valid_time/125e-9 + 0.5)
  let ones_density = ones/valid_cycles
  let pin_current_na = abs(pin_charge)/(8*125e-9)*1e9
  print code coarse fine ones valid_cycles ones_density pin_current_na
end
.endc
.end
