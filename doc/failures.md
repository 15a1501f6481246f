# Design failures

Each entry is a failure met while building Eurza, with its cause and the fix that is in the design now.

## Controller and its simulation

**Array parameters in Icarus 13.** The generated weight package holds WEIGHT as an unpacked localparam array, which Icarus 13 rejects ("array parameters not supported"). The Makefile and `model/run.py` give Icarus a copy in which WEIGHT is a `const` package variable with the same values. Verilator and Yosys read the package as generated.

**57-bit output vector read back wrong.** A first deck showed DONE stuck at the value of TRIM_Q[3]. The d_cosim shim tests output bits with a shift on a 32-bit integer, so bits 32 to 56 read back bits 0 to 24. The wrapper now splits the outputs (58 since SHORT was added) into out_high[25:0] and out_low[31:0], declared in that order so that the node list runs from the vector's MSB down, and `make rtl` stops if Verilator lists the ports in another order.

**`ngspice vlnggen` wrote a library named `.so`.** The script takes the library name from an argument ending in `.v`, and the sources are `.sv`. The Makefile runs the same steps with Verilator directly.

**A comment read as a pragma.** A comment that began with the word "Verilator" stopped Verilator with BADVLTPRAGMA. It was reworded.

**`!$isunknown` is wrong in Icarus 13.** Assigned or passed to a task, it evaluated to 0. The benches test `(^{...}) !== 1'bx` instead.

**Synthesis top.** `read_slang` on every source made the cosim wrapper the top and inlined the controller. The controller is read with `read_slang --top eurza_controller`.

## Comparator chain

**Trim bit ratios wrong.** Binary weights set through W and nf gave bit 2 only 0.35 µA in place of 0.48 µA, which left about 1.3 mV of offset at code 8. Bits built as one device with m = 2^i were no cure either, because copies made with m share one mismatch draw, so each bit's units moved together and the step errors under mismatch were those of one device scaled by its weight. Each of the 15 steering units and the fixed unit is now its own instance, with one switch pair per bit.

**Trim step drifted with temperature.** Stacked L = 2 trim sources gave steps from 0.79 to 1.47 mV across the corners. Single L = 10 devices give 1.05 to 1.44 mV and use 23 fewer transistors.

**Comparator noise too high.** The first cut with 16 µm² input devices gave 106 µV, mostly flicker noise. The pair is now 32 µm², and two mirrored 21 fF MIM capacitors (about 42 fF) across each stage's outputs limit the noise bandwidth (64 µV at tt from `.noise`, still over the 60 µV budget at the hot corners).

**decide failed at ss, 100 C.** After the 0.5 V opposite overdrive the chain had not recovered by the next strobe, and stage 3 was still about -31 mV off. Each stage now has an equalize switch that shorts its outputs while VALID is high, so it starts every phase 1 from zero.

**Trim search too slow.** One ngspice run a bisection step took 80 s a sample. All steps now run in one ngspice session that calls back to the script between transients, which took 16 to 24 s a sample. The search now bisects 7 steps over ±8 mV about the trim's nominal line in place of 9 steps over ±20 mV, and takes 8.3 to 8.5 s of CPU a sample.

**Simulator output in the project root.** ngspice wrote `bsim4v5.out` into the folder it ran in. The trim search now runs ngspice in its own run folder.

**Latch flipped after a repeated decision.** Code 15 of the trim search read offsets anywhere from -13 to +11 mV while codes 0 to 14 formed a clean ramp. VALID rose as soon as SET crossed its threshold, and equalizing all three stages then collapsed stage 3's outputs within a nanosecond. Stage 3 was taken out of the equalizer and stays out. Most of the code-15 symptom came from the testbench fault below, so this change alone did not cure it.

**Strobe edge stepped over in the trim search.** The trim search misjudged whichever code sat at the 16th strobe (1937.5 ns), at every corner, once even against -0.46 V across the latch inputs. ngspice lost that PULSE edge's breakpoint and took one 0.28 ns step across the strobe and the whole regeneration, so the decision came from integration error. It was first taken for a latch that misjudged large overdrives at the hot and fast corners, and two changes to the equalizer were tried and reverted. Reversing the staircase only moved the failure to code 0, and a longer run did not help. The trim search, decide and overdrive benches give the strobe as a PWL, which starts every edge with a short step.

**Latch decided by the time step.** With a W = 2, L = 0.15 tail and input pair at 1.55 V of input common mode, the StrongARM regenerated almost as soon as the strobe rose, so its pair had little time to integrate the input. At the default reltol of 1e-3 its threshold moved 15 to 30 mV at the latch (up to 1.5 mV at the comparator input), which made the ramp at ff, -20 C uneven. A W = 0.5, L = 0.5 tail and a W = 4, L = 0.3 pair give the same decisions at reltol 1e-3 as at 1e-5, in 0.6 to 1.1 ns.

**Trim steering switch starved at ss, -20 C.** With the extracted comparator, 11 of 30 samples at ss, -20 C put codes 5 to 10 of the trim search off the ramp, with code 8 above code 7. The bit-3 PMOS steering switch (W = 0.5, L = 0.5) had a threshold of 1.06 V against 1.26 V of gate drive from stage 1's output, so it passed only 1.0 to 1.7 µA of the bit's 2 µA and its current node fell to 0.03 to 0.07 V. The PMOS switches are now W = 1.5, L = 0.15, whose lower threshold keeps the node within 35 mV of stage 1's output, and all 150 searches at the five corners give clean ramps.

**Chain too slow for its settling phase.** With 16 µA stages the poles sat near 12 MHz, and stage 3 reached only 89 to 94 % of its final value by the strobe. Stage 1 runs at 56 µA with short loads and a larger band-limiting capacitor, stage 2 at 24 µA into a 16 µm² stage-3 pair. Every stage's pole is now above 23 MHz at ss, 100 C, stage 3 reaches 99 % by the strobe at the worst corner, and the comparator's noise from `.noise` fell at every corner (64 µV at tt, 73 µV at ss, 100 C).

**Trim search held at the corner's temperature.** `option temp=27` in the search's control loop was ignored, because the deck's own `.temp` line wins at each analysis, so the tester's 27 C search first ran at -20 C. `set temp=` does override it. An operating point at -20, 27 and 100 C and then -20 C again showed that the devices follow the change and that the sample keeps its mismatch.

## Front end

**Width parameters ignored.** With `top_is_subckt`, xschem writes no parameters on the `.subckt` line, so `W=WN` failed. Each schematic now carries its default `.param` lines, which an instance's values override.

**Reset against sampling.** SMPB began to rise 0.02 ns before RST was fully off at tt. Two delay inverters in the phase generator give 0.10 to 0.21 ns of margin.

**Plate settling.** The first switches (0.4 and 0.1 µm a unit) took 31 to 32 ns to settle the 48-unit plate to 0.1 mV at ss. Switches and drivers were widened 1.5 times, and it now settles in 24 ns.

**Break-before-make between the reference switches.** With the weak drivers at L = 0.6 µm the P-plate margin was 0.145 ns at ff. L = 1.0 µm raised it to 0.36 ns.

**EN closed after the controller's edge.** EN is fully off only 0.43 to 0.67 ns after CLK crosses 50 %, so a LO/HI change right at the edge could be latched. The controller's outputs reach the analog side 1 ns after its clock edge, which stands for its clock-to-output delay and wiring.

**The enable timeout spread too far with a MIM capacitor.** Poly resistance and MIM capacitance both go high at ss and low at ff, so the first RC timer fired between 22.4 ns (ff, -20 C) and 38.9 ns (ss, -20 C), and the 48-unit plate settled up to 3.5 ns after the rising edge at ss. A strong-NMOS detector did not compensate, because its weak PMOS load loses more current at ss and it tripped lower there. An NMOS gate capacitor, which does not follow the capacitor corner, brought the range to 23.9 to 32.5 ns.

**A free-running timer cost simulation time.** The first timer ramped in every cycle and its detector switched in mid low phase, which added about 8 % of time points to a conversion. The ramp is now gated by WAIT (low phase and no VALID), so in a cycle with a decision the detector never switches.

**The reference override fought the weak pull-down.** With the reference switch's pull-up on RSTB, it fought the pull-down whose source (SMP) stays low until the input switches close. In the 3-unit selectors, both at minimum width, the reference gate stopped at 0.59 V at ss, -20 C, and the reference and input switches overlapped by 0.13 ns. The pull-up is now at least 1.26 µm wide.

**The D-gated latch enables closed late.** Taking ENHI and ENLO from the enable's inverted node left the selectors' latch switches fully off only 0.72 ns after the rising edge at tt, 0.04 ns before P1B started to turn on. Feeding CLK into the enable gates brought this to 0.30 to 0.50 ns.

## Converter

**Plain count missed the window position.** The first transistor conversions at tt put every input in the right window, but a plain count of ones (FINE = 12 per one) was off by up to 119 codes (0.73 % of full scale at 0.4503 V). The error followed the last SAR trial's distance from the input, at about a third of it. The joined SAR leaves about 45 % of the residue charge on nodes 2 and 3, and node 2, which Cr2 fills at 1/64 a cycle, returns only part of it within 128 cycles. The decimator now weights the count by 3/4 (9 LSBs a one) and adds a quarter step (128 LSBs) for each step that the last trial lies above k-1. Worked on the five typical results, the largest error falls from 119 to 38 codes. The fitted ROM replaces this estimate once the model exists.

**Conversion too slow for CI.** Two frames took 9 min 13 s of CPU at tt. The bench now measures the first frame after reset and lets the step grow to 40 ns between edges, which gave 2 min 36 s with the schematic comparator and the same code. The extracted comparator, with its faster preamplifier and slower latch start, brought it back to 3 min 50 s at tt and 3 min 56 s at ss, -20 C, the slowest corner. Three further settings were tried at tt. Gear integration took 30 % longer. A doubled trtol and an itl4 of 40 changed neither the time points nor the time. Device bypass cut the CPU time by a quarter, but moved the code by one or two decisions at two of four corners and the reference energy by 5 %, so it was not taken. The conversion stays over the 3-minute target and stands in `signoff/pending`.

**Conversion slowed by XSPICE's truncation tolerance.** ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, so d_cosim and its bridges made every transistor of the converter integrate under a seven times tighter error bound. That gave 263 time points in each fine cycle, 28 % of them rejected, and explains why a doubled trtol changed nothing. `set xtrtol=7` in the conversion decks restores the default and cuts a conversion at tt from 121 s to 53 s of CPU on the machine that measured both. The five typical codes and every decision at 0.05 V stayed the same. A conversion whose node 3 passes within a few tens of µV of the threshold can still take another, equivalent decision path: with the resized loop, 0.05 V at ff_m20C_1v90 reads 8637 with the default tolerance and 8646 with trtol 1, against 8645 from the model.

**Node 2 still joined through the Cr switches.** Moving the chain switch to join node 3 to node 1 alone, with node 2 on its own reset, left 24.5 mV of SAR residue on node 2 at +0.1234 V, the same as before. Outside the loop cycles the phase generator held P1 and P2 both closed, so Cr2 and Cr3 joined node 2 to nodes 1 and 3 through their switches. P1 now follows LOOP and PHASE1 alone, and node 2 holds 6.0 mV, coupled through C3F.

## Comparator layout

**Kit procedures drew nothing.** `sky130::subconn_guard_draw` and `sky130::mcon_draw` reported "width must be at least 0.6um" and drew nothing, because they read the box through `magic::i2u`, which expects internal units, while the script works in microns. The script switches to internal units around those calls.

**Third-metal pads under minimum area.** Lone via2/via3 stacks with 0.4 × 0.4 µm third-metal pads broke met3.6 (0.24 µm²). The pads are 0.4 × 0.6 µm.

**Second-metal spacing at the channel risers.** Square via2 landing pads sat 0.1 µm from the neighbouring equalizer line, which ran only 0.42 µm away (met2.2). The via2 pad is 0.28 µm tall, with the extra enclosure along the line only, and the equalizer lines are 0.5 µm apart.

**Gate metal sized from the wrong option.** The kit's generator sizes a gate's first metal from `viagate`, not `polycov`, so the bias device's gate bar stayed full width 0.05 µm from the drain straps (met1.2). The bias device uses `viagate 80` together with `polycov 80`.

**Latch n-well notches.** Each PMOS generator's own n-well stuck out 0.05 µm below the common latch well and left gaps under 1.27 µm (nwell.2a). The common well starts 0.25 µm lower.

**MIM top plate left open in stage 3.** With each stage drawn at its own size, LVS found an unconnected net at stage 3's MIM top plate, because the narrower quad made its low-row OUTP track end short of the top-plate riser. The script draws a second-metal stub from each top-plate via back to the stage's axis.

**Riser clash with wider stages.** With six load segments the stages widened, and the INP riser of the first channel landed on the trim DAC's bias riser in third metal. That riser runs beside the bias diode, where there is no third metal.

## Loop sizing and the decimator

**First-cut loop failed INL on the model.** With C2 of 64 units and C3 of 16 with half of it on node 2, a ROM fitted over ±4 % of the Cr and C3 ratios left 1.015 LSB of fine INL at one corner of that spread, and 1.03 to 1.06 LSB with C1 mismatch at typical, over the 1 LSB row. A sweep on the model (`doc/loop_sizing.md`) found that a feedforward near a fifth of C3 gives the lowest error. C2 is 56 units and C3 24, with 5 of them on node 2, in the same 184 units a side.

**ROM fitted on design estimates missed the extracted loop.** The first ROM was fitted on capacitances estimated from the drawn sizes. On the ratios that `bench/model.py` extracts from the circuit (Cr3/C3 0.0395 against the estimate's smaller loading of node 3), one mismatch sample at tt reached 0.988 LSB of INL. The ROM is now fitted on the extracted parameters of all five corners, each spread over ±4 % of Cr and C3 with its own C1 mismatch draws, and the same samples give 0.60 to 0.69 LSB.

**Mismatch part larger than the whole INL.** The model first printed the mismatch part as the peak difference between the mismatched and the nominal ramp, which came out at 0.77 to 1.55 LSB, more than the INL itself. Mismatch moves each coarse level and so slides the fine quantization pattern along the ramp, and two shifted patterns differ by up to their own peak from code to code. The difference is now averaged over 64 ramp points (14 mV, a quarter of a coarse step) before its peak is taken, which keeps the level errors (0.12 to 0.18 LSB) and drops the code-to-code shift.

**Sweep noise read with the built-in ROM.** When the sweep's noise runs were moved onto the model runner's shared noise function, they took each conversion's CODE from the model, whose ROM is the one compiled from `rtl/eurza_weights.sv`, not the ROM fitted for the candidate. Every candidate's noise was then judged with a ROM fitted for another loop, 1 to 5 µV off. The runner forms the codes from the candidate's weights when it is given them, and the sweep was rerun; candidate 6 stayed the best.

**Switch transfer as a fixed gain.** A transient through the real P1 switch showed node 1 giving up 1.6 to 4.6 % more charge than Cr2's AC capacitance at most corners, and the model was given a gain for it, read from one plate step. One ROM then fitted the five corners with 3.4 codes of rms residual against 1.3, and the INL reached 2.9 LSB at ff, -20 C. The gain read from one step also carried the injection that mismatch leaves on one side, so two samples of one corner gave 0.983 and 1.039. Read from the difference of two step sizes, which removes that part, the gains came out at 0.997 to 1.064 with the corners' order reversed, so the effect is not a gain that one number per corner can carry. The model kept the AC capacitances until the cause was found, as the next entry describes (design review DR24, DR32).

**Switch transfer explained.** While P1 is closed its channel holds charge that grows with the node voltage, about 3.4 fF a volt at tt, and when P1 opens about a third of it lands on Cr2. Node 1 therefore gives up 1.6 to 2.1 % more charge a volt than Cr2's AC capacitance. The earlier readings scattered in size and order because the sharing transient used trapezoidal integration, which rang on the plates after they moved: node 1 still swung by about 40 µV, more than 1 % of Cr2's share, when P1 closed. The sharing decks use Gear integration, three step sizes agree within 0.03 %, and the model takes Cr2 from node 1's loss between two opposite steps, which cancels the fixed injection that mismatch leaves on one side.

**Sharing check judged against its own difference.** The check first judged the change of a step between the full and the 0.6 times run against that change itself. At ff_100C_1v90 a 5 µV difference on Cr2's share, 0.2 % of the step, then read as 0.51 % and failed. A change between two runs is now judged against the sum of its two steps, which bounds it when each step is held within 0.5 % of its own size.

**Node 3 extracted in the wrong comparator state.** Node 3's capacitance was extracted with STROBE low, so stage 1's Miller capacitance loaded it, while P2 only closes after VALID with stages 1 and 2 equalized. Taken with the latch decided, node 3 carries about 55 fF a side less, and Cr3/C3 rose from 0.0395 to 0.0405 with the previous loop.

**Latch undecided in the extraction's operating point.** Node 3's capacitance in the decided state was first taken from an operating point with STROBE high, steered by `.nodeset`. When Newton failed, ngspice's gmin stepping ignored the nodesets and could land on the latch's metastable point (VALID low, latch outputs near 1.09 V), which stopped the bench at ff_100C_1v90. The extraction now lets the latch decide in a transient after a 20 mV push on node 3, takes the capacitance from the charge of centred 10 mV steps on the holding sources, and checks VALID, D and DB over every step.

**Chain kT/C read 3.3 times too high.** The first probe of the chain's opening took node 1's voltage and read 3.28 times kT/C between the groups. Node 1 carries the selector switches' noise through C1, and the selectors keep driving the plates after the chain opens, so that noise is never frozen into node 1's charge. The probes take each group's charge against its plates, as the reset probe does, and read 0.87 to 0.90 of kT/C.

**Parts missing a fifth of the total.** Even on paired draws, the leave-one-out parts held only 75 to 83 % of the total's variance. Any noise turns the converter's own quantization error into a spread between conversions, and no single source owns that spread. The bench prints it as the shared part beside the noiseless quantization spread.

## Controller flow

**Larger floorplans routed slower.** With the weighted decimator the controller has about 1,650 cells. At 35 % utilization the stock flow took 12 min of CPU, most of it in detailed routing. A floorplan at 25 % utilization took 21 min, with the same number of routing iterations over longer nets.

**Pin access done twice and a crowded first routing pass.** The stock detailed route repeated global routing's pin access, about a minute of CPU on one thread, and abutted cells left 1,107 violations in the first pass, 607 of them first-metal shorts. Detailed routing now reuses the pin access, and the cells are padded by two sites in global placement and one in detailed placement. The flow takes 209 s of CPU instead of 365 s, with the same slack and no violation.
